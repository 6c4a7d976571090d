clk_buf: matching output edges by time
======================================

The first clk_trim deck took the first output edge after the second input edge
as its delay. At the slow corner the delay at high codes is longer than the
2 ns period, so this picked the edge made by the first input edge, and the
rise time at code 128 was measured on the tail of the previous cycle (a rise
time of minus 1.9 ns in a hand-run deck at slow).

The deck now counts edges from the start of the run. Input and output are both
low at the operating point and the buffer does not invert, so the second rising
output edge belongs to the second rising input edge at every delay. The
problem showed in a plain ngspice deck at the slow corner run by hand outside
the repository, before the deck was run at slow through signoff.
