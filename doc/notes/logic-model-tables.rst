Lane model on the model's tables
================================

What failed
-----------

When the corner cases of the logic bench moved from the synthetic tables to
the model's tables of the signoff run, eight cases missed. In six of them the
RTL chose another ``phase_sel`` than the tables' best, mostly at the same
detune, and two ended with ``no_edges`` (see the note on the clock trim
stepping over the closed part of the eye). After that fix ``fifo_slip``
trained on the setting whose window should have slipped.

Cause
-----

Three assumptions of the lane model held only for the synthetic tables.

- The expected result took the lock edges of a ``phase_sel`` from the codes
  marked locked. The model marks a code whose ring had not settled within its
  10 ns dwell as free-running, yet most such codes run within 3 % of 500 MHz
  and hold the FIFO through a window, so the RTL counts them as locking. The
  lock edges set the tie-break between runs of equal length, and on the
  model's tables up to four ``phase_sel`` values have runs of the same length.
- Bits changed 250 ps either side of the eye's peak. The model's eye at typ
  peaks at 236 ps and is most closed at 382 ps, so slicers near the closure
  were given the wrong bit.
- The slip was placed 350 ns after a code change, which suited a relock of
  120 ns. With the model's 9.9 ns the window ended before it.

Fix
---

The lane model counts a setting as locking when its ring holds the FIFO over
one measurement (a rate error times 76 bytes below 3.5 entries), changes bit
where the eye is most closed, and slips 200 ns after the relock. All 24 cases
then passed. The trained codes moved with the bit boundary (typ from
phase_sel 1, detune 68 to 1, 77), so bench model and bench lane will train to
new codes in the next signoff run.
