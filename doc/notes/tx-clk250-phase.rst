tx: phase of clk250 against the quadrature clocks
=================================================

The first bench put the rising edge of clk250 on every other rising edge of
ck180, 1.0 ns after ck0. That passed at every corner, but a sweep of the
clk250 phase showed that the margin was one-sided. At the slow corner a shift
of 0.2 ns later (1.2 ns after ck0) gave one bit error in 127.

Cause
-----

The tx_ser2 outputs change 150 to 230 ps after each clk250 edge at slow, and
tx_mux4 takes d0 and d1 on the rising edge of ck270 (1.5 ns after ck0, plus
about 45 ps of clock buffer). At 1.0 ns only about 300 ps was left for the
retiming flop, against about 600 ps on the other side (ck90).

Fix
---

The bench now raises clk250 0.8 ns after ck0, with the data still changing on
the falling edge of clk250. With both moved together, runs at 0.5, 0.6, 1.0 and
1.1 ns passed at slow and runs at 0.5, 0.6, 1.0 and 1.2 ns passed at fast. The
run at 1.2 ns failed at slow (1 error) and the run at 0.4 ns failed at fast (5
errors), so 0.8 ns sits in the middle of the window.

Run
---

``signoff sim signoff/becil.toml tx --corner slow``, then copies of the same
deck with clk250 and the data moved together, run by hand outside the
repository at slow and fast.
