Lane: no operating point at ss, 1.14 V, -40 C
=============================================

The lane bench ran its whole transistor deck from a DC operating point and
compared bits from a fixed 40 ns. At ss, 1.14 V, -40 C
(``signoff sim signoff/becil.toml lane --corner slow --at temp=-40 -j 1``)
ngspice failed dynamic and true gmin stepping and source stepping, then its
transient search for the operating point ("timestep too small" in an ESD
diode), with most node voltages NaN, and exited 1 after 328 CPU s. Started
from power-on (``uic``) in the design review, the same deck gave 2 errors in
160 bits, both in the first word compared, because rx_clk250 stopped,
restarted and locked only at about 41 ns.

Cause
-----

The deck asks for a DC solution of a circuit that holds a ring oscillator and
many bistable stages (slicers, latches, the divider and the demux), with
mid-rail devices at their least overdrive. Without the pad ESD diodes it still
failed, so the pads are not the cause. We did not look for the block that
stops the solver, because no DC point is needed: the lane powers up from 0 V
in use. The fixed 40 ns was an estimate from the typical corner, where the
ring is locked by about 30 ns.

Fix
---

- Every supply, vtt, vref and every code bit at 1 ramps from 0 V to its level
  over 3 ns (``power_ramp``), and the transient runs with ``uic``, so every
  node starts at 0 V with every source at 0 V. The TX clocks, data and
  neighbour streams wait 4 ns (``power_on``, one word) before their first
  edge.
- Bits are compared from a measured lock. The start-up time ``startup_ns`` is
  the first rising edge of rx_clk250 from which every later edge lies within
  25 ps of the final phase (the circular mean of the last four edges modulo
  4 ns) and every interval within 50 ps of 4 ns, with at least eight edges in
  that stretch and the last edge within 6 ns of the end of the run. A clock
  that never meets this fails the bench. Words are read at the edges after
  that edge, and the pad eye, the model's eye and the energy are taken from it.
- The same rule is applied to the four slicer clocks (2 ns period) inside the
  receiver, and the latest of the five locks is the start-up. In the
  clean-clone run of c0ec28a, rx_clk250 at fast locked at 25.70 ns while the
  slicer clocks were still moving, and the first word read after it held the
  one error of 240 bits. The lane deck of that run, rerun to 70 ns with the
  slicer clocks saved, locks ck270 at 25.5 ns, ck0 at 36.0 ns, ck90 at
  40.5 ns and ck180 at 41.0 ns, and has no error from 41.0 ns on.
- ``spice::run`` reads the log while ngspice runs. A failed operating point
  ("Transient op failed", an aborted analysis or a node at nan) stops the run
  at once, and the bench says that no operating point was found.
- The fixed circuit moved from Tcl strings to ``bench/lane_bench.sp``, and
  ``bench/lane.tcl`` writes only the sources (codes, bit streams and the
  ramp). Apart from the ramp, the 4 ns shift and ``uic``, the element lines
  are the same as before.

Results
-------

Schematic cells with the ilo's capacitance-only extraction. The CPU seconds
of this session's runs are about three times those of the earlier records for
the same decks (bench lane's block decks took 2982 against 902 CPU s at typ)
on a machine shared with other runs, so they compare only with each other.

===================  ==========  ============  ======  =========  =========  ==========
Run                  startup_ns  errors, bits  eye_mv  energy_pj  model_err  lane_cpu_s
===================  ==========  ============  ======  =========  =========  ==========
typ, before          (40 fixed)  0 in 160      440.4   5.352      3.04 %     407.1
typ, power-on        32.36       0 in 176      440.4   5.339      2.98 %     1109.5
ss, 1.14 V, -40 C    40.71       0 in 160      395.8                         1106.9
ff, 1.14 V, 105 C    no lock                                                 1116.2
===================  ==========  ============  ======  =========  =========  ==========

At typ the trained codes are the same as before. The pad eye is unchanged,
and energy_pj and model_error_pct moved by 0.2 % and 0.06 points because the
window now opens at the lock. The bench sources start 4 ns later,
so rx_clk250 locks 28.4 ns after the forwarded clock's first edge, and its
edges then stay within 13.7 ps of their final phase (``lock_wander_ps``).
Opening the window there rather than at 40 ns gives 16 more bits.

At ss, 1.14 V, -40 C the deck ran without an operating point and locked at
40.71 ns, 36.7 ns after the first clock edge, within 17.7 ps. These codes were
not trained at that point, so the errors and eye there are not a record of
bench lane (see Run).

At ff, 1.14 V, 105 C with the fast corner's codes, rx_clk250 repeats a
pattern of three periods (about 3.50, 4.26 and 4.22 ns) that averages 4 ns, so
its edges move by up to 500 ps from cycle to cycle. The lock rule rejects it
and the run fails, as it must. These codes were not trained there either.

The whole bench at both crossings then ran to its end with the codes that it
trained there, on ef13242 (``make lane-record-slow_cold`` and
``make lane-record-fast_hot``). Each ran 36 words and read the start-up from
the latest of the five locks.

===================  ========  ==========  =========  ============  ======  =========  =========
Crossing             codes     startup_ns  rx_clk250  errors, bits  eye_mv  energy_pj  model_err
===================  ========  ==========  =========  ============  ======  =========  =========
ss, 1.14 V, -40 C    3, 94, 3  38.79       38.65      0 in 208      393.3   4.347      10.36 %
ff, 1.14 V, 105 C    2, 56, 0  61.80       61.80      0 in 168      407.3   5.372      2.42 %
===================  ========  ==========  =========  ============  ======  =========  =========

The codes are phase_sel, detune and coarse. At the cold crossing the lane
trains on coarse 3 and fine code 94, so the wider coarse 3 is the one in use
there, with clock trims 147, 143, 142 and 147 and offset trims 31. At the hot
crossing the clock trims are 153, 143, 145 and 139 and the offset trims 36,
and the slicer clocks lock between 46.09 and 57.59 ns, before rx_clk250.
The first record at the hot crossing, a 30-word run, compared only 120 bits,
which led to the 36 words. It had the fast corner's vtt and vref of 0.63 V
against a 1.14 V supply, and the crossed configuration now puts them at
0.57 V, mid-rail.

Run
---

- typ, before: ``runs/lane_typ.txt`` as recorded on 81bdcbe.
- typ, power-on: ``make lane-record-typ`` (``runs/lane_typ.txt``), on
  ded7972, before the merge of the ring's DAC change.
- ss, 1.14 V, -40 C: the lane deck of ``bench/lane.tcl`` run alone by a
  driver outside the repository, with the header and cells of an interrupted
  ``make lane-record-slow_cold`` on 68ade5e, which holds the wider coarse code
  3 of ``ilo_dac``. Coarse 3 and detune 86 put the free-running ring of that
  run at about 500 MHz, by linear interpolation between 386.9 MHz at fine code
  32 and 521.1 MHz at 96. phase_sel 3,
  the clock trims 148, 146, 145 and 150 and the offset trims 35 come from the
  slow corner's record.
- ff, 1.14 V, 105 C: the same driver with that header's kit corners set to
  ff, bcs and 105 C, and the fast corner's record codes (phase_sel 2, coarse
  1, detune 81, clock trims 117, 110, 126 and 133, offset trims 36).
- The whole bench at the crossings: ``make lane-record-slow_cold``
  (``runs/lane_slow_cold.txt``) and ``make lane-record-fast_hot``
  (``runs/lane_fast_hot.txt``, through ``bench/crossed.toml``), on ef13242,
  schematic cells with the extracted ilo.
