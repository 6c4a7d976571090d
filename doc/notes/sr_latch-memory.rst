Slicer threshold moved with the latch state
===========================================

With the slicer outputs wired straight to the NAND gates of the latch, the
measured offset depended on the decision before. At typical and code 32 it
read +4.2 mV with q low and -0.8 mV with q high, and bisections near the ends
of the trim range gave non-monotonic decisions.

Cause
-----

A NAND input loads its driver differently with the other input high or low,
because the inner node of the nMOS stack is then held low or left floating.
The two slicer outputs therefore saw unequal loads that followed the latch.

Fix
---

Each latch input goes through two inverters before the NAND. The slicer sees
the gate of a small inverter that is reset to the same state every cycle.
The offset then read +1.7 mV for either latch state, within the 0.15 mV
resolution of the bisection.

Run
---

Hand-written prototype decks ``fuzz_a.sp`` and ``fuzz_b.sp`` in
``/tmp/slicer/proto`` (``.ic`` on q and qb), typical corner.
