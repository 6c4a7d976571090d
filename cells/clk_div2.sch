v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -700 -1300 0 0 0.4 0.4 {}
C {ipin.sym} -600 -1200 0 0 {name=p1 lab=in}
C {opin.sym} -500 -1160 0 0 {name=p2 lab=out}
C {iopin.sym} -600 -1120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -600 -1080 0 0 {name=p4 lab=VSS}

T {LOCAL CLOCK} -40 -1300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1000 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 -1030 2 0 {name=l1 sig_type=std_logic lab=in_b}
C {lab_pin.sym} -20 -1000 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -970 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -1000 2 0 {name=l4 sig_type=std_logic lab=VSS}
T {Same input stage as each demux clock
input, about 3 fF on the phase it taps} -60 -950 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -1000 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 -1030 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -1000 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 -970 2 0 {name=l7 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 420 -1000 2 0 {name=l8 sig_type=std_logic lab=VDD}
T {Twice the nMOS width for equal edges} 340 -950 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1000 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 -1030 2 0 {name=l9 sig_type=std_logic lab=in_buf}
C {lab_pin.sym} 780 -1000 0 0 {name=l10 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 820 -970 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -1000 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {Drives the clock gates of one
flip-flop, about 3 fF} 740 -950 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -1000 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 -1030 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -1000 0 0 {name=l14 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 1220 -970 2 0 {name=l15 sig_type=std_logic lab=in_buf}
C {lab_pin.sym} 1220 -1000 2 0 {name=l16 sig_type=std_logic lab=VDD}
T {Twice the nMOS width for equal edges} 1140 -950 0 0 0.2 0.2 {}

T {MASTER LATCH} -40 -750 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=M5 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 20 -630 2 0 {name=l17 sig_type=std_logic lab=feed}
C {lab_pin.sym} -20 -600 0 0 {name=l18 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 20 -570 2 0 {name=l19 sig_type=std_logic lab=master}
C {lab_pin.sym} 20 -600 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {Pass gate, kept small because the
toggle loop has 2 ns to settle} -60 -550 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -600 0 0 {name=M6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 420 -630 2 0 {name=l21 sig_type=std_logic lab=feed}
C {lab_pin.sym} 380 -600 0 0 {name=l22 sig_type=std_logic lab=in_buf}
C {lab_pin.sym} 420 -570 2 0 {name=l23 sig_type=std_logic lab=master}
C {lab_pin.sym} 420 -600 2 0 {name=l24 sig_type=std_logic lab=VDD}
T {Same width as the nMOS, passes
the high level} 340 -550 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 -600 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 -630 2 0 {name=l25 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 780 -600 0 0 {name=l26 sig_type=std_logic lab=master}
C {lab_pin.sym} 820 -570 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -600 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {Drives only the slave pass gate
and the master keeper} 740 -550 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 -630 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -600 0 0 {name=l30 sig_type=std_logic lab=master}
C {lab_pin.sym} 1220 -570 2 0 {name=l31 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 1220 -600 2 0 {name=l32 sig_type=std_logic lab=VDD}
T {Wider pMOS for equal edges} 1140 -550 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=M9 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 1620 -630 2 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -600 0 0 {name=l34 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 1620 -570 2 0 {name=l35 sig_type=std_logic lab=master_up}
C {lab_pin.sym} 1620 -600 2 0 {name=l36 sig_type=std_logic lab=VDD}
T {Keeper, only holds the node, so
near minimum width} 1540 -550 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -600 0 0 {name=M10 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 2020 -630 2 0 {name=l37 sig_type=std_logic lab=master_up}
C {lab_pin.sym} 1980 -600 0 0 {name=l38 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 2020 -570 2 0 {name=l39 sig_type=std_logic lab=master}
C {lab_pin.sym} 2020 -600 2 0 {name=l40 sig_type=std_logic lab=VDD}
T {Keeper clock switch, off while the
pass gate writes} 1940 -550 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -600 0 0 {name=M11 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 2420 -630 2 0 {name=l41 sig_type=std_logic lab=master}
C {lab_pin.sym} 2380 -600 0 0 {name=l42 sig_type=std_logic lab=in_buf}
C {lab_pin.sym} 2420 -570 2 0 {name=l43 sig_type=std_logic lab=master_dn}
C {lab_pin.sym} 2420 -600 2 0 {name=l44 sig_type=std_logic lab=VSS}
T {Keeper clock switch, off while the
pass gate writes} 2340 -550 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -600 0 0 {name=M12 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 2820 -630 2 0 {name=l45 sig_type=std_logic lab=master_dn}
C {lab_pin.sym} 2780 -600 0 0 {name=l46 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 2820 -570 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -600 2 0 {name=l48 sig_type=std_logic lab=VSS}
T {Keeper, only holds the node, so
near minimum width} 2740 -550 0 0 0.2 0.2 {}

T {SLAVE LATCH} -40 -350 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M13 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 20 -230 2 0 {name=l49 sig_type=std_logic lab=master_b}
C {lab_pin.sym} -20 -200 0 0 {name=l50 sig_type=std_logic lab=in_buf}
C {lab_pin.sym} 20 -170 2 0 {name=l51 sig_type=std_logic lab=slave}
C {lab_pin.sym} 20 -200 2 0 {name=l52 sig_type=std_logic lab=VSS}
T {Pass gate, kept small because the
toggle loop has 2 ns to settle} -60 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M14 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 420 -230 2 0 {name=l53 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 380 -200 0 0 {name=l54 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 420 -170 2 0 {name=l55 sig_type=std_logic lab=slave}
C {lab_pin.sym} 420 -200 2 0 {name=l56 sig_type=std_logic lab=VDD}
T {Same width as the nMOS, passes
the high level} 340 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=M15 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 820 -230 2 0 {name=l57 sig_type=std_logic lab=slave_b}
C {lab_pin.sym} 780 -200 0 0 {name=l58 sig_type=std_logic lab=slave}
C {lab_pin.sym} 820 -170 2 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -200 2 0 {name=l60 sig_type=std_logic lab=VSS}
T {Feeds the keeper alone, kept small
to load the slave node lightly} 740 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 -230 2 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -200 0 0 {name=l62 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1220 -170 2 0 {name=l63 sig_type=std_logic lab=slave_b}
C {lab_pin.sym} 1220 -200 2 0 {name=l64 sig_type=std_logic lab=VDD}
T {Wider pMOS for equal edges} 1140 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=M17 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 1620 -230 2 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -200 0 0 {name=l66 sig_type=std_logic lab=slave_b}
C {lab_pin.sym} 1620 -170 2 0 {name=l67 sig_type=std_logic lab=slave_up}
C {lab_pin.sym} 1620 -200 2 0 {name=l68 sig_type=std_logic lab=VDD}
T {Keeper, only holds the node, so
near minimum width} 1540 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=M18 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 2020 -230 2 0 {name=l69 sig_type=std_logic lab=slave_up}
C {lab_pin.sym} 1980 -200 0 0 {name=l70 sig_type=std_logic lab=in_buf}
C {lab_pin.sym} 2020 -170 2 0 {name=l71 sig_type=std_logic lab=slave}
C {lab_pin.sym} 2020 -200 2 0 {name=l72 sig_type=std_logic lab=VDD}
T {Keeper clock switch, off while the
pass gate writes} 1940 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -200 0 0 {name=M19 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 2420 -230 2 0 {name=l73 sig_type=std_logic lab=slave}
C {lab_pin.sym} 2380 -200 0 0 {name=l74 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 2420 -170 2 0 {name=l75 sig_type=std_logic lab=slave_dn}
C {lab_pin.sym} 2420 -200 2 0 {name=l76 sig_type=std_logic lab=VSS}
T {Keeper clock switch, off while the
pass gate writes} 2340 -150 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -200 0 0 {name=M20 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.068p ad=0.068p ps=1.08u pd=1.08u}
C {lab_pin.sym} 2820 -230 2 0 {name=l77 sig_type=std_logic lab=slave_dn}
C {lab_pin.sym} 2780 -200 0 0 {name=l78 sig_type=std_logic lab=slave_b}
C {lab_pin.sym} 2820 -170 2 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -200 2 0 {name=l80 sig_type=std_logic lab=VSS}
T {Keeper, only holds the node, so
near minimum width} 2740 -150 0 0 0.2 0.2 {}

T {TOGGLE AND OUTPUT} -40 50 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 170 2 0 {name=l81 sig_type=std_logic lab=state}
C {lab_pin.sym} -20 200 0 0 {name=l82 sig_type=std_logic lab=slave}
C {lab_pin.sym} 20 230 2 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 2 0 {name=l84 sig_type=std_logic lab=VSS}
T {Drives the output stage and the
feedback inverter, about 7 fF} -60 250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M22 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 420 170 2 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l86 sig_type=std_logic lab=slave}
C {lab_pin.sym} 420 230 2 0 {name=l87 sig_type=std_logic lab=state}
C {lab_pin.sym} 420 200 2 0 {name=l88 sig_type=std_logic lab=VDD}
T {Twice the nMOS width for equal edges} 340 250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 170 2 0 {name=l89 sig_type=std_logic lab=feed}
C {lab_pin.sym} 780 200 0 0 {name=l90 sig_type=std_logic lab=state}
C {lab_pin.sym} 820 230 2 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 2 0 {name=l92 sig_type=std_logic lab=VSS}
T {Inverted state back to the master
pass gate, which has 2 ns to settle} 740 250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 170 2 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 200 0 0 {name=l94 sig_type=std_logic lab=state}
C {lab_pin.sym} 1220 230 2 0 {name=l95 sig_type=std_logic lab=feed}
C {lab_pin.sym} 1220 200 2 0 {name=l96 sig_type=std_logic lab=VDD}
T {Wider pMOS for equal edges} 1140 250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M25 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 1620 170 2 0 {name=l97 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 200 0 0 {name=l98 sig_type=std_logic lab=state}
C {lab_pin.sym} 1620 230 2 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 200 2 0 {name=l100 sig_type=std_logic lab=VSS}
T {Drives the demux clock input, the logic clock
root and about 50 um of route, near 20 fF} 1540 250 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=M26 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 2020 170 2 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 200 0 0 {name=l102 sig_type=std_logic lab=state}
C {lab_pin.sym} 2020 230 2 0 {name=l103 sig_type=std_logic lab=out}
C {lab_pin.sym} 2020 200 2 0 {name=l104 sig_type=std_logic lab=VDD}
T {Twice the nMOS width for equal edges} 1940 250 0 0 0.2 0.2 {}

T {WIRE LOADS} -40 450 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l105 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 630 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {About 50 um, to the demux and to the
clock root of the logic} -60 650 0 0 0.2 0.2 {}
