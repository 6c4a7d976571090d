FIFO read started too full
==========================

What failed
-----------

With the first start threshold (read from three entries as seen through the
write-pointer synchroniser), the FIFO phase walk of the logic bench passed, but
a fill monitor in a scratch copy of the bench showed a real fill of five to six
entries over the walk. That leaves two entries before an overflow and five
before an underflow, where the plan asks for the read to start at four
entries.

Cause
-----

The synchronised write pointer lags the real one by about two entries, so the
threshold seen by the reader is two entries short of the real fill.

Fix
---

The threshold is two synchronised entries (``START`` in becil_fifo), which
gives a real fill of four to five entries over the whole 4 ns walk, with about
four entries of margin on each side. To check that the walk can fail, a
scratch copy with a threshold of six overflowed during the walk and flagged a
slip and an error word.
