Lane ended DONE on a setting that failed after the sweep
========================================================

What failed
-----------

In the case ``settle_fail`` of the logic bench (model's typ tables), the
setting that the sweep picks gives random decisions from the pick on. Run on
the logic before this change, the lane ended ``DONE`` with no flag, at
phase_sel 3, detune 86 and every clock trim at 128.

Cause
-----

The sequencer measured the chosen setting over a settle window and never
looked at the result. The clock trim search then started at code 124 with
code 128 taken as good without a measurement. Where codes 124 to 132 were all
bad, both searches ended on 128, which reads as two edges found, so
``no_edges`` was not set either.

Fix
---

The settle window is judged like a sweep setting, and a bad one ends the
lane in ``FAIL`` with ``no_eye``. We chose that over a second pick, because a
runner-up would need its own run registers in the shared sequencer. Each
slicer's trim search now measures code 128 first, and a bad window there
also ends the lane in ``FAIL no_eye``. In a recentre both cases flag
``no_eye`` and keep the lane in ``DONE``. With the fix, ``settle_fail`` ended
``FAIL no_eye`` after 31,296 cycles, and the codes of the three corner cases
did not move.
