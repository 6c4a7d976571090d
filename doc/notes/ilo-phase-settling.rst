ilo_phase: codes read before they settled
=========================================

The first ``ilo_phase`` stepped every code after a fixed 8 ns (two pad
periods) and read the phase of slicer 0's clock from the second pad period.
The signoff run at typical flagged 389 of its codes as unsettled, so the
curves and the phase step held part of the transient after each step.

Cause
-----

A trial deck with phase_sel 0 at typical (codes 54 to 58, the bench's own
deck cut short) shows the transient. The ring edge 0.7 ns after a code change
still has the old phase, because the tune node has not moved yet. The next
edge, 2.7 ns after the change, is 6.5 ps late while the step itself is 5 ps
early, which we take to be the charge of the DAC's switches on the tune node.
The phase is final from the edge after that, 4.7 ns after the change. A
reading from the second pad period is therefore right, but the pad period
before it is not, so the settling check failed on most codes and could not
tell a slow code from a settled one.

Fix
---

The deck now steps its own codes. A nutmeg loop in the control section stops
the transient at the end of every pad period, reads the first two rising
edges of ck0 in it, and compares each with the same edge one pad period
earlier. It alters the DAC's code sources once both agree within 1 ps. A code
whose step is more than twice the first step of the sweep (10 ps at least)
is held for 40 ns and rejected if the phase moves by more than 5 ps, and a
code that has not settled 40 ns after its change ends the sweep. With the
transient above, a code takes 12 ns (the kicked pad period and two equal ones).
The controller is tested in ``tests/ring_lib.test`` on a behavioural clock
with a known delay a code.

Run
---

``ILO_PHASE_JOBS=2 make ilo-phase CORNER=typ`` on the schematic
(``runs/ilo_phase_typ.txt``) accepted every code as settled, where the fixed
dwell left 389 unsettled, and gave the same start states (2.8 ps apart) and
opposite settings (8.0 ps off 1000 ps) as before. The largest gap of the
four points grew from 108.5 to 143.6 ps, because phase_sel 1 now loses lock
at code 110 instead of 123. Near the upper lock edge the phase of phase_sel 0
and 3 runs steeply (184 and 186 ps from code 120 to 121), and the 40 ns watch
found no slip there.

The price is time. The eight decks simulated 7868 ns and cost 6513 CPU s
(109 CPU-min), against 78 to 80 CPU-min for the fixed dwell and 15 in the
plan. Most codes need three pad periods, and the watched codes (mostly the
steep codes below zero detune on phase_sel 0 and 1) need ten. Reading a code
any sooner would need a settling check that does not compare whole pad
periods.

Correction
----------

The loss of lock of phase_sel 1 at code 110 was the bench's own blind zone.
The controller's windows left 100 ps between them, so a clock locked about
1 ns after the pad edge never showed two edges in a window
(``doc/notes/ilo-phase-start-code.rst``). The 143.6 ps is therefore no figure
of the ring.

Later change
------------

The controller now pauses every 2 ns and compares the first and third of the
last three edges of ck0, which follow like pad edges, so a settled code takes
8 to 12 ns. A code may dwell up to 100 ns (``doc/notes/ilo-phase-cpu.rst``).
