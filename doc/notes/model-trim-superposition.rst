Trim tables from single bits
============================

The first offset and clock-trim tables were built from the single-bit codes by
superposition, and missed the codes that they did not run.

Cause
-----

Neither trim is additive in its bits. At typical the slicer's six single bits
add up to 6.4 mV less than code 63 (the threshold grows faster than linearly
with the trim capacitance), and the clock trim's eight single bits add up to
14.7 ps more than code 255.

Fix
---

Both tables follow the code's value. The offsets are bisected at every eighth
code and at 31 and 32, the clock trim is simulated at every 32nd code and at
127 and 128, and a monotone cubic goes through each. Steps between neighbouring
clock-trim codes are then 3.33 to 3.54 ps at typical.

Run
---

``blocks::offsets`` and ``blocks::trims`` by hand at typical on the schematic,
codes 0, 1, 2, 4, 8, 16, 32 and 63 (offsets) and 0, 1, 2, 4 to 128, 127 and
255 (clock trim).
