Lane: CPU time of the clock path
================================

A clock-path deck with four ``clk_buf``, four slicer loads, the ring and the
forwarded-clock line took 6 minutes for 62 ns with a 5 ps step limit, and the
whole lane would have taken about 25 CPU minutes at typical.

Cause: ``tran 5p`` also caps the internal step at 5 ps, so every device is
evaluated at least 200 times a nanosecond. In ``clk_buf`` the switched
capacitor units are about three quarters of the cost and cannot be left out,
because the units that are off still load each stage.

Fix: the decks keep a 5 ps output step and set the step limit to 20 ps. One
``clk_buf`` went from 9.4 to 3.0 CPU seconds for 20 ns, and its delay moved by
2 ps, the same on both edges.
