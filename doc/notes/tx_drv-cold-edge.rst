tx_drv: pad edges too slow at ss, 1.14 V, -40 C
================================================

At ss, 1.14 V and -40 C with wcs passives the pad edges were 85.4 ps (rise)
and 85.9 ps (fall) against the 40 to 80 ps window, while the fast corner gave
43.0 ps. The spread of 2.0 to one left no room at either end, so scaling the
slew resistors could only move the miss from one end to the other.

Cause
-----

The slew stage sets the slope of the output gate, but the pad moves only
while that gate crosses the band in which the output stage switches. With
260 um and 100 um output devices (about 8 ohm each against 40 ohm of R3) the
band is wide where the devices are weak, at ss and 1.14 V, so the pad edge
there stretched further than the gate slope. The slow and fast ends share
-40 C, so a resistor with a temperature coefficient cannot help.

Fix
---

- The output devices are twice as wide (MP4 520 um, MN4 200 um, about 4 ohm
  each), and R3 is 27 um wide (44 ohm) so that the driver stays near 50 ohm.
- The slew stage is twice as wide too (MP3 100 um, MN3 40 um), with R1 and R2
  at 37 and 31 ohm (9 and 10.8 um wide) for the doubled gate.
- The wire loads on the gate and drain straps rose to 10 and 8 fF.

The slowest to fastest ratio fell from 2.00 to 1.80.

Driver alone into both pads and 50 ohm to vtt (hand deck), slowest edge at
ss, 1.14 V, -40 C and fastest edge at the fast corner:

.. list-table::
   :header-rows: 1

   * - Change
     - ss, 1.14 V, -40 C (ps)
     - fast (ps)
     - Ratio
   * - none
     - 85.9
     - 43.0
     - 2.00
   * - slew stage x2, R1 and R2 for the same typical edge
     - 95.9
     - 46.4
     - 2.07
   * - slew stage x3
     - 115.9
     - 53.4
     - 2.17
   * - slew stage x1.4 with 8 and 9.5 um resistors
     - 67.8
     - 34.6
     - 1.96
   * - output stage and slew stage x1.5, R3 for 50 ohm
     - 75.9
     - 40.3
     - 1.88
   * - output stage and slew stage x2, R3 for 50 ohm (kept)
     - 76.1
     - 42.3
     - 1.80
   * - output stage x2.5 with R3 at 85 ohm
     - 67.2
     - 40.0
     - 1.68

A wider output stage with a larger R3 narrows the spread further, but the
driver then leaves 50 ohm +-25 %.

Results
-------

Bench tx, schematic, 16 edges of each sign (``runs/tx_corners.txt``,
``runs/crossed_tx.txt``):

.. list-table::
   :header-rows: 1

   * - Point
     - Rise / fall (ps)
     - Ron high / low (ohm)
     - pwr_tx_mw
   * - typ
     - 53.6 / 54.1
     - 48.4 / 47.6
     - 5.40
   * - slow
     - 70.5 / 70.1
     - 54.6 / 53.4
     - 4.32
   * - fast
     - 42.5 / 43.5
     - 42.9 / 42.8
     - 6.79
   * - ss, 1.14 V, -40 C, wcs
     - 76.5 / 76.4
     - 53.0 / 51.7
     - 4.19
   * - ff, 1.14 V, 105 C, bcs
     - 50.3 / 51.4
     - 44.3 / 44.7
     - 5.31
   * - ss, 1.14 V, 105 C, bcs
     - 68.4 / 67.4
     - 46.1 / 45.0
     - 4.83
   * - ff, 1.26 V, -40 C, wcs
     - 46.3 / 47.6
     - 51.1 / 51.1
     - 6.17

The data driver draws about 0.6 mW more at ss, 1.14 V, -40 C and 1.1 mW more
at ff, 1.14 V, 105 C than before, and its latency rose by about 85 ps. All 127
bits were right at every point.

Run
---

A plain ngspice deck of the driver with both pads and the far-end termination,
run by hand outside the repository at each point, then
``signoff sim signoff/becil.toml tx --corner typ,slow,fast -j 1`` and
``make crossed-tx``.
