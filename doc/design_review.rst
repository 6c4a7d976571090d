Design review
=============

The lane plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was worked as a concrete
failing case, and the plan was changed where the case held. The table keeps
the case, its severity, the fix and the run that covers it. A second set of
cases (S1 to S3) came from a later reading of the plan.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Detuning to 45 degrees of locked phase leaves the stage that is not
       injected at its free-running delay, so the four phases sit up to
       124 ps off a 500 ps grid and the common eye of four slicers loses
       0.1 to 0.2 UI.
     - critical
     - Each phase has its own delay trim in ``clk_buf``, set per slicer.
       The trim is 8 bits, not the planned 6 (see S1).
     - Bench ``ring`` at typ: largest deviation of the four buffered phases
       from a 500 ps grid, before and after trim, 75 / 0.7 ps at 0 degrees,
       140 / 0.5 ps at +22 degrees and 168 / 3.4 ps at +62 degrees
       (schematic). The -45 degree code is not reached (listed). Bench
       ``lane`` trims each slicer from its own clock phase.
   * - R2
     - A four-word FIFO drops words while the sweep moves ``rx_clk250``, and
       unlocked codes stall a word count until the lane times out.
     - critical
     - Eight-entry FIFO read from four entries on, scoring over a fixed
       window of word clocks, a time-out on every wait.
     - Logic bench, not built yet (listed in ``signoff/pending``).
   * - R3
     - The timing budget summed to exactly 0.75 UI and two terms were low,
       leaving 0.23 UI against 0.25 UI.
     - major
     - Lock range of 110 MHz or more, duty-cycle error of ``clk_amp`` at most
       0.5 %, phase steps designed to 30 ps, skew after trim +-5 ps.
     - Model, not built yet. ``clk_amp`` duty error from bench ``clk_front``.
   * - R4
     - Pulse width spread moves the lock range to 73 MHz at fast, and at slow
       the lowest detune codes sit near 250 MHz where the ring can lock 2:1.
     - major
     - Pulse width from a kit rppd and MIM delay, 7-bit DAC whose lowest code
       stays above 300 MHz at slow.
     - Bench ``clk_front``: 183 / 155 / 153 ps at typ, slow and fast, outside
       the window (listed). Bench ``ring`` at typ: 153 MHz one-sided lock
       range with these pulses. ``make ring-slow``: code 0 free-running at
       366 MHz, code 127 locked, recorded in ``runs/ring_slow.txt``.
   * - R5
     - The phase sweep and CI cost far more CPU time than planned.
     - major
     - The full sweep belongs to bench ``ilo_phase``; other benches measure
       few codes and interpolate.
     - Bench ``lane`` at typ (``signoff sim``): 4.8 CPU s a simulated ns,
       875 s for the 182 ns lane and 736 s to pick its codes, on a loaded
       machine; 3.4 CPU s a simulated ns on a quiet one. Bench ``ring``: 0.64 CPU s a simulated ns, of which
       the four ``clk_buf`` are most.
   * - R6
     - Logic cell budget too small for a sequencer per lane.
     - major
     - One shared sequencer, 14,000 cells.
     - Flow bench, not built yet.
   * - R7
     - rsil spreads -31 % to +43 % over corners, outside the termination's
       tolerance.
     - minor
     - ``rx_term`` is rppd; ``tx_drv`` holds 50 ohm +-25 %.
     - Row ``termination`` of bench ``channel``: 49.9 / 55.2 / 45.0 ohm at
       typ, slow and fast. Bench ``tx``: 48.3 / 55.6 / 41.8 ohm driver
       output resistance (high side).

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A slicer 124 ps late with a short-count eye of +-185 ps: a +-160 ps
       trim reaches only the late edge, and centring on one edge leaves the
       slicer about 74 ps late.
     - major
     - ``clk_buf`` trim of 8 bits spanning at least +-320 ps with an LSB of
       5 ps or less at every corner. The sequencer must flag a slicer whose
       two eye edges are not both found (logic, not built yet).
     - Rows ``trim_range`` and ``trim_lsb`` of bench ``clk_trim`` at every
       corner.
   * - S2
     - Codes are frozen after training, so a 2 % drift of the ring's
       free-running frequency moves a node three stages after the injected
       one by about 71 ps, the whole margin.
     - major
     - Background detune correction or a drift monitor that requests
       retraining (logic, not built yet).
     - ``make ring-drift`` (``runs/ring_drift.txt``, schematic, typical
       process): at a fixed code the free-running ring moves by -4.1 % and
       +3.7 % over 1.14 to 1.26 V and by -12.6 % and +12.9 % over -40 to
       105 C, so the case holds and is worse than stated. A bench that trains
       at one supply and temperature and measures phase at another is not
       built yet (listed).
   * - S3
     - The sweep prefers the DAC's centre code, which is not zero detune at a
       fast corner, and can pick a code 15 MHz from losing lock.
     - major
     - Detune measured from the middle of the locking codes found for each
       ``phase_sel`` (logic, not built yet).
     - Logic bench on slow and fast tables, not built yet.

Found while building the first lane
-----------------------------------

These were not in either reading of the plan. They came out of the block
benches, all on the schematic.

- The injection pulse cannot hold 100 to 125 ps at every corner when its
  width comes from a kit rppd and MIM delay alone, because the two move the
  same way over the kit's corners (about +22 % and -20 % for the RC product)
  while the gates around them spread further. ``pulse_inj`` gives 183, 155
  and 153 ps at typ, slow and fast, so the lock range is wider than planned at
  typ (153 MHz or more) and the DAC's code range cuts it at slow and fast.
  The width needs a term with the opposite spread, or a replica of the ring
  stage. Listed in ``signoff/pending``.
- The locked phase has a dead zone near zero detune, where it jumps by 40 to
  70 degrees (``doc/notes/ilo-phase-gap.rst``), so not every phase is reached
  on one injection point. The phase-step row will show it once
  ``ilo_phase`` exists.
- ``clk_amp`` settles its self-bias with a 15 ns time constant, and the ring's
  phase keeps moving until about 90 ns after power-up. The lane and its code
  decks settle 100 ns before they measure.
