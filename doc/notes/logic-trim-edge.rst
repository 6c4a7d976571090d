Clock trim stepped over the closed part of the eye
==================================================

What failed
-----------

On the model's typ tables the logic bench (``tclsh tb/logic.tcl``, Icarus)
ended two of the clock-to-data cases (187.5 and 625 ps of shift) with
``no_edges``, and in the typ case the trained slicers sat up to 102 ps from
the eye's peak.

Cause
-----

The eye of the model's tables is nearly square. At typ it is closed for only
14 ps between bits (about four clock-trim codes), while the trim search steps
out four codes at a time. A step could land past the closure, in the
neighbouring bit, where the slicer's own check still passes, because every
fourth bit of PRBS7 obeys the same recurrence. The search then ran on to code
0 or 255.

Fix
---

A window with a stream error now also ends a step of the trim search
(``trim_bad`` in becil_seq). A slicer that samples its neighbour's bit puts
the word out of order, which the stream check sees at any step size. On the
same tables and lane model both shifts then trained without ``no_edges``.

The lane model had a fault of its own: it changed bit 250 ps from the eye's
peak rather than at the closure (see the note on the lane model on the
model's tables). With
both fixed, the worst slicer of the typ, slow and fast cases sits 2.8, 3.8
and 3.2 ps from the middle of its bit. The shifts of 187.5 and 625 ps flag
``no_edges`` again, now because the chosen setting puts one slicer's far
edge beyond the trim range, which the tables confirm.
