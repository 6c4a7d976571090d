v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -700 -1300 0 0 0.4 0.4 {}
C {ipin.sym} -600 -1200 0 0 {name=p1 lab=in}
C {ipin.sym} -600 -1160 0 0 {name=p2 lab=ref}
C {ipin.sym} -600 -1120 0 0 {name=p3 lab=clk}
C {ipin.sym} -600 -1080 0 0 {name=p4 lab=t0}
C {ipin.sym} -600 -1040 0 0 {name=p5 lab=t1}
C {ipin.sym} -600 -1000 0 0 {name=p6 lab=t2}
C {ipin.sym} -600 -960 0 0 {name=p7 lab=t3}
C {ipin.sym} -600 -920 0 0 {name=p8 lab=t4}
C {ipin.sym} -600 -880 0 0 {name=p9 lab=t5}
C {opin.sym} -500 -840 0 0 {name=p10 lab=outp}
C {opin.sym} -500 -800 0 0 {name=p11 lab=outn}
C {iopin.sym} -600 -760 0 0 {name=p12 lab=VDD}
C {iopin.sym} -600 -720 0 0 {name=p13 lab=VSS}

T {STRONGARM CORE} -40 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -800 0 0 {name=M1 l=0.13u w=14u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.71p ad=2.66p ps=23.12u pd=15.52u}
C {lab_pin.sym} 20 -830 2 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -800 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -770 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -800 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {Same width as the pair, so it drops
about 20 mV and leaves the pair its headroom} -60 -750 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 -800 0 0 {name=M2 l=0.25u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.38p ad=1.33p ps=15.36u pd=7.76u}
C {lab_pin.sym} 420 -830 2 0 {name=l5 sig_type=std_logic lab=xp}
C {lab_pin.sym} 380 -800 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 -770 2 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 -800 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {nMOS pair, 0.25 um long. The halo implant puts the
threshold of a 0.13 um device near 0.53 V at ss and -40 C
against 0.44 V at 0.25 um, so at 0.57 V the longer device
carries 11.8 uA/um there against 3.1 uA/um. 7 um keeps
the 22 fF input load and about the gate area of a 14 um
pair at 0.13 um, with less drain load on xp and xn.} 340 -750 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 -800 0 0 {name=M3 l=0.25u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.38p ad=1.33p ps=15.36u pd=7.76u}
C {lab_pin.sym} 820 -830 2 0 {name=l9 sig_type=std_logic lab=xn}
C {lab_pin.sym} 780 -800 0 0 {name=l10 sig_type=std_logic lab=ref}
C {lab_pin.sym} 820 -770 2 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 -800 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {Matches M2} 740 -750 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -800 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 -830 2 0 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1180 -800 0 0 {name=l14 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1220 -770 2 0 {name=l15 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1220 -800 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {Regeneration gain with little
load on the output nodes} 1140 -750 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -800 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1620 -830 2 0 {name=l17 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1580 -800 0 0 {name=l18 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1620 -770 2 0 {name=l19 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1620 -800 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {Matches M4} 1540 -750 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -800 0 0 {name=M6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 2020 -830 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -800 0 0 {name=l22 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2020 -770 2 0 {name=l23 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2020 -800 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {Holds the winning output high;
small, since the reset pull-ups
set the start level} 1940 -750 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -800 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 2420 -830 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -800 0 0 {name=l26 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2420 -770 2 0 {name=l27 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2420 -800 2 0 {name=l28 sig_type=std_logic lab=VDD}
T {Matches M6} 2340 -750 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -800 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2820 -830 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 -800 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2820 -770 2 0 {name=l31 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2820 -800 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {Resets outp within the
1 ns low phase at slow} 2740 -750 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -800 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3220 -830 2 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3180 -800 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 3220 -770 2 0 {name=l35 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3220 -800 2 0 {name=l36 sig_type=std_logic lab=VDD}
T {Matches M8} 3140 -750 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -800 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 3620 -830 2 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 -800 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 3620 -770 2 0 {name=l39 sig_type=std_logic lab=xp}
C {lab_pin.sym} 3620 -800 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {Presets xp to VDD so every decision
starts from the same integrator state;
kept small to spare the node} 3540 -750 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -800 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 4020 -830 2 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3980 -800 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 4020 -770 2 0 {name=l43 sig_type=std_logic lab=xn}
C {lab_pin.sym} 4020 -800 2 0 {name=l44 sig_type=std_logic lab=VDD}
T {Matches M10} 3940 -750 0 0 0.2 0.2 {}

T {TRIM BIT DRIVERS} -40 -600 0 0 0.4 0.4 {}
T {Each driver is scaled with the weight of the group it feeds, so every
unit capacitor sees the same driver resistance and the weights stay binary
while xp and xn swing. With equal small drivers the 32-unit line bounced
and the code 31 to 32 step fell to a third of the others.} -40 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 -430 2 0 {name=l45 sig_type=std_logic lab=b0}
C {lab_pin.sym} -20 -400 0 0 {name=l46 sig_type=std_logic lab=t0}
C {lab_pin.sym} 20 -370 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -400 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {Unit driver} -60 -350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 -430 2 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l50 sig_type=std_logic lab=t0}
C {lab_pin.sym} 420 -370 2 0 {name=l51 sig_type=std_logic lab=b0}
C {lab_pin.sym} 420 -400 2 0 {name=l52 sig_type=std_logic lab=VDD}
T {Unit driver} 340 -350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 820 -430 2 0 {name=l53 sig_type=std_logic lab=b1}
C {lab_pin.sym} 780 -400 0 0 {name=l54 sig_type=std_logic lab=t1}
C {lab_pin.sym} 820 -370 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -400 2 0 {name=l56 sig_type=std_logic lab=VSS}
T {Two units} 740 -350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 -430 2 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -400 0 0 {name=l58 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1220 -370 2 0 {name=l59 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1220 -400 2 0 {name=l60 sig_type=std_logic lab=VDD}
T {Two units} 1140 -350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -400 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1620 -430 2 0 {name=l61 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1580 -400 0 0 {name=l62 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1620 -370 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -400 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {Four units} 1540 -350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2020 -430 2 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -400 0 0 {name=l66 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2020 -370 2 0 {name=l67 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2020 -400 2 0 {name=l68 sig_type=std_logic lab=VDD}
T {Four units} 1940 -350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -400 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2420 -430 2 0 {name=l69 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2380 -400 0 0 {name=l70 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2420 -370 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -400 2 0 {name=l72 sig_type=std_logic lab=VSS}
T {Eight units} 2340 -350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -400 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2820 -430 2 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 -400 0 0 {name=l74 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2820 -370 2 0 {name=l75 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2820 -400 2 0 {name=l76 sig_type=std_logic lab=VDD}
T {Eight units} 2740 -350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -400 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 3220 -430 2 0 {name=l77 sig_type=std_logic lab=b4}
C {lab_pin.sym} 3180 -400 0 0 {name=l78 sig_type=std_logic lab=t4}
C {lab_pin.sym} 3220 -370 2 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 -400 2 0 {name=l80 sig_type=std_logic lab=VSS}
T {16 units} 3140 -350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -400 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3620 -430 2 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 -400 0 0 {name=l82 sig_type=std_logic lab=t4}
C {lab_pin.sym} 3620 -370 2 0 {name=l83 sig_type=std_logic lab=b4}
C {lab_pin.sym} 3620 -400 2 0 {name=l84 sig_type=std_logic lab=VDD}
T {16 units} 3540 -350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -400 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 4020 -430 2 0 {name=l85 sig_type=std_logic lab=b5}
C {lab_pin.sym} 3980 -400 0 0 {name=l86 sig_type=std_logic lab=t5}
C {lab_pin.sym} 4020 -370 2 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 -400 2 0 {name=l88 sig_type=std_logic lab=VSS}
T {32 units} 3940 -350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -400 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 4420 -430 2 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4380 -400 0 0 {name=l90 sig_type=std_logic lab=t5}
C {lab_pin.sym} 4420 -370 2 0 {name=l91 sig_type=std_logic lab=b5}
C {lab_pin.sym} 4420 -400 2 0 {name=l92 sig_type=std_logic lab=VDD}
T {32 units} 4340 -350 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 -130 2 0 {name=l93 sig_type=std_logic lab=p0}
C {lab_pin.sym} -20 -100 0 0 {name=l94 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 -70 2 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -100 2 0 {name=l96 sig_type=std_logic lab=VSS}
T {Second stage drives the xn side,
so both sides see a driver output} -60 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 -130 2 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -100 0 0 {name=l98 sig_type=std_logic lab=b0}
C {lab_pin.sym} 420 -70 2 0 {name=l99 sig_type=std_logic lab=p0}
C {lab_pin.sym} 420 -100 2 0 {name=l100 sig_type=std_logic lab=VDD}
T {Unit driver} 340 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 820 -130 2 0 {name=l101 sig_type=std_logic lab=p1}
C {lab_pin.sym} 780 -100 0 0 {name=l102 sig_type=std_logic lab=b1}
C {lab_pin.sym} 820 -70 2 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -100 2 0 {name=l104 sig_type=std_logic lab=VSS}
T {Two units} 740 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 -130 2 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -100 0 0 {name=l106 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1220 -70 2 0 {name=l107 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1220 -100 2 0 {name=l108 sig_type=std_logic lab=VDD}
T {Two units} 1140 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=M28 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1620 -130 2 0 {name=l109 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1580 -100 0 0 {name=l110 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1620 -70 2 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -100 2 0 {name=l112 sig_type=std_logic lab=VSS}
T {Four units} 1540 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2020 -130 2 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -100 0 0 {name=l114 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2020 -70 2 0 {name=l115 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2020 -100 2 0 {name=l116 sig_type=std_logic lab=VDD}
T {Four units} 1940 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -100 0 0 {name=M30 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2420 -130 2 0 {name=l117 sig_type=std_logic lab=p3}
C {lab_pin.sym} 2380 -100 0 0 {name=l118 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2420 -70 2 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -100 2 0 {name=l120 sig_type=std_logic lab=VSS}
T {Eight units} 2340 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -100 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2820 -130 2 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 -100 0 0 {name=l122 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2820 -70 2 0 {name=l123 sig_type=std_logic lab=p3}
C {lab_pin.sym} 2820 -100 2 0 {name=l124 sig_type=std_logic lab=VDD}
T {Eight units} 2740 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -100 0 0 {name=M32 l=0.13u w=0.15u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 3220 -130 2 0 {name=l125 sig_type=std_logic lab=p4}
C {lab_pin.sym} 3180 -100 0 0 {name=l126 sig_type=std_logic lab=b4}
C {lab_pin.sym} 3220 -70 2 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 -100 2 0 {name=l128 sig_type=std_logic lab=VSS}
T {16 units} 3140 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -100 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3620 -130 2 0 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 -100 0 0 {name=l130 sig_type=std_logic lab=b4}
C {lab_pin.sym} 3620 -70 2 0 {name=l131 sig_type=std_logic lab=p4}
C {lab_pin.sym} 3620 -100 2 0 {name=l132 sig_type=std_logic lab=VDD}
T {16 units} 3540 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 4000 -100 0 0 {name=M34 l=0.13u w=0.15u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 4020 -130 2 0 {name=l133 sig_type=std_logic lab=p5}
C {lab_pin.sym} 3980 -100 0 0 {name=l134 sig_type=std_logic lab=b5}
C {lab_pin.sym} 4020 -70 2 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 -100 2 0 {name=l136 sig_type=std_logic lab=VSS}
T {32 units} 3940 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -100 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 4420 -130 2 0 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4380 -100 0 0 {name=l138 sig_type=std_logic lab=b5}
C {lab_pin.sym} 4420 -70 2 0 {name=l139 sig_type=std_logic lab=p5}
C {lab_pin.sym} 4420 -100 2 0 {name=l140 sig_type=std_logic lab=VDD}
T {32 units} 4340 -50 0 0 0.2 0.2 {}

T {TRIM CAPACITORS} -40 100 0 0 0.4 0.4 {}
T {A unit is an nMOS gate on the integrating node with source and drain on
its driver line. A low line inverts the channel and adds about 0.6 fF, a
high line leaves only the overlap. xp takes the units of the set bits and
xn those of the clear bits. A fixed off-unit on xp and fixed on-units on xn
set the centre (M42, M49). A larger load on xp raises the
threshold, about 1.9 mV a code at typical. Groups are drawn as fingers of one
device, not as multiples, so the kit gives each group its own width spread.} -40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M36 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 370 2 0 {name=l141 sig_type=std_logic lab=b0}
C {lab_pin.sym} -20 400 0 0 {name=l142 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 430 2 0 {name=l143 sig_type=std_logic lab=b0}
C {lab_pin.sym} 20 400 2 0 {name=l144 sig_type=std_logic lab=VSS}
T {Unit; 0.2 um length sets
the LSB near 1.9 mV at typical} -60 450 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M37 l=0.2u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.057p ps=1.96u pd=1.06u}
C {lab_pin.sym} 420 370 2 0 {name=l145 sig_type=std_logic lab=b1}
C {lab_pin.sym} 380 400 0 0 {name=l146 sig_type=std_logic lab=xp}
C {lab_pin.sym} 420 430 2 0 {name=l147 sig_type=std_logic lab=b1}
C {lab_pin.sym} 420 400 2 0 {name=l148 sig_type=std_logic lab=VSS}
T {Two units} 340 450 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M38 l=0.2u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.159p ad=0.114p ps=3.02u pd=2.12u}
C {lab_pin.sym} 820 370 2 0 {name=l149 sig_type=std_logic lab=b2}
C {lab_pin.sym} 780 400 0 0 {name=l150 sig_type=std_logic lab=xp}
C {lab_pin.sym} 820 430 2 0 {name=l151 sig_type=std_logic lab=b2}
C {lab_pin.sym} 820 400 2 0 {name=l152 sig_type=std_logic lab=VSS}
T {Four units} 740 450 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M39 l=0.2u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.273p ad=0.228p ps=5.14u pd=4.24u}
C {lab_pin.sym} 1220 370 2 0 {name=l153 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1180 400 0 0 {name=l154 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1220 430 2 0 {name=l155 sig_type=std_logic lab=b3}
C {lab_pin.sym} 1220 400 2 0 {name=l156 sig_type=std_logic lab=VSS}
T {Eight units} 1140 450 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M40 l=0.2u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.501p ad=0.456p ps=9.38u pd=8.48u}
C {lab_pin.sym} 1620 370 2 0 {name=l157 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1580 400 0 0 {name=l158 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1620 430 2 0 {name=l159 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1620 400 2 0 {name=l160 sig_type=std_logic lab=VSS}
T {16 units} 1540 450 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=M41 l=0.2u w=4.8u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.957p ad=0.912p ps=17.86u pd=16.96u}
C {lab_pin.sym} 2020 370 2 0 {name=l161 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1980 400 0 0 {name=l162 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2020 430 2 0 {name=l163 sig_type=std_logic lab=b5}
C {lab_pin.sym} 2020 400 2 0 {name=l164 sig_type=std_logic lab=VSS}
T {32 units} 1940 450 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=M42 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2420 370 2 0 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 400 0 0 {name=l166 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2420 430 2 0 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 400 2 0 {name=l168 sig_type=std_logic lab=VSS}
T {Always off; pairs with one unit of M49} 2340 450 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M43 l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 670 2 0 {name=l169 sig_type=std_logic lab=p0}
C {lab_pin.sym} -20 700 0 0 {name=l170 sig_type=std_logic lab=xn}
C {lab_pin.sym} 20 730 2 0 {name=l171 sig_type=std_logic lab=p0}
C {lab_pin.sym} 20 700 2 0 {name=l172 sig_type=std_logic lab=VSS}
T {Mirror of M36} -60 750 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=M44 l=0.2u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.057p ps=1.96u pd=1.06u}
C {lab_pin.sym} 420 670 2 0 {name=l173 sig_type=std_logic lab=p1}
C {lab_pin.sym} 380 700 0 0 {name=l174 sig_type=std_logic lab=xn}
C {lab_pin.sym} 420 730 2 0 {name=l175 sig_type=std_logic lab=p1}
C {lab_pin.sym} 420 700 2 0 {name=l176 sig_type=std_logic lab=VSS}
T {Two units} 340 750 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=M45 l=0.2u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.159p ad=0.114p ps=3.02u pd=2.12u}
C {lab_pin.sym} 820 670 2 0 {name=l177 sig_type=std_logic lab=p2}
C {lab_pin.sym} 780 700 0 0 {name=l178 sig_type=std_logic lab=xn}
C {lab_pin.sym} 820 730 2 0 {name=l179 sig_type=std_logic lab=p2}
C {lab_pin.sym} 820 700 2 0 {name=l180 sig_type=std_logic lab=VSS}
T {Four units} 740 750 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=M46 l=0.2u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.273p ad=0.228p ps=5.14u pd=4.24u}
C {lab_pin.sym} 1220 670 2 0 {name=l181 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1180 700 0 0 {name=l182 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1220 730 2 0 {name=l183 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1220 700 2 0 {name=l184 sig_type=std_logic lab=VSS}
T {Eight units} 1140 750 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=M47 l=0.2u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.501p ad=0.456p ps=9.38u pd=8.48u}
C {lab_pin.sym} 1620 670 2 0 {name=l185 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1580 700 0 0 {name=l186 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1620 730 2 0 {name=l187 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1620 700 2 0 {name=l188 sig_type=std_logic lab=VSS}
T {16 units} 1540 750 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2000 700 0 0 {name=M48 l=0.2u w=4.8u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.957p ad=0.912p ps=17.86u pd=16.96u}
C {lab_pin.sym} 2020 670 2 0 {name=l189 sig_type=std_logic lab=p5}
C {lab_pin.sym} 1980 700 0 0 {name=l190 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2020 730 2 0 {name=l191 sig_type=std_logic lab=p5}
C {lab_pin.sym} 2020 700 2 0 {name=l192 sig_type=std_logic lab=VSS}
T {32 units} 1940 750 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2400 700 0 0 {name=M49 l=0.2u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.273p ad=0.228p ps=5.14u pd=4.24u}
C {lab_pin.sym} 2420 670 2 0 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 700 0 0 {name=l194 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2420 730 2 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 700 2 0 {name=l196 sig_type=std_logic lab=VSS}
T {Always on, 8 units. One unit balances
the off unit M42. The other 7 cancel the
offset that the mux resistance on in (and
none on ref) adds through kickback, so
code 32 reads near zero in the receiver.} 2340 750 0 0 0.2 0.2 {}

T {WIRE LOADS} -40 950 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 1100 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l197 sig_type=std_logic lab=in}
C {lab_pin.sym} 0 1130 0 0 {name=l198 sig_type=std_logic lab=VSS}
T {20 um to the two gate fingers} -60 1150 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 400 1100 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 1070 0 0 {name=l199 sig_type=std_logic lab=ref}
C {lab_pin.sym} 400 1130 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {Matches in} 340 1150 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 800 1100 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l201 sig_type=std_logic lab=clk}
C {lab_pin.sym} 800 1130 0 0 {name=l202 sig_type=std_logic lab=VSS}
T {30 um over tail and resets} 740 1150 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 1200 1100 0 0 {name=C4 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1200 1070 0 0 {name=l203 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1200 1130 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {15 um along the trim row} 1140 1150 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 1600 1100 0 0 {name=C5 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1600 1070 0 0 {name=l205 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1600 1130 0 0 {name=l206 sig_type=std_logic lab=VSS}
T {Matches xp} 1540 1150 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 2000 1100 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 1070 0 0 {name=l207 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2000 1130 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {10 um} 1940 1150 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 2400 1100 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 1070 0 0 {name=l209 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2400 1130 0 0 {name=l210 sig_type=std_logic lab=VSS}
T {10 um} 2340 1150 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 2800 1100 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2800 1070 0 0 {name=l211 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2800 1130 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {10 um} 2740 1150 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 3200 1100 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3200 1070 0 0 {name=l213 sig_type=std_logic lab=b5}
C {lab_pin.sym} 3200 1130 0 0 {name=l214 sig_type=std_logic lab=VSS}
T {10 um across 32 units} 3140 1150 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 3600 1100 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3600 1070 0 0 {name=l215 sig_type=std_logic lab=p5}
C {lab_pin.sym} 3600 1130 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {Matches b5} 3540 1150 0 0 0.2 0.2 {}
