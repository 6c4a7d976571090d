v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=d0}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=d1}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -180 0 0 {name=p4 lab=q}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
T {CLOCK INVERTER} -40 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {drives ten clocked gates, 2:1 for equal edges} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {half of MP1} 40 140 0 0 0.2 0.2 {}
T {FIRST BIT LATCH} 260 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 -230 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l10 sig_type=std_logic lab=d0}
C {lab_pin.sym} 320 -170 0 1 {name=l11 sig_type=std_logic lab=hold0_up}
C {lab_pin.sym} 320 -200 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {stack of two, 2 ns to settle} 340 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 -130 0 1 {name=l13 sig_type=std_logic lab=hold0_up}
C {lab_pin.sym} 280 -100 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 -70 0 1 {name=l15 sig_type=std_logic lab=hold0}
C {lab_pin.sym} 320 -100 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {same as MP2} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 70 0 1 {name=l17 sig_type=std_logic lab=hold0}
C {lab_pin.sym} 280 100 0 0 {name=l18 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 320 130 0 1 {name=l19 sig_type=std_logic lab=hold0_down}
C {lab_pin.sym} 320 100 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {half of the PMOS stack} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 170 0 1 {name=l21 sig_type=std_logic lab=hold0_down}
C {lab_pin.sym} 280 200 0 0 {name=l22 sig_type=std_logic lab=d0}
C {lab_pin.sym} 320 230 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {same as MN2} 340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 -130 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -100 0 0 {name=l26 sig_type=std_logic lab=hold0}
C {lab_pin.sym} 620 -70 0 1 {name=l27 sig_type=std_logic lab=even}
C {lab_pin.sym} 620 -100 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {restores polarity, light load on hold0} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 70 0 1 {name=l29 sig_type=std_logic lab=even}
C {lab_pin.sym} 580 100 0 0 {name=l30 sig_type=std_logic lab=hold0}
C {lab_pin.sym} 620 130 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {half of MP4} 640 140 0 0 0.2 0.2 {}
T {SECOND BIT LATCHES} 860 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 -230 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -200 0 0 {name=l34 sig_type=std_logic lab=d1}
C {lab_pin.sym} 920 -170 0 1 {name=l35 sig_type=std_logic lab=hold1_up}
C {lab_pin.sym} 920 -200 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {as the first bit latch} 940 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 -130 0 1 {name=l37 sig_type=std_logic lab=hold1_up}
C {lab_pin.sym} 880 -100 0 0 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 920 -70 0 1 {name=l39 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 920 -100 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {as MP5} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 920 70 0 1 {name=l41 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 880 100 0 0 {name=l42 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 920 130 0 1 {name=l43 sig_type=std_logic lab=hold1_down}
C {lab_pin.sym} 920 100 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {half of the PMOS stack} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 920 170 0 1 {name=l45 sig_type=std_logic lab=hold1_down}
C {lab_pin.sym} 880 200 0 0 {name=l46 sig_type=std_logic lab=d1}
C {lab_pin.sym} 920 230 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {as MN5} 940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 -230 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l50 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 1220 -170 0 1 {name=l51 sig_type=std_logic lab=odd_up}
C {lab_pin.sym} 1220 -200 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {opposite phase, same size} 1240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MP8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 -130 0 1 {name=l53 sig_type=std_logic lab=odd_up}
C {lab_pin.sym} 1180 -100 0 0 {name=l54 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1220 -70 0 1 {name=l55 sig_type=std_logic lab=odd}
C {lab_pin.sym} 1220 -100 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {as MP7} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 70 0 1 {name=l57 sig_type=std_logic lab=odd}
C {lab_pin.sym} 1180 100 0 0 {name=l58 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 130 0 1 {name=l59 sig_type=std_logic lab=odd_down}
C {lab_pin.sym} 1220 100 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {half of the PMOS stack} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 170 0 1 {name=l61 sig_type=std_logic lab=odd_down}
C {lab_pin.sym} 1180 200 0 0 {name=l62 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 1220 230 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {as MN7} 1240 240 0 0 0.2 0.2 {}
T {OUTPUT MUX} 1460 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MP9 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {lab_pin.sym} 1520 -230 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -200 0 0 {name=l66 sig_type=std_logic lab=even}
C {lab_pin.sym} 1520 -170 0 1 {name=l67 sig_type=std_logic lab=pass0_up}
C {lab_pin.sym} 1520 -200 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {qb edge well inside 100 ps at slow} 1540 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MP10 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {lab_pin.sym} 1520 -130 0 1 {name=l69 sig_type=std_logic lab=pass0_up}
C {lab_pin.sym} 1480 -100 0 0 {name=l70 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1520 -70 0 1 {name=l71 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1520 -100 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {as MP9} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MN9 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {lab_pin.sym} 1520 70 0 1 {name=l73 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1480 100 0 0 {name=l74 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1520 130 0 1 {name=l75 sig_type=std_logic lab=pass0_down}
C {lab_pin.sym} 1520 100 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {half of the PMOS stack} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MN10 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {lab_pin.sym} 1520 170 0 1 {name=l77 sig_type=std_logic lab=pass0_down}
C {lab_pin.sym} 1480 200 0 0 {name=l78 sig_type=std_logic lab=even}
C {lab_pin.sym} 1520 230 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {as MN9} 1540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MP11 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {lab_pin.sym} 1820 -230 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -200 0 0 {name=l82 sig_type=std_logic lab=odd}
C {lab_pin.sym} 1820 -170 0 1 {name=l83 sig_type=std_logic lab=pass1_up}
C {lab_pin.sym} 1820 -200 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {matches the even branch} 1840 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MP12 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {lab_pin.sym} 1820 -130 0 1 {name=l85 sig_type=std_logic lab=pass1_up}
C {lab_pin.sym} 1780 -100 0 0 {name=l86 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1820 -70 0 1 {name=l87 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1820 -100 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {as MP11} 1840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MN11 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {lab_pin.sym} 1820 70 0 1 {name=l89 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1780 100 0 0 {name=l90 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1820 130 0 1 {name=l91 sig_type=std_logic lab=pass1_down}
C {lab_pin.sym} 1820 100 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {matches the even branch} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MN12 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {lab_pin.sym} 1820 170 0 1 {name=l93 sig_type=std_logic lab=pass1_down}
C {lab_pin.sym} 1780 200 0 0 {name=l94 sig_type=std_logic lab=odd}
C {lab_pin.sym} 1820 230 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {as MN11} 1840 240 0 0 0.2 0.2 {}
T {OUTPUT INVERTER} 2060 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=MP13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2120 -130 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 -100 0 0 {name=l98 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2120 -70 0 1 {name=l99 sig_type=std_logic lab=q}
C {lab_pin.sym} 2120 -100 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {drives 50 um of route and the tx_mux4 retiming latch} 2140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MN13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 70 0 1 {name=l101 sig_type=std_logic lab=q}
C {lab_pin.sym} 2080 100 0 0 {name=l102 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2120 130 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 100 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {half of MP13} 2140 140 0 0 0.2 0.2 {}
T {WIRE LOADS} 2400 -320 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l105 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2400 30 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {clk across the cell, about 20 um} 2420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2600 0 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l107 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 2600 30 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {clkb across the cell, about 20 um} 2620 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 0 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 1 {name=l109 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2800 30 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {qb joins both mux branches, about 8 um} 2820 40 0 0 0.2 0.2 {}
