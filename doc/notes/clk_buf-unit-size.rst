clk_buf: unit capacitor too large for the LSB
=============================================

The first trim core used 0.6 um by 0.6 um nMOS capacitors as the unit, with
each LSB split into two half-LSB units on one odd and one even stage. At
typical the delay at code 0 was 1.2 ns and the LSB about 7 ps, and the first
stage node swung only from 0.13 V to 1.09 V even at code 0.

The cause was the unit's off state. With its bottom plate floating, an nMOS
capacitor still loads the stage node through its depletion capacitance to the
substrate, and we measured 0.97 fF off against 3.7 fF on for the 0.6 um unit.
The off units alone made up most of the fixed load of each stage.

We moved to one LSB per unit per stage (bits 3 to 7 spread evenly over the
eight stages, bits 0 to 2 on pairs of odd and even stages) with 0.35 um units
and a 1.7 kOhm rppd per stage. The LSB came to 3.4 ps and the code-0 delay to
about 1.0 ns at typical.

We kept MOS capacitors rather than MIM. Their gate capacitance falls at the slow
corner (thicker oxide) while rppd rises, so the RC product per unit moves by
about 1 % between the slow and fast corners, against about 50 % for rppd with
MIM. The figures come from plain ngspice decks run by hand outside the
repository (unit charge per swing at each corner, and the trim chain at codes
0, 1, 127, 128 and 255).
