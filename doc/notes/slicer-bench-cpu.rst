Offset bench too slow for CI
============================

The first complete ``slicer_offset`` run cost about 139 CPU seconds a sample
at typical, against about 18 s in the CPU plan.

Cause
-----

Each bisection step simulated eleven 2 ns cycles of four slicers with a 10 ps
step limit, about 0.43 CPU seconds a simulated ns.

Fix
---

The step limit is 40 ps, the sweep reads six codes (0, 31, 32, 33, 62 and 63)
after one warm-up cycle, and the bisection takes 11 steps. Offsets moved by
0.8 mV at most against the 10 ps runs on the same sample. A sample now costs
about 56 CPU seconds, which is still three times the plan.

Run
---

``/tmp/slicer/dbg/speed.tcl`` and ``dbg2.tcl`` on the sample 1 header, 10 ps
against 40 ps.
