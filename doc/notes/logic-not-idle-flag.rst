Refused request left no not_idle flag
=====================================

What failed
-----------

In the first run of the request case of the logic bench (typ tables, lane 0
trained, then random data in place of PRBS7), a retrain and a recentre
request were both refused as they must be: the codes stayed the same and the
FIFO was not reset. The lane's flags still read zero, where not_idle was
expected.

Cause
-----

The sequencer sets a lane's flags through a registered write that the lane
accepts only while the sequencer is busy with it. A refused request went
straight from the check back to idle, so the write arrived one cycle after
the lane had stopped listening.

Fix
---

A refused request now ends through the same end-of-lane state as a finished
one, which keeps the lane selected for that cycle. The case then read
status DONE, flags not_idle, unchanged codes and no FIFO reset.
