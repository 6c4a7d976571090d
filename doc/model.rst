Peak-distortion model
=====================

The model predicts the lane's eye and timing margin at one corner from a small
set of block simulations run at that corner. It is Python (numpy and scipy) in
``model/``, and the block simulations are Tcl procedures in
``bench/blocks.tcl``. The model writes the five tables that the logic bench
trains on, prints the horizontal opening at an estimated 1e-12 with every term
of the timing budget, and builds the pad eye of the transistor lane's own bit
streams for the comparison with the transistor eye.

Every figure of the model is marked "model". The blocks underneath it are the
schematic cells, simulated at the corner through ``$SIGNOFF_HEADER``.

Block simulations
-----------------

``blocks::run`` runs the following decks one after another, one ngspice thread
each, and writes their waveforms and a manifest for each into an input folder.

==============  =====================================================  ============================
Run             Deck                                                   Gives
==============  =====================================================  ============================
pulses          whole transmitter, data and clock lines, receiver      victim pulse and both
                pads, four calibration muxes and slicers; one victim   crosstalk pulses at the
                bit, then one bit on each neighbour, 8 ns apart        slicer input and the pad,
                                                                       against the clock's pad edge
offsets         ``slicer_cal`` bisection at codes 0, 8, 16, 24, 31,    threshold against trim code
                32, 40, 48, 56 and 63 of all four slicers
trims           ten ``clk_buf`` at codes 0, 32, 64, 96, 127, 128,      added delay against code
                160, 192, 224 and 255, each loaded by a slicer
slicer_timing   four slicers behind their muxes and own ``clk_buf``    sampling function, aperture,
                on quadrature clocks, ``vref`` network of rx.sp        resolution time at 5 and 20 mV
drift           free-running ring driving its ``clk_buf`` and a        MHz/C, MHz/V, MHz a code,
                slicer, at vdd -5 %, vdd, +5 %, and at a second        ps/C and ps/V of the buffer
                temperature 20 C away
phase_sweep     forwarded clock through its driver and line, the       lock state, ring MHz and the
                receiver clock path with slicer 0's buffer, slicer     four slicer clock phases at
                and latch whole; every eighth detune code of each      every eighth code
                phase_sel, 10 ns each, after 40 ns of settling
jitter          as phase_sweep at the trained codes; the forwarded     step response and one sine
                clock steps by 20 ps, then carries a 20 ps, 100 MHz    of slicer 0's clock phase
                sine
==============  =====================================================  ============================

Blocks are fed and loaded as ``spice/rx.sp`` feeds and loads them, with these
exceptions:

- In the pulse run the slicer clocks are held low, so the slicer input is the
  precharged pair's gate load and no kickback reaches the pulse.
- In the phase sweep and the jitter run only slicer 0's ``clk_buf``, slicer and
  latch are whole. The other three ring phases drive the first stage of their
  buffers, and their slicer clocks are taken as the ring's edges plus slicer 0's
  buffer delay at that instant. ``rx_demux`` and ``clk_div2`` are left off. With
  the whole clock path the sweep cost 2.5 to 3.5 CPU s a simulated ns, against
  0.77 now (575 CPU s for the 750 ns sweep at typ).
- The offsets come from the deck of ``bench/slicer_cal.tcl``, which has the
  receiver's ``vref`` network, quadrature clocks and the pad path.
- The trim buffers are fed from one 60 ps bench edge through 50 ohm. From that
  edge ``clk_buf`` takes 1.47 ns at code 128 and typical, against 1.04 ns when
  the ring drives it, so only the differences between codes are used.

Tables
------

The tables follow the contract of the logic bench (five plain files, one
record a line). We fill them as follows.

- ``offset.txt``: a monotone cubic (PCHIP) through the bisected codes, in uV.
  The capacitive trim is not additive in its bits. At typical the six single
  bits add up to 6 mV less than code 63, so we interpolate on the code's value
  and bisect either side of the major carry.
- ``trim.txt``: a monotone cubic through the ten buffers' delays, less the
  delay at code 128. The trim is not additive either (the single bits add up to
  15 ps more than code 255 at typical). At slow the top codes delay by more
  than the 2 ns period of the bench edge, so each delay is taken past the
  previous one.
- ``phase.txt``: a 10 ns dwell holds about five edges of each slicer clock, and
  the ring relocks in 4 to 9 ns, so each sampled code is judged by the limit of
  its settling. The phases of each clock are averaged over pairs of edges
  (alternate periods differ by the duty-cycle residue), and the pair averages
  must settle geometrically (or move less than 3 ps at the last step, or less
  than 6 ps at each of the last three) for the code to count as locked (state 0), with that limit as its phase. A period of
  4, 1, 3, 4/3 or 6 ns is another ratio (state 2), fewer than three edges is
  stopped (state 3), and anything else is free-running. Phases of codes between
  two locked samples are interpolated on the 2 ns circle. A code between a
  locked and an unlocked sample takes the state of the nearer one. A code whose
  ring is still far from settled after 10 ns is not locked by this rule, so the
  table errs toward fewer locked settings.
- ``eye.txt``: the peak-distortion inner opening at the slicer input, as the
  slicer sees it through its sampling function (below). At each instant the
  cursor is the best one, every other sample of the victim pulse subtracts its
  magnitude, and every sample of each neighbour's pulse does the same.
- ``params.txt``: ``noise_uv``, ``sensitivity_uv``, ``relock_ns`` (the longest
  relock seen, bounded by the 10 ns dwell) and ``corner``, then
  ``aperture_ps``, ``sampling_centroid_ps``, ``sampling_area``,
  ``aperture_cut``, ``regeneration_ps``, ``regeneration_uv`` and
  ``clk_buf_mid_ps``.

A slow settling of the bench (a fraction of a mV over the run) would count as
ISI in every later UI of a record, so each pulse record is taken against a line
through the quiet levels before it and before the next record.

Horizontal opening
------------------

The opening at an estimated 1e-12 (``width_ui``) is the width of the
unweighted eye above the decision level, 2 (residual offset + sensitivity),
less the timing terms below. Each term is in UI. ``width_without_step_ui``
leaves out the phase-step term, because the trims span more than the largest
gap today.

=======================  ==========================================================
Term                     Definition
=======================  ==========================================================
``rj_ui``                2 Q sigma, with sigma = 0.02 UI rms and Q = 7.034 at 1e-12
``correlated_ui``        0.2 UIpp x abs(1 - H(f) exp(-j 2 pi f 5 UI)) at 20 MHz
``half_step_ui``         half the largest gap between neighbouring locked phases of
                         slicer 0's clock in the phase table, over every locked
                         setting sorted around the 2 ns circle
``skew_ui``              twice the worst slicer's distance from the centre of the
                         opening at the trained codes
``duty_ui``              difference between the mean alternate periods of slicer
                         0's clock at the trained codes
``aperture_ui``          opening lost to the slicer's sampling function (below)
=======================  ==========================================================

The residual offset is the worst slicer's threshold at its trained trim code.
The sensitivity is the overdrive that regenerates to 0.8 vdd of output split
within 0.7 ns, extrapolated as t = t0 + tau ln(1/v) from the slowest slicer's
times at 5 and 20 mV, plus Q times the input noise. The regeneration part is
32 uV or less at every corner, so the noise term sets it.

The input noise of a decision (``noise_uv`` = 600) is assumed, not simulated.
ngspice's devices are silent in transient, and a ``.noise`` run does not give
the noise of a clocked comparator.

The slicer's sampling function comes from the slicer timing run. Slicer k sits
2, 3, 5 or 8 mV below its threshold, and a 5-10-5 ps pulse of 1 mV ns arrives
at times stepped by 10 ps from -40 to +260 ps about its clock edge. The pulse
flips slicer k where the sampling function exceeds 2, 3, 5 or 8 per ns, so the
four flip windows stack into the function. Its area should be 1
(``sampling_area`` is 0.90 at typical, 1.02 at slow and 0.87 at fast).
``aperture_ps`` is the widest window (the function above 1/UI), which is the window over which a
narrow pulse changes a decision. At slow that window runs past +260 ps and
``aperture_cut`` is 1, so the figure is a floor.

The eye of ``eye.txt`` is the eye as the slicer sees it. Every pulse is first
weighted by the sampling function, so the table's time is the slicer's clock
edge and includes the delay to the centre of the function (``sampling_centroid_ps``,
97 ps at typical). ``aperture_ui`` in the budget is the opening lost to that
weighting, which is much less than the window itself because the eye is
nearly square.

Jitter transfer
---------------

H(f) is the transform of the differences of slicer 0's clock phase after a
20 ps step of the forwarded clock, sampled at every rising edge and normalized
by the step measured at the pad. The response is taken as settled at 1 after
the last sample. The tracking bandwidth ``tracking_mhz`` is the first -3 dB
point. With one sample a 2 ns period H is known up to 250 MHz, and where it
stays above -3 dB there, ``tracking_mhz`` prints 250 and
``tracking_above_nyquist`` is 1. The same run then modulates the clock with a
100 MHz sine, and ``sine_check_pct`` compares the measured gain with H at that
frequency.

H includes the clock path's own delay from the pad to slicer 0 (clock
amplifier, injector, ring and ``clk_buf``). Its low-frequency delay is the
first moment of the step's differences (``clock_delay_ns``). We take the ring's
own lag as 1/(2 pi f3dB) (none where H stays above -3 dB) and call the rest the transport delay
(``transport_ns``, ``mismatch_ui``), which is the real clock-to-data mismatch of
this lane because data and clock lines are matched. The budget uses H with the
transport delay taken out and the 5 UI of the specification, and
``correlated_lane_ui`` gives the residual with the lane's own delay instead.

Drift
-----

A trained lane's sampling point moves with the ring's free-running frequency
and with ``clk_buf``'s delay. The locked phase moves by ``locked_ps_per_mhz``
(the phase table's slope at the trained code over the DAC's MHz a code), so

- ``clock_ps_per_c`` = ``locked_ps_per_mhz`` x ``ring_mhz_per_c`` +
  ``clk_buf_ps_per_c``, and likewise per volt;
- ``margin_ps`` = half the opening without the phase-step term
  (``width_without_step_ui`` x UI / 2), because the trims of a trained lane
  already centre each slicer;
- ``drift_c`` = ``margin_ps`` / ``clock_ps_per_c`` is the temperature step that
  a trained lane tolerates, and so the recentre interval; ``drift_mv`` is the
  supply step.

Interfaces
----------

Tcl, in ``bench/blocks.tcl`` (sourced after ``measure.tcl``, ``spice_run.tcl``
and ``lane_codes.tcl``):

========================================================  ============================================
Procedure                                                 Does
========================================================  ============================================
``blocks::run dir header cells timing inputs``            every block run above except jitter; writes
                                                          the model's inputs into ``inputs``; returns
                                                          CPU s
``blocks::jitter dir header cells timing codes inputs``   step and sine run at ``codes`` (a dict with
                                                          ``phase_sel``, ``detune``,
                                                          ``clk_trim0..3``); writes ``jitter.*`` into
                                                          ``inputs``; returns CPU s
``blocks::write_bits path victim a b start stop``         the lane's three bit lists and its eye
                                                          window (s) for ``lane_eye``
========================================================  ============================================

``timing`` is the dict of ``bench/lane.tcl`` (``vdd``, ``vtt``,
``tx_clk_delay``, ``tx_ck_delay``, ``tx_data_delay``), and may hold ``vref``.
The procedures also read ``SIGNOFF_HEADER``, ``SIGNOFF_NETLIST``,
``SIGNOFF_VDD``, ``SIGNOFF_VREF``, ``SIGNOFF_TEMP`` and ``SIGNOFF_CORNER``.

Python, run from the project root with ``/usr/bin/python3 -m model``:

=============================  ===========================================================
Command                        Does
=============================  ===========================================================
``tables INPUTS OUTDIR``       writes offset.txt, phase.txt, trim.txt, eye.txt, params.txt
``pick TABLES``                codes from the tables alone, as ``name value`` lines
``budget INPUTS CODES``        ``width_ui``, ``tracking_mhz``, every term and the drift
                               figures as ``name = value`` lines; needs the jitter run
``lane_eye INPUTS BITS``       ``eye_mv``, the model's pad eye of the lane's bit streams,
                               measured as ``measure::eye_height`` measures the pad
=============================  ===========================================================

Every command exits with 1 and a message on a missing or garbled input.
``pick`` is a stand-in for the training until the Icarus training runs on the
tables. It takes the locked setting whose slicer 0 sample is nearest the eye's
maximum, the trim code of least offset and the clock trims that bring each
slicer onto the maximum.

The temporary bench ``model_blocks`` (``bench/model_blocks.tcl``) runs the
chain at one corner: ``blocks::run``, ``tables``, ``pick``, ``blocks::jitter``
and ``budget``.

Tables for the logic bench
--------------------------

``tests/cases/model_typ``, ``model_slow`` and ``model_fast`` hold the tables
of the schematic at each corner. They were made by ``make model-tables-typ``
(and ``-slow``, ``-fast``), which runs
``signoff sim signoff/becil.toml model_blocks --corner CORNER -j 1`` and
copies the run's ``tables`` folder. The run's figures are recorded in
``runs/model_CORNER.txt``.

Results
-------

Model figures from schematic blocks, bench ``model_blocks`` at each corner,
recorded with their commands in ``runs/model_typ.txt``, ``model_slow.txt`` and
``model_fast.txt``. The codes come from ``pick``, not from the Icarus
training.

==========================  ========  ========  ========
Figure                      typ       slow      fast
==========================  ========  ========  ========
codes (phase_sel, detune)   3, 69     2, 104    1, 45
``width_ui``                0.022     -0.020    0.030
``width_without_step_ui``   0.584     0.610     0.562
``tracking_mhz``            209       >250      149
``opening_ui``              0.976     0.977     0.978
``rj_ui``                   0.281     0.281     0.281
``correlated_ui``           0.076     0.042     0.113
``half_step_ui``            0.562     0.631     0.533
``skew_ui``                 0.004     0.007     0.004
``duty_ui``                 0.025     0.025     0.014
``aperture_ui``             0.006     0.012     0.003
``aperture_ps`` (window)    190       >260      140
``eye_mv`` at the slicer    434       411       457
``offset_residual_mv``      0.75      0.11      0.28
``sensitivity_mv``          4.22      4.25      4.22
``clock_delay_ns``          4.53      4.40      2.21
``mismatch_ui``             7.5       8.8       2.3
``correlated_lane_ui``      0.107     0.087     0.079
``clk_buf_mid_ps``          1036      1425      758
``clk_buf_ps_per_c``        0.33      0.53      1.07
``clock_ps_per_c``          -2.7      0.35      -7.9
``clock_ps_per_v``          -2603     -2749     -3309
``drift_c``                 54        439       18
``drift_mv``                56        55        42
CPU s (blocks + jitter)     2398      2236      2769
==========================  ========  ========  ========

What the figures say:

- The eye itself is nearly square (``opening_ui`` 0.98). The row fails on the
  phase-step term, because the locked phases of slicer 0's clock leave a gap
  of 562 ps at typical, 631 ps at slow and 533 ps at fast. Part of the gap is the ring's known
  phase jumps near zero detune, and part is the sweep's 10 ns dwell, which
  counts a slowly settling code as unlocked.
- The ring tracks the forwarded clock within one or two injections. The
  tracking bandwidth is 209 MHz at typical, 149 MHz at fast and above the
  250 MHz that a 2 ns sample can show at slow, against the 100 MHz of
  fbit/4L. The 100 MHz sine agrees with the step within 4 % at typical and
  3 % at slow, but not at fast (24 %), where the step's gain at 100 MHz is
  1.19.
- The forwarded clock's jitter reaches slicer 0 4.5 ns after the pad at
  typical, 4.4 ns at slow and 2.2 ns at fast. Less the ring's own lag, that is
  7.5, 8.8 and 2.3 UI of clock-to-data mismatch, against the 5 UI that the
  specification assumes. ``clk_buf`` alone gives 1.04 ns at typical
  when the ring drives it, against 1.47 ns from a 60 ps bench edge.
- The sampling point moves by 2.6 to 3.3 ps for each 1 mV of supply, mostly
  through ``clk_buf``, so a supply step of 42 to 56 mV uses the margin. A
  temperature step of 54 C does at typical and 18 C at fast, which sets the
  recentre interval.

The model's pad eye of the lane's own bit streams (``lane_eye`` with the
streams of ``bench/lane.tcl``, a 100 to 182 ns window) is 456.7 mV at typical,
435.3 mV at slow and 469.8 mV at fast, against 443.2, 416.3 and 464.9 mV on the
transistor lane of the last sign-off run, 3.0 %, 4.6 % and 1.1 % apart.
