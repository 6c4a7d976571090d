Jitter step at slow: the clock path's own drift
===============================================

What failed
-----------

In the clean-clone signoff run, bench ``model`` at slow stopped on the jitter
run: the step of slicer 0's clock was not within 1 % of the pad's before the
last 10 ns of the 40 ns step window. With the 26 ns window the same corner
had passed (``step_settle_ns`` 6.7).

Cause
-----

Slicer 0's clock drifts by about -0.04 ps a ns for the whole record, before
and after the step alike. Against the mean of the 8 ns before the step, the
edges after it read 0.999 of the step at 6.7 ns, 0.992 at 14.7 ns, 0.990 at
22.7 ns and 0.986 at 36.7 ns, so the four-edge mean left the 1 % band at
22.7 ns. The drift is the clock path still settling after the lane's 40 ns
(``doc/notes/model-bench-cpu.rst`` saw the same 0.04 ps a ns in the phase
sweep's first dwell), not the ring's response to the step. The longer window
made it count.

Fix
---

``blocks::jitter`` runs the deck twice with the same codes, once with the
step and the sine and once with neither (``jitter_base.txt``), and the model
subtracts each edge's deviation in the second run from the first. The model
keeps its 1 % rule and fails where the two runs do not hold the same edges.
``tests/test_model_jitter.py`` covers a drift of -0.04 ps a ns, a missing
second run and a second run whose edges do not match.

Run
---

The jitter decks alone, run by hand on the signoff run's model inputs and
codes at each corner (schematic), with the model's budget on them:

==================  ========  ========  ========
Figure              typ       slow      fast
==================  ========  ========  ========
``step_settled``    0.997     1.000     1.001
``step_settle_ns``  3.6       6.7       16.1
``sine_check_pct``  1.9       2.1       2.3
``width_ui``        0.351     0.281     0.369
CPU s, two decks    262       256       309
==================  ========  ========  ========

The second deck doubles the jitter step's CPU, to about 260 to 310 CPU s a
corner on a loaded machine.
