Lane: ideal line stand-in stalls the transient
==============================================

The first behavioural lane used three lossless ``T`` lines as a stand-in for
the channel while ``bench/line3.sp`` was being fitted. A 30 ns run of the
data-timing deck did not finish in 2 CPU minutes, where 20 ns took 3 s.

Cause: every edge that reaches a mismatched end of an ideal line comes back
as a new breakpoint train one delay later. The behavioural drivers switch
hard, so the trains pile up and the time step collapses.

Fix: the lane and its block decks use only the RLGC ladder. With it the same
30 ns took 7 CPU seconds. Ideal lines stay only inside behavioural blocks,
where they are driven by a buffer and matched at both ends.
