clk_amp: bias settled too slowly after start-up
===============================================

The first clk_amp biased its input inverter through a 136 kohm rhigh from its
own output (stage1) to its input (bias). When the forwarded clock starts, the
average pad level moves by half the swing, and the bias node has to follow it
through that resistor. The duty-cycle error stayed above 0.5 % for 29 ns at
typical, 41 ns at slow and 65 ns at ss, 1.14 V, -40 C, so the lane settled for
100 ns before its first compared bit.

Cause
-----

A shorter resistor cannot fix this. The resistor carries the rail-to-rail
stage1 output, so its current droops the bias node during every half period.
At 20 ns of settling the droop would be larger than the coupled half swing of
a 300 mVpp clock, and the first stage would toggle back.

Fix
---

The bias now comes from a replica of the first stage with its input tied to
its output (M9, M10, twice the first stage's width), through a 28 kohm rhigh
(R1, 10 um). The resistor then carries only the coupled clock swing, which is
symmetric about the trip point, so a time constant near 3 ns costs no duty
cycle. The replica is twice as wide as the first stage so that its output
resistance stays well below R1 at ss and -40 C, where it runs near threshold.
It adds about 37 uA at typical.

Settling
--------

We measured the duty-cycle error of every high phase from the clock start at
1 ns, at 600 and 300 mVpp on the pad, with the pad, ESD and termination of
clk_front and 20 fF of load. The table gives the start of the last high phase
whose error is 0.5 % or more, so every phase from one period later on is
within 0.5 %, and the settled error. At worst the error is within 0.5 % from
17.4 ns after the clock starts.

=====================  =========  =========  ===========  ===========
Point                  600 mVpp   300 mVpp   settled 600  settled 300
=====================  =========  =========  ===========  ===========
typ                    1.1 ns     5.2 ns     0.06 %       0.01 %
slow                   5.2 ns     5.3 ns     0.06 %       -0.03 %
fast                   1.1 ns     1.1 ns     0.03 %       -0.02 %
ss, 1.14 V, -40 C      13.2 ns    13.4 ns    0.11 %       -0.22 %
=====================  =========  =========  ===========  ===========

The old amplifier took 29, 41, 13 and 65 ns at the same points (600 mVpp).
clk_front now settles 20 ns and measures the next ten periods, and it prints
the error of the first high phase after 20 ns as ``duty_first_pct``.

Run
---

A hand-written deck outside the repository with the committed clk_amp netlist
and the old one on their own pads (``wrdata`` of the outputs, edges found by a
short script), at typ, slow, fast and ss, 1.14 V, -40 C with wcs passives, then
``signoff sim signoff/becil.toml clk_front`` and ``make crossed-clk_front``.
