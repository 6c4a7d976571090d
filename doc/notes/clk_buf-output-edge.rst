clk_buf: output edges over corners
==================================

The first output stage was two inverters (1/2.5 um, then 3/7 um) behind the
last RC stage, with a 580 Ohm rppd in series. Its rising edge was 103 ps at
typical at code 0 and 110 ps at code 255, because the slow ramp at the last stage node
went straight through to the driver.

A four-inverter taper (1/2.5, 2/4, 5/10 and 9/30 um) with a 230 Ohm rppd in
series now gives 57 ps rising and 52 ps falling at typical, and the edges no
longer depend on the code. The spread over corners is still too wide for the
40 to 60 ps window: the rising edge is near 75 ps at slow and the falling edge
near 42 ps at fast. The ratio between slow and fast stays near 1.7 whatever
the taper, because the driver's own Ron times its drain capacitance spreads
by more than two over the corners. With an ideal 20 ps input a 32/12 um driver
still gives 46 ps at its drain at slow against 20 ps at fast. More series
resistance only slows both corners, so an edge set by rppd alone is not
reachable with a driver of reasonable power.

The figures come from plain ngspice decks run by hand outside the repository,
and from ``signoff sim signoff/becil.toml clk_trim`` at each corner. The slow
rising edge is still open.
