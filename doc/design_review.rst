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
       ``pulse_width_cold``). Bench ``ilo_alone``: 108.97 / 126.83 /
       116.86 MHz one-sided lock range on the ring alone with the 5 ps lock
       rule of T11, so typ misses 110 MHz on the schematic where its band
       breaks above 609 MHz (listed under ``ilo_lock``). With the same rule
       the four crossings (ss 1.14 V -40 C, ff 1.14 V 105 C, ss bcs, ff wcs)
       give 122.12 / 115.49 / 129.60 / 116.96 MHz
       (``runs/crossed_ilo_alone.txt``). ``make ring-span``: code 0 at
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
       (``doc/notes/model-bench-cpu.rst``, listed as ``bench_cpu`` until the
       clean-clone run of 81bdcbe, on the drawn ring, read bench ``model`` at
       1026 / 971 / 1063 CPU s and bench ``lane`` at 1384 / 1303 / 1476). The
       same deck costs up to 1.5 times as much CPU on a loaded machine.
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
     - Bench ``model``: ``clk_buf_ps_per_c``, ``clock_ps_per_c`` and
       ``mismatch_ui``. At typ the
       clock path from the pad to slicer 0 is 4.8 ns at the trained code, so
       this lane's own mismatch is 9.5 UI against the model's 5. ``clk_buf``
       moves 0.30 ps/C and slicer 0's clock -1.93 ps/C in all
       (``runs/model_cpu_typ.txt``).
       Bench ``drift`` (``make drift``, ``runs/drift_*.txt``) holds
       phase_sel 0 at 45 degrees of Adler phase (detune 110 / 88 / 87 at
       coarse code 1 / 2 / 1 at typ, slow and fast) and moves the receiver's
       supply by 5 % and its temperature by 15 C. Every point stays locked.
       Slicer 0's clock moves -1.29 / -0.12 / -1.33 ps/C at typ, slow and
       fast, and 4.37 / 10.48 / 3.34 ps/mV of supply. The formula had left
       out the injection path (``clk_amp`` and ``pulse_inj``, a quarter of
       the supply slope at typ) and the locked ring's own delay behind its
       pulse. With both it gives 1.05 / 0.53 / 1.01 of the bench's supply
       slope (``doc/notes/model-drift-supply.rst``). At slow the locked ring
       at the trained code, 18 codes below the band's edge, moves far more
       than its free-running share (``doc/model.rst``). ``clk_buf`` is 43 /
       24 / 41 % of that slope. Slicer 0's clock moves by half the 0.25 UI
       row (62.5 ps) after 13.7 / 11.3 / 18.6 mV of supply change, or 52.5 C
       at typ and 56.7 C at fast. The other slicer clocks of a trained lane
       move further, so the drift that a trained lane tolerates is not
       established (D10). The row that listed the model's disagreement has
       left the pending list.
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

Review of the trained lane
--------------------------

The lane after the training work was read again as a whole: netlists, logic
and its bench, the model and its tests, the benches with their CPU, and the
recorded runs. T1 waits until the rest of the specification is built, because
the phase step has eleven recorded attempts.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The injection nMOS pull rail to rail with about ten times the stage
       current, so each pulse resets the ring and slicer 0's edge moves with
       detune only in proportion to its delay after the pulse. The four arcs
       leave 185.6 ps at slow and 232.2 ps at fast.
     - critical
     - Deferred until the specification is built: push-pull injection on a
       starved ring, current-limited near the stage current, with a
       quarter-period pulse from a ring-stage replica (P1, P2, P5).
     - Listed under ``phase_step``. No new attempt this round. The sweep that
       pauses every 2 ns reads 199.6 ps at slow
       (``runs/ilo_phase_slow_jobs3.txt``).
   * - T2
     - The lane's own clock-to-data delay is about twice the 5 UI that the
       specification sets for ``eye_width``, and the opening at that delay
       falls to about 0.21 UI at slow.
     - critical
     - The model prints ``width_own_ui`` beside ``width_ui``, held by the
       project row ``eye_width_own`` (0.25 UI), which stays listed until the
       injection of T1 is built. Dropping ``clk_buf``'s unused stages waits
       for the same change (P3).
     - Bench ``model``: ``width_own_ui`` 0.322 at typ and 0.227 at slow against
       ``width_ui`` 0.349 and 0.280 (``runs/model_cpu_typ.txt``,
       ``runs/model_cpu_slow.txt``), listed under ``eye_width_own``.
   * - T3
     - The self-seeding PRBS7 check scored an all-zero word as clean, so a
       lane idling at zero was taken as idle and data stuck at 0 ended DONE.
     - critical
     - A word with no transition (all zeros as well as all ones) counts as a
       stream error, in idle and in scoring.
     - Bench ``logic``: cases ``typ_zero_line`` and ``fast_zero_line`` (request
       refused, ``not_idle``, codes unchanged, no FIFO reset) and
       ``stuck_zero`` (FAIL ``no_eye``). On the logic before the fix the same
       bench misses all three (``runs/logic_typ.txt``, ``doc/notes/logic-zero-
       word.rst``).
   * - T4
     - A lane could end DONE with no flag and no working setting, since the
       settle window was not judged and code 128 was never measured.
     - critical
     - The settle window is judged, and a bad one ends the lane in FAIL
       ``no_eye`` (a runner-up pick would need its own registers in the shared
       sequencer). Each trim search measures code 128 first.
     - Bench ``logic``: case ``settle_fail`` ends FAIL ``no_eye`` after 31,296
       cycles, where the old logic ended DONE with no flag and trims at 128
       (``doc/notes/logic-settle-window.rst``).
   * - T5
     - A slicer could be left about 200 ps from its bit centre and pass.
     - major
     - A slicer with one edge in reach is placed ``HALF_EYE`` codes from it (a
       register, 70 / 61 / 75 codes from the tables at typ / slow / fast) and
       flagged ``no_edges``. The bench judges every slicer at most 25 ps from
       its eye centre beyond what the nearest trim reaches.
     - Bench ``logic``: ``delay_0188`` and ``delay_0625`` now 4.3 and 3.7 ps
       from the centre (194.0 and 205.4 ps before); every trained case 1.2 to
       4.3 ps (``doc/notes/logic-one-edge-trim.rst``).
   * - T6
     - The logic bench's expected result followed the sequencer's own rules,
       so a recentre that left detune unchanged passed.
     - major
     - The bench judges each slicer by its distance from the eye centre in the
       tables, never by the sequencer's rule. A recentre now sweeps at trim 128
       and centres the clock trims again, since a detune-only recentre could
       not follow the drifted eye (one slicer stayed 38.9 ps off at typ). It
       takes about 80 us instead of a few.
     - Bench ``logic``: ``typ_recentre_drift`` 2.6 ps and
       ``fast_recentre_drift`` 1.6 ps from the drifted centres; 33 cases, 0
       failures (``runs/logic_typ.txt``, ``doc/notes/logic-bench-own-
       rule.rst``).
   * - T7
     - H(f) came from a step response that had not settled, and the remainder
       was counted as transport delay.
     - major
     - A 100 ps step in a 40 ns window judged settled once the mean of four
       neighbouring edges stays within 1 % of the pad's step, taken against a
       second run with the same codes and neither step nor sine, H(f) from the
       settled response, the fixed delay from the first moved edge, and a 20
       MHz sine of 40 ps checked against the step's prediction, failing above 5
       % (0.01 UI of ``correlated_ui``). The window grew from 26 ns for a 4 ps
       dip at fast, and the second run came after the clean-clone run stopped
       at slow on the clock path's own drift of 0.04 ps a ns.
     - ``tests/test_model_jitter.py`` (the slow-tail case reads the analytic
       0.0916 UI, where the old method read 0.073; a drift of -0.04 ps a ns; a
       missing or mismatched second run). Jitter decks on the signoff run's
       inputs: settled to 0.997 / 1.000 / 1.001 in 3.6 / 6.7 / 16.1 ns, sine
       check 1.9 / 2.1 / 2.3 % at typ / slow / fast; mismatch 7.26 / 9.41 /
       4.17 UI (``doc/notes/model-jitter-settling.rst``, ``doc/notes/model-
       jitter-fast.rst``, ``doc/notes/model-jitter-drift.rst``).
   * - T8
     - Model tests could not catch a swapped sign or a factor of 2, and the
       duty term doubled the movement of the sampling instant.
     - major
     - Tests with a complex H, a hand-worked opening (``horizontal()``), and
       the duty term as the movement of the sampling instant, half the
       alternate-period difference.
     - ``tests/test_model_budget.py``, ``tests/test_model_jitter.py``; a
       swapped sign reads 0.0234 against 0.1003 UI. ``budget()`` as a whole has
       no test of its own.
   * - T9
     - ``ilo_lock`` is defined with 120 ps bench pulses, while ``pulse_inj``
       gives 106 ps at fast.
     - major
     - Bench ``lane_lock`` (``make lane-lock``) locks the ring through the pad,
       ``rx_term``, ``pad_esd``, ``clk_amp`` and ``pulse_inj`` with the same 5
       ps rule. No row reads it.
     - ``runs/lane_lock_*.txt``: 0 / 22.4 / 110.9 MHz at typ / slow / fast with
       the rule, 167.4 / 110.6 / 110.9 MHz without it. At typ the front leaves
       the ring 6.0 to 6.8 ps of edge alternation even at 500 MHz, which is
       P1's case and waits for T1 (``doc/notes/lane-lock-range.rst``).
   * - T10
     - CI took 7,022 of its 7,200 s on 8 cores, with 12 or more ngspice at
       once.
     - critical
     - Drift left benches ``lane`` and ``model``, jitter and budget left
       ``lane``, and the free-running counts run on the ring and ``ilo_dac``
       alone. ``ilo_phase`` pauses every 2 ns and compares like edges, so a
       settled code takes 8 to 12 ns instead of 12 or more. The plan's 20 ps
       step cap and the reading of ph0 were tried and dropped, because on this
       ring they read another phase (two steps 18 ps off at typ, a sweep that
       never settles or slips falsely at fast); a 12.5 ps cap reads like 10 ps
       on the hard decks, but 15 ps already stalls at fast. ``ilo_phase``
       watches only the band end instead of every large step, which held 34
       to 55 codes a corner for 40 ns each. Codes taken up to eight apart on
       the flat parts saved 26 to 36 % of the CPU and were dropped, because a
       code taken again from beyond a jump to the ring's second lock state
       reads that state (22.5 ps more gap at slow). ``ilo_phase`` runs two
       decks at a time, and ``.ci/run`` gives that configuration three bench
       runs fewer than cores, so CI never runs more ngspice than cores.
       Netlists are renamed into place, so make targets can run side by side.
     - Clean-clone run of 08ceb5d: 78.8 minutes on 8 cores, signoff run 510.6
       CPU-min on becil and 7.8 on ilo (83.6 minutes and 524.8 CPU-min for
       e2224a3). Bench CPU there: ``lane`` 1739 / 1618 / 1959 s at typ / slow /
       fast against 1800, ``model`` 1307 / 1277 / 1479 s against 1200,
       ``ilo_phase`` 6293 / 6109 / 5690 s against 1200 (6893 / 6885 / 5971
       with the old watch), ``logic`` 260 s. The largest phase step reads
       100.2 / 200.4 / 194.3 ps against 100.2 / 199.6 / 193.9 with the old
       watch (``doc/notes/ilo-phase-cpu.rst``, ``runs/ilo_phase_*.txt``). The
       case holds in part: ``ilo_phase`` alone is 301.5 CPU-min, more than CI's
       whole budget, and waits for the injection of T1 (listed as
       ``ilo_phase_cpu``, ``bench_cpu`` and ``ci_budget``).
   * - T11
     - ``ilo_phase`` stopped on its settling rule rather than on a slip at
       slow, and ``ilo_alone`` took a 40 ps alternation for lock.
     - major
     - ``ilo_phase`` allows every code 100 ns before an unsettled code ends a
       sweep, ends a sweep on a move of more than 500 ps, and then takes the
       last accepted code again, which must hold within 5 ps for 40 ns or is
       rejected for the code before it. ``ilo_alone``
       counts a lock only where the phase swings by less than 5 ps from pulse
       to pulse, and stops a run at a slip.
     - At slow no sweep ends on the settling rule, five reach the DAC's end and
       three a slip (``runs/ilo_phase_slow_jobs3.txt``). ``ilo_alone``: 108.97
       / 126.83 / 116.86 MHz at typ / slow / fast; at slow the rule rejects a
       37.2 ps period-two orbit that read 141.3 MHz, and at typ the old 200.1
       MHz was a second band beyond a break just above 609 MHz, so ``ilo_lock``
       misses at typ on the schematic (``doc/notes/ilo-lock-swing.rst``,
       ``doc/notes/ilo-lock-band-gap.rst``).
   * - T12
     - Records disagreed with their runs: an empty ``runs/crossed_tx.txt``,
       a drift figure from a run with the wrong buffer delay, a budget table
       overwritten with results, missing ports in the cell table.
     - minor
     - ``make crossed-tx`` rerun (76.5 / 76.4 ps edges at ss, 1.14 V, -40 C),
       ``doc/cells.rst`` gives ``pulse_inj``'s ``en`` and ``ilo_dac``'s ``c0
       c1``, the drift figures come from bench ``drift``'s own runs, and the
       README quotes the runs of this round.
     - Reading of the records named.
   * - T13
     - 14 of ``sr_latch``'s 18 MOS had no junction areas, and p0 to p3 had
       no wire load.
     - minor
     - The format of those devices now carries their areas, and
       ``pulse_inj`` puts 3 fF (30 um of route) on each of p0 to p3.
     - ``build/netlist/sr_latch.spice``; bench ``clk_front`` at typ gives
       127.7 ps against 127.1 ps before.
   * - T14
     - The drift decks ran the slow corner's ring at 1.083 V, outside the
       specified range, and a point out of lock ended the bench.
     - major
     - Bench ``drift`` moves supply and temperature only inside 1.14 to 1.26 V
       and -40 to 105 C (one way at a corner on the edge). A point out of lock
       caps the drift on its side (``lock_limit_c``, ``lock_limit_mv``) instead
       of ending the run, and only an unlocked training point fails it. Drift
       left benches ``lane`` and ``model``.
     - ``make drift-typ`` and ``make drift-slow`` (``runs/drift_typ.txt``,
       ``runs/drift_slow.txt``, every point locked); ``make drift-fast``
       (``runs/drift_fast.txt``, every point locked, slicer 0's clock within
       62.5 ps over 18.6 mV of supply or 56.7 C, with ph0 read from one edge
       a period because of a runt at the hot point,
       ``doc/notes/drift-ring-runt-edge.rst``).
       ``tests/drift.test``, ``tests/test_model_drift.py``.


Review of the changed plan
--------------------------

The plan as changed after the trained lane's review was read again by one
reviewer with only the specification and the plan. Its five cases are about
the push-pull injection, which is built after the flow and the datasheet, so
most of them are covered by the rows and benches that come with it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Pulses come from both pad edges, so alternate pulse intervals differ by
       the front's edge alternation. A phase response slope s passes it with
       a gain of abs(s)/(2 - abs(s)), 5.7 at s = -1.7, so steep wings turn
       10 ps of alternation into 57 ps.
     - critical
     - A lock counts only where the ring copies the alternation and never
       amplifies it (abs(s) of 1 or less), rising and falling pulses are
       matched, and the model's duty term carries the gain.
     - Not built. The rule and its test come with the push-pull injection
       (listed under ``phase_step``). Today's ring is judged by the 5 ps
       swing rule of ``ilo_alone`` and ``lane_lock``.
   * - P2
     - A slope of -0.4 misses the 40 ps step at 50 degrees, and one of -0.7
       needs 164 MHz of lock range to reach 50 degrees.
     - major
     - Slope of -0.55 to -0.65 across +-50 degrees of every point, DAC at
       2.8 MHz a code or less.
     - Not built, waits on the push-pull injection (``phase_step``).
   * - P3
     - At slow the opening at the lane's own delay moves only 0.011 UI per UI
       of delay, so shortening ``clk_buf`` cannot lift it to 0.25 UI.
     - major
     - Row ``eye_width_own`` is judged on every run.
     - Bench ``model`` at every corner in the signoff run (row met since the
       drawn ring, 0.367 / 0.252 / 0.281 UI in the clean-clone run of
       36a291f).
   * - P4
     - With only what the plan keeps, lane, model and a model fault rerun at
       three corners came to about 400 CPU-min against 275.
     - major
     - Lane 30 and model 20 CPU-min a corner, the model fault on a project
       row held at typ alone, CI never above the cores.
     - ``.ci/run`` prints each configuration's wall and CPU time and each
       bench run's CPU. The model fault moves row ``eye_pad_model`` of bench
       ``model_pad`` at typ alone (63 CPU s). CI's own figures are listed
       under ``ci_budget``.
   * - P5
     - The 100 to 200 ps pulse width rows contradict the quarter-period pulse
       that the push-pull injection needs.
     - major
     - The width rows are replaced with the new pulse's rows when the
       injection changes.
     - Not built. ``pulse_width_hot`` and ``pulse_width_cold`` hold today's
       one-shot pulse.

Review of the drawn ring
------------------------

The drawn ring, the lane on it, the logic and model repairs and the cost of
the flow were read on the landed project and tried in clones.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At ss, 1.14 V, -40 C the drawn ring reaches 500 MHz only at fine code
       124 of coarse 3, and with a tenth more ring-node wiring no coarse code
       reaches it, so training ends in FAIL ``coarse_range``.
     - major
     - Coarse 3 of ``ilo_dac`` is 8 units through a 2-unit leg M56 behind a
       series pair of switches on c0 and c1. The review's fix (M48 and M51
       from 3 to 5 fingers) would also have moved coarse 2, on which typ and
       slow train, because M48 conducts at coarse 2 as well.
     - Row ``zero_detune_cold`` (bench ``ring_span_wiring``, wiring scaled by
       1.1): fine code 96 against 110, 84 without the scaling, 124 before
       (``runs/ring_span_wiring_cold.txt``, ``runs/crossed_ilo_span.txt``).
       Coarse 0 to 2 within 0.02 MHz at typ, slow and fast
       (``runs/ring_span_*.txt``, ``doc/notes/ilo_dac-cold-coarse.rst``).
   * - D2
     - The lane deck has no DC operating point at ss, 1.14 V, -40 C, and from
       power-on it locks only at about 41 ns against the bench's fixed 40 ns,
       leaving 2 errors in the first word.
     - major
     - The lane deck ramps every supply and code level from 0 over 3 ns with
       ``uic``, and its bench sources start one word later. A failed
       operating point or transient stops the run at once. Bits, eyes and
       energy are read from the latest lock of rx_clk250 and the four slicer
       clocks, each edge within 25 ps of its final phase (``startup_ns``).
     - Bench ``lane`` at every corner of the signoff run (``startup_ns``
       printed). The whole bench at the crossings on its own trained codes:
       ss, 1.14 V, -40 C started up at 38.79 ns with 0 errors in 208 bits on
       coarse 3 (``runs/lane_slow_cold.txt``), and ff, 1.14 V, 105 C at
       61.80 ns with 0 errors in 168 bits (``runs/lane_fast_hot.txt``). A
       first 30-word record there compared only 120 bits, so the bench now
       runs 36 words (``doc/notes/lane-cold-start.rst``).
   * - D3
     - The logic misses setup at slow by 1.09 ns after the stock flow, on
       paths from the FIFO's bit_clk registers into the sequencer.
     - major
     - Register ``ring_count`` and ``fifo_slip`` on word_clk in each lane.
     - Not built. Comes with the flow script (rows ``flow_setup`` and
       ``flow_hold``, listed).
   * - D4
     - With the flow and four faults, CI replays to about 101 minutes, and 134
       with a fault that reruns bench ``model`` at three corners.
     - critical
     - The locked limits list the flow rows first and the phase sweep next,
       and every fault is aimed at its shortest bench.
     - Four faults: ``fault_layout`` on the ilo's LVS (8 s), ``fault_circuit``
       on row ``termination`` of the channel deck (2 CPU s),
       ``fault_circuit_model`` on row ``eye_pad_model`` at typ alone (63 CPU
       s) and ``fault_logic`` on ``logic_bench`` (about 9 CPU-min). In the
       clean-clone run of 36a291f all four were caught, the three of becil
       in 200 s side by side, and the run took 67.7 minutes on 8 cores
       (381.0 CPU-min on becil, 8.3 on ilo).
   * - D5
     - The tracking bandwidth was read from a 100 ps step sampled every 2 ns
       with a search that stops at 250 MHz, so a ring that follows each pulse
       reads "above 250 MHz", and a 100 MHz tracker reads 83 or 117 MHz by
       sample phase.
     - major
     - A 20 ps step and a 20 ps, 100 MHz sine. The per-pulse correction k is
       fitted after the fixed delay, with the share of a pulse period that
       the first sample has corrected as a second parameter, and
       ``tracking_mhz`` is -ln(1 - k) 500 MHz / 2 pi. Above k = 0.99 the bench
       prints ``follows_each_pulse = 1`` and the figure at k = 0.99
       (366.5 MHz) as a floor. The jitter decks run at a 5 ps step cap,
       since at 20 ps the edge just after a moved pad edge read 1.6 ps off at
       fast.
     - ``tests/test_model_jitter.py``: a 100 MHz tracker at sample phases of
       0.5 and 1.5 ns reads 100.0 MHz at both, a flat ring fails the sine
       check, garbled input fails. Bench ``model`` at every corner of the
       signoff run (``doc/notes/model-tracking-step.rst``).
   * - D6
     - The logic bench worked out its expected flags at the lane's own
       setting, so a pick at the quarter point or the start of the good run
       passed, and either T4 check could be removed with no case failing.
     - major
     - The pick must lie in a good run of the tables as long as any other, at
       least 40 % of its length from either end, and the expected flags come
       from the run's middle. New cases ``trim_fail`` (bad from the first
       trim change) and ``settle_burst`` (bad through the settle window only).
     - Bench ``logic``, 35 cases, 0 failures (``runs/logic_typ.txt``). ``make
       logic-mutants`` (``runs/logic_mutants.txt``): the quarter-point pick
       fails 19 cases, the start-of-run pick 24, the settle check removed
       fails ``settle_burst`` and the trim-128 window removed fails
       ``trim_fail``. The quarter-point pick is the planted ``fault_logic``
       (``doc/notes/logic-phase-pick.rst``).
   * - D7
     - The ring's outputs lost their 2 fF route load to ``clk_buf`` when the
       ring was drawn.
     - minor
     - 2 fF of kit ``cparasitic`` on each of ph0 to ph270 in ``spice/rx.sp``,
       and the same load from ``ring_route`` in ``spice/free_ring.sp`` in every
       ring bench.
     - ``ring_span`` moves by 0.02 MHz or less and ``ilo_lock`` reads 184.6 /
       136.59 / 137.83 MHz (``runs/ilo_alone_*.txt``,
       ``doc/notes/ilo-route-load.rst``); lane and ilo_phase at every corner
       of the signoff run. ``lane_codes::free_mhz`` (bench ``ring_free``)
       still loads ph0 with its own 10 fF and no route.
   * - D8
     - The front's edge alternation (5.95 ps at typ) and its spread under
       mismatch are not measured by any configuration.
     - minor
     - ``clk_front`` with mismatch samples and a row on the front as the ring
       sees it, with the push-pull injection.
     - Not built, waits on the push-pull injection. ``runs/lane_lock_*.txt``
       still record the alternation at typ.
   * - D9
     - Minor records and tests: drift and front-lock records from the
       schematic ring, no hand-worked ``budget()`` test, the README's
       clock-to-data delay not the one the row uses, no row for P4.
     - minor
     - ``budget()`` has a margin worked by hand, the own-delay row's delay is
       stated as the group delay (``own_delay_ui``) in the README and
       ``doc/model.rst``, and P1 to P5 have rows of their own above. The
       drift and front-lock records were not rerun on the drawn ring.
     - ``tests/test_model_budget.py`` (84.035 ps; dropping any factor of 2
       in the margin, or flipping the sign of the transport removal, fails
       it). ``runs/drift_*.txt`` and ``runs/lane_lock_*.txt`` stay marked
       schematic.
   * - D10
     - Codes trained at typ give bit errors at -40 C and 1.26 V, and a
       clock trim changed at run time steps over 5 ps.
     - major
     - Documents narrowed, no circuit change.
     - Pending ``trained_drift`` and ``clk_trim_memory``.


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
- Slicer 0's clock at phase_sel 0 moves 3.3 to 10.5 ps per mV of receiver
  supply (bench ``drift``). The other slicer clocks of a trained lane move
  further, and the recentre interval is not established (D10).
- ``clk_amp`` settled its self-bias with a 15 ns time constant, so the first
  lane settled 100 ns. The replica bias settles within 17.4 ns and the lane
  now settles 40 ns.

Found while drawing the oscillator
----------------------------------

- The plan's wire load of 2 fF a ring node (0.1 fF/um over 20 um) was ten
  times low for a ring whose nodes each reach eleven device terminals in two
  rows. The first drawing had 35 to 37 fF a node and ran a third slow, with
  coarse code 3 needed at typ. The drawing was made tighter and the node
  capacitors M42 to M49 went from 1.2 x 1 um to 0.6 x 0.5 um
  (``doc/notes/ilo-drawn-wiring.rst``).
- The injection lines are part of the injection's load. With the pulse
  inverters at the ends of the rows, 8 to 11 fF on each pK line and on its
  inverted copy narrowed the lock bands at slow to detune codes 29 to 92, and
  the model's largest phase step reached 520 ps (``width_ui`` 0.076). With the
  injection devices and their inverters between the two halves of the ring
  the lines carry 3.6 to 6.6 fF, and the step is 280.8 ps (runs/model_cpu_slow.txt).
- The drawn ring nodes (19.6 to 22.6 fF) leave the DAC no detune above zero at
  ss, 1.14 V, -40 C (fine code 124 of 127 on coarse code 3). Coarse 3 now
  has 8 units (D1 above).
