v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {opin.sym} -300 -200 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 100 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 70 0 0 {name=l1 sig_type=std_logic lab=bias}
C {lab_pin.sym} -200 130 0 0 {name=l2 sig_type=std_logic lab=in}
T {96 fF, ten times the first gate, so 90% of the pad swing reaches it. Bottom plate faces the pad} -340 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -100 -100 0 0 {name=R1 w=0.5e-6 l=10e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -130 0 0 {name=l3 sig_type=std_logic lab=trip}
C {lab_pin.sym} -100 -70 0 0 {name=l4 sig_type=std_logic lab=bias}
T {about 28 kohm from the replica, so the bias settles with tau near 3 ns. It carries only the coupled swing, never the rail-to-rail stage1, so the droop stays a fraction of the input} -140 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 120 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l6 sig_type=std_logic lab=bias}
C {lab_pin.sym} 120 30 0 0 {name=l7 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 120 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {p/n 1.5 puts the trip point within 7 mV of mid-rail at every corner} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 170 0 0 {name=l9 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 80 200 0 0 {name=l10 sig_type=std_logic lab=bias}
C {lab_pin.sym} 120 230 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {small, to keep the load on the pad near 10 fF} 60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 0 0 0 {name=M10 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} -680 -30 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -720 0 0 0 {name=l42 sig_type=std_logic lab=trip}
C {lab_pin.sym} -680 30 0 0 {name=l43 sig_type=std_logic lab=trip}
C {lab_pin.sym} -680 0 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {replica of the first stage at twice its width, input tied to output. Twice, so that its output resistance stays well under R1 at ss and -40 C} -760 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 200 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} -680 170 0 0 {name=l45 sig_type=std_logic lab=trip}
C {lab_pin.sym} -720 200 0 0 {name=l46 sig_type=std_logic lab=trip}
C {lab_pin.sym} -680 230 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -680 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -500 400 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -500 370 0 0 {name=l49 sig_type=std_logic lab=trip}
C {lab_pin.sym} -500 430 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {replica and R1, side by side} -460 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M4 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 420 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 420 30 0 0 {name=l15 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 420 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {same ratio as the first stage, so it trips where stage1 idles} 360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 170 0 0 {name=l17 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 380 200 0 0 {name=l18 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 420 230 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {minimum load on the feedback node} 360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 720 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l22 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 720 30 0 0 {name=l23 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 720 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {fanout 2} 660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 720 170 0 0 {name=l25 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 680 200 0 0 {name=l26 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 720 230 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {fanout 2} 660 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M8 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 1020 -30 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l30 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1020 30 0 0 {name=l31 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {drives the injector input and 30 um of route with 30 ps edges} 960 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1020 170 0 0 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 200 0 0 {name=l34 sig_type=std_logic lab=stage3}
C {lab_pin.sym} 1020 230 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {output stage} 960 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 400 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -200 370 0 0 {name=l37 sig_type=std_logic lab=in}
C {lab_pin.sym} -200 430 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {20 um from the pad plus the C1 bottom plate} -160 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 400 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l39 sig_type=std_logic lab=out}
C {lab_pin.sym} 200 430 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {30 um to the injector} 240 390 0 0 0.2 0.2 {}
