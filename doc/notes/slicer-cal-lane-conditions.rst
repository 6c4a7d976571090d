Offset calibration under the lane's conditions
==============================================

The calibration deck gave every slicer its own ideal vref, its own pad source
and a clock on the same edge as the other three (design review L3). In the
receiver the four slicers share one pad, one reference behind 50 ohm with
2 pF of MIM and 20 fF of route, and clocks 500 ps apart, so each slicer's
kickback reaches vref and the pad while another slicer decides.

Fix
---

``bench/slicer_cal.tcl`` now builds that network. The four muxes hang on one
pad with ``rx_term`` to vtt, ``pad_esd`` and 15 fF of route, fed from a 50 ohm
source with 60 ps edges. Each slicer clock comes through a copy of
``clk_buf``'s last two stages and its output resistor, loaded as in the lane
by the slicer, one demux clock inverter and 6 fF. The search runs with cal
high as before. Offsets are then bisected with cal low through the pad, at
code 32 (raw) and at the code that the search found (residual), and are
read as the pad voltage less the bench vref at the clock edge.

Each slicer reads the pad in its own 500 ps slot, so the next slicer's level
arrives 250 ps after the clock, as in the lane. Our first slots were centred on
the clock source rather than on the clock at the slicer, 90 ps later. The
level then changed only 160 ps after the decision started and the offsets
moved by up to 10 mV with the neighbours' levels. With the slots centred on
the slicer's clock, neighbours at +20 and -20 mV left slicer 0's offset the
same within the 0.125 mV resolution (typical, sample 1).

We also moved the code steps to save breakpoints, first to 250 ps before each
clock edge. The trim sweep then read a 20 mV step between codes 31 and 32 on
slicers 0 and 2 and 1.7 mV on slicers 1 and 3, which had 750 ps. A trim that
changes late in the reset phase kicks the integrating nodes, and the reset
device has not restored them by the edge. Each code now steps 50 ps after
its own slicer's clock falls, as in the old deck. The trims are static in the
lane, so this was the bench alone.

A bisection whose flip lies outside its bracket used to return the bracket's
edge. It now leaves the entry empty, and the bench bisects again over
+-128 mV or fails.

Results
-------

``signoff sim signoff/becil.toml slicer_offset --corner typ --samples 3 -j 1``
(schematic) gave a residual of 0.61 to 1.74 mV, a raw offset of 2.0 to
14.0 mV, clock edges of 51 to 55 ps rising and 42 ps falling, and vref moving
by 1.5 to 2.1 mV peak to peak under the kickback.
