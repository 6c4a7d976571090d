Jitter transfer from a step that had not settled
================================================

The first jitter run stepped the forwarded clock by 20 ps and read slicer 0's
clock for 30 ns. Its response reached 0.972, 0.923 and 0.959 of the step at
typ, slow and fast, and the model closed the rest to 1 at the window's end.
The first moment of that response then read 0.85 to 2.3 ns more delay than the
path has, and the budget took it all out as transport delay. On a synthetic
ring with an 8 % tail the method read 0.073 UI of correlated residual against
0.092 UI analytic, and the 100 MHz sine check differed from the step by 8 to
24 % without stopping anything.

Cause
-----

Most of the missing part was not the ring's response. We reran the deck alone
at the old trained codes of ``runs/model_cpu_typ.txt`` and
``runs/model_cpu_slow.txt``, with the step at 100 ns and 100 ns after it, on
the schematic (jitter deck alone, 194 and 269 CPU s for 320 ns):

- At typ slicer 0's clock takes the whole step at its first moving edge,
  4.14 ns after the pad's, and stays within 1 % after that. Its phase drifts
  by itself, though, from +0.46 ps at 37 ns to -0.41 ps at 100 ns, and the
  step was measured against the grid before it, so the drift read as a
  response that had not arrived.
- At slow the response is within 1 % after 8.7 ns, on a drift of 2.5 ps over
  the same 60 ns that slows as it goes.
- At fast slicer 0's edges carry a pattern of +-1 to 3 ps that repeats every
  four to six edges, before the step and after it (note "Jitter step at
  fast").

The first moment of a response closed to 1 at the end of its window puts the
missing part there, so every percent left at 30 ns added 0.3 ns of delay.

A first fix took the drift out as a line fitted to the 12 ns before the step
and the last 10 ns of its window, with a 40 ps step judged on pairs of edges.
It held at the old codes, but at the codes that typ trains on the current
cells (phase_sel 0, detune 86) slicer 0's edges scatter by up to 3 ps, the
line took the scatter for drift, and the step read 0.968 of the pad's, so
bench model stopped at typ (the first ``make model-cpu-typ`` of this change).

Fix
---

- The step is 100 ps and the sine 40 ps peak.
- The response is slicer 0's deviation against its mean over the 8 ns before
  the step, over the pad's step, with no drift line. The drift leaves 0.4 to
  0.8 ps, under 1 % of the step.
- The mean of every four neighbouring edges must lie within 1 % of the pad's
  step before the last 10 ns of the window, or the model stops.
- The fixed delay comes from the edges (the first clock edge that moves by
  more than 5 % of the step), not from H's phase.
- A 20 MHz sine checks H at the budget's frequency against the output that the
  step predicts for the same pad edges, and more than 5 % apart stops the
  model.
- The step comes 20 ns after the 40 ns of settling and its window is 26 ns.
  The run is 146 ns against 108 ns before.

Run
---

The deck alone, by hand on the schematic, at typ's trained codes of this
change and at slow's and fast's old ones, read by the fixed model:

=======================  =====================  =====================  =====================
Figure                   typ, 100 ps step       slow, 40 ps step       fast, 40 ps step
=======================  =====================  =====================  =====================
CPU s, 146 ns            143.3                  124.9                  174.8
``step_settle_ns``       9.65                   not settled            not settled
``step_settled``         0.994                  0.980                  1.024
``transport_ns``         3.63
``sine_check_pct``       1.4
=======================  =====================  =====================  =====================

Five to seven other simulations shared the 8 cores during these runs. Slow
needs the 100 ps step, since its drift takes a 40 ps step 2 % short. Bench
``model`` at typ (``make model-cpu-typ``, ``runs/model_cpu_typ.txt``) trained
the same codes and gave the same figures, with ``jitter_cpu_s`` 125.8. At
slow (``runs/model_cpu_slow.txt``, trained codes phase_sel 0, detune 51) the
100 ps step settled within 6.7 ns to 0.992 of the pad's, and the sine check
read 1.9 %.
