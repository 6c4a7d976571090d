pulse_inj: narrow pulses vanish at the slow corner
==================================================

With the RC delay shortened so that typical came near 115 ps, the slow corner
gave no pulse at all on p2. The one-shot output still dipped for about 115 ps,
but the merge node only reached 0.79 V and the decoder output never crossed
mid-rail.

Cause
-----

At slow the FO4 delay is about 110 ps, so a 100 ps pulse is about one gate
delay wide. The first merge gate drove four NAND3 decoders with 3-stack
pull-downs into the output inverters. The start and stop edges into the
one-shot were also slow (about 150 ps), so the one-shot output was a shallow
triangle rather than a pulse.

Fix
---

- Three inverters sharpen each start signal and two each stop signal before
  the one-shot.
- The merge gate has mirrored nMOS stacks and 8 um pMOS.
- The decoder stack has a small top device on the pulse net and wide static
  devices below it.

This moved the cliff from an rppd length of about 11.5 um to about 10 um
(9.5 um still collapses at slow), which is not enough to reach the width
window. The committed R1 and R2 (10.5 um) keep a margin above the cliff.

Run
---

Prototype decks of the injector run by hand outside the repository at slow,
with rppd lengths of 8, 9.5, 10.5 and 11.5 um.
