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
       (schematic, first ring; ``runs/ring_typ.txt`` is that ring's run and
       was not repeated on the ring of the training work). Bench ``lane``
       trims each slicer from the logic's clock-trim sweep.
   * - R2
     - A four-word FIFO drops words while the sweep moves ``rx_clk250``, and
       unlocked codes stall a word count until the lane times out.
     - critical
     - Eight-entry FIFO read from four entries on, scoring over a fixed
       window of word clocks, a time-out on every wait.
     - Bench ``logic``: case ``fifo_phase_walk`` (16 steps over 4 ns,
       170,000 words, none lost), cases ``stopped``, ``lock21`` and
       ``fifo_slip`` (built from the model's typ tables with one stated
       change each, ``tests/cases/logic/make_tables.tcl``), and the reset test
       with every ``rx_clk250`` still (``x_outputs`` 0).
   * - R3
     - The timing budget summed to exactly 0.75 UI and two terms were low,
       leaving 0.23 UI against 0.25 UI.
     - major
     - Lock range of 110 MHz or more, duty-cycle error of ``clk_amp`` at most
       0.5 %, phase steps designed to 30 ps, skew after trim +-5 ps.
     - Bench ``model`` at every corner (``width_ui`` with every term).
       ``clk_amp`` duty error 0.10 / 0.12 / 0.05 % from bench ``clk_front``
       (``runs/clk_front_*.txt``).
   * - R4
     - Pulse width spread moves the lock range to 73 MHz at fast, and at slow
       the lowest detune codes sit near 250 MHz where the ring can lock 2:1.
     - major
     - Pulse width from an RC delay plus two gate delays (100 to 200 ps at
       every corner and crossing), lock range held by row ``ilo_lock``,
       7-bit DAC whose lowest code stays above 300 MHz at slow.
     - Bench ``clk_front``: 127 / 156 / 106 ps at typ, slow and fast, 111 to
       173 ps at the crossings (rows ``pulse_width_hot`` and
       ``pulse_width_cold``). Bench ``ilo_alone``: 200.1 / 140.4 / 115.2 MHz
       one-sided lock range on the ring alone. ``make ring-span``: code 0 at
       311 MHz at slow. The 2:1 case is rejected by the logic (case
       ``lock21``).
   * - R5
     - The phase sweep and CI cost far more CPU time than planned.
     - major
     - The full sweep belongs to bench ``ilo_phase``; other benches measure
       few codes and interpolate.
     - Every bench prints ``cpu_s`` and ``.ci/run`` lists them. The
       clean-clone run took 481 CPU-min and 77.5 minutes on 8 cores:
       ``ilo_phase`` 78 to 80 CPU-min a corner, ``lane`` 32 to 38 (23 of
       them block runs, training and jitter transfer), ``model`` 20 to 22,
       ``slicer_offset`` 36 to 55 CPU s a sample. Over the plan (listed as
       ``ilo_phase_cpu`` and ``bench_cpu``).
   * - R6
     - Logic cell budget too small for a sequencer per lane.
     - major
     - One shared sequencer, 14,000 cells.
     - ``make logic-cells`` (``runs/logic_cells.txt``): 14,868 cells mapped
       to the kit's typical Liberty, 868 over the budget (listed as
       ``logic_cells``). Clock gates on the FIFO entries, the lane codes and
       the sequencer's map of good settings, one PRBS7 generator in
       ``becil_top`` and a 6-bit ``BIT_ERRORS`` had brought it from 18,347
       to 13,886. The coarse count and pick then added about 620 cells to the
       sequencer and 18 to each lane, although no lane counts its own ring
       clock. Narrower counters, one subtractor shared by the count, the
       absolute value and the division, and an ``inj_en`` decoded from the
       lane select were tried and moved the total by less than the 70 cells
       that Yosys's mapping spreads between equivalent codings. The flow
       bench is not built yet, and it must time the gated clocks.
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
       5 ps or less at every corner. The sequencer flags a slicer whose two
       eye edges are not both found (``no_edges``) and leaves its trim at
       the sweep's code.
     - Rows ``trim_range`` and ``trim_lsb`` of bench ``clk_trim`` at every
       corner. Case ``no_edges`` of bench ``logic`` (DONE, flagged, clock
       trims left at 128).
   * - S2
     - Codes are frozen after training, so a 2 % drift of the ring's
       free-running frequency moves a node three stages after the injected
       one by about 71 ps, the whole margin.
     - major
     - A recentre request reruns the detune steps of the lane's phase_sel
       about the trained code. Background correction is not built.
     - ``make ring-drift`` (``runs/ring_drift.txt``, schematic, typical
       process): at a fixed code the free-running ring moves by -4.1 % and
       +3.7 % over 1.14 to 1.26 V and by -12.6 % and +12.9 % over -40 to
       105 C, so the case holds and is worse than stated. The ring of the
       training work moves -4.3 / +3.9 % and -12.3 / +12.3 %. Cases
       ``typ_recentre_drift`` and ``fast_recentre_drift`` of bench ``logic``
       recentre after a 15 C step and run error-free. A bench that trains at
       one supply and temperature and measures phase at another is not built
       yet (listed).
   * - S3
     - The sweep prefers the DAC's centre code, which is not zero detune at a
       fast corner, and can pick a code 15 MHz from losing lock.
     - major
     - Detune measured from the middle of the locking codes found for each
       ``phase_sel``, which breaks ties between equal runs.
     - Cases ``slow`` (locking codes 55 to 100) and ``fast`` (0 to 41) of
       bench ``logic``.

Second round
------------

After the first lane the plan was changed (signed injection, 8-bit clock
trim, drift requests, model and lane benches, the drawn ring) and read again
against the first lane's measured figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - A switch across the pair gives every lock a twin 1 ns away, so
       ``phase_sel`` 0 and 2 become one setting.
     - critical
     - Each injection point pulls its node down, pulls the following node
       of the other stage down and pulls the partner node up. Every device
       pulls one way only.
     - Bench ``ilo_phase`` with every code settled within 1 ps, on the
       coarse range. The 100 ps gap between the old sweep windows hid a
       clock locked about 1 ns after the pad edge and ended sweeps there, so
       the earlier 143.6 ps at typ (and 136.0 ps of the starved ring of
       branch ``wip-ring2``) measured the bench and not the ring
       (``doc/notes/ilo-phase-start-code.rst``). With overlapping windows, at
       slow the start states agree within 1.2 ps, ``phase_sel`` 2 lies
       13.3 ps from 1000 ps after ``phase_sel`` 0, and the four points leave
       a 185.6 ps gap. At fast the start states agree within 0.2 ps but
       ``phase_sel`` 2 lies 30.0 ps off, so the bench stops there with the
       largest gap at 232.2 ps (``runs/ilo_phase_slow.txt``,
       ``runs/ilo_phase_fast.txt``, listed under ``phase_step``).
   * - R9
     - ``ilo_phase`` and the model bench cost more than planned.
     - major
     - ``ilo_phase`` runs slicer 0's buffer whole and cuts the others to
       their first stage. The model's phase sweep does the same and takes
       the other slicer clocks from the ring's edges plus slicer 0's buffer
       delay.
     - Every bench prints ``cpu_s``, and benches ``model`` and ``lane``
       print the CPU of every deck. ``ilo_phase`` now dwells on each code
       until slicer 0's clock has settled within 1 ps and watches large steps
       for 40 ns, which costs 109 CPU-min at typ in four decks at a time
       (``doc/notes/ilo-phase-settling.rst``, listed as ``ilo_phase_cpu``).
       At typ the block runs and jitter runs of bench ``model`` cost 939 to
       1145 CPU s at load averages of 4 to 7, half of it the phase sweep,
       whose 10 ns dwells hold relocks of up to 9.9 ns. The start-up, drift
       and trim runs are still settling at their ends, so none was shortened
       (``doc/notes/model-bench-cpu.rst``, listed as ``bench_cpu``). The same
       deck costs up to 1.5 times as much CPU on a loaded machine.
   * - R10
     - A retrain or recentre request during traffic ends a working lane in
       FAIL.
     - major
     - A request is taken only after 64 clean PRBS7 words, and is otherwise
       refused with ``not_idle``. A recentre that finds nothing restores the
       trained codes.
     - Bench ``logic``: cases ``typ_not_idle`` and ``fast_not_idle`` (codes
       unchanged, no FIFO reset), ``typ_recentre_drift`` and
       ``fast_recentre_drift`` (error-free after a recentre from 15 C of ring
       drift, seven codes at typ and at fast from the signoff run's MHz per C
       and MHz per code).
   * - R11
     - The model's width left out the duty-cycle residue and the slicer
       aperture.
     - major
     - Both come from block runs at the corner: alternate locked periods
       of slicer 0's clock, and a narrow pulse stepped across the clock edge.
     - ``tests/test_model_jitter.py``: a known alternate-period shift moves
       ``width_ui`` by exactly that amount. Bench ``model`` prints
       ``duty_ui`` and ``aperture_ui``.
   * - R12
     - Bench ``model`` had no trained code.
     - minor
     - Bench ``model`` trains the logic in Icarus on its own tables and
       measures H(f) at the trained code.
     - Benches ``model`` and ``lane`` print the trained ``phase_sel``,
       ``detune`` and trims.
   * - R13
     - One fine DAC range cannot hold zero detune near mid-code at both
       ends of the range.
     - minor
     - A 2-bit coarse range on the ring bias, set by the sequencer.
     - With one fine range (``make crossed-ring`` before the coarse range),
       code 127 gave only 456 MHz at ss, 1.14 V, -40 C, and zero detune was
       code 18 at ff, 1.14 V, 105 C. ``ilo_dac`` now scales its unit current
       2:3:5:6 with two coarse inputs (``doc/notes/ilo_dac-coarse-range.rst``),
       and ``pulse_inj`` has an enable, so the sequencer counts the
       free-running ring at fine codes 32 and 96 of each coarse code and picks
       the coarse code whose zero detune lies nearest code 64. ``make
       ring-span`` picks 1 / 2 / 1 at typ, slow and fast with zero detune at
       fine code 67 / 44 / 43 and fine code 0 at 324 / 380 / 359 MHz
       (``runs/ring_span_*.txt``). ``make crossed-ring`` picks 3 / 0 / 1 / 1
       at the four crossings with zero detune at 74 / 49 / 81 / 77
       (``runs/crossed_ilo_span.txt``). Bench ``lane`` trains at coarse 1, 2
       and 1 with 0 errors (``runs/lane_*.txt``). Bench ``logic``: cases
       ``coarse_low`` and ``coarse_high`` pick 0 and 3, ``coarse_none`` ends
       in FAIL ``coarse_range`` within 6,600 cycles, ``coarse_stop`` in FAIL
       ``timeout``, and ``typ_coarse_override`` checks the bench's own check
       of a sweep at a foreign coarse code.

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The code search started in the ring's dead zone, and the ring bench's
       phases were measured from a detuned reference.
     - critical
     - The ring's phase response is smooth (``doc/notes/ilo-flat-phase-response.rst``).
       Lock is accepted only with no slip over 100 ns and recovery from a
       50 ps step of the injection phase. The ring bench refers its phases
       to the zero-detune code.
     - Bench ``ilo_phase``: with the first injection pulse no step between
       neighbouring codes of one point exceeded 18.5 ps at typ. With the
       shorter pulse of the crossed-corner work the points reach further but
       the phase runs steeply near the lock edges, with steps of up to
       140 ps there. With every code settled within 1 ps, neighbouring
       codes of ``phase_sel`` 1 and 2 differ by at most 54 and 37 ps at typ,
       and those of 0 and 3 by up to 184 and 186 ps at codes 120 to 121 near
       the upper lock edge, watched 40 ns without a slip
       (``runs/ilo_phase_typ.txt``). Bench ``ilo_alone`` at every corner and
       at the four crossings (``runs/crossed_ilo_alone.txt``).
   * - L2
     - ``clk_buf`` is a 1.5 ns open-loop delay whose drift the drift figures
       left out, and which adds clock-to-data delay that the model did not
       see.
     - major
     - The model's drift figure includes ``clk_buf``'s delay drift, and the
       lane's real clock-to-data mismatch is measured beside the 5 UI.
     - Bench ``model``: ``clk_buf_ps_per_c``, ``clock_ps_per_c``,
       ``mismatch_ui`` and the drift a trained lane tolerates. At typ the
       clock path from the pad to slicer 0 is 4.8 ns at the trained code, so
       this lane's own mismatch is 9.5 UI against the model's 5. ``clk_buf``
       moves 0.30 ps/C and the sampling clock -1.93 ps/C in all, and a
       trained lane holds for 73 C or 30 mV (``runs/model_cpu_typ.txt``).
       Bench ``drift`` (``make drift``, ``runs/drift_*.txt``) holds
       phase_sel 0 at 45 degrees of Adler phase (detune 110 on the coarse
       range at typ, 117 / 74 on the single fine range at slow and fast) and
       moves the receiver's supply by
       5 % and its temperature by 15 C. Every point stays locked. Slicer 0's
       clock moves -1.26 / -0.28 / -1.29 ps/C at typ, slow and fast, and
       4.4 / 6.1 / 3.3 ps/mV of supply. The formula had left out the
       injection path (``clk_amp`` and ``pulse_inj``, a quarter of the supply
       slope at typ) and the locked ring's own delay behind its pulse. With
       both it gives 1.06 / 1.00 / 1.03 of the bench's supply slope
       (``doc/notes/model-drift-supply.rst``). ``clk_buf`` is 41 to 43 % of
       that slope. A trained lane needs a recentre after 30 / 25 / 41 mV of
       supply change or about 100 C. The plan gives no bound on that
       interval, which goes into the datasheet, so the row that listed the
       model's disagreement has left the pending list.
   * - L3
     - Offset calibration ran with an ideal ``vref`` and all four slicer
       clocks on one edge.
     - major
     - The calibration deck has the receiver's ``vref`` network, shared pad
       path and quadrature clocks, and reads the residual through the pad
       at the trims found.
     - Row ``offset_trimmed``: 4.10 mV, worst of 12 samples at each corner
       (signoff run).
   * - L4
     - At ss, 1.14 V, -40 C a 20 mV overdrive resolved in 1.034 ns and
       ``rx_calmux`` read 1439 ohm.
     - major
     - ``rx_calmux``'s pMOS wells tie to ``vref`` and are twice as wide
       (454 ohm there). The slicer's input pair is 7 um at 0.25 um instead
       of 14 um at 0.13 um, because the longer device has the lower threshold
       in this kit. ``tx_drv``'s output and slew stages are twice as wide.
     - Row ``resolve_cold``: 0.636 ns at ss, 1.14 V, -40 C (0.534 ns at
       slow, ``make crossed-slicer_speed``). ``make crossed-tx``: edges 76.5
       and 76.4 ps there. The trim reaches -29.9 to +33.0 mV at that point
       against the plan's +-40 mV, and its largest step is 3.25 mV at ff,
       1.26 V, -40 C against 3 mV (``runs/slicer_trim.txt``, both listed).
   * - L5
     - Lock and phase windows were too short to see a slip, and the benches
       measured before ``clk_amp`` had settled.
     - major
     - ``clk_amp`` has a replica bias and settles within 17.4 ns at the
       worst point. Lock needs no slip over 100 ns.
     - Bench ``clk_front`` (``duty_first_pct`` after 20 ns). Bench
       ``ilo_alone``. The lane settles 40 ns. Bench ``ilo_phase`` accepts a
       code only once two pad periods agree within 1 ps and rejects a large
       step that moves by more than 5 ps in a 40 ns watch
       (``tests/ring_lib.test`` on a behavioural clock).
   * - L6
     - Benches drove their blocks from kinder sources than the lane.
     - minor
     - ``demux.sp`` sits behind the real slicers and latches,
       ``slicer_speed.sp`` is clocked through a ``clk_buf`` and loaded as in
       the receiver, and the 20 fF on ``ck0`` left the code decks.
     - Benches ``demux`` (431 ps of setup at slow, ``runs/demux.txt``) and
       ``slicer_speed``.
   * - L7
     - Checks could pass without running.
     - critical
     - ``tests/all.tcl`` fails on any file error. Every silent path of the
       benches fails. The lane's stand-ins come only from a command-line
       argument in ``make lane-isolate``, which no configuration runs.
     - ``make test`` (185 Tcl tests, 102 pytest cases). ``doc/notes`` of the bench repairs.
   * - L8
     - Measurement code had no tests.
     - major
     - Tests with known answers, both orders where a worst is picked, and
       garbled inputs.
     - ``tests/slicer_cal.test``, ``tests/spice_run.test``,
       ``tests/lane_codes.test``, ``tests/test_fit_line3.py``,
       ``tests/test_model_*.py``.
   * - L9
     - The injection pulse vanished at ff, 1.14 V, 105 C.
     - critical
     - The width is an RC delay plus two gate delays, never a difference
       (``doc/notes/pulse_inj-crossed-corners.rst``).
     - Rows ``pulse_width_hot`` (ff, 1.14 V, 105 C, at least 100 ps) and
       ``pulse_width_cold`` (ss, 1.14 V, -40 C, at most 200 ps).

Found while building the first lane
-----------------------------------

These were not in either reading of the plan. They came out of the block
benches, all on the schematic.

- The injection pulse cannot hold 100 to 125 ps at every corner when its
  width comes from a kit rppd and MIM delay alone, because the two move the
  same way over the kit's corners (about +22 % and -20 % for the RC product)
  while the gates around them spread further. The plan's window is now 100
  to 200 ps, which the RC-plus-gate-delay width holds.
- The first ring's locked phase had a dead zone near zero detune, where it
  jumped by 40 to 70 degrees (``doc/notes/ilo-phase-gap.rst``). The ring of
  the training work has none, but its strong injection holds the pulled node
  until the pulse ends, so one edge of each phase is pinned to the pulse and
  the duty cycle takes up the detune. Slicers sample on rising edges, so with
  the first 183 ps pulse slicer 0's clock moved only 78 ps over the whole DAC
  for ``phase_sel`` 2, and the four points left a 315 ps gap at typ. The
  127 ps pulse of the crossed-corner work pins less (58 degrees for
  ``phase_sel`` 2, a 108.5 ps gap at typ), but the gap is still well above
  the 40 ps row. Each pulse puts the ring into the same state, so an edge
  that follows the pulse by a fraction of the period moves with detune by
  only that fraction of the change of the free period. Closing the circle
  needs a pulse that moves the state part of the way, a phase response with
  a slope near -0.5 instead of -1. Five changes of the injection, the latch
  and the pull-ups did not reach it (``doc/notes/ilo-flat-phase-response.rst``).
- The slicer's capacitive trim gain follows the input pair's I/gm, which
  moves 2.7 to one between ss, 1.14 V, -40 C and ff, 1.14 V, 105 C. With six
  bits the plan's reach of +-40 mV at the cold crossing and its 3 mV step at
  the hot one cannot both hold (``doc/notes/slicer-cold-corner.rst``).
- A trained lane's sampling phase moves 3.3 to 6.1 ps per mV of receiver
  supply, so supply, not temperature, sets the recentre interval (bench
  ``drift``).
- ``clk_amp`` settled its self-bias with a 15 ns time constant, so the first
  lane settled 100 ns. The replica bias settles within 17.4 ns and the lane
  now settles 40 ns.
