v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -700 -500 0 0 0.4 0.4 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=d0}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=d1}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=d2}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=d3}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=d4}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=d5}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=d6}
C {ipin.sym} -800 -400 0 0 {name=p11 lab=c0}
C {ipin.sym} -800 -360 0 0 {name=p12 lab=c1}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=tune}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=VDD}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=VSS}

T {REFERENCE} -100 -120 0 0 0.4 0.4 {}
T {Beta multiplier on a kit rppd, about 29 uA a branch at typical} -100 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {wide and long, keeps headroom for the nMOS pair} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {1:1 with M1} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {unit of the multiplier} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=2u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=resistor_top}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {4x M3, its Vgs deficit lands on R1} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R1 w=0.5e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 sig_type=std_logic lab=resistor_top}
C {lab_pin.sym} 1600 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {6.2 kOhm, sets the branch current} 1640 -60 0 0 0.2 0.2 {}

T {START-UP} 1900 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M5 l=5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2020 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=start}
C {lab_pin.sym} 2020 0 0 0 {name=l22 sig_type=std_logic lab=VDD}
T {weak pull-up, a few uA at most} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M6 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 -30 0 0 {name=l23 sig_type=std_logic lab=start}
C {lab_pin.sym} 2380 0 0 0 {name=l24 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2420 30 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {overpowers M5 once the reference runs} 2460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=M7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2820 -30 0 0 {name=l27 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2780 0 0 0 {name=l28 sig_type=std_logic lab=start}
C {lab_pin.sym} 2820 30 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {kicks pbias low from the zero-current state} 2860 -60 0 0 0.2 0.2 {}

T {UNIT BIAS} -100 280 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M8 l=1u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 370 0 0 {name=l201 sig_type=std_logic lab=leg0}
C {lab_pin.sym} -20 400 0 0 {name=l202 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 430 0 0 {name=l203 sig_type=std_logic lab=unit}
C {lab_pin.sym} 20 400 0 0 {name=l204 sig_type=std_logic lab=VDD}
T {fixed leg, 2/16 of M1, coarse code 0} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M9 l=2u w=0.3u ng=1 m=36 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 370 0 0 {name=l35 sig_type=std_logic lab=unit}
C {lab_pin.sym} 380 400 0 0 {name=l36 sig_type=std_logic lab=unit}
C {lab_pin.sym} 420 430 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {36 units, so one code is 0.13 to 0.37 uA over the coarse codes at typ} 460 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M10 l=2u w=0.3u ng=1 m=55 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 370 0 0 {name=l39 sig_type=std_logic lab=base}
C {lab_pin.sym} 780 400 0 0 {name=l40 sig_type=std_logic lab=unit}
C {lab_pin.sym} 820 430 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {55 units always on, keeps code 0 above 300 MHz at slow} 860 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 370 0 0 {name=l43 sig_type=std_logic lab=tune}
C {lab_pin.sym} 1180 400 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 430 0 0 {name=l45 sig_type=std_logic lab=base}
C {lab_pin.sym} 1220 400 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {closed copy of the bit switch, same drop as the steered bits} 1260 340 0 0 0.2 0.2 {}

T {BIT SOURCES} -100 680 0 0 0.4 0.4 {}
T {binary units on the unit gate; each bit goes to tune or is dumped to VDD} -100 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M12 l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 770 0 0 {name=l47 sig_type=std_logic lab=cell0}
C {lab_pin.sym} -20 800 0 0 {name=l48 sig_type=std_logic lab=unit}
C {lab_pin.sym} 20 830 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {1 unit} 60 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M13 l=2u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 770 0 0 {name=l51 sig_type=std_logic lab=cell1}
C {lab_pin.sym} 380 800 0 0 {name=l52 sig_type=std_logic lab=unit}
C {lab_pin.sym} 420 830 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {2 units} 460 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=M14 l=2u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 770 0 0 {name=l55 sig_type=std_logic lab=cell2}
C {lab_pin.sym} 780 800 0 0 {name=l56 sig_type=std_logic lab=unit}
C {lab_pin.sym} 820 830 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 800 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {4 units} 860 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M15 l=2u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 770 0 0 {name=l59 sig_type=std_logic lab=cell3}
C {lab_pin.sym} 1180 800 0 0 {name=l60 sig_type=std_logic lab=unit}
C {lab_pin.sym} 1220 830 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {8 units} 1260 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=M16 l=2u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1620 770 0 0 {name=l63 sig_type=std_logic lab=cell4}
C {lab_pin.sym} 1580 800 0 0 {name=l64 sig_type=std_logic lab=unit}
C {lab_pin.sym} 1620 830 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 800 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {16 units} 1660 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=M17 l=2u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2020 770 0 0 {name=l67 sig_type=std_logic lab=cell5}
C {lab_pin.sym} 1980 800 0 0 {name=l68 sig_type=std_logic lab=unit}
C {lab_pin.sym} 2020 830 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 800 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {32 units} 2060 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=M18 l=2u w=0.3u ng=1 m=64 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2420 770 0 0 {name=l71 sig_type=std_logic lab=cell6}
C {lab_pin.sym} 2380 800 0 0 {name=l72 sig_type=std_logic lab=unit}
C {lab_pin.sym} 2420 830 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 800 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {64 units} 2460 760 0 0 0.2 0.2 {}

T {STEERING} -100 980 0 0 0.4 0.4 {}
T {every switch 0.5 um, enough for the 13.5 uA of bit 6} -100 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 1070 0 0 {name=l75 sig_type=std_logic lab=tune}
C {lab_pin.sym} -20 1100 0 0 {name=l76 sig_type=std_logic lab=d0}
C {lab_pin.sym} 20 1130 0 0 {name=l77 sig_type=std_logic lab=cell0}
C {lab_pin.sym} 20 1100 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {to tune} 60 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 1270 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1300 0 0 {name=l80 sig_type=std_logic lab=dump0}
C {lab_pin.sym} 20 1330 0 0 {name=l81 sig_type=std_logic lab=cell0}
C {lab_pin.sym} 20 1300 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {to VDD} 60 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 1070 0 0 {name=l83 sig_type=std_logic lab=tune}
C {lab_pin.sym} 380 1100 0 0 {name=l84 sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 1130 0 0 {name=l85 sig_type=std_logic lab=cell1}
C {lab_pin.sym} 420 1100 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {as M19} 460 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 1270 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 1300 0 0 {name=l88 sig_type=std_logic lab=dump1}
C {lab_pin.sym} 420 1330 0 0 {name=l89 sig_type=std_logic lab=cell1}
C {lab_pin.sym} 420 1300 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {as M20} 460 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 1070 0 0 {name=l91 sig_type=std_logic lab=tune}
C {lab_pin.sym} 780 1100 0 0 {name=l92 sig_type=std_logic lab=d2}
C {lab_pin.sym} 820 1130 0 0 {name=l93 sig_type=std_logic lab=cell2}
C {lab_pin.sym} 820 1100 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {as M19} 860 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 1270 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1300 0 0 {name=l96 sig_type=std_logic lab=dump2}
C {lab_pin.sym} 820 1330 0 0 {name=l97 sig_type=std_logic lab=cell2}
C {lab_pin.sym} 820 1300 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {as M20} 860 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 1070 0 0 {name=l99 sig_type=std_logic lab=tune}
C {lab_pin.sym} 1180 1100 0 0 {name=l100 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1220 1130 0 0 {name=l101 sig_type=std_logic lab=cell3}
C {lab_pin.sym} 1220 1100 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {as M19} 1260 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 1270 0 0 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1300 0 0 {name=l104 sig_type=std_logic lab=dump3}
C {lab_pin.sym} 1220 1330 0 0 {name=l105 sig_type=std_logic lab=cell3}
C {lab_pin.sym} 1220 1300 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {as M20} 1260 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1620 1070 0 0 {name=l107 sig_type=std_logic lab=tune}
C {lab_pin.sym} 1580 1100 0 0 {name=l108 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1620 1130 0 0 {name=l109 sig_type=std_logic lab=cell4}
C {lab_pin.sym} 1620 1100 0 0 {name=l110 sig_type=std_logic lab=VSS}
T {as M19} 1660 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1300 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1620 1270 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1300 0 0 {name=l112 sig_type=std_logic lab=dump4}
C {lab_pin.sym} 1620 1330 0 0 {name=l113 sig_type=std_logic lab=cell4}
C {lab_pin.sym} 1620 1300 0 0 {name=l114 sig_type=std_logic lab=VSS}
T {as M20} 1660 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1100 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2020 1070 0 0 {name=l115 sig_type=std_logic lab=tune}
C {lab_pin.sym} 1980 1100 0 0 {name=l116 sig_type=std_logic lab=d5}
C {lab_pin.sym} 2020 1130 0 0 {name=l117 sig_type=std_logic lab=cell5}
C {lab_pin.sym} 2020 1100 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {as M19} 2060 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1300 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2020 1270 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 1300 0 0 {name=l120 sig_type=std_logic lab=dump5}
C {lab_pin.sym} 2020 1330 0 0 {name=l121 sig_type=std_logic lab=cell5}
C {lab_pin.sym} 2020 1300 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {as M20} 2060 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1100 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2420 1070 0 0 {name=l123 sig_type=std_logic lab=tune}
C {lab_pin.sym} 2380 1100 0 0 {name=l124 sig_type=std_logic lab=d6}
C {lab_pin.sym} 2420 1130 0 0 {name=l125 sig_type=std_logic lab=cell6}
C {lab_pin.sym} 2420 1100 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {as M19} 2460 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1300 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2420 1270 0 0 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 1300 0 0 {name=l128 sig_type=std_logic lab=dump6}
C {lab_pin.sym} 2420 1330 0 0 {name=l129 sig_type=std_logic lab=cell6}
C {lab_pin.sym} 2420 1300 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {as M20} 2460 1260 0 0 0.2 0.2 {}

T {CODE INVERTERS} -100 1500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M33 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 1570 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l132 sig_type=std_logic lab=d0}
C {lab_pin.sym} 20 1630 0 0 {name=l133 sig_type=std_logic lab=dump0}
C {lab_pin.sym} 20 1600 0 0 {name=l134 sig_type=std_logic lab=VDD}
T {static code, smallest pair} 60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M34 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 1770 0 0 {name=l135 sig_type=std_logic lab=dump0}
C {lab_pin.sym} -20 1800 0 0 {name=l136 sig_type=std_logic lab=d0}
C {lab_pin.sym} 20 1830 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1800 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {as M33} 60 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 1570 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 1600 0 0 {name=l140 sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 1630 0 0 {name=l141 sig_type=std_logic lab=dump1}
C {lab_pin.sym} 420 1600 0 0 {name=l142 sig_type=std_logic lab=VDD}
T {as M33} 460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=M36 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 420 1770 0 0 {name=l143 sig_type=std_logic lab=dump1}
C {lab_pin.sym} 380 1800 0 0 {name=l144 sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 1830 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1800 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {as M34} 460 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 1570 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1600 0 0 {name=l148 sig_type=std_logic lab=d2}
C {lab_pin.sym} 820 1630 0 0 {name=l149 sig_type=std_logic lab=dump2}
C {lab_pin.sym} 820 1600 0 0 {name=l150 sig_type=std_logic lab=VDD}
T {as M33} 860 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=M38 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 820 1770 0 0 {name=l151 sig_type=std_logic lab=dump2}
C {lab_pin.sym} 780 1800 0 0 {name=l152 sig_type=std_logic lab=d2}
C {lab_pin.sym} 820 1830 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1800 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {as M34} 860 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 1570 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1600 0 0 {name=l156 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1220 1630 0 0 {name=l157 sig_type=std_logic lab=dump3}
C {lab_pin.sym} 1220 1600 0 0 {name=l158 sig_type=std_logic lab=VDD}
T {as M33} 1260 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M40 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1220 1770 0 0 {name=l159 sig_type=std_logic lab=dump3}
C {lab_pin.sym} 1180 1800 0 0 {name=l160 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1220 1830 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 1800 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {as M34} 1260 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1620 1570 0 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 1600 0 0 {name=l164 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1620 1630 0 0 {name=l165 sig_type=std_logic lab=dump4}
C {lab_pin.sym} 1620 1600 0 0 {name=l166 sig_type=std_logic lab=VDD}
T {as M33} 1660 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=M42 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1620 1770 0 0 {name=l167 sig_type=std_logic lab=dump4}
C {lab_pin.sym} 1580 1800 0 0 {name=l168 sig_type=std_logic lab=d4}
C {lab_pin.sym} 1620 1830 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 1800 0 0 {name=l170 sig_type=std_logic lab=VSS}
T {as M34} 1660 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1600 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2020 1570 0 0 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 1600 0 0 {name=l172 sig_type=std_logic lab=d5}
C {lab_pin.sym} 2020 1630 0 0 {name=l173 sig_type=std_logic lab=dump5}
C {lab_pin.sym} 2020 1600 0 0 {name=l174 sig_type=std_logic lab=VDD}
T {as M33} 2060 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=M44 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2020 1770 0 0 {name=l175 sig_type=std_logic lab=dump5}
C {lab_pin.sym} 1980 1800 0 0 {name=l176 sig_type=std_logic lab=d5}
C {lab_pin.sym} 2020 1830 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 1800 0 0 {name=l178 sig_type=std_logic lab=VSS}
T {as M34} 2060 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1600 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2420 1570 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 1600 0 0 {name=l180 sig_type=std_logic lab=d6}
C {lab_pin.sym} 2420 1630 0 0 {name=l181 sig_type=std_logic lab=dump6}
C {lab_pin.sym} 2420 1600 0 0 {name=l182 sig_type=std_logic lab=VDD}
T {as M33} 2460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=M46 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 2420 1770 0 0 {name=l183 sig_type=std_logic lab=dump6}
C {lab_pin.sym} 2380 1800 0 0 {name=l184 sig_type=std_logic lab=d6}
C {lab_pin.sym} 2420 1830 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 1800 0 0 {name=l186 sig_type=std_logic lab=VSS}
T {as M34} 2460 1740 0 0 0.2 0.2 {}

T {WIRE LOADS} -100 2050 0 0 0.4 0.4 {}
T {0.1 fF/um: 30 um for tune to the ring, 35 um along the unit gate line, 10 um for the reference nodes and coarse gates, 5 um for each leg source (the series pair of leg3 shares its diffusion)} -100 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2200 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 2170 0 0 {name=l187 sig_type=std_logic lab=tune}
C {lab_pin.sym} 0 2230 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 2200 0 0 {name=C2 model=cparasitic C=3.5f spiceprefix=X}
C {lab_pin.sym} 200 2170 0 0 {name=l189 sig_type=std_logic lab=unit}
C {lab_pin.sym} 200 2230 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 2200 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 2170 0 0 {name=l191 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 400 2230 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 2200 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 600 2170 0 0 {name=l193 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 600 2230 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 2200 0 0 {name=C5 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 800 2170 0 0 {name=l241 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 800 2230 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 2200 0 0 {name=C6 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1000 2170 0 0 {name=l243 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 1000 2230 0 0 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 2200 0 0 {name=C7 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1200 2170 0 0 {name=l245 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 1200 2230 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1400 2200 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1400 2170 0 0 {name=l247 sig_type=std_logic lab=coarse0_n}
C {lab_pin.sym} 1400 2230 0 0 {name=l248 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1600 2200 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1600 2170 0 0 {name=l249 sig_type=std_logic lab=coarse1_n}
C {lab_pin.sym} 1600 2230 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 2200 0 0 {name=C10 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1800 2170 0 0 {name=l251 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 1800 2230 0 0 {name=l252 sig_type=std_logic lab=VSS}

T {COARSE RANGE} -100 2400 0 0 0.4 0.4 {}
T {switched legs scale the unit current, and with it the base and every bit, as 2:3:5:8 over coarse codes 0 to 3. Each leg is switched at its source.} -100 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2550 0 0 {name=M47 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 2520 0 0 {name=l205 sig_type=std_logic lab=leg1}
C {lab_pin.sym} -20 2550 0 0 {name=l206 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 2580 0 0 {name=l207 sig_type=std_logic lab=unit}
C {lab_pin.sym} 20 2550 0 0 {name=l208 sig_type=std_logic lab=VDD}
T {one leg on c0, as M8} 60 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2550 0 0 {name=M48 l=1u w=0.5u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 2520 0 0 {name=l209 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 380 2550 0 0 {name=l210 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 2580 0 0 {name=l211 sig_type=std_logic lab=unit}
C {lab_pin.sym} 420 2550 0 0 {name=l212 sig_type=std_logic lab=VDD}
T {three legs on c1, as M8} 460 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2550 0 0 {name=M49 l=0.13u w=2u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 820 2520 0 0 {name=l213 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 2550 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2580 0 0 {name=l215 sig_type=std_logic lab=leg0}
C {lab_pin.sym} 820 2550 0 0 {name=l216 sig_type=std_logic lab=VDD}
T {always closed, same drop a leg as M50 and M51} 860 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2550 0 0 {name=M50 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 2520 0 0 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 2550 0 0 {name=l218 sig_type=std_logic lab=coarse0_n}
C {lab_pin.sym} 1220 2580 0 0 {name=l219 sig_type=std_logic lab=leg1}
C {lab_pin.sym} 1220 2550 0 0 {name=l220 sig_type=std_logic lab=VDD}
T {c0 switch, wide for a small drop against the leg's Vsg} 1260 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2550 0 0 {name=M51 l=0.13u w=2u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1620 2520 0 0 {name=l221 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 2550 0 0 {name=l222 sig_type=std_logic lab=coarse1_n}
C {lab_pin.sym} 1620 2580 0 0 {name=l223 sig_type=std_logic lab=leg2}
C {lab_pin.sym} 1620 2550 0 0 {name=l224 sig_type=std_logic lab=VDD}
T {c1 switch, one finger a leg} 1660 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2550 0 0 {name=M56 l=1u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2020 2520 0 0 {name=l253 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 1980 2550 0 0 {name=l254 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2020 2580 0 0 {name=l255 sig_type=std_logic lab=unit}
C {lab_pin.sym} 2020 2550 0 0 {name=l256 sig_type=std_logic lab=VDD}
T {two legs on c0 and c1 together, as M8, so coarse code 3 is 8 units with codes 0 to 2 unchanged} 2060 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2550 0 0 {name=M57 l=0.13u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2420 2520 0 0 {name=l257 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 2550 0 0 {name=l258 sig_type=std_logic lab=coarse0_n}
C {lab_pin.sym} 2420 2580 0 0 {name=l259 sig_type=std_logic lab=stack3}
C {lab_pin.sym} 2420 2550 0 0 {name=l260 sig_type=std_logic lab=VDD}
T {c0 half of a series pair, two fingers a leg, so the pair drops as M49} 2460 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2550 0 0 {name=M58 l=0.13u w=2u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2820 2520 0 0 {name=l261 sig_type=std_logic lab=stack3}
C {lab_pin.sym} 2780 2550 0 0 {name=l262 sig_type=std_logic lab=coarse1_n}
C {lab_pin.sym} 2820 2580 0 0 {name=l263 sig_type=std_logic lab=leg3}
C {lab_pin.sym} 2820 2550 0 0 {name=l264 sig_type=std_logic lab=VDD}
T {c1 half, as M57} 2860 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2850 0 0 {name=M52 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 2820 0 0 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2850 0 0 {name=l226 sig_type=std_logic lab=c0}
C {lab_pin.sym} 20 2880 0 0 {name=l227 sig_type=std_logic lab=coarse0_n}
C {lab_pin.sym} 20 2850 0 0 {name=l228 sig_type=std_logic lab=VDD}
T {static code, as M33} 60 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2850 0 0 {name=M53 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 420 2820 0 0 {name=l229 sig_type=std_logic lab=coarse0_n}
C {lab_pin.sym} 380 2850 0 0 {name=l230 sig_type=std_logic lab=c0}
C {lab_pin.sym} 420 2880 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2850 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {as M34} 460 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2850 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 820 2820 0 0 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 2850 0 0 {name=l234 sig_type=std_logic lab=c1}
C {lab_pin.sym} 820 2880 0 0 {name=l235 sig_type=std_logic lab=coarse1_n}
C {lab_pin.sym} 820 2850 0 0 {name=l236 sig_type=std_logic lab=VDD}
T {as M33} 860 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2850 0 0 {name=M55 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1220 2820 0 0 {name=l237 sig_type=std_logic lab=coarse1_n}
C {lab_pin.sym} 1180 2850 0 0 {name=l238 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1220 2880 0 0 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 2850 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {as M34} 1260 2790 0 0 0.2 0.2 {}
