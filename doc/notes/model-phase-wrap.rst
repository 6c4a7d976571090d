Model: a phase of 2000.0 ps in the slow table
=============================================

Bench ``model`` at slow with the coarse range stopped in training with
"phase.txt garbled at line 212". Slicer 0's edge at phase_sel 1, code 83 lay
at 1999.96 ps, inside the 2 ns period, and the table printed it with one
decimal as 2000.0, which the logic's reader rightly refuses.

The phase table now rounds each time to 0.1 ps before it wraps it into the
period, so that edge reads 0.0 ps. The tables of the same block runs, written
again, train to DONE at coarse code 2.

Run
---

``signoff sim signoff/becil.toml model --corner slow -j 1 --out
build/cana/model_slow``, then ``python3 -m model tables`` on its inputs and
``tclsh tb/train.tcl`` on the tables, by hand.
