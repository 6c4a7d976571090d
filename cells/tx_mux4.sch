v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=d0}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=d1}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=d2}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=d3}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=ck0}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=ck90}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=ck180}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=ck270}
C {opin.sym} -400 -80 0 0 {name=p9 lab=q}
C {iopin.sym} -400 -40 0 0 {name=p10 lab=VDD}
C {iopin.sym} -400 0 0 0 {name=p11 lab=VSS}
T {CLOCK BUFFERS} -40 -420 0 0 0.3 0.3 {}
T {Each buffer inverts, so cN is the input phase 180 degrees away, one inverter delay late.} -40 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=ck180}
C {lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=c0}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {about 25 fF of gates and route, 60 ps edges} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=c0}
C {lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=ck180}
C {lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {half of MP1} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 320 -130 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l10 sig_type=std_logic lab=ck270}
C {lab_pin.sym} 320 -70 0 1 {name=l11 sig_type=std_logic lab=c90}
C {lab_pin.sym} 320 -100 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {same as MP1 so the four phases stay matched} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 320 70 0 1 {name=l13 sig_type=std_logic lab=c90}
C {lab_pin.sym} 280 100 0 0 {name=l14 sig_type=std_logic lab=ck270}
C {lab_pin.sym} 320 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {same as MN1} 340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 620 -130 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -100 0 0 {name=l18 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 620 -70 0 1 {name=l19 sig_type=std_logic lab=c180}
C {lab_pin.sym} 620 -100 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {same as MP1} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 620 70 0 1 {name=l21 sig_type=std_logic lab=c180}
C {lab_pin.sym} 580 100 0 0 {name=l22 sig_type=std_logic lab=ck0}
C {lab_pin.sym} 620 130 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {same as MN1} 640 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MP4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 920 -130 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -100 0 0 {name=l26 sig_type=std_logic lab=ck90}
C {lab_pin.sym} 920 -70 0 1 {name=l27 sig_type=std_logic lab=c270}
C {lab_pin.sym} 920 -100 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {same as MP1} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MN4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 920 70 0 1 {name=l29 sig_type=std_logic lab=c270}
C {lab_pin.sym} 880 100 0 0 {name=l30 sig_type=std_logic lab=ck90}
C {lab_pin.sym} 920 130 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 100 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {same as MN1} 940 140 0 0 0.2 0.2 {}
T {RETIMING FLOPS} 1160 -420 0 0 0.3 0.3 {}
T {d0 and d1 are taken on the rising edge of c270, d2 and d3 on the rising edge of c90.} 1160 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MP5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 -230 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l34 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1220 -170 0 1 {name=l35 sig_type=std_logic lab=master0_up}
C {lab_pin.sym} 1220 -200 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {master stack, 1 ns to settle} 1240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 -130 0 1 {name=l37 sig_type=std_logic lab=master0_up}
C {lab_pin.sym} 1180 -100 0 0 {name=l38 sig_type=std_logic lab=c270}
C {lab_pin.sym} 1220 -70 0 1 {name=l39 sig_type=std_logic lab=master0}
C {lab_pin.sym} 1220 -100 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {as MP5} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MN5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 70 0 1 {name=l41 sig_type=std_logic lab=master0}
C {lab_pin.sym} 1180 100 0 0 {name=l42 sig_type=std_logic lab=c90}
C {lab_pin.sym} 1220 130 0 1 {name=l43 sig_type=std_logic lab=master0_down}
C {lab_pin.sym} 1220 100 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {half of the PMOS stack} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 170 0 1 {name=l45 sig_type=std_logic lab=master0_down}
C {lab_pin.sym} 1180 200 0 0 {name=l46 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1220 230 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {as MN5} 1240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MP7 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {lab_pin.sym} 1520 -230 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 -200 0 0 {name=l50 sig_type=std_logic lab=master0}
C {lab_pin.sym} 1520 -170 0 1 {name=l51 sig_type=std_logic lab=retimed0_up}
C {lab_pin.sym} 1520 -200 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {slave drives two 3 um mux gates} 1540 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MP8 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {lab_pin.sym} 1520 -130 0 1 {name=l53 sig_type=std_logic lab=retimed0_up}
C {lab_pin.sym} 1480 -100 0 0 {name=l54 sig_type=std_logic lab=c90}
C {lab_pin.sym} 1520 -70 0 1 {name=l55 sig_type=std_logic lab=retimed0}
C {lab_pin.sym} 1520 -100 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {as MP7} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MN7 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {lab_pin.sym} 1520 70 0 1 {name=l57 sig_type=std_logic lab=retimed0}
C {lab_pin.sym} 1480 100 0 0 {name=l58 sig_type=std_logic lab=c270}
C {lab_pin.sym} 1520 130 0 1 {name=l59 sig_type=std_logic lab=retimed0_down}
C {lab_pin.sym} 1520 100 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {half of the PMOS stack} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MN8 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {lab_pin.sym} 1520 170 0 1 {name=l61 sig_type=std_logic lab=retimed0_down}
C {lab_pin.sym} 1480 200 0 0 {name=l62 sig_type=std_logic lab=master0}
C {lab_pin.sym} 1520 230 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {as MN7} 1540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 -230 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -200 0 0 {name=l66 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1820 -170 0 1 {name=l67 sig_type=std_logic lab=master1_up}
C {lab_pin.sym} 1820 -200 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {as MP5} 1840 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MP10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 -130 0 1 {name=l69 sig_type=std_logic lab=master1_up}
C {lab_pin.sym} 1780 -100 0 0 {name=l70 sig_type=std_logic lab=c270}
C {lab_pin.sym} 1820 -70 0 1 {name=l71 sig_type=std_logic lab=master1}
C {lab_pin.sym} 1820 -100 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {as MP6} 1840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MN9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1820 70 0 1 {name=l73 sig_type=std_logic lab=master1}
C {lab_pin.sym} 1780 100 0 0 {name=l74 sig_type=std_logic lab=c90}
C {lab_pin.sym} 1820 130 0 1 {name=l75 sig_type=std_logic lab=master1_down}
C {lab_pin.sym} 1820 100 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {as MN5} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MN10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1820 170 0 1 {name=l77 sig_type=std_logic lab=master1_down}
C {lab_pin.sym} 1780 200 0 0 {name=l78 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1820 230 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 200 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {as MN6} 1840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=MP11 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {lab_pin.sym} 2120 -230 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 -200 0 0 {name=l82 sig_type=std_logic lab=master1}
C {lab_pin.sym} 2120 -170 0 1 {name=l83 sig_type=std_logic lab=retimed1_up}
C {lab_pin.sym} 2120 -200 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {as MP7} 2140 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -100 0 0 {name=MP12 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {lab_pin.sym} 2120 -130 0 1 {name=l85 sig_type=std_logic lab=retimed1_up}
C {lab_pin.sym} 2080 -100 0 0 {name=l86 sig_type=std_logic lab=c90}
C {lab_pin.sym} 2120 -70 0 1 {name=l87 sig_type=std_logic lab=retimed1}
C {lab_pin.sym} 2120 -100 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {as MP8} 2140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MN11 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {lab_pin.sym} 2120 70 0 1 {name=l89 sig_type=std_logic lab=retimed1}
C {lab_pin.sym} 2080 100 0 0 {name=l90 sig_type=std_logic lab=c270}
C {lab_pin.sym} 2120 130 0 1 {name=l91 sig_type=std_logic lab=retimed1_down}
C {lab_pin.sym} 2120 100 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {as MN7} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=MN12 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {lab_pin.sym} 2120 170 0 1 {name=l93 sig_type=std_logic lab=retimed1_down}
C {lab_pin.sym} 2080 200 0 0 {name=l94 sig_type=std_logic lab=master1}
C {lab_pin.sym} 2120 230 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 200 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {as MN8} 2140 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=MP13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 -230 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 -200 0 0 {name=l98 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2420 -170 0 1 {name=l99 sig_type=std_logic lab=master2_up}
C {lab_pin.sym} 2420 -200 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {as MP5} 2440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=MP14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 -130 0 1 {name=l101 sig_type=std_logic lab=master2_up}
C {lab_pin.sym} 2380 -100 0 0 {name=l102 sig_type=std_logic lab=c90}
C {lab_pin.sym} 2420 -70 0 1 {name=l103 sig_type=std_logic lab=master2}
C {lab_pin.sym} 2420 -100 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {as MP6} 2440 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MN13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2420 70 0 1 {name=l105 sig_type=std_logic lab=master2}
C {lab_pin.sym} 2380 100 0 0 {name=l106 sig_type=std_logic lab=c270}
C {lab_pin.sym} 2420 130 0 1 {name=l107 sig_type=std_logic lab=master2_down}
C {lab_pin.sym} 2420 100 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {as MN5} 2440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MN14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2420 170 0 1 {name=l109 sig_type=std_logic lab=master2_down}
C {lab_pin.sym} 2380 200 0 0 {name=l110 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2420 230 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 200 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {as MN6} 2440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -200 0 0 {name=MP15 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {lab_pin.sym} 2720 -230 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2680 -200 0 0 {name=l114 sig_type=std_logic lab=master2}
C {lab_pin.sym} 2720 -170 0 1 {name=l115 sig_type=std_logic lab=retimed2_up}
C {lab_pin.sym} 2720 -200 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {as MP7} 2740 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -100 0 0 {name=MP16 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {lab_pin.sym} 2720 -130 0 1 {name=l117 sig_type=std_logic lab=retimed2_up}
C {lab_pin.sym} 2680 -100 0 0 {name=l118 sig_type=std_logic lab=c270}
C {lab_pin.sym} 2720 -70 0 1 {name=l119 sig_type=std_logic lab=retimed2}
C {lab_pin.sym} 2720 -100 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {as MP8} 2740 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 100 0 0 {name=MN15 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {lab_pin.sym} 2720 70 0 1 {name=l121 sig_type=std_logic lab=retimed2}
C {lab_pin.sym} 2680 100 0 0 {name=l122 sig_type=std_logic lab=c90}
C {lab_pin.sym} 2720 130 0 1 {name=l123 sig_type=std_logic lab=retimed2_down}
C {lab_pin.sym} 2720 100 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {as MN7} 2740 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 200 0 0 {name=MN16 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {lab_pin.sym} 2720 170 0 1 {name=l125 sig_type=std_logic lab=retimed2_down}
C {lab_pin.sym} 2680 200 0 0 {name=l126 sig_type=std_logic lab=master2}
C {lab_pin.sym} 2720 230 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 200 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {as MN8} 2740 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -200 0 0 {name=MP17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3020 -230 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 -200 0 0 {name=l130 sig_type=std_logic lab=d3}
C {lab_pin.sym} 3020 -170 0 1 {name=l131 sig_type=std_logic lab=master3_up}
C {lab_pin.sym} 3020 -200 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {as MP5} 3040 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -100 0 0 {name=MP18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3020 -130 0 1 {name=l133 sig_type=std_logic lab=master3_up}
C {lab_pin.sym} 2980 -100 0 0 {name=l134 sig_type=std_logic lab=c90}
C {lab_pin.sym} 3020 -70 0 1 {name=l135 sig_type=std_logic lab=master3}
C {lab_pin.sym} 3020 -100 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {as MP6} 3040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=MN17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3020 70 0 1 {name=l137 sig_type=std_logic lab=master3}
C {lab_pin.sym} 2980 100 0 0 {name=l138 sig_type=std_logic lab=c270}
C {lab_pin.sym} 3020 130 0 1 {name=l139 sig_type=std_logic lab=master3_down}
C {lab_pin.sym} 3020 100 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {as MN5} 3040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 200 0 0 {name=MN18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3020 170 0 1 {name=l141 sig_type=std_logic lab=master3_down}
C {lab_pin.sym} 2980 200 0 0 {name=l142 sig_type=std_logic lab=d3}
C {lab_pin.sym} 3020 230 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 200 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {as MN6} 3040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -200 0 0 {name=MP19 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {lab_pin.sym} 3320 -230 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3280 -200 0 0 {name=l146 sig_type=std_logic lab=master3}
C {lab_pin.sym} 3320 -170 0 1 {name=l147 sig_type=std_logic lab=retimed3_up}
C {lab_pin.sym} 3320 -200 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {as MP7} 3340 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -100 0 0 {name=MP20 l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.476p ad=0.476p ps=3.48u pd=3.48u}
C {lab_pin.sym} 3320 -130 0 1 {name=l149 sig_type=std_logic lab=retimed3_up}
C {lab_pin.sym} 3280 -100 0 0 {name=l150 sig_type=std_logic lab=c270}
C {lab_pin.sym} 3320 -70 0 1 {name=l151 sig_type=std_logic lab=retimed3}
C {lab_pin.sym} 3320 -100 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {as MP8} 3340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 100 0 0 {name=MN19 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {lab_pin.sym} 3320 70 0 1 {name=l153 sig_type=std_logic lab=retimed3}
C {lab_pin.sym} 3280 100 0 0 {name=l154 sig_type=std_logic lab=c90}
C {lab_pin.sym} 3320 130 0 1 {name=l155 sig_type=std_logic lab=retimed3_down}
C {lab_pin.sym} 3320 100 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {as MN7} 3340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 200 0 0 {name=MN20 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {lab_pin.sym} 3320 170 0 1 {name=l157 sig_type=std_logic lab=retimed3_down}
C {lab_pin.sym} 3280 200 0 0 {name=l158 sig_type=std_logic lab=master3}
C {lab_pin.sym} 3320 230 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 200 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {as MN8} 3340 240 0 0 0.2 0.2 {}
T {4:1 SELECT} 3560 -420 0 0 0.3 0.3 {}
T {Branch K conducts while c(90K) and c(90K-90) are both high. The clock devices sit next to qb so that a closing branch does not dump its stack charge onto it.} 3560 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -300 0 0 {name=MP21 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 3620 -330 0 1 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 -300 0 0 {name=l162 sig_type=std_logic lab=retimed0}
C {lab_pin.sym} 3620 -270 0 1 {name=l163 sig_type=std_logic lab=branch0_up2}
C {lab_pin.sym} 3620 -300 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {stack of three, qb settles in 100 ps} 3640 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -200 0 0 {name=MP22 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 3620 -230 0 1 {name=l165 sig_type=std_logic lab=branch0_up2}
C {lab_pin.sym} 3580 -200 0 0 {name=l166 sig_type=std_logic lab=c90}
C {lab_pin.sym} 3620 -170 0 1 {name=l167 sig_type=std_logic lab=branch0_up1}
C {lab_pin.sym} 3620 -200 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {as MP21} 3640 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -100 0 0 {name=MP23 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 3620 -130 0 1 {name=l169 sig_type=std_logic lab=branch0_up1}
C {lab_pin.sym} 3580 -100 0 0 {name=l170 sig_type=std_logic lab=c180}
C {lab_pin.sym} 3620 -70 0 1 {name=l171 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3620 -100 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {as MP21} 3640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 100 0 0 {name=MN21 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 3620 70 0 1 {name=l173 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3580 100 0 0 {name=l174 sig_type=std_logic lab=c0}
C {lab_pin.sym} 3620 130 0 1 {name=l175 sig_type=std_logic lab=branch0_down1}
C {lab_pin.sym} 3620 100 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {half of the PMOS stack} 3640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 0 {name=MN22 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 3620 170 0 1 {name=l177 sig_type=std_logic lab=branch0_down1}
C {lab_pin.sym} 3580 200 0 0 {name=l178 sig_type=std_logic lab=c270}
C {lab_pin.sym} 3620 230 0 1 {name=l179 sig_type=std_logic lab=branch0_down2}
C {lab_pin.sym} 3620 200 0 1 {name=l180 sig_type=std_logic lab=VSS}
T {as MN21} 3640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 300 0 0 {name=MN23 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 3620 270 0 1 {name=l181 sig_type=std_logic lab=branch0_down2}
C {lab_pin.sym} 3580 300 0 0 {name=l182 sig_type=std_logic lab=retimed0}
C {lab_pin.sym} 3620 330 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 300 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {as MN21} 3640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -300 0 0 {name=MP24 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 3920 -330 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3880 -300 0 0 {name=l186 sig_type=std_logic lab=retimed1}
C {lab_pin.sym} 3920 -270 0 1 {name=l187 sig_type=std_logic lab=branch1_up2}
C {lab_pin.sym} 3920 -300 0 1 {name=l188 sig_type=std_logic lab=VDD}
T {as branch 0} 3940 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -200 0 0 {name=MP25 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 3920 -230 0 1 {name=l189 sig_type=std_logic lab=branch1_up2}
C {lab_pin.sym} 3880 -200 0 0 {name=l190 sig_type=std_logic lab=c180}
C {lab_pin.sym} 3920 -170 0 1 {name=l191 sig_type=std_logic lab=branch1_up1}
C {lab_pin.sym} 3920 -200 0 1 {name=l192 sig_type=std_logic lab=VDD}
T {as branch 0} 3940 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -100 0 0 {name=MP26 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 3920 -130 0 1 {name=l193 sig_type=std_logic lab=branch1_up1}
C {lab_pin.sym} 3880 -100 0 0 {name=l194 sig_type=std_logic lab=c270}
C {lab_pin.sym} 3920 -70 0 1 {name=l195 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3920 -100 0 1 {name=l196 sig_type=std_logic lab=VDD}
T {as branch 0} 3940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 100 0 0 {name=MN24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 3920 70 0 1 {name=l197 sig_type=std_logic lab=qb}
C {lab_pin.sym} 3880 100 0 0 {name=l198 sig_type=std_logic lab=c90}
C {lab_pin.sym} 3920 130 0 1 {name=l199 sig_type=std_logic lab=branch1_down1}
C {lab_pin.sym} 3920 100 0 1 {name=l200 sig_type=std_logic lab=VSS}
T {as branch 0} 3940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 200 0 0 {name=MN25 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 3920 170 0 1 {name=l201 sig_type=std_logic lab=branch1_down1}
C {lab_pin.sym} 3880 200 0 0 {name=l202 sig_type=std_logic lab=c0}
C {lab_pin.sym} 3920 230 0 1 {name=l203 sig_type=std_logic lab=branch1_down2}
C {lab_pin.sym} 3920 200 0 1 {name=l204 sig_type=std_logic lab=VSS}
T {as branch 0} 3940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 300 0 0 {name=MN26 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 3920 270 0 1 {name=l205 sig_type=std_logic lab=branch1_down2}
C {lab_pin.sym} 3880 300 0 0 {name=l206 sig_type=std_logic lab=retimed1}
C {lab_pin.sym} 3920 330 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3920 300 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {as branch 0} 3940 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -300 0 0 {name=MP27 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 4220 -330 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4180 -300 0 0 {name=l210 sig_type=std_logic lab=retimed2}
C {lab_pin.sym} 4220 -270 0 1 {name=l211 sig_type=std_logic lab=branch2_up2}
C {lab_pin.sym} 4220 -300 0 1 {name=l212 sig_type=std_logic lab=VDD}
T {as branch 0} 4240 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -200 0 0 {name=MP28 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 4220 -230 0 1 {name=l213 sig_type=std_logic lab=branch2_up2}
C {lab_pin.sym} 4180 -200 0 0 {name=l214 sig_type=std_logic lab=c270}
C {lab_pin.sym} 4220 -170 0 1 {name=l215 sig_type=std_logic lab=branch2_up1}
C {lab_pin.sym} 4220 -200 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {as branch 0} 4240 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -100 0 0 {name=MP29 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 4220 -130 0 1 {name=l217 sig_type=std_logic lab=branch2_up1}
C {lab_pin.sym} 4180 -100 0 0 {name=l218 sig_type=std_logic lab=c0}
C {lab_pin.sym} 4220 -70 0 1 {name=l219 sig_type=std_logic lab=qb}
C {lab_pin.sym} 4220 -100 0 1 {name=l220 sig_type=std_logic lab=VDD}
T {as branch 0} 4240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 100 0 0 {name=MN27 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 4220 70 0 1 {name=l221 sig_type=std_logic lab=qb}
C {lab_pin.sym} 4180 100 0 0 {name=l222 sig_type=std_logic lab=c180}
C {lab_pin.sym} 4220 130 0 1 {name=l223 sig_type=std_logic lab=branch2_down1}
C {lab_pin.sym} 4220 100 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {as branch 0} 4240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 200 0 0 {name=MN28 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 4220 170 0 1 {name=l225 sig_type=std_logic lab=branch2_down1}
C {lab_pin.sym} 4180 200 0 0 {name=l226 sig_type=std_logic lab=c90}
C {lab_pin.sym} 4220 230 0 1 {name=l227 sig_type=std_logic lab=branch2_down2}
C {lab_pin.sym} 4220 200 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {as branch 0} 4240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 300 0 0 {name=MN29 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 4220 270 0 1 {name=l229 sig_type=std_logic lab=branch2_down2}
C {lab_pin.sym} 4180 300 0 0 {name=l230 sig_type=std_logic lab=retimed2}
C {lab_pin.sym} 4220 330 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 300 0 1 {name=l232 sig_type=std_logic lab=VSS}
T {as branch 0} 4240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -300 0 0 {name=MP30 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 4520 -330 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4480 -300 0 0 {name=l234 sig_type=std_logic lab=retimed3}
C {lab_pin.sym} 4520 -270 0 1 {name=l235 sig_type=std_logic lab=branch3_up2}
C {lab_pin.sym} 4520 -300 0 1 {name=l236 sig_type=std_logic lab=VDD}
T {as branch 0} 4540 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -200 0 0 {name=MP31 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 4520 -230 0 1 {name=l237 sig_type=std_logic lab=branch3_up2}
C {lab_pin.sym} 4480 -200 0 0 {name=l238 sig_type=std_logic lab=c0}
C {lab_pin.sym} 4520 -170 0 1 {name=l239 sig_type=std_logic lab=branch3_up1}
C {lab_pin.sym} 4520 -200 0 1 {name=l240 sig_type=std_logic lab=VDD}
T {as branch 0} 4540 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -100 0 0 {name=MP32 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 4520 -130 0 1 {name=l241 sig_type=std_logic lab=branch3_up1}
C {lab_pin.sym} 4480 -100 0 0 {name=l242 sig_type=std_logic lab=c90}
C {lab_pin.sym} 4520 -70 0 1 {name=l243 sig_type=std_logic lab=qb}
C {lab_pin.sym} 4520 -100 0 1 {name=l244 sig_type=std_logic lab=VDD}
T {as branch 0} 4540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 100 0 0 {name=MN30 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 4520 70 0 1 {name=l245 sig_type=std_logic lab=qb}
C {lab_pin.sym} 4480 100 0 0 {name=l246 sig_type=std_logic lab=c270}
C {lab_pin.sym} 4520 130 0 1 {name=l247 sig_type=std_logic lab=branch3_down1}
C {lab_pin.sym} 4520 100 0 1 {name=l248 sig_type=std_logic lab=VSS}
T {as branch 0} 4540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 200 0 0 {name=MN31 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 4520 170 0 1 {name=l249 sig_type=std_logic lab=branch3_down1}
C {lab_pin.sym} 4480 200 0 0 {name=l250 sig_type=std_logic lab=c180}
C {lab_pin.sym} 4520 230 0 1 {name=l251 sig_type=std_logic lab=branch3_down2}
C {lab_pin.sym} 4520 200 0 1 {name=l252 sig_type=std_logic lab=VSS}
T {as branch 0} 4540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 300 0 0 {name=MN32 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 4520 270 0 1 {name=l253 sig_type=std_logic lab=branch3_down2}
C {lab_pin.sym} 4480 300 0 0 {name=l254 sig_type=std_logic lab=retimed3}
C {lab_pin.sym} 4520 330 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 300 0 1 {name=l256 sig_type=std_logic lab=VSS}
T {as branch 0} 4540 340 0 0 0.2 0.2 {}
T {OUTPUT INVERTER} 4760 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -100 0 0 {name=MP33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 4820 -130 0 1 {name=l257 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4780 -100 0 0 {name=l258 sig_type=std_logic lab=qb}
C {lab_pin.sym} 4820 -70 0 1 {name=l259 sig_type=std_logic lab=q}
C {lab_pin.sym} 4820 -100 0 1 {name=l260 sig_type=std_logic lab=VDD}
T {drives the tx_drv input stage and 20 um of route} 4840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 100 0 0 {name=MN33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 4820 70 0 1 {name=l261 sig_type=std_logic lab=q}
C {lab_pin.sym} 4780 100 0 0 {name=l262 sig_type=std_logic lab=qb}
C {lab_pin.sym} 4820 130 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 100 0 1 {name=l264 sig_type=std_logic lab=VSS}
T {half of MP33} 4840 140 0 0 0.2 0.2 {}
T {WIRE LOADS} 5100 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 5100 0 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 5100 -30 0 1 {name=l265 sig_type=std_logic lab=c0}
C {lab_pin.sym} 5100 30 0 1 {name=l266 sig_type=std_logic lab=VSS}
T {c0 to four mux branches, about 30 um} 5120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5300 0 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 5300 -30 0 1 {name=l267 sig_type=std_logic lab=c90}
C {lab_pin.sym} 5300 30 0 1 {name=l268 sig_type=std_logic lab=VSS}
T {c90 to mux and all four flops, about 40 um} 5320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5500 0 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 5500 -30 0 1 {name=l269 sig_type=std_logic lab=c180}
C {lab_pin.sym} 5500 30 0 1 {name=l270 sig_type=std_logic lab=VSS}
T {as c0} 5520 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5700 0 0 0 {name=C4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 5700 -30 0 1 {name=l271 sig_type=std_logic lab=c270}
C {lab_pin.sym} 5700 30 0 1 {name=l272 sig_type=std_logic lab=VSS}
T {as c90} 5720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5900 0 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5900 -30 0 1 {name=l273 sig_type=std_logic lab=qb}
C {lab_pin.sym} 5900 30 0 1 {name=l274 sig_type=std_logic lab=VSS}
T {qb joins four branches, about 15 um} 5920 40 0 0 0.2 0.2 {}
