* Becil free-running ring: ilo and ilo_dac alone, started by one pulse on p0

* PHASE LOAD
* A slicer's clock input as about 20 fF of kit gates, fed from its own supply so
* that the load does not count in the ring's current. ring::load reads these
* devices from here and writes them flat into the decks that do not instantiate
* free_ring.
.subckt ring_load in vload
XloadP sink in vload vload sg13_lv_pmos w=6.5u l=0.13u ng=1 m=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u
XloadN sink in 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=1 m=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
.ends ring_load

* PHASE ROUTE
* About 20 um of route from a ring output to its clk_buf, at 0.1 fF/um, which the
* drawn ilo does not hold. ring::route writes it flat into the ring decks, and
* spice/rx.sp carries the same load.
.subckt ring_route in
Xwire in 0 cparasitic C=2f
.ends ring_route

* FREE-RUNNING RING
* | port     | direction | use                                      |
* |----------|-----------|------------------------------------------|
* | start    | in        | start pulse, reaches p0 through 50 ohm   |
* | d0 to d6 | in        | fine detune code of ilo_dac, d0 the LSB  |
* | c0 c1    | in        | coarse code of ilo_dac, c0 the LSB       |
* | ph0      | out       | ring phase 0                             |
* | vdd      | supply    | ring and DAC                             |
* | vload    | supply    | the four phase loads                     |
* Ground is the deck's node 0.
.subckt free_ring start d0 d1 d2 d3 d4 d5 d6 c0 c1 ph0 vdd vload

* START
* A ring at its balanced operating point can stay there in a noiseless
* transient, so one pulse on p0 starts it while p1 to p3 rest at ground.
Rstart start p0 50
Rquiet1 p1 0 50
Rquiet2 p2 0 50
Rquiet3 p3 0 50

* RING AND DAC
Xring p0 p1 p2 p3 tune ph0 ph90 ph180 ph270 vdd 0 ilo
Xdac d0 d1 d2 d3 d4 d5 d6 c0 c1 tune vdd 0 ilo_dac

* PHASE ROUTES AND LOADS
Xroute0 ph0 ring_route
Xroute90 ph90 ring_route
Xroute180 ph180 ring_route
Xroute270 ph270 ring_route
Xload0 ph0 vload ring_load
Xload90 ph90 vload ring_load
Xload180 ph180 vload ring_load
Xload270 ph270 vload ring_load
.ends free_ring
