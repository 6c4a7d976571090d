v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=pad}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=vtt}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=6}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=pad}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vtt}
T {six 300 ohm strips in parallel give 50 ohm and keep the worst DC current near 0.25 mA per um of width} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 0 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 sig_type=std_logic lab=pad}
C {lab_pin.sym} 200 30 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {20 um strap from the pad} 240 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 0 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l5 sig_type=std_logic lab=vtt}
C {lab_pin.sym} 400 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {50 um vtt feed to the strips} 440 -10 0 0 0.2 0.2 {}
