Clock trims centred on the wrong side of the eye
================================================

What failed
-----------

The first typical case of the logic bench (``tclsh tb/logic.tcl``, Icarus,
synthetic typ tables) trained lane 0 to the right phase setting (phase_sel 0,
detune 38) but set the four clock trims to 110 to 113, where the tables put
the eye centres at 131 to 137. Traffic after training was still error-free,
so only the bench's comparison with the tables showed it.

Cause
-----

After a trim or calibration code was written, the sequencer waited three
word_clk cycles before its window. A decision takes about six words to reach
the sequencer's checker (FIFO fill, gear, and two words of checker history),
so each window still held words of the previous code. The last bad code of the
downward sweep then spoiled the first window of the upward sweep at 129, the
upper edge was taken at 128, and every slicer was centred between its lower
edge and 128. The same lag mixed neighbouring codes in the calibration's
density counts.

Fix
---

Both waits are now eight word_clk cycles (``CAL_SETTLE`` and ``TRIM_SETTLE``
in becil_seq). The next typical case gave clock trims 136, 132, 137 and 131,
each within one code of the tables' centre, and the calibration residuals
fell to within one trim LSB.
