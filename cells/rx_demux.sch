v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -700 -1300 0 0 0.4 0.4 {}
C {ipin.sym} -600 -1200 0 0 {name=p1 lab=d0}
C {ipin.sym} -600 -1160 0 0 {name=p2 lab=d1}
C {ipin.sym} -600 -1120 0 0 {name=p3 lab=d2}
C {ipin.sym} -600 -1080 0 0 {name=p4 lab=d3}
C {ipin.sym} -600 -1040 0 0 {name=p5 lab=ck0}
C {ipin.sym} -600 -1000 0 0 {name=p6 lab=ck90}
C {ipin.sym} -600 -960 0 0 {name=p7 lab=ck180}
C {ipin.sym} -600 -920 0 0 {name=p8 lab=ck270}
C {ipin.sym} -600 -880 0 0 {name=p9 lab=clk250}
C {opin.sym} -500 -840 0 0 {name=p10 lab=q0}
C {opin.sym} -500 -800 0 0 {name=p11 lab=q1}
C {opin.sym} -500 -760 0 0 {name=p12 lab=q2}
C {opin.sym} -500 -720 0 0 {name=p13 lab=q3}
C {opin.sym} -500 -680 0 0 {name=p14 lab=q4}
C {opin.sym} -500 -640 0 0 {name=p15 lab=q5}
C {opin.sym} -500 -600 0 0 {name=p16 lab=q6}
C {opin.sym} -500 -560 0 0 {name=p17 lab=q7}
C {iopin.sym} -600 -500 0 0 {name=p18 lab=VDD}
C {iopin.sym} -600 -460 0 0 {name=p19 lab=VSS}

T {LOCAL CLOCKS} -40 -1300 0 0 0.4 0.4 {}
T {Element order of every flip-flop bus below, left to right:
d0 on ck180, d1 on ck270, then x0 x1 d2 d3 on ck90 (aligned word a),
a on the rising edge of clk250 (early half e), then e and a on the falling edge (q0..q7).} -40 -1250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1000 0 0 {name=M1[3:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 -1030 2 0 {name=l1 sig_type=std_logic lab=ck0_b,ck90_b,ck180_b,ck270_b}
C {lab_pin.sym} -20 -1000 0 0 {name=l2 sig_type=std_logic lab=ck0,ck90,ck180,ck270}
C {lab_pin.sym} 20 -970 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -1000 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {One input inverter of the same size on each phase, so the four
ring phases see equal loads. The ck0 copy only balances the load.} -60 -950 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1000 0 0 {name=M2[3:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 -1030 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -1000 0 0 {name=l6 sig_type=std_logic lab=ck0,ck90,ck180,ck270}
C {lab_pin.sym} 420 -970 2 0 {name=l7 sig_type=std_logic lab=ck0_b,ck90_b,ck180_b,ck270_b}
C {lab_pin.sym} 420 -1000 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {Twice the nMOS width for equal edges} 340 -950 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1000 0 0 {name=M3[2:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 -1030 2 0 {name=l9 sig_type=std_logic lab=ck90_buf,ck180_buf,ck270_buf}
C {lab_pin.sym} 780 -1000 0 0 {name=l10 sig_type=std_logic lab=ck90_b,ck180_b,ck270_b}
C {lab_pin.sym} 820 -970 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -1000 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {Drives up to four flip-flops, about 8 fF} 740 -950 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1000 0 0 {name=M4[2:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 -1030 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -1000 0 0 {name=l14 sig_type=std_logic lab=ck90_b,ck180_b,ck270_b}
C {lab_pin.sym} 1220 -970 2 0 {name=l15 sig_type=std_logic lab=ck90_buf,ck180_buf,ck270_buf}
C {lab_pin.sym} 1220 -1000 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {Twice the nMOS width for equal edges} 1140 -950 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1000 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 -1030 2 0 {name=l17 sig_type=std_logic lab=clk250_b}
C {lab_pin.sym} 1580 -1000 0 0 {name=l18 sig_type=std_logic lab=clk250}
C {lab_pin.sym} 1620 -970 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 -1000 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {Drives twelve flip-flops and the second
stage, about 25 fF with wire} 1540 -950 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -1000 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2020 -1030 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -1000 0 0 {name=l22 sig_type=std_logic lab=clk250}
C {lab_pin.sym} 2020 -970 2 0 {name=l23 sig_type=std_logic lab=clk250_b}
C {lab_pin.sym} 2020 -1000 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {Twice the nMOS width for equal edges} 1940 -950 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -1000 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 -1030 2 0 {name=l25 sig_type=std_logic lab=clk250_buf}
C {lab_pin.sym} 2380 -1000 0 0 {name=l26 sig_type=std_logic lab=clk250_b}
C {lab_pin.sym} 2420 -970 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -1000 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {Drives twelve flip-flops, about 22 fF
with wire} 2340 -950 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -1000 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2820 -1030 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 -1000 0 0 {name=l30 sig_type=std_logic lab=clk250_b}
C {lab_pin.sym} 2820 -970 2 0 {name=l31 sig_type=std_logic lab=clk250_buf}
C {lab_pin.sym} 2820 -1000 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {Twice the nMOS width for equal edges} 2740 -950 0 0 0.2 0.2 {}

T {MASTER LATCHES} -40 -750 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=M9[17:0] l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 20 -630 2 0 {name=l33 sig_type=std_logic lab=d0,d1,x0,x1,d2,d3,a0,a1,a2,a3,e0,e1,e2,e3,a0,a1,a2,a3}
C {lab_pin.sym} -20 -600 0 0 {name=l34 sig_type=std_logic lab=ck180_b,ck270_b,4*ck90_b,4*clk250_b,8*clk250_buf}
C {lab_pin.sym} 20 -570 2 0 {name=l35 sig_type=std_logic lab=master[17:0]}
C {lab_pin.sym} 20 -600 2 0 {name=l36 sig_type=std_logic lab=VSS}
T {Pass gate, kept small because every
step has several hundred ps of margin} -60 -550 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=M10[17:0] l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 420 -630 2 0 {name=l37 sig_type=std_logic lab=d0,d1,x0,x1,d2,d3,a0,a1,a2,a3,e0,e1,e2,e3,a0,a1,a2,a3}
C {lab_pin.sym} 380 -600 0 0 {name=l38 sig_type=std_logic lab=ck180_buf,ck270_buf,4*ck90_buf,4*clk250_buf,8*clk250_b}
C {lab_pin.sym} 420 -570 2 0 {name=l39 sig_type=std_logic lab=master[17:0]}
C {lab_pin.sym} 420 -600 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {Same width as the nMOS, passes
the high level} 340 -550 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 -600 0 0 {name=M11[17:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 -630 2 0 {name=l41 sig_type=std_logic lab=master_b[17:0]}
C {lab_pin.sym} 780 -600 0 0 {name=l42 sig_type=std_logic lab=master[17:0]}
C {lab_pin.sym} 820 -570 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -600 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {Drives only the slave pass gate
and the master keeper} 740 -550 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=M12[17:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 -630 2 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -600 0 0 {name=l46 sig_type=std_logic lab=master[17:0]}
C {lab_pin.sym} 1220 -570 2 0 {name=l47 sig_type=std_logic lab=master_b[17:0]}
C {lab_pin.sym} 1220 -600 2 0 {name=l48 sig_type=std_logic lab=VDD}
T {Wider pMOS for equal edges} 1140 -550 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=M13[17:0] l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 1620 -630 2 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -600 0 0 {name=l50 sig_type=std_logic lab=master_b[17:0]}
C {lab_pin.sym} 1620 -570 2 0 {name=l51 sig_type=std_logic lab=master_up[17:0]}
C {lab_pin.sym} 1620 -600 2 0 {name=l52 sig_type=std_logic lab=VDD}
T {Keeper, only holds the node, so
near minimum width} 1540 -550 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -600 0 0 {name=M14[17:0] l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 2020 -630 2 0 {name=l53 sig_type=std_logic lab=master_up[17:0]}
C {lab_pin.sym} 1980 -600 0 0 {name=l54 sig_type=std_logic lab=ck180_b,ck270_b,4*ck90_b,4*clk250_b,8*clk250_buf}
C {lab_pin.sym} 2020 -570 2 0 {name=l55 sig_type=std_logic lab=master[17:0]}
C {lab_pin.sym} 2020 -600 2 0 {name=l56 sig_type=std_logic lab=VDD}
T {Keeper clock switch, off while the
pass gate writes} 1940 -550 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -600 0 0 {name=M15[17:0] l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 2420 -630 2 0 {name=l57 sig_type=std_logic lab=master[17:0]}
C {lab_pin.sym} 2380 -600 0 0 {name=l58 sig_type=std_logic lab=ck180_buf,ck270_buf,4*ck90_buf,4*clk250_buf,8*clk250_b}
C {lab_pin.sym} 2420 -570 2 0 {name=l59 sig_type=std_logic lab=master_dn[17:0]}
C {lab_pin.sym} 2420 -600 2 0 {name=l60 sig_type=std_logic lab=VSS}
T {Keeper clock switch, off while the
pass gate writes} 2340 -550 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -600 0 0 {name=M16[17:0] l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 2820 -630 2 0 {name=l61 sig_type=std_logic lab=master_dn[17:0]}
C {lab_pin.sym} 2780 -600 0 0 {name=l62 sig_type=std_logic lab=master_b[17:0]}
C {lab_pin.sym} 2820 -570 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -600 2 0 {name=l64 sig_type=std_logic lab=VSS}
T {Keeper, only holds the node, so
near minimum width} 2740 -550 0 0 0.2 0.2 {}

T {SLAVE LATCHES AND OUTPUTS} -40 -350 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M17[17:0] l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 20 -230 2 0 {name=l65 sig_type=std_logic lab=master_b[17:0]}
C {lab_pin.sym} -20 -200 0 0 {name=l66 sig_type=std_logic lab=ck180_buf,ck270_buf,4*ck90_buf,4*clk250_buf,8*clk250_b}
C {lab_pin.sym} 20 -170 2 0 {name=l67 sig_type=std_logic lab=slave[17:0]}
C {lab_pin.sym} 20 -200 2 0 {name=l68 sig_type=std_logic lab=VSS}
T {Pass gate, kept small because every
step has several hundred ps of margin} -60 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M18[17:0] l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 420 -230 2 0 {name=l69 sig_type=std_logic lab=master_b[17:0]}
C {lab_pin.sym} 380 -200 0 0 {name=l70 sig_type=std_logic lab=ck180_b,ck270_b,4*ck90_b,4*clk250_b,8*clk250_buf}
C {lab_pin.sym} 420 -170 2 0 {name=l71 sig_type=std_logic lab=slave[17:0]}
C {lab_pin.sym} 420 -200 2 0 {name=l72 sig_type=std_logic lab=VDD}
T {Same width as the nMOS, passes
the high level} 340 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=M19[17:0] l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 820 -230 2 0 {name=l73 sig_type=std_logic lab=slave_b[17:0]}
C {lab_pin.sym} 780 -200 0 0 {name=l74 sig_type=std_logic lab=slave[17:0]}
C {lab_pin.sym} 820 -170 2 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -200 2 0 {name=l76 sig_type=std_logic lab=VSS}
T {Feeds the keeper alone, kept small
to load the slave node lightly} 740 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M20[17:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 -230 2 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l78 sig_type=std_logic lab=slave[17:0]}
C {lab_pin.sym} 1220 -170 2 0 {name=l79 sig_type=std_logic lab=slave_b[17:0]}
C {lab_pin.sym} 1220 -200 2 0 {name=l80 sig_type=std_logic lab=VDD}
T {Wider pMOS for equal edges} 1140 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=M21[17:0] l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 1620 -230 2 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -200 0 0 {name=l82 sig_type=std_logic lab=slave_b[17:0]}
C {lab_pin.sym} 1620 -170 2 0 {name=l83 sig_type=std_logic lab=slave_up[17:0]}
C {lab_pin.sym} 1620 -200 2 0 {name=l84 sig_type=std_logic lab=VDD}
T {Keeper, only holds the node, so
near minimum width} 1540 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=M22[17:0] l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 2020 -230 2 0 {name=l85 sig_type=std_logic lab=slave_up[17:0]}
C {lab_pin.sym} 1980 -200 0 0 {name=l86 sig_type=std_logic lab=ck180_buf,ck270_buf,4*ck90_buf,4*clk250_buf,8*clk250_b}
C {lab_pin.sym} 2020 -170 2 0 {name=l87 sig_type=std_logic lab=slave[17:0]}
C {lab_pin.sym} 2020 -200 2 0 {name=l88 sig_type=std_logic lab=VDD}
T {Keeper clock switch, off while the
pass gate writes} 1940 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -200 0 0 {name=M23[17:0] l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 2420 -230 2 0 {name=l89 sig_type=std_logic lab=slave[17:0]}
C {lab_pin.sym} 2380 -200 0 0 {name=l90 sig_type=std_logic lab=ck180_b,ck270_b,4*ck90_b,4*clk250_b,8*clk250_buf}
C {lab_pin.sym} 2420 -170 2 0 {name=l91 sig_type=std_logic lab=slave_dn[17:0]}
C {lab_pin.sym} 2420 -200 2 0 {name=l92 sig_type=std_logic lab=VSS}
T {Keeper clock switch, off while the
pass gate writes} 2340 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -200 0 0 {name=M24[17:0] l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 2820 -230 2 0 {name=l93 sig_type=std_logic lab=slave_dn[17:0]}
C {lab_pin.sym} 2780 -200 0 0 {name=l94 sig_type=std_logic lab=slave_b[17:0]}
C {lab_pin.sym} 2820 -170 2 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -200 2 0 {name=l96 sig_type=std_logic lab=VSS}
T {Keeper, only holds the node, so
near minimum width} 2740 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -200 0 0 {name=M25[17:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 3220 -230 2 0 {name=l97 sig_type=std_logic lab=x0,x1,a0,a1,a2,a3,e0,e1,e2,e3,q0,q1,q2,q3,q4,q5,q6,q7}
C {lab_pin.sym} 3180 -200 0 0 {name=l98 sig_type=std_logic lab=slave[17:0]}
C {lab_pin.sym} 3220 -170 2 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 -200 2 0 {name=l100 sig_type=std_logic lab=VSS}
T {Output stage, drives two flip-flops
or the route and input of a logic flop} 3140 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -200 0 0 {name=M26[17:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3620 -230 2 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 -200 0 0 {name=l102 sig_type=std_logic lab=slave[17:0]}
C {lab_pin.sym} 3620 -170 2 0 {name=l103 sig_type=std_logic lab=x0,x1,a0,a1,a2,a3,e0,e1,e2,e3,q0,q1,q2,q3,q4,q5,q6,q7}
C {lab_pin.sym} 3620 -200 2 0 {name=l104 sig_type=std_logic lab=VDD}
T {Wider pMOS for equal edges} 3540 -150 0 0 0.2 0.2 {}

T {WIRE LOADS} -40 50 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=C1[7:0] model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l105 sig_type=std_logic lab=d0,d1,d2,d3,a0,a1,a2,a3}
C {lab_pin.sym} 0 230 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {About 20 um each, inputs from the
latches and the word bits that reach two flip-flops} -60 250 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 400 200 0 0 {name=C2[13:0] model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l107 sig_type=std_logic lab=x0,x1,e0,e1,e2,e3,q0,q1,q2,q3,q4,q5,q6,q7}
C {lab_pin.sym} 400 230 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {About 10 um each, from one
flip-flop to the next or to the edge of the cell} 340 250 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 800 200 0 0 {name=C3[1:0] model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l109 sig_type=std_logic lab=clk250_b,clk250_buf}
C {lab_pin.sym} 800 230 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {About 40 um each, along the twelve
flip-flops of the word clock} 740 250 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 1200 200 0 0 {name=C4[1:0] model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l111 sig_type=std_logic lab=ck90_b,ck90_buf}
C {lab_pin.sym} 1200 230 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {About 15 um each, along the four
flip-flops of the aligned word} 1140 250 0 0 0.2 0.2 {}
