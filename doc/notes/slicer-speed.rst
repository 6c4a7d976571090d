Slicer too slow with a 3 um input pair
======================================

The first sizing used a 3 um input pair and a 4 um tail. At the slow corner a
20 mV overdrive took 1.06 ns from the clock edge to full logic at the latch
output, against 0.7 ns.

Cause
-----

At 0.57 V common mode the pair has about 0.15 V of gate drive, so it carries
only a few uA per um. The integrating nodes xp and xn, loaded by the trim
capacitors, then discharge too slowly, and the last part of the regeneration
also runs through the pair.

Fix
---

We widened the pair and the tail to 14 um. The resolution time at slow fell
to about 0.5 ns in the prototype and to 0.58 ns in ``slicer_speed`` with the
calibration mux, wire loads and the demux input as load. The pair input
capacitance rose to 12 fF (reset) and 21 fF (evaluation), which sized the
mux gates at 28 um.

Run
---

Hand-written prototype decks in ``/tmp/slicer/proto`` (ideal 50 ohm sources,
no mux), sweeping pair and tail width at the slow corner.
