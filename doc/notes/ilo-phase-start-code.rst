ilo_phase: start code never read at slow and fast
=================================================

In the signoff run of 207172d, bench ``ilo_phase`` gave no phase step at slow
and fast. Both decks of phase_sel 3 at slow and of phase_sel 0 at fast ended
with ``dwell: unsettled`` at their start code, and the bench stopped with
"phase_sel N is not locked at the start code".

Cause
-----

The ring was locked. We read the waves of the four decks from that run. At
slow, phase_sel 3 at code 92 had slicer 0's clock rising every 1998 to 2001 ps
from 20 ns on, 1031 ps after each pad edge. At fast, phase_sel 0 at code 35
did the same at 1063 ps. The controller could not see it.

The controller reads the first two rising edges of ck0 in each window of one
pad period. A window started 0.1 ns after the window before ended, so there was
a gap of 100 ps in which an edge belonged to no window. Windows end on
multiples of 4 ns and the pad clock crosses vtt 1.03 to 1.04 ns after them,
so a clock locked about 965 to 1065 ps after the pad edge lost one of its two
edges in every window. Each window then failed its second measure
(``edge_b``), the code never settled, and the sweep ended. An edge a few ps after the start of a
window was also missed by ``meas``, which widened the gap on its upper side.

The same gap ended sweeps elsewhere. At typ in that run, phase_sel 2 stopped
at code 9 (locked at 978 ps) and phase_sel 1 at code 110 (locked at 1067 ps).
The 143.6 ps of the row was the gap between the last codes read on either
side, 929.3 ps at code 10 of phase_sel 2 and 1072.9 ps at code 109 of
phase_sel 1. The 136.0 ps of the starved ring on branch ``wip-ring2``
(937 and 1073 ps) lies across the same gap.

Fix
---

Each window now starts 50 ps before the window before it ends, in the
controller (``ring::sweep_control``) and in the reader of the waves
(``ring::window_phases``). A window holds 4.05 ns, so it always has two
edges of a locked ring, and the second of them comes at least 50 ps before
the run stops. The reader drops an edge later than one time step after the
window's end, as the controller never saw it. The start code and the rest of
the controller are unchanged. A code that does not settle still ends its
sweep, and a phase_sel without a settled start code still stops the bench.

The tests in ``tests/ring_lib.test`` run the controller on a behavioural
clock 40 ps after the window ends, which the old windows read as unsettled
from the start code on, and read sweeps and single windows with edges 20 ps
after and 40 ps before the end of the window before.

Runs
----

The two failing decks of the signoff run, rerun by hand with the new window
and cut to three codes, accepted their start codes (92 at slow, 35 at fast)
at 40 ns, the earliest time allowed.

The bench then ran at slow and fast on the coarse range, with three decks at a
time (``ILO_PHASE_JOBS=3 make ilo-phase CORNER=slow``, then ``fast``,
schematic, ``runs/ilo_phase_slow.txt`` and ``runs/ilo_phase_fast.txt``). Every
start code was read. The results are still far from the row.

======  ======  =====  ================  ===============  =========  ======
corner  coarse  start  locking codes     largest gap      opposite   CPU s
======  ======  =====  ================  ===============  =========  ======
slow    2       44     15 to 116, all    185.6 ps         13.3 ps    6601
fast    1       43     0 to 127, all     232.2 ps         30.0 ps    7010
======  ======  =====  ================  ===============  =========  ======

At slow every point stops at codes 15 and 116, where the phase still moves by
a few ps a pad period after 40 ns, and the arcs leave gaps of 185.5 and 76.8
ps. At fast the gaps are 232.2 and 105.7 ps, phase_sel 2 steps by 148 and 268
ps between codes 110 and 112, and phase_sel 2 lies 30.0 ps from 1000 ps after
phase_sel 0, so the bench stops with "start states or opposite settings
disagree" (limit 20 ps) and the row gets no figure there. A run at typ was
stopped by hand before its last three decks, so typ has no figure on the
coarse range. The 143.6 ps of the signoff run of 207172d was the gap of the
old windows and no measure of the ring.

At slow the reader counted one accepted code as unsettled (phase_sel 3, code
65). One edge sat 4 ps after a window's start, which ``meas`` skipped and the
reader did not, so the two compared different edges in the window before.
The phase of the code itself is the same either way.
