Jitter step at fast
===================

At the fast corner's trained codes of ``runs/model_cpu_fast.txt``
(phase_sel 2, detune 47, coarse 1) the model stops on the jitter run with a
40 ps step: the step of slicer 0's clock is not within 1 % of the pad's before
the last 10 ns of its window.

Cause
-----

Slicer 0's rising edges carry a pattern of +-1 ps, with single edges up to
3 ps off, that repeats every four edges (8 ns) before the step and every four
to six after it. A cubic interpolation of the crossings leaves it as it is,
so it is in the simulated waveform, either the ring's own orbit or the
simulator's error at reltol 1e-3 (we did not rerun with a finer step). With a
40 ps step it is +-2.5 to 7.5 %, and the mean of four edges still moves
between 1.00 and 1.04 of the step over the 26 ns window. In a longer run with
a 20 ps step and 100 ns after it, the mean of six edges fell from 1.03 to 0.98
of the step within 30 ns and stayed there for the last 70 ns.

We take it to come from the ring of review T1, whose pulses reset its state,
at codes where slicer 0's edge follows the pulse most closely; this was not
checked further.

Fix
---

None in the model, which keeps the 1 % rule and stops there, so bench model
fails at fast at these codes. The deck now steps by 100 ps, which makes the
same pattern +-1 to 3 % and moves the four-edge means by up to 1.6 %, but
it has not run at fast. The trained codes at fast may also differ on the
current cells (pulse_inj's route and sr_latch's junction areas changed
since), so the next bench run at fast decides. The lasting fix is the ring's
rebuilt injection.

Run
---

Jitter deck alone at the codes above, schematic, 174.8 CPU s for 146 ns, and
the 320 ns deck with the step at 100 ns, 338.4 CPU s, both run by hand.
