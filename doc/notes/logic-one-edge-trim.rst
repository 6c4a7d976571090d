Slicer left 200 ps from its eye centre with one edge found
==========================================================

What failed
-----------

In the clock-to-data cases ``delay_0188`` and ``delay_0625`` of the logic
bench (model's typ tables), one slicer's far edge lay beyond the clock
trim's range. The sequencer kept that slicer at 128 and flagged
``no_edges``, which left it 194.0 and 205.4 ps from its eye centre, against
about 243 ps of half eye. The bench printed the distance and never judged it.

Cause
-----

A slicer with one edge in reach had no rule for its placement, and it was
treated like a slicer with none.

Fix
---

The trim of such a slicer is now placed ``HALF_EYE`` codes from the edge that
was found, toward the side without one, and the lane is still flagged
``no_edges``. ``HALF_EYE`` is a register that the bench and ``tb/train.tcl``
set from the tables (half the open eye over the trim's mean step: 70, 61 and
75 codes at typ, slow and fast). The bench now judges every slicer's distance
from its eye centre against 25 ps. Both cases then ended 4.3 and 3.7 ps from
the centre.
