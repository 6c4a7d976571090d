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
the clock source rather than on the clock at the slicer, 90 to 130 ps later.
The level then changed 120 to 160 ps after the decision started, and the
offsets of one sample read up to 10 mV away from those with centred slots.
With the slots centred on the slicer's clock, neighbours at +20 and -20 mV
gave slicer 0 the same offset, -1.38 mV in both runs (typical, sample 1,
nine bisection steps over +-64 mV).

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

``signoff sim signoff/becil.toml slicer_offset --corner CORNER --samples 12 -j 2``
(schematic, worst of four slicers over twelve mismatch samples, recorded in
``runs/slicer_offset.txt``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Residual (mV)
     - Raw at code 32 (mV)
     - Clock rise / fall (ps)
     - vref swing (mV)
   * - typ
     - 1.10 to 2.08
     - 6.9 to 18.9
     - 51 to 56 / 41 to 43
     - 1.5 to 2.1
   * - slow
     - 0.16 to 1.92
     - 3.4 to 14.9
     - 68 to 71 / 51 to 54
     - 1.1 to 1.2
   * - fast
     - 2.69 to 4.01
     - 11.7 to 23.1
     - 43 to 45 / 33 to 35
     - 1.9 to 2.6

The residual is read to a 0.25 mV bracket and the raw offset to 1 mV. The
old deck gave a worst residual of 4.14 mV and a worst raw offset of 17.3 mV
over 12 samples at each corner in the clean-clone sign-off run.

At fast every residual of the 48 slicers lies between -4.0 and -1.6 mV, and
at typical between -2.1 and +0.4 mV, so the calibration path (cal high, vref
on both inputs) and the pad path differ by about 1 mV at typical and 3 mV at
fast.

Without mismatch (bench ``slicer_trim``, ``make slicer-trim``, recorded in
``runs/slicer_trim.txt``) the offset at code 32 through the pad is -7.2 mV at
typical, against +4.3 mV in the old deck. The reach from code 0 to code 63 is
-56.7 to +45.6 mV at typical, -43.6 to +38.4 mV at slow and -69.9 to
+50.2 mV at fast, with a largest step of 2.8, 2.4 and 2.0 mV. At slow the
upper end falls 1.6 mV short of the +40 mV that the trim was drawn for.
