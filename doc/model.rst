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
slicer_timing   four slicers behind their muxes and own ``clk_buf``    aperture, resolution time at
                on quadrature clocks, ``vref`` network of rx.sp        2 and 20 mV
drift           free-running ring and ``clk_buf`` at vdd -5 %, vdd,    MHz/C, MHz/V, MHz a code,
                +5 %, and at a second temperature 20 C away            ps/C and ps/V of the buffer
phase_sweep     forwarded clock through its driver and line, the       lock state, ring MHz and the
                whole receiver clock path with the slicers as load;    four slicer clock phases at
                every eighth detune code of each phase_sel, 10 ns      every eighth code
                each, after 100 ns of settling
jitter          as phase_sweep at the trained codes; the forwarded     step response and one sine
                clock steps by 20 ps, then carries a 20 ps, 100 MHz    of slicer 0's clock phase
                sine
==============  =====================================================  ============================

Blocks are fed and loaded as ``spice/rx.sp`` feeds and loads them, with these
exceptions:

- In the pulse run the slicer clocks are held low, so the slicer input is the
  precharged pair's gate load and no kickback reaches the pulse.
- In the phase sweep and the jitter run, ``rx_demux`` and ``clk_div2`` are left
  off the slicer clocks. With them the sweep costs 3.5 CPU s a simulated ns
  against 2.5, so their clock-pin load is missing.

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
  15 ps more than code 255 at typical).
- ``phase.txt``: each sampled code is classified over the last 8 ns of its
  dwell. It is locked (state 0) when slicer 0's clock period is within 2 ps of
  2 ns and its phase moves less than 5 ps over the window, locked at another
  ratio (state 2) for a period of 4, 1, 3, 4/3 or 6 ns, stopped (state 3) with
  fewer than three edges, and free-running otherwise. Phases of codes between
  two locked samples are interpolated on the 2 ns circle. A code between a
  locked and an unlocked sample takes the state of the nearer one.
- ``eye.txt``: the peak-distortion inner opening at the slicer input. At each
  instant the cursor is the best one, every other sample of the victim pulse
  subtracts its magnitude, and every sample of each neighbour's pulse does the
  same.
- ``params.txt``: ``noise_uv``, ``sensitivity_uv``, ``relock_ns`` and
  ``corner``, then ``aperture_ps``, ``regeneration_ps``, ``regeneration_uv``
  and ``clk_buf_mid_ps``.

A slow settling of the bench (a fraction of a mV over the run) would count as
ISI in every later UI of a record, so each pulse record is taken against a line
through the quiet levels before it and before the next record.

Horizontal opening
------------------

The opening at an estimated 1e-12 is the width of the eye above the decision
level, 2 (residual offset + sensitivity), less the timing terms below. Each
term is in UI.

=======================  ==========================================================
Term                     Definition
=======================  ==========================================================
``rj_ui``                2 Q sigma, with sigma = 0.02 UI rms and Q = 7.034 at 1e-12
``correlated_ui``        0.2 UIpp x abs(1 - H(f) exp(-j 2 pi f 5 UI)) at 20 MHz
``half_step_ui``         half the largest gap between neighbouring locked phases of
                         slicer 0's clock in the phase table
``skew_ui``              twice the worst slicer's distance from the opening's
                         centre at the trained codes
``duty_ui``              difference between the mean alternate periods of slicer
                         0's clock at the trained codes
``aperture_ui``          slicer aperture (below)
=======================  ==========================================================

The residual offset is the worst slicer's threshold at its trained trim code.
The sensitivity is the overdrive that regenerates to 0.8 vdd of output split
within 0.7 ns, extrapolated as t = t0 + tau ln(1/v) from the slowest slicer's
times at 2 and 20 mV, plus Q times the input noise. The regeneration part is
well under 1 uV at every corner, so the noise term sets it.

The input noise of a decision (``noise_uv`` = 600) is assumed, not simulated.
ngspice's devices are silent in transient, and a ``.noise`` run does not give
the noise of a clocked comparator.

The aperture is the span of arrival times over which a 5-10-5 ps pulse of
1 mV ns flips a decision that sits 2 mV below threshold. That is the window in
which the slicer's sampling function is denser than 1/UI. Arrivals are stepped
by 10 ps from -60 to +300 ps about the clock edge at the slicer.

Jitter transfer
---------------

H(f) is the transform of the differences of slicer 0's clock phase after a
20 ps step of the forwarded clock, sampled at every rising edge and normalized
by the step measured at the pad. The response is taken as settled at 1 after
the last sample. The tracking bandwidth ``tracking_mhz`` is the first -3 dB
point. The same run then modulates the clock with a 100 MHz sine, and
``sine_check_pct`` compares the measured gain with H at that frequency.

H includes the clock path's own delay from the pad to slicer 0 (clock
amplifier, injector, ring and ``clk_buf``). Its low-frequency delay is the
first moment of the step's differences (``clock_delay_ns``). We take the ring's
own lag as 1/(2 pi f3dB) and call the rest the transport delay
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

====================================================  ==================================================
Procedure                                             Does
====================================================  ==================================================
``blocks::run dir header cells timing inputs``        every block run above except jitter; writes the
                                                      model's inputs into ``inputs``; returns CPU s
``blocks::jitter dir header cells timing codes        step and sine run at ``codes`` (a dict with
inputs``                                              ``phase_sel``, ``detune``, ``clk_trim0..3``);
                                                      writes ``jitter.*`` into ``inputs``; returns CPU s
``blocks::write_bits path victim a b start stop``     the lane's three bit lists and its eye window (s)
                                                      for ``lane_eye``
====================================================  ==================================================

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
