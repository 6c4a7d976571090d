* Ring-node wiring with known sums: ring0 12.5 fF, ring90 4 fF, ring180 12 fF, ring270 8 fF
.subckt other a b
C1 ring0 0 100f
.ends other
.subckt ilo p0 p1 p2 p3 tune ph0 ph90 ph180 ph270 VDD VSS
X1 VSS p0 ring180 VSS sg13_lv_nmos w=2u l=0.13u
Cw0 VDD ring0 4e-15
Cw1 ring0 VSS 6f
Cw2 ring0 ring90 2.5e-15
Cw3 ring90 VSS
+ 1.5e-15
Cw4 ring180 VSS 0.012p
Cw5 ring270 VDD 8000a
Cw6 ring270 ring270 1f
Cw7 ph0 VSS 3f
.ends ilo
