Trim weights lost with equal bit drivers
========================================

In the first trim DAC every code bit had the same minimum inverter driving its
group of capacitor units. The offset against code was far from binary: at
typical the step from code 31 to 32 was 3.2 mV while codes 0 and 1 gave the
same offset, and the range was only -18 to +23 mV.

Cause
-----

The trim units couple the falling integrating node into their driver line. A
32-unit group on a minimum inverter lets its line follow the node by about
0.1 V, so the group acts as a much smaller capacitor than its 32 units.

Fix
---

Each driver is scaled with the weight of its group (``m`` of 1 to 32), so
every unit sees the same driver resistance and the same small bounce. The
second inverter of each bit drives the xn side, so both sides see a driver
output. With the unit length raised to 0.28 um the range at typical became
-46 to +66 mV about the centre.

Run
---

Hand-written prototype decks ``off.sp`` and ``fuzz.sp`` in ``/tmp/slicer/proto``,
typical corner, bisection on the input at codes 0, 1, 16, 31, 32, 33, 48, 62
and 63.
