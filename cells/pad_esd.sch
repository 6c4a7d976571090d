v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=pad}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=VDD}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/diodevdd_2kv.sym} 0 -100 0 0 {name=D1 model=diodevdd_2kv m=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -70 0 0 {name=l2 sig_type=std_logic lab=pad}
C {lab_pin.sym} -30 -100 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {2 kV class to the pad rail, smallest kit cell} 40 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/diodevss_2kv.sym} 0 100 0 0 {name=D2 model=diodevss_2kv m=1 spiceprefix=X}
C {lab_pin.sym} -30 100 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 70 0 0 {name=l5 sig_type=std_logic lab=pad}
C {lab_pin.sym} 0 130 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {2 kV class to ground, smallest kit cell} 40 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 0 0 0 {name=C1 model=cparasitic C=148f spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l7 sig_type=std_logic lab=pad}
C {lab_pin.sym} 200 30 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {pad metal stack and ESD strap, sized so that pad plus diodes at mid-rail is 200 fF at 1 GHz} 240 -40 0 0 0.2 0.2 {}
