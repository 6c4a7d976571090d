v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -700 -500 0 0 0.4 0.4 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=p0}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=p1}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=p2}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=p3}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=tune}
C {opin.sym} -500 -200 0 0 {name=p6 lab=ph0}
C {opin.sym} -500 -160 0 0 {name=p7 lab=ph90}
C {opin.sym} -500 -120 0 0 {name=p8 lab=ph180}
C {opin.sym} -500 -80 0 0 {name=p9 lab=ph270}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=VDD}
C {iopin.sym} -600 0 0 0 {name=p11 lab=VSS}

T {BIAS} -100 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=tune}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tune}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {diode that ilo_dac pulls on, long L for a quiet mirror} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=tune}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=bias}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {copies the tune current 1:1 into the nMOS bias} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=bias}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=bias}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {unit of the tail mirrors} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {4x tail of stage A, starves every pull-down} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=0.3u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {same for stage B} 1660 -60 0 0 0.2 0.2 {}

T {STAGE A} -100 200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 270 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=ring90}
C {lab_pin.sym} 20 330 0 0 {name=l23 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 20 300 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {weak pull-up, the latch pMOS finishes the rise} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 470 0 0 {name=l25 sig_type=std_logic lab=ring0}
C {lab_pin.sym} -20 500 0 0 {name=l26 sig_type=std_logic lab=ring90}
C {lab_pin.sym} 20 530 0 0 {name=l27 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 20 500 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {wide, so the tail sets the fall} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 270 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=ring270}
C {lab_pin.sym} 420 330 0 0 {name=l31 sig_type=std_logic lab=ring180}
C {lab_pin.sym} 420 300 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {as M6} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 470 0 0 {name=l33 sig_type=std_logic lab=ring180}
C {lab_pin.sym} 380 500 0 0 {name=l34 sig_type=std_logic lab=ring270}
C {lab_pin.sym} 420 530 0 0 {name=l35 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 420 500 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {as M7} 460 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 270 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l38 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 820 330 0 0 {name=l39 sig_type=std_logic lab=ring180}
C {lab_pin.sym} 820 300 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {unstarved latch pull-up, so a pulled node flips its partner within the pulse} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 470 0 0 {name=l41 sig_type=std_logic lab=ring180}
C {lab_pin.sym} 780 500 0 0 {name=l42 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 820 530 0 0 {name=l43 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 820 500 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {latch equal to the forward pull-down, no stuck state after a pulse} 860 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 270 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 300 0 0 {name=l46 sig_type=std_logic lab=ring180}
C {lab_pin.sym} 1220 330 0 0 {name=l47 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 1220 300 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {as M10} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 470 0 0 {name=l49 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 1180 500 0 0 {name=l50 sig_type=std_logic lab=ring180}
C {lab_pin.sym} 1220 530 0 0 {name=l51 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 1220 500 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {as M11} 1260 440 0 0 0.2 0.2 {}

T {STAGE B} -100 700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 770 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l54 sig_type=std_logic lab=ring180}
C {lab_pin.sym} 20 830 0 0 {name=l55 sig_type=std_logic lab=ring90}
C {lab_pin.sym} 20 800 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {as M6} 60 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 970 0 0 {name=l57 sig_type=std_logic lab=ring90}
C {lab_pin.sym} -20 1000 0 0 {name=l58 sig_type=std_logic lab=ring180}
C {lab_pin.sym} 20 1030 0 0 {name=l59 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 20 1000 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {as M7} 60 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 770 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 800 0 0 {name=l62 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 420 830 0 0 {name=l63 sig_type=std_logic lab=ring270}
C {lab_pin.sym} 420 800 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {as M6} 460 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 970 0 0 {name=l65 sig_type=std_logic lab=ring270}
C {lab_pin.sym} 380 1000 0 0 {name=l66 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 420 1030 0 0 {name=l67 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 420 1000 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {as M7} 460 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 770 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 800 0 0 {name=l70 sig_type=std_logic lab=ring90}
C {lab_pin.sym} 820 830 0 0 {name=l71 sig_type=std_logic lab=ring270}
C {lab_pin.sym} 820 800 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {as M10} 860 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 970 0 0 {name=l73 sig_type=std_logic lab=ring270}
C {lab_pin.sym} 780 1000 0 0 {name=l74 sig_type=std_logic lab=ring90}
C {lab_pin.sym} 820 1030 0 0 {name=l75 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 820 1000 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {as M11} 860 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 770 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 800 0 0 {name=l78 sig_type=std_logic lab=ring270}
C {lab_pin.sym} 1220 830 0 0 {name=l79 sig_type=std_logic lab=ring90}
C {lab_pin.sym} 1220 800 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {as M10} 1260 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 970 0 0 {name=l81 sig_type=std_logic lab=ring90}
C {lab_pin.sym} 1180 1000 0 0 {name=l82 sig_type=std_logic lab=ring270}
C {lab_pin.sym} 1220 1030 0 0 {name=l83 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 1220 1000 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {as M11} 1260 940 0 0 0.2 0.2 {}

T {INJECTION} -100 1200 0 0 0.4 0.4 {}
T {pK pulls the partner of ring(90K) low and, in the other stage, the node that follows it} -100 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M22 l=0.13u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.782p ad=0.782p ps=5.28u pd=5.28u}
C {lab_pin.sym} 20 1270 0 0 {name=l85 sig_type=std_logic lab=ring180}
C {lab_pin.sym} -20 1300 0 0 {name=l86 sig_type=std_logic lab=p0}
C {lab_pin.sym} 20 1330 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1300 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {pulls the partner of ring0 low; with M50 and M62 it sets the lock range} 60 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=M23 l=0.13u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.782p ad=0.782p ps=5.28u pd=5.28u}
C {lab_pin.sym} 420 1270 0 0 {name=l89 sig_type=std_logic lab=ring270}
C {lab_pin.sym} 380 1300 0 0 {name=l90 sig_type=std_logic lab=p1}
C {lab_pin.sym} 420 1330 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1300 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {as M22} 460 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=M24 l=0.13u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.782p ad=0.782p ps=5.28u pd=5.28u}
C {lab_pin.sym} 820 1270 0 0 {name=l93 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 780 1300 0 0 {name=l94 sig_type=std_logic lab=p2}
C {lab_pin.sym} 820 1330 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1300 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {as M22} 860 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=M25 l=0.13u w=2.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.782p ad=0.782p ps=5.28u pd=5.28u}
C {lab_pin.sym} 1220 1270 0 0 {name=l97 sig_type=std_logic lab=ring90}
C {lab_pin.sym} 1180 1300 0 0 {name=l98 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1220 1330 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1300 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {as M22} 1260 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M50 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 1370 0 0 {name=l200 sig_type=std_logic lab=ring270}
C {lab_pin.sym} -20 1400 0 0 {name=l201 sig_type=std_logic lab=p0}
C {lab_pin.sym} 20 1430 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1400 0 0 {name=l203 sig_type=std_logic lab=VSS}
T {pulls the next-stage node too, so some device acts wherever the pulse lands and the phase response has no flat zone} 60 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=M51 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 1370 0 0 {name=l204 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 380 1400 0 0 {name=l205 sig_type=std_logic lab=p1}
C {lab_pin.sym} 420 1430 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1400 0 0 {name=l207 sig_type=std_logic lab=VSS}
T {as M50} 460 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=M52 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 1370 0 0 {name=l208 sig_type=std_logic lab=ring90}
C {lab_pin.sym} 780 1400 0 0 {name=l209 sig_type=std_logic lab=p2}
C {lab_pin.sym} 820 1430 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1400 0 0 {name=l211 sig_type=std_logic lab=VSS}
T {as M50} 860 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=M53 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 1370 0 0 {name=l212 sig_type=std_logic lab=ring180}
C {lab_pin.sym} 1180 1400 0 0 {name=l213 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1220 1430 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1400 0 0 {name=l215 sig_type=std_logic lab=VSS}
T {as M50} 1260 1340 0 0 0.2 0.2 {}
T {COMPLEMENTARY INJECTION} -100 2350 0 0 0.4 0.4 {}
T {pK also pulls the partner of its pulled node up, through a local inverter} -100 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2500 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 2470 0 0 {name=l216 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2500 0 0 {name=l217 sig_type=std_logic lab=p0}
C {lab_pin.sym} 20 2530 0 0 {name=l218 sig_type=std_logic lab=p0_n}
C {lab_pin.sym} 20 2500 0 0 {name=l219 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2650 0 0 {name=M58 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 2620 0 0 {name=l220 sig_type=std_logic lab=p0_n}
C {lab_pin.sym} -20 2650 0 0 {name=l221 sig_type=std_logic lab=p0}
C {lab_pin.sym} 20 2680 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2650 0 0 {name=l223 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=M62 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 2770 0 0 {name=l224 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2800 0 0 {name=l225 sig_type=std_logic lab=p0_n}
C {lab_pin.sym} 20 2830 0 0 {name=l226 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 20 2800 0 0 {name=l227 sig_type=std_logic lab=VDD}
T {small inverter, a few ps behind the pulse; only the selected one switches} 60 2440 0 0 0.2 0.2 {}
T {half the pMOS} 60 2590 0 0 0.2 0.2 {}
T {pulls ring0 up while M22 pulls ring180 down; it takes the bump out of the delay side of the phase response} 60 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2500 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 2470 0 0 {name=l228 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 2500 0 0 {name=l229 sig_type=std_logic lab=p1}
C {lab_pin.sym} 420 2530 0 0 {name=l230 sig_type=std_logic lab=p1_n}
C {lab_pin.sym} 420 2500 0 0 {name=l231 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2650 0 0 {name=M59 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 2620 0 0 {name=l232 sig_type=std_logic lab=p1_n}
C {lab_pin.sym} 380 2650 0 0 {name=l233 sig_type=std_logic lab=p1}
C {lab_pin.sym} 420 2680 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2650 0 0 {name=l235 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2800 0 0 {name=M63 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 2770 0 0 {name=l236 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 2800 0 0 {name=l237 sig_type=std_logic lab=p1_n}
C {lab_pin.sym} 420 2830 0 0 {name=l238 sig_type=std_logic lab=ring90}
C {lab_pin.sym} 420 2800 0 0 {name=l239 sig_type=std_logic lab=VDD}
T {as M54} 460 2440 0 0 0.2 0.2 {}
T {as M58} 460 2590 0 0 0.2 0.2 {}
T {as M62, on ring90} 460 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2500 0 0 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 2470 0 0 {name=l240 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 2500 0 0 {name=l241 sig_type=std_logic lab=p2}
C {lab_pin.sym} 820 2530 0 0 {name=l242 sig_type=std_logic lab=p2_n}
C {lab_pin.sym} 820 2500 0 0 {name=l243 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2650 0 0 {name=M60 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 2620 0 0 {name=l244 sig_type=std_logic lab=p2_n}
C {lab_pin.sym} 780 2650 0 0 {name=l245 sig_type=std_logic lab=p2}
C {lab_pin.sym} 820 2680 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2650 0 0 {name=l247 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2800 0 0 {name=M64 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 2770 0 0 {name=l248 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 2800 0 0 {name=l249 sig_type=std_logic lab=p2_n}
C {lab_pin.sym} 820 2830 0 0 {name=l250 sig_type=std_logic lab=ring180}
C {lab_pin.sym} 820 2800 0 0 {name=l251 sig_type=std_logic lab=VDD}
T {as M54} 860 2440 0 0 0.2 0.2 {}
T {as M58} 860 2590 0 0 0.2 0.2 {}
T {as M62, on ring180} 860 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2500 0 0 {name=M57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 2470 0 0 {name=l252 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 2500 0 0 {name=l253 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1220 2530 0 0 {name=l254 sig_type=std_logic lab=p3_n}
C {lab_pin.sym} 1220 2500 0 0 {name=l255 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2650 0 0 {name=M61 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 2620 0 0 {name=l256 sig_type=std_logic lab=p3_n}
C {lab_pin.sym} 1180 2650 0 0 {name=l257 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1220 2680 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2650 0 0 {name=l259 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2800 0 0 {name=M65 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 2770 0 0 {name=l260 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 2800 0 0 {name=l261 sig_type=std_logic lab=p3_n}
C {lab_pin.sym} 1220 2830 0 0 {name=l262 sig_type=std_logic lab=ring270}
C {lab_pin.sym} 1220 2800 0 0 {name=l263 sig_type=std_logic lab=VDD}
T {as M54} 1260 2440 0 0 0.2 0.2 {}
T {as M58} 1260 2590 0 0 0.2 0.2 {}
T {as M62, on ring270} 1260 2740 0 0 0.2 0.2 {}

T {NODE CAPACITORS} 1500 1150 0 0 0.4 0.4 {}
T {gate capacitors rather than MIM: thicker oxide at slow lowers them, which offsets part of the slower devices} 1500 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=M42 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1620 1270 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1300 0 0 {name=l102 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 1620 1330 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1300 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {gate load of the node, with M43: together with about 19 fF of drawn wiring, 500 MHz near 22 uA of tune; a quarter of the area they had before the ring was drawn} 1660 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1450 0 0 {name=M43 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1620 1420 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1450 0 0 {name=l106 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 1620 1480 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 1450 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {pMOS half, keeps the load up while the node is low} 1660 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=M44 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2020 1270 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 1300 0 0 {name=l110 sig_type=std_logic lab=ring90}
C {lab_pin.sym} 2020 1330 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1300 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {as M42} 2060 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1450 0 0 {name=M45 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2020 1420 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 1450 0 0 {name=l114 sig_type=std_logic lab=ring90}
C {lab_pin.sym} 2020 1480 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 1450 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {as M43} 2060 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=M46 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2420 1270 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 1300 0 0 {name=l118 sig_type=std_logic lab=ring180}
C {lab_pin.sym} 2420 1330 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 1300 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {as M42} 2460 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1450 0 0 {name=M47 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2420 1420 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 1450 0 0 {name=l122 sig_type=std_logic lab=ring180}
C {lab_pin.sym} 2420 1480 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 1450 0 0 {name=l124 sig_type=std_logic lab=VDD}
T {as M43} 2460 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1300 0 0 {name=M48 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2820 1270 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 1300 0 0 {name=l126 sig_type=std_logic lab=ring270}
C {lab_pin.sym} 2820 1330 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 1300 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {as M42} 2860 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1450 0 0 {name=M49 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2820 1420 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 1450 0 0 {name=l130 sig_type=std_logic lab=ring270}
C {lab_pin.sym} 2820 1480 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 1450 0 0 {name=l132 sig_type=std_logic lab=VDD}
T {as M43} 2860 1390 0 0 0.2 0.2 {}

T {PHASE BUFFERS} -100 1500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 1570 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l110 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 20 1630 0 0 {name=l111 sig_type=std_logic lab=buffer0}
C {lab_pin.sym} 20 1600 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {small first inverter, light load on the ring node} 60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 1770 0 0 {name=l113 sig_type=std_logic lab=buffer0}
C {lab_pin.sym} -20 1800 0 0 {name=l114 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 20 1830 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {half the pMOS for a mid-rail threshold} 60 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 1570 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 1600 0 0 {name=l118 sig_type=std_logic lab=ring90}
C {lab_pin.sym} 420 1630 0 0 {name=l119 sig_type=std_logic lab=buffer90}
C {lab_pin.sym} 420 1600 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {as M26} 460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 1770 0 0 {name=l121 sig_type=std_logic lab=buffer90}
C {lab_pin.sym} 380 1800 0 0 {name=l122 sig_type=std_logic lab=ring90}
C {lab_pin.sym} 420 1830 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1800 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {as M27} 460 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 820 1570 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1600 0 0 {name=l126 sig_type=std_logic lab=ring180}
C {lab_pin.sym} 820 1630 0 0 {name=l127 sig_type=std_logic lab=buffer180}
C {lab_pin.sym} 820 1600 0 0 {name=l128 sig_type=std_logic lab=VDD}
T {as M26} 860 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 1770 0 0 {name=l129 sig_type=std_logic lab=buffer180}
C {lab_pin.sym} 780 1800 0 0 {name=l130 sig_type=std_logic lab=ring180}
C {lab_pin.sym} 820 1830 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1800 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {as M27} 860 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 1570 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1600 0 0 {name=l134 sig_type=std_logic lab=ring270}
C {lab_pin.sym} 1220 1630 0 0 {name=l135 sig_type=std_logic lab=buffer270}
C {lab_pin.sym} 1220 1600 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {as M26} 1260 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 1770 0 0 {name=l137 sig_type=std_logic lab=buffer270}
C {lab_pin.sym} 1180 1800 0 0 {name=l138 sig_type=std_logic lab=ring270}
C {lab_pin.sym} 1220 1830 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1800 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {as M27} 1260 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1620 1570 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1600 0 0 {name=l142 sig_type=std_logic lab=buffer0}
C {lab_pin.sym} 1620 1630 0 0 {name=l143 sig_type=std_logic lab=ph0}
C {lab_pin.sym} 1620 1600 0 0 {name=l144 sig_type=std_logic lab=VDD}
T {drives the clk_buf input and its route} 1660 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 1770 0 0 {name=l145 sig_type=std_logic lab=ph0}
C {lab_pin.sym} 1580 1800 0 0 {name=l146 sig_type=std_logic lab=buffer0}
C {lab_pin.sym} 1620 1830 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1800 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {half the pMOS} 1660 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1600 0 0 {name=M36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2020 1570 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 1600 0 0 {name=l150 sig_type=std_logic lab=buffer90}
C {lab_pin.sym} 2020 1630 0 0 {name=l151 sig_type=std_logic lab=ph90}
C {lab_pin.sym} 2020 1600 0 0 {name=l152 sig_type=std_logic lab=VDD}
T {as M34} 2060 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 1770 0 0 {name=l153 sig_type=std_logic lab=ph90}
C {lab_pin.sym} 1980 1800 0 0 {name=l154 sig_type=std_logic lab=buffer90}
C {lab_pin.sym} 2020 1830 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1800 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {as M35} 2060 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1600 0 0 {name=M38 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2420 1570 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 1600 0 0 {name=l158 sig_type=std_logic lab=buffer180}
C {lab_pin.sym} 2420 1630 0 0 {name=l159 sig_type=std_logic lab=ph180}
C {lab_pin.sym} 2420 1600 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {as M34} 2460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=M39 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 1770 0 0 {name=l161 sig_type=std_logic lab=ph180}
C {lab_pin.sym} 2380 1800 0 0 {name=l162 sig_type=std_logic lab=buffer180}
C {lab_pin.sym} 2420 1830 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 1800 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {as M35} 2460 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1600 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2820 1570 0 0 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 1600 0 0 {name=l166 sig_type=std_logic lab=buffer270}
C {lab_pin.sym} 2820 1630 0 0 {name=l167 sig_type=std_logic lab=ph270}
C {lab_pin.sym} 2820 1600 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {as M34} 2860 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1800 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2820 1770 0 0 {name=l169 sig_type=std_logic lab=ph270}
C {lab_pin.sym} 2780 1800 0 0 {name=l170 sig_type=std_logic lab=buffer270}
C {lab_pin.sym} 2820 1830 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 1800 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {as M35} 2860 1740 0 0 0.2 0.2 {}

