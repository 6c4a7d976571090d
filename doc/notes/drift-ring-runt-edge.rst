Drift bench at fast: a runt on ph0 read as the ring's edge
==========================================================

``make drift-fast`` on the coarse range ended with every point locked and
exit status 0, but printed ``drift_c = 1.971``: a trained lane at fast would
need a recentre after 2 C. The measured clock path does not move that much.
Slicer 0's clock moves -1.33 ps/C (``ps_per_c``), and the p0 pulse and
``clk_amp`` move by less than 0.2 ps/C. The stage slopes disagree with that:
``ring_ps_per_c`` +28.8 and ``clk_buf_ps_per_c`` -30.2, where the zero-detune
code gives -1.89 and +0.46.

Cause
-----

At the hot point (-25 C, 1.26 V, fine code 87 of coarse code 1) the free-running
ring runs at 625.8 MHz, and each p0 pulse pulls ph0 from 1.26 V down to 0.40 V.
ph0 falls 569 ps after the pad edge, inside the pulse, rises again at 610 ps
and falls for good at 980 ps. At the training point, 15 C colder, the pulse
takes ph0 only down to 1.24 V. ``ck0`` behind ``clk_buf`` has one clean edge
a period at both points, so the lock reading, which uses ``ck0``, is right.

``drift::point`` read the ring as every rising crossing of ph0 at half the
supply against the pad, and did not check that there was one a period. At the
hot point it averaged the true edges (1695.4 and 1694.0 ps) with the runt's
(610.2 and 615.6 ps) and read ``ring_ps_hot = 153.8`` instead of about
1694.7. The ring's shift then becomes +432 ps over 15 C, and ``clk_buf``,
which is the clock less the ring, takes up the same amount with the other
sign. The model adds ``clk_buf_ps_per_c`` into ``clock_ps_per_c`` (-31.7
instead of the measured -1.33), so ``model_ratio_c`` reads 23.8 and ``drift_c``
1.97 C.

The supply figures do not use the hot point and hold: ``ps_per_v`` -3.34
ps/mV, ``model_ratio_v`` 1.01 and ``drift_mv`` 18.6 mV.

The runt shows that at 15 C above the training point at fast the injection
fights the ring hard, 125.8 MHz above the injected 500 MHz, near the ring's
own lock range at the fast corner (116.86 MHz, ``runs/ilo_alone_fast.txt``).
The bench still counts the point as locked.

Fix
---

``drift::point`` now reads ph0 through ``drift::period_edges``, which keeps
exactly one rising crossing in each 2 ns period of the window: the one
followed by the longest time above half the supply. At the hot point the
ring's edge stays high for about 870 ps and the runt for about 370 ps. A
period without a rising crossing, or a crossing that does not fall before
the data end, fails the bench with the time of the period. The point decks
run one period past the window, so that the last edge can be weighed. The
clock is read as before, and on a clean ph0 the new reader returns every
rising crossing, so the other points read as they did.

The rerun (``runs/drift_fast.txt``) changes only the hot point's ring and the
figures that use it:

=============================  ==========  ==========
Figure                         Before      After
=============================  ==========  ==========
``ring_ps_hot``                153.8       1694.7
``ring_ps_per_c``              +28.82      -1.78
``locked_ps_per_c``            +28.69      -1.92
``clk_buf_ps_per_c``           -30.16      +0.45
``clock_ps_per_c``             -31.71      -1.10
``model_ratio_c``              23.81       0.83
``drift_c``                    1.97 C      56.7 C
=============================  ==========  ==========

The stage slopes now agree with the zero-detune code (-1.89 and +0.46
ps/C), and the formula gives 0.83 of the measured -1.33 ps/C of slicer 0's
clock, against 0.93 at typ. Slicer 0's clock, the supply figures and every other point read the
same to the last printed digit. The bench's CPU went from 614 to 700 s.

The records at typ and slow were not rerun. Their ring and ``clk_buf``
slopes are -1.73 and +0.44 ps/C at typ and -0.40 and +0.28 ps/C at slow,
within 0.43 ps/C of their zero-detune code, and per volt both move the same
way. A runt there would have shown as slopes of tens of ps/C with opposite signs.

Run
---

``make drift-fast`` on the schematic (``runs/drift_fast.txt``), before and
after the fix. The edges were read from ``point_hot.txt`` and
``point_train.txt`` in its folder. The reader's cases, with the runt before
and after the edge in a period, are in ``tests/drift.test``.
