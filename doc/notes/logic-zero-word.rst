A line stuck at 0 passed the PRBS7 check
========================================

What failed
-----------

The logic bench (``tclsh tb/logic.tcl``, Icarus, model's typ tables) was run
with its new cases on the logic before this change. A retrain request on a
trained lane whose line idled at 0 was taken and ran a whole sweep with 513
FIFO resets (case ``typ_zero_line``). A lane whose decisions stuck at 0
after calibration ended ``DONE`` with only ``no_edges``, at detune 63 and
every clock trim at 128 (case ``stuck_zero``).

Cause
-----

The checker seeds itself from the data and checks each bit against the bits
six and seven before it. The XOR of zero words is zero, so a word of zeros
scores as clean PRBS7. The lane's idle count, the sweep's good settings and
the clock trim's edges all rest on that check.

Fix
---

An all-zero word now counts as a stream error in ``becil_prbs_chk``, so the
lanes and the sequencer see it at once. An all-ones word already fails the
recurrence. With the fix the zero-line requests were refused with
``not_idle``, codes unchanged and no FIFO reset, and ``stuck_zero`` ended
``FAIL no_eye`` after 31,232 cycles.
