Slicer aperture wider than the first sweep
==========================================

The first aperture run stepped the narrow pulse from -80 to +120 ps about the
clock edge at the slicer, and every arrival from +20 ps to the end of the sweep
flipped the decision, so the aperture had no far edge.

Cause
-----

With the input 2 mV below threshold the StrongARM integrates for well over
100 ps before it regenerates, so the window is longer than the sweep. The
resolution time at 2 mV is about 315 ps at typical against 240 ps at 20 mV.

Fix
---

The sweep runs from -60 to +300 ps in 10 ps steps, and the model fails when a
flipped arrival sits at either end of the sweep.

Run
---

``blocks::slicer_timing`` by hand at typical on the schematic, thresholds from
the offset bisection.
