v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -700 -700 0 0 0.4 0.4 {}
C {ipin.sym} -600 -600 0 0 {name=p1 lab=sb}
C {ipin.sym} -600 -560 0 0 {name=p2 lab=rb}
C {opin.sym} -500 -520 0 0 {name=p3 lab=q}
C {opin.sym} -500 -480 0 0 {name=p4 lab=qb}
C {iopin.sym} -600 -440 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=VSS}

T {INPUT BUFFERS} -40 -700 0 0 0.4 0.4 {}
T {The slicer outputs drive buffers rather than the NAND gates. A NAND input
loads its driver differently with the latch set or reset, and on the slicer
outputs that moved the threshold by 5 mV with the previous decision.} -40 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 -530 2 0 {name=l1 sig_type=std_logic lab=set}
C {lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 -470 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -500 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {Small, to keep the slicer
output load near 2 fF} -60 -450 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 -530 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -500 0 0 {name=l6 sig_type=std_logic lab=sb}
C {lab_pin.sym} 420 -470 2 0 {name=l7 sig_type=std_logic lab=set}
C {lab_pin.sym} 420 -500 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {Twice the nMOS; switches near
mid-rail, below the common-mode
dip of the losing slicer output} 340 -450 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 -500 0 0 {name=M3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 820 -530 2 0 {name=l9 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 780 -500 0 0 {name=l10 sig_type=std_logic lab=set}
C {lab_pin.sym} 820 -470 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -500 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {Fan-out of two into the NAND} 740 -450 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1220 -530 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -500 0 0 {name=l14 sig_type=std_logic lab=set}
C {lab_pin.sym} 1220 -470 2 0 {name=l15 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 1220 -500 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {Twice the nMOS} 1140 -450 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -500 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1620 -530 2 0 {name=l17 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1580 -500 0 0 {name=l18 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1620 -470 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -500 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {Matches M1} 1540 -450 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -500 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 -530 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -500 0 0 {name=l22 sig_type=std_logic lab=rb}
C {lab_pin.sym} 2020 -470 2 0 {name=l23 sig_type=std_logic lab=reset}
C {lab_pin.sym} 2020 -500 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {Matches M2} 1940 -450 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -500 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 2420 -530 2 0 {name=l25 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 2380 -500 0 0 {name=l26 sig_type=std_logic lab=reset}
C {lab_pin.sym} 2420 -470 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -500 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {Matches M3} 2340 -450 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -500 0 0 {name=M8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 2820 -530 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 -500 0 0 {name=l30 sig_type=std_logic lab=reset}
C {lab_pin.sym} 2820 -470 2 0 {name=l31 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 2820 -500 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {Matches M4} 2740 -450 0 0 0.2 0.2 {}

T {NAND LATCH} -40 -250 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 20 -130 2 0 {name=l33 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 -100 0 0 {name=l34 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 20 -70 2 0 {name=l35 sig_type=std_logic lab=q_stack}
C {lab_pin.sym} 20 -100 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {Stack of two, each twice the
inverter nMOS} -60 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M10 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 420 -130 2 0 {name=l37 sig_type=std_logic lab=q_stack}
C {lab_pin.sym} 380 -100 0 0 {name=l38 sig_type=std_logic lab=qb}
C {lab_pin.sym} 420 -70 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -100 2 0 {name=l40 sig_type=std_logic lab=VSS}
T {Stack of two} 340 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 820 -130 2 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -100 0 0 {name=l42 sig_type=std_logic lab=set_b}
C {lab_pin.sym} 820 -70 2 0 {name=l43 sig_type=std_logic lab=q}
C {lab_pin.sym} 820 -100 2 0 {name=l44 sig_type=std_logic lab=VDD}
T {Sets q; sized for the
demux pass gate and wire} 740 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1220 -130 2 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -100 0 0 {name=l46 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 -70 2 0 {name=l47 sig_type=std_logic lab=q}
C {lab_pin.sym} 1220 -100 2 0 {name=l48 sig_type=std_logic lab=VDD}
T {Holds q} 1140 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=M13 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 1620 -130 2 0 {name=l49 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1580 -100 0 0 {name=l50 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 1620 -70 2 0 {name=l51 sig_type=std_logic lab=qb_stack}
C {lab_pin.sym} 1620 -100 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {Matches M9} 1540 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=M14 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 2020 -130 2 0 {name=l53 sig_type=std_logic lab=qb_stack}
C {lab_pin.sym} 1980 -100 0 0 {name=l54 sig_type=std_logic lab=q}
C {lab_pin.sym} 2020 -70 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -100 2 0 {name=l56 sig_type=std_logic lab=VSS}
T {Matches M10} 1940 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=M15 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 2420 -130 2 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -100 0 0 {name=l58 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 2420 -70 2 0 {name=l59 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2420 -100 2 0 {name=l60 sig_type=std_logic lab=VDD}
T {Matches M11} 2340 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -100 0 0 {name=M16 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 2820 -130 2 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 -100 0 0 {name=l62 sig_type=std_logic lab=q}
C {lab_pin.sym} 2820 -70 2 0 {name=l63 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2820 -100 2 0 {name=l64 sig_type=std_logic lab=VDD}
T {Matches M12} 2740 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -100 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3220 -130 2 0 {name=l69 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3180 -100 0 0 {name=l70 sig_type=std_logic lab=set}
C {lab_pin.sym} 3220 -70 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 -100 2 0 {name=l72 sig_type=std_logic lab=VSS}
T {Pulls qb down from set, one stage
before q rises, so both outputs
settle together} 3140 -50 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -100 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3620 -130 2 0 {name=l73 sig_type=std_logic lab=q}
C {lab_pin.sym} 3580 -100 0 0 {name=l74 sig_type=std_logic lab=reset}
C {lab_pin.sym} 3620 -70 2 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 -100 2 0 {name=l76 sig_type=std_logic lab=VSS}
T {Matches M17} 3540 -50 0 0 0.2 0.2 {}

T {WIRE LOADS} -40 150 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l65 sig_type=std_logic lab=q}
C {lab_pin.sym} 0 330 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {20 um to the demux} -60 350 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 400 300 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l67 sig_type=std_logic lab=qb}
C {lab_pin.sym} 400 330 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {Matches q} 340 350 0 0 0.2 0.2 {}
