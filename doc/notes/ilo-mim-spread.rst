ilo: MIM node capacitors widened the corner spread
==================================================

The first schematic loaded each ring node with a 25 fF cap_cmim. With the
ilo_dac of that time (flat reference, 10.6 uA plus 0.33 uA a code) the ring
bench at the slow corner, run by hand with the slow environment and bench
pulses, gave 286 MHz free-running at code 0 (below the 300 MHz floor) and lock
from code 38 up to the end of the range at 127, so the upper lock edge was out
of reach. At a fixed tune current the ring ran about 20 % slower at slow than
at typical.

The MIM capacitance follows the cap corner (plus 10 % at wcs, minus 10 % at
bcs), which adds to the slower transistors at slow and to the faster ones at
fast. We replaced each MIM capacitor with a gate load, an nMOS and a pMOS of
1.2 um by 1 um. Gate capacitance falls at slow, where the oxide is thicker, so
it now works against the device spread. With an ideal tune current the spread
at 30 uA came down to minus 13 % and plus 10 % against typical, and the slow
lock band moved from 22 to 58 uA down to 19 to 40 uA.
