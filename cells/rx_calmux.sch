v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -700 -700 0 0 0.4 0.4 {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=pad}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=vref}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=cal}
C {iopin.sym} -600 -480 0 0 {name=p4 lab=out}
C {iopin.sym} -600 -440 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=VSS}

T {DATA GATE} -40 -700 0 0 0.4 0.4 {}
T {Both gates are 28 um a side. At slow the on gate measures about 400 ohm at
mid-rail, which with the 21 fF that the slicer input shows while it evaluates
gives 8.6 ps. The narrow fingers face out, so the slicer node carries the
smaller diffusion.} -40 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M1 l=0.13u w=28u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.37p ad=5.32p ps=38.64u pd=31.04u}
C {lab_pin.sym} 20 -430 2 0 {name=l1 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 20 -370 2 0 {name=l3 sig_type=std_logic lab=pad}
C {lab_pin.sym} 20 -400 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {On while cal is low; width for
the RC above at 0.57 V} -60 -350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M2 l=0.13u w=56u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=11.69p ad=10.64p ps=69.68u pd=62.08u}
C {lab_pin.sym} 420 -430 2 0 {name=l5 sig_type=std_logic lab=pad}
C {lab_pin.sym} 380 -400 0 0 {name=l6 sig_type=std_logic lab=cal}
C {lab_pin.sym} 420 -370 2 0 {name=l7 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 -400 2 0 {name=l8 sig_type=std_logic lab=vref}
T {Same width as M1; at mid-rail
the two carry about equal shares} 340 -350 0 0 0.2 0.2 {}

T {REFERENCE GATE} -40 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.13u w=28u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.37p ad=5.32p ps=38.64u pd=31.04u}
C {lab_pin.sym} 20 -30 2 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=cal}
C {lab_pin.sym} 20 30 2 0 {name=l11 sig_type=std_logic lab=vref}
C {lab_pin.sym} 20 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {Same as the data gate, so the slicer
sees the same source resistance and
kickback while it is calibrated} -60 50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M4 l=0.13u w=56u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=11.69p ad=10.64p ps=69.68u pd=62.08u}
C {lab_pin.sym} 420 -30 2 0 {name=l13 sig_type=std_logic lab=vref}
C {lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 420 30 2 0 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 0 2 0 {name=l16 sig_type=std_logic lab=vref}
T {Matches M2} 340 50 0 0 0.2 0.2 {}

T {CONTROL} 800 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 -30 2 0 {name=l17 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=cal}
C {lab_pin.sym} 820 30 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {cal is static in use; 1 um
switches the 70 fF of gates
in about 0.3 ns} 740 50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 -30 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l22 sig_type=std_logic lab=cal}
C {lab_pin.sym} 1220 30 2 0 {name=l23 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 1220 0 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {Twice the nMOS} 1140 50 0 0 0.2 0.2 {}

T {WIRE LOADS} -40 200 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 350 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 320 0 0 {name=l25 sig_type=std_logic lab=pad}
C {lab_pin.sym} 0 380 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {20 um from the pad bus} -60 400 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 400 350 0 0 {name=C2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 320 0 0 {name=l27 sig_type=std_logic lab=out}
C {lab_pin.sym} 400 380 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {10 um to the slicer} 340 400 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 800 350 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 320 0 0 {name=l29 sig_type=std_logic lab=vref}
C {lab_pin.sym} 800 380 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {20 um from the reference rail} 740 400 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 1200 350 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 320 0 0 {name=l31 sig_type=std_logic lab=cal_b}
C {lab_pin.sym} 1200 380 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {20 um over both gates} 1140 400 0 0 0.2 0.2 {}
