clk_buf: no parallel units left to merge
========================================

We tried to cut the simulation cost of clk_buf by merging identical devices
that sit on the same nets into one instance with m=N. There was nothing to
merge. Each bit already has one capacitor instance and one switch instance
per stage, with m set to that bit's unit count, and no two of the 137
instances (120 MOS, 8 rppd, 9 cparasitic) share all of their nets. The kit
subcircuit hands m to the PSP model as its multiplier, so one instance costs
the same whatever its m. The schematic and its netlist were left unchanged.

Where the time goes
-------------------

The run was a plain ngspice deck by hand outside the repository, on the
schematic netlist at typical, with one buffer, a 500 MHz clock through 50 Ohm
with 50 ps edges, a 40 fF load and ``tran 5p 20n`` on one thread.

=====================================  =========  ===================
Deck                                   Instances  Analysis CPU (s)
=====================================  =========  ===================
clk_buf, code 0                        137        7.9
clk_buf, codes 1, 127, 128 and 255     137        6.8 to 7.3
clk_buf without the trim bank, code 0  41         1.9
=====================================  =========  ===================

Device evaluation (matrix load) is about 94 % of the analysis time, and the
96 bank devices take about three quarters of it. The cell costs 0.34 to
0.40 CPU s per simulated ns in this deck. The off units cannot be dropped
from a run at a fixed code, because their depletion capacitance is part of
each stage's fixed load (see clk_buf-unit-size.rst). A cheaper cell needs
fewer bank instances, which means a different spread of bits over the stages
and a new delay design.

``signoff sim signoff/becil.toml clk_trim --corner typ -j 1`` on the
unchanged schematic gave delay_mid_ps 1463.8, range_ps 871.66, lsb_max_ps 3.85
and lsb_min_ps 2.91, the same as before, in 232 CPU s.
