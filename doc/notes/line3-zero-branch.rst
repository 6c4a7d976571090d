line3: empty skin branch
========================

The first netlist of the ladder gave 3.11 dB of loss at 1 GHz, against 2.99 dB
from a cascade of the same sections computed in numpy. The fit had set one
skin branch (the 30 MHz corner) to zero, and the netlist carried it as a 0 ohm
resistor across a 0 H inductor. ngspice raised the resistor to 1e-12 ohm with a
warning, and the branch no longer behaved as a short.

We now leave out every branch that the fit sets to zero. The ladder then gave
2.99 dB, equal to the numpy cascade. The run was a plain ngspice AC deck on the
line alone, outside the repository, and ``signoff sim signoff/becil.toml channel
--corner typ`` has shown 2.99 dB since.
