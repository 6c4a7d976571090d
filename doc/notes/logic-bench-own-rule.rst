Logic bench judged the sequencer by its own rule
================================================

What failed
-----------

The logic bench took its expected setting from a copy of the sequencer's
rule (the centre of the longest good run, in codes), so a result that
followed the rule passed whatever its eye margin. With seven codes of drift
at typ, the recentre kept detune 86 and passed, although the drifted eye
centres wanted detune 93 with the trained clock trims. Judged by the eye
centres, that recentre left one slicer 38.9 ps from its centre (case
``typ_recentre_drift``, the bench of this change on the logic before it).

Cause
-----

The good run of the typ tables reaches detune 127, so after a drift the
run that a recentre sees is cut at the top of the DAC, and its centre stays
near the trained code. The four ring phases also move by different amounts
per code (slicer 0 about 5 ps, slicer 1 under 1 ps at typ), so a centre in
codes is not a centre in phase for every slicer.

Fix
---

The bench now judges every trained lane by each slicer's distance from its
eye centre in the tables, 25 ps beyond what the nearest clock trim leaves,
and prints the setting with the widest opening beside the lane's own. The
copy of the rule only aims the FIFO slip of ``fifo_slip``.

A recentre now sets the clock trims to 128, sweeps detune about the trained
code and centres the clock trims again. It takes about 10,000 cycles
(80 us) in place of 3,900. After the same drift the typ recentre kept
detune 86, and its new trims put every slicer within 2.6 ps of its drifted
eye centre (1.6 ps at fast, detune 47 to 51).
