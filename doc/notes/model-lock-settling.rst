Phase sweep read every code as unlocked
=======================================

The first reading of the typical phase sweep found no locked code outside the
first dwell, and the model stopped with no relock time.

Cause
-----

Two things. Alternate periods of the slicer clocks differ by up to 36 ps
(slicer 0) and 160 ps (slicers 2 and 3), so a limit on the spread of periods
failed on steadily locked codes. And the ring relocks in 4 to 9 ns after an
8-code step, so in a 10 ns dwell the phase is still moving over most of the
8 ns window, and a 5 ps limit on its drift failed.

Fix
---

Phases are averaged over pairs of edges, and a code is locked when the pair
averages settle geometrically or have stopped moving. Its phase is the limit
of that settling. At typical the codes from 56 to 104 of every phase_sel now
lock, and at slow two to four codes of each.

Run
---

Bench ``model_blocks`` at typical and slow on the schematic, the model rerun
on the same inputs.
