v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=pad}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VSS}
T {PREDRIVER} -40 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {input load near 5 fF for tx_mux4} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=stage1}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {2.5:1 for a centred threshold} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP2 l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.65p ad=1.9p ps=17.12u pd=11.52u}
C {lab_pin.sym} 320 -130 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l10 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 320 -70 0 1 {name=l11 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 320 -100 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {fan-out of four} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 320 70 0 1 {name=l13 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 280 100 0 0 {name=l14 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 320 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {fan-out of four} 340 140 0 0 0.2 0.2 {}
T {SLEW STAGE} 560 -320 0 0 0.3 0.3 {}
T {Kit resistors in the sources set the slope of the final gate, which keeps the pad edge inside 40 to 80 ps over corners. A resistor in series with the gate instead let the first Newton pass of the operating point settle on a false solution.} 560 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=R1 w=9e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -170 0 1 {name=l18 sig_type=std_logic lab=source_p}
T {about 37 ohm, sets the rising gate and so the pad fall} 620 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP3 l=0.13u w=100u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=19.938p ad=19p ps=119.01u pd=112.16u}
C {lab_pin.sym} 620 -130 0 1 {name=l19 sig_type=std_logic lab=source_p}
C {lab_pin.sym} 580 -100 0 0 {name=l20 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 620 -70 0 1 {name=l21 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 -100 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {wide so that R1 dominates the current} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN3 l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.35p ad=7.6p ps=51.68u pd=46.08u}
C {lab_pin.sym} 620 70 0 1 {name=l23 sig_type=std_logic lab=gate}
C {lab_pin.sym} 580 100 0 0 {name=l24 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 620 130 0 1 {name=l25 sig_type=std_logic lab=source_n}
C {lab_pin.sym} 620 100 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {wide so that R2 dominates the current} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R2 w=10.8e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 1 {name=l27 sig_type=std_logic lab=source_n}
C {lab_pin.sym} 600 230 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {about 31 ohm, 15 % below R1 so that pad rise matches pad fall} 620 240 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 1060 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=MP4 l=0.13u w=520u ng=104 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=100.3p ad=98.8p ps=570.12u pd=559.52u}
C {lab_pin.sym} 1120 -130 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -100 0 0 {name=l30 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1120 -70 0 1 {name=l31 sig_type=std_logic lab=drain}
C {lab_pin.sym} 1120 -100 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {about 4 ohm on. The pad then swings on R3 over a narrow band of gate voltage, so the edge spread over corners falls.} 1140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MN4 l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=39.5p ad=38p ps=225.8u pd=215.2u}
C {lab_pin.sym} 1120 70 0 1 {name=l33 sig_type=std_logic lab=drain}
C {lab_pin.sym} 1080 100 0 0 {name=l34 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1120 130 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 100 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {about 4 ohm on, matched to MP4} 1140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R3 w=27e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l37 sig_type=std_logic lab=drain}
C {lab_pin.sym} 1400 30 0 1 {name=l38 sig_type=std_logic lab=pad}
T {44 ohm of rppd, since rsil moves -31 to +43 % over corners. 27 um wide for 7 mA.} 1420 -40 0 0 0.2 0.2 {}
T {WIRE LOADS} 1700 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l39 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1700 30 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {across the slew stage, about 10 um} 1720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 0 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l41 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1900 30 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {gate of 144 fingers, about 100 um} 1920 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=C3 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l43 sig_type=std_logic lab=drain}
C {lab_pin.sym} 2100 30 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {output strap to R3, about 80 um} 2120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 0 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 1 {name=l45 sig_type=std_logic lab=pad}
C {lab_pin.sym} 2300 30 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {R3 to the pad, about 30 um} 2320 40 0 0 0.2 0.2 {}
