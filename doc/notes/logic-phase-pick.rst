Logic bench did not judge where the phase was picked
====================================================

What failed
-----------

The logic bench judged a trained lane only after its clock trims, by each
slicer's distance from its eye centre. A sweep that took the quarter point
or the first code of the good run in place of its middle still trained to
slicers within a few ps of their centres, because the clock trims moved
every slicer back, and the lane kept less margin to drift on one side of
the run. The two checks of the settle window and of the window at trim 128
hid each other too. The only case of a setting that failed after the sweep
(``settle_fail``) failed from the pick on, so either check alone ended it
in ``FAIL no_eye``, and the other could be dropped with no case missed.

Cause
-----

The expected flags were worked out at the lane's own setting, so the pick
set its own answer, and no figure of a case depended on where in the run
the pick lay.

Fix
---

The lane model now finds the good runs from the tables, the stretches of
detune at one ``phase_sel`` where the ring locks 1:1 and every slicer
decides right at trim 128. The pick must lie in a run as long as any other,
at least 40 % of its length from either end, and the expected ``no_edges``
comes from the middle of that run. A recentre is held to the runs within its
span. Two cases split the settle failures. In ``settle_burst`` the picked
setting gives random data through its settle window only, and in
``trim_fail`` from the first clock trim write on, after a good settle
window. Each ends in ``FAIL no_eye`` only through its own check.

Each wrong rule is kept as a patch in ``tests/faults`` and run on a copy by
``make logic-mutants`` (``runs/logic_mutants.txt``). The quarter-point pick
trained typ, slow and fast at detune 65, 38 and 31, with margins of 20.5,
9.5 and 15.5 codes against limits of 32.7, 14.3 and 25.1, and fails 19
cases. The first code of the run fails 24, the unjudged settle window only
``settle_burst`` and the unjudged window at trim 128 only ``trim_fail``. On
the present logic all 35 cases pass (``runs/logic_typ.txt``).
