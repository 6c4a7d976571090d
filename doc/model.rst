Peak-distortion model
=====================

The model predicts the lane's eye and timing margin at one corner from a small
set of block simulations run at that corner. It is Python (numpy and scipy) in
``model/``, and the block simulations are Tcl procedures in
``bench/blocks.tcl``. The model writes the six tables that the logic bench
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
free_counts     ring and ``ilo_dac`` alone with the phase loads of     free-running MHz at fine
                bench ``ilo_phase``, started by one kick on p0; fine   codes 32 and 96 of each
                codes 32 and 96 at each coarse code, 40 ns each        coarse code, and the pick
pulses          whole transmitter, data and clock lines, receiver      victim pulse and both
                pads, four calibration muxes and slicers; one victim   crosstalk pulses at the
                bit, then one bit on each neighbour, 8 ns apart        slicer input and the pad,
                                                                       against the clock's pad edge
offsets         ``slicer_cal`` bisection at codes 0, 8, 16, 24, 31,    threshold against trim code
                32, 40, 48, 56 and 63 of all four slicers
trims           ten ``clk_buf`` at codes 0, 32, 64, 96, 127, 128,      added delay against code,
                160, 192, 224 and 255, each loaded by a slicer         each code held from power-up
slicer_timing   four slicers behind their muxes and own ``clk_buf``    sampling function, aperture,
                on quadrature clocks, ``vref`` network of rx.sp        resolution time at 5 and 20 mV
phase_sweep     forwarded clock through its driver and line, the       lock state, ring MHz and the
                receiver clock path with slicer 0's buffer, slicer     four slicer clock phases at
                and latch whole; every eighth detune code of each      every eighth code
                phase_sel, 10 ns each, after 40 ns of settling
jitter          as phase_sweep at the trained codes; the forwarded     step response, fixed delay,
                clock steps by 20 ps at 60 ns, then from 100 ns        per-pulse correction and
                carries a 20 ps, 100 MHz sine for three periods and    three sine periods of
                10 ns                                                  slicer 0's clock phase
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
- Each trim buffer holds its code from power-up, and its delay is read within
  the first few ns. The trim's step and sense hold only for such a code. Each
  switched capacitor's plate is pulled to VSS only while its bit is 1, and
  floats while its bit is 0, keeping the charge that earlier codes left on it
  for microseconds. After a code change at run time the step fails the plan's
  5 ps, and a lower code can give more delay than a higher one.

Tables
------

The tables follow the contract of the logic bench (six plain files, one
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
- ``coarse.txt``: the free-running MHz of the ``free_counts`` decks at fine
  codes 32 and 96 of each coarse code. The pick takes the coarse code whose
  interpolated fine code of 500 MHz lies nearest 64, the lower one on a tie,
  and fails with ``coarse_range`` when none lies within 0 to 127. The phase
  sweep and the jitter run are at the picked code, which
  ``params.txt`` carries as ``coarse``.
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
``rj_ui``                2 Q x 0.02 UI rms, with Q = 7.03 at 1e-12
``correlated_ui``        0.2 UIpp x \|1 - H_ring(f) exp(-j 2 pi f 5 UI)\| at
                         20 MHz, H_ring being H(f) with the clock path's fixed
                         delay taken out
``half_step_ui``         half the largest gap between neighbouring phases of
                         slicer 0's clock in the phase table, over every locked
                         setting sorted around the 2 ns circle
``skew_ui``              twice the largest distance of a slicer's sampling
                         instant from the centre of the opening at the trained
                         codes, since an eye centred on the worst slicer loses it
                         at both edges; the trim delays come from ``trim.txt``,
                         so the memory that a trim changed at run time keeps of
                         earlier codes is left out
``duty_ui``              the movement of slicer 0's sampling instant between its
                         even and odd periods (half the difference of their mean
                         lengths) in the quiet parts of the jitter run
``aperture_ui``          opening lost to the slicer's sampling function
=======================  ==========================================================

The specification states the eye at 5 UI of clock-to-data mismatch, but this
lane's own clock path is longer. ``width_own_ui`` is the same opening with the
correlated residual of the lane's own path, ``correlated_own_ui`` = 0.2 UIpp
x \|1 - H(f)\| at 20 MHz, with H(f) the whole measured transfer from the pad
to slicer 0's clock, since the data reach the slicer with the pad's timing.
At 20 MHz the phase of H(f) is that of its group delay, so the clock-to-data
delay of this row is the group delay, the first moment of the step response
from the pad's step. The bench prints it as ``own_delay_ui`` (and in ns as
``clock_delay_ns``). ``mismatch_ui`` is the fixed (transport) delay, the first
edge that moves by 5 % of the step, which is what the ring's own transfer
removes for ``correlated_ui``; it is not the delay of the own-delay row, and
the two differ by the ring's lag (``ring_lag_ns``).

The duty term is the alternate-period residue measured at the trained codes.
With the later injection the plan replaces it by D_in \|s\| / (2 - \|s\|), the
input's edge alternation passed by the ring's phase response.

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

The jitter run holds the trained codes and moves the forwarded clock's edges
at the transmitter. After 60 ns the phase steps by 20 ps, and 40 ns later a
100 MHz sine of 20 ps peak starts and runs for three periods. Both are small
against the 2 ns period, so the ring answers in small signal. The pad's edges
and slicer 0's rising edges are read as deviations from a 2 ns grid fitted
before the step, to even and odd edges apart. A second run holds the same
codes with neither step nor sine (``jitter_base.txt``), because after the
lane's 40 ns settle slicer 0's clock still drifts by about 0.04 ps a ns at
slow, which over the step window is several % of the step.

- Step response. Slicer 0's deviation, less the same edge's deviation in the
  run without step, is taken against its mean over the 8 ns before the pad's
  first moved edge, over the pad's step. A locked ring follows the whole
  step, so the mean of every four neighbouring edges must lie within 1 % of 1
  from some edge (``step_settle_ns``) before the last 10 ns of the 40 ns
  window, or the model stops. ``step_settled`` is the mean over those last
  10 ns.
- Fixed delay. ``transport_ns`` is the time from the pad's first moved edge to
  the first edge of slicer 0's clock that moves by more than 5 % of the step
  (``mismatch_ui`` in UI).
- H(f) is the transform of the settled response's differences at their edge
  times from the pad's step, with the remainder to 1 (under 1 %) placed one
  edge after the window. ``clock_delay_ns`` is its first moment (the group
  delay, ``own_delay_ui`` in UI) and ``ring_lag_ns`` that less the fixed
  delay. ``correlated_ui`` and ``correlated_own_ui`` take H at 20 MHz.

The ring corrects its phase once a pulse, every 2 ns, so the tracking
bandwidth comes from the per-pulse correction k. From the first moved edge to
the end of the window the step is fitted as y[n] = 1 - (1 - k)^(n - 1 + x),
n = 1, 2, and so on. The ring itself gives x = 1. A tracker that is
continuous rather than sampled gives the share of a pulse period that lies
between its start and the first sample, and at slow the ring's first moved
edge is partial (x = 0.04), so x is fitted and not fixed. The -3 dB point of
the sampled H(f) that the model read before moved with the sample phase
(82 to 117 MHz for a 100 MHz tracker). The bandwidth is

  ``tracking_mhz`` = -ln(1 - k) x 500 MHz / 2 pi,

so k = 0.715 gives 100 MHz and k = 0.61 gives 75 MHz. The step is judged
settled to 1 %, so a 1 - k below 0.01 is not resolved. Where k exceeds 0.99
the ring follows each pulse, ``follows_each_pulse`` is 1, and
``tracking_mhz`` prints 366.5, the bandwidth at k = 0.99, as a floor. The
bench prints ``pulse_k``, ``first_pulse_share`` (x) and ``pulse_fit_rms``
(the fit's rms misfit in units of the step) beside it.

The sine checks the fit. Three periods of slicer 0's clock, from the fixed
delay after the sine reaches the pad, are fitted with a phasor, an offset and
a slope, and so is the output that the fitted response predicts for the
pad's measured edges (each edge's move times the fitted response at its lag).
The prediction carries the sine's start as the run does, so no settling time
is needed before the fit. ``sine_check_pct`` is the difference of the two
phasors over the predicted one, and above 5 % the model stops. At 100 MHz a
ring of k = 0.715 has a gain of 0.75, a quarter below a ring that follows
each pulse, so the check tells the two apart, which the earlier 20 MHz check
could not. ``sine_gain`` is the raw gain from pad to clock over those
periods, ``fit_gain`` the fitted response's gain at 100 MHz after the fixed
delay, and ``sine_step_pct`` the same check against the measured step
response instead of the fit.

Each run is 140 ns: 40 ns of settling and 20 ns before the step, 40 ns for
the step, and 30 ns for the sine after a fixed delay of up to 10 ns. The
time step is capped at 5 ps, because at 20 ps a ck0 edge that falls just
after a moved pad edge carried 1.6 ps of error at fast, 8 % of the step. At fast
slicer 0's edges have carried a pattern of about 1 ps that left a 4 ps dip
14 ns after a 100 ps step (``doc/notes/model-jitter-fast.rst``), so the
window is 40 ns with its last 10 ns held.

Drift
-----

Slicer 0's clock at phase_sel 0 follows the forwarded clock's pad edge by
four delays, each of which moves with temperature and supply:

- the injection path, ``clk_amp`` and ``pulse_inj`` from the pad to the pulse
  on p0 (672 ps at typ);
- the locked ring's phase behind its pulse, which moves with the ring's
  free-running frequency by ``locked_ps_per_mhz`` (the locked phase's slope at
  the trained code over the DAC's MHz a code);
- the same ring's own delay from pulse to ph0 at a fixed detune, which moves
  like a gate delay;
- ``clk_buf`` from ph0 to the slicer clock.

So

- ``clock_ps_per_c`` = ``locked_ps_per_mhz`` x ``ring_mhz_per_c`` +
  ``inject_ps_per_c`` + ``lock_ps_per_c`` + ``clk_buf_ps_per_c``, and likewise
  per volt;
- ``lock_ps_per_c`` is the drift of ph0 behind its pulse at the zero-detune
  code less its free-running share there;
- ``drift_c`` = ``margin_ps`` / ``clock_ps_per_c`` is the temperature step that
  moves slicer 0's clock by ``margin_ps``, and ``drift_mv`` is the supply step.

These figures are those of slicer 0's clock alone, at phase_sel 0 with the
clock trims at 128, on the schematic ring. They are not the drift that a
trained lane tolerates. The four slicer clocks of a trained lane do not move
together, because their spacing changes with temperature and supply, and the
other slicer clocks move further than slicer 0's. So the drift that a trained
lane tolerates, and so its recentre interval, is not established. A lane
trained at typ and held on its codes gives bit errors after cooling to -40 C
and after a supply rise to 1.26 V (the whole lane on the extracted ilo, a run
not recorded under ``runs/``).

The drift figures come from bench ``drift`` (``make drift-CORNER``,
``runs/drift_CORNER.txt``, schematic) and not from bench model, whose block
decks hold no drift runs. The bench trains a lane of its own: phase_sel 0 at
45 degrees of locked phase, clock trims at 128. It steps the temperature by
15 C and the receiver's supply by 5 % within the specified -40 to 105 C and
1.14 to 1.26 V, so at a corner on the edge of the range a step goes one way
only. At each point it reads slicer 0's clock, ph0 and the p0 pulse against
the pad at the trained code and at the zero-detune code, and the free-running
ring (the ring and ``ilo_dac`` alone, as the coarse count runs them) at both
codes. ``python3 -m model drift`` then reads those points
(``drift.manifest`` and ``drift_points.txt`` in the bench's folder) and prints
the model's figures:

=======================  ===================================================
Figure                   Meaning
=======================  ===================================================
``ring_mhz_per_c``, _v   free-running ring at the trained code, chord across
                         the points
``dac_mhz_per_code``     free-running MHz a code about the trained code
``locked_ps_per_mhz``    locked phase's slope at the trained code over
                         ``dac_mhz_per_code``
``lock_ps_per_c``, _v    the ring's own delay behind its pulse (above)
``clock_ps_per_c``, _v   the formula above
``model_ratio_c``, _v    the formula over the measured chord of slicer 0's
                         clock
``margin_ps``            62.5 ps, half of the 0.25 UI of the eye_width row
``drift_c``, _mv         ``margin_ps`` over the formula's slope, and no more
                         than ``lock_limit_c`` or ``lock_limit_mv``
``lock_limit_c``, _mv    step to the nearest point where the ring does not
                         hold lock, printed only where there is one
=======================  ===================================================

A point where the ring does not hold lock is left out of every slope, and the
run goes on. If the training point itself does not hold lock, the bench
fails. The bench's own stage slopes (``ps_per_c``, ``inject_ps_per_c``,
``locked_ps_per_c``, ``clk_buf_ps_per_c`` and the rest, with ``zero_`` at the
zero-detune code) are printed beside the model's figures.

Bench ``drift`` on the schematic (``runs/drift_typ.txt``,
``runs/drift_slow.txt``, ``runs/drift_fast.txt``), slopes in ps/mV unless
marked:

==========================================  ===============  ===============  ===============
Figure                                      typ              slow             fast
==========================================  ===============  ===============  ===============
coarse code, zero-detune and trained code   1, 67, 110       2, 46, 88        1, 45, 87
slicer 0's clock, chord / worst side        -4.37 / -4.79    -10.48 / -10.48  -3.34 / -3.34
injection path                              -1.10            -1.54            -0.78
ring behind its pulse, trained code         -1.40            -6.46            -1.18
``clk_buf``                                 -1.87            -2.48            -1.38
``ring_mhz_per_v`` (MHz/V)                  447              761              364
``clock_ps_per_v``, ``model_ratio_v``       -4.58, 1.05      -5.54, 0.53      -3.36, 1.01
ps/C, chord / ``clock_ps_per_c``            -1.29 / -1.19    -0.12 / +0.02    -1.33 / -1.10
``drift_c``, ``drift_mv`` at 62.5 ps        52.5 C, 13.7 mV  3402 C, 11.3 mV  56.7 C, 18.6 mV
points out of lock                          none             none             none
==========================================  ===============  ===============  ===============

At fast the corner sits at 1.26 V and -40 C, so the supply steps down only
and the temperature up only. At the hot point each injection pulse pulls ph0
below half the supply while it is high and leaves a runt, so the bench reads
the ring from one rising edge a period, the one with the longest high time
(``doc/notes/drift-ring-runt-edge.rst``). The formula gives 0.83 of the
temperature slope there.

At typ the band is clipped at code 127, so the trained code, 45 degrees of
the clipped band, locks at 30 degrees (``lead_deg_train``). At slow the corner sits at 1.14 V and 105 C, so the
supply steps up only and the temperature down only. There the formula gives
only 0.53 of the supply slope: the ring behind its pulse moves -6.46 ps/mV at
the trained code, 18 codes below the band's edge, while its free-running
share is -1.56 ps/mV and the zero-detune term +0.04. We have not measured why
the locked phase moves so much more near the edge. The earlier record at slow,
on the single fine range at code 117, gave a ratio of 1.00.

The margin is that of a lane that just meets the eye_width row, because the
bench does not build an eye. Bench ``model`` prints the trained lane's own
``margin_ps`` (half of ``width_without_step_ui``, because in the model the
trims of a trained lane centre each slicer) and ``locked_ps_per_code``
at its trained codes.

Interfaces
----------

Tcl, in ``bench/blocks.tcl`` (sourced after ``measure.tcl``, ``spice_run.tcl``
and ``lane_codes.tcl``):

========================================================  ============================================
Procedure                                                 Does
========================================================  ============================================
``blocks::run dir header cells timing inputs``            every block run above except jitter; writes
                                                          the model's inputs into ``inputs``; returns
                                                          CPU s and keeps each deck's CPU s in
                                                          ``blocks::deck_cpu``
``blocks::free_counts dir header cells timing inputs``    the eight ring-alone decks of the coarse
                                                          count (bench ``drift`` uses them too);
                                                          writes ``free_counts.txt`` into
                                                          ``inputs``; returns ``{cpu table}``
``blocks::jitter dir header cells timing codes inputs``   step and sine run at ``codes`` (a dict with
                                                          ``phase_sel``, ``detune``,
                                                          ``clk_trim0..3``); writes ``jitter.*`` into
                                                          ``inputs``; returns CPU s
``blocks::write_bits path victim a b start stop``         the lane's three bit lists and its eye
                                                          window (s) for ``lane_eye``
``blocks::model command args``                            runs ``python3 -m model`` from the project
                                                          root and returns its output; fails with
                                                          the model's message
``blocks::codes text names``                              ``name value`` lines as a dict; fails on a
                                                          line of another shape or a missing name
``blocks::tx_timing vdd vtt``                             the bench clocks of the transmitter as the
                                                          dict ``timing``
========================================================  ============================================

``timing`` is the dict of ``blocks::tx_timing`` (``vdd``, ``vtt``,
``tx_clk_delay``, ``tx_ck_delay``, ``tx_data_delay``), and may hold ``vref``.
The procedures also read ``SIGNOFF_HEADER``, ``SIGNOFF_NETLIST``,
``SIGNOFF_VDD``, ``SIGNOFF_VREF``, ``SIGNOFF_TEMP`` and ``SIGNOFF_CORNER``.

Python, run from the project root with ``/usr/bin/python3 -m model``:

=============================  ===========================================================
Command                        Does
=============================  ===========================================================
``tables INPUTS OUTDIR``       writes coarse.txt, offset.txt, phase.txt, trim.txt, eye.txt, params.txt
``coarse TABLE``                the coarse pick from a table as ``coarse.txt``
``pick TABLES``                codes from the tables alone, as ``name value`` lines
``budget INPUTS CODES``        ``width_ui``, ``tracking_mhz``, every term, ``margin_ps`` and
                               ``locked_ps_per_code`` as ``name = value`` lines; needs the
                               jitter run
``drift FOLDER``               the drift figures and tolerance from bench ``drift``'s
                               ``drift.manifest`` and ``drift_points.txt``
``lane_eye INPUTS BITS``       ``eye_mv``, the model's pad eye of the lane's bit streams,
                               measured as ``measure::eye_height`` measures the pad
``pulse_eye INPUTS``           ``eye_mv`` and ``slicer_eye_mv``, the peak-distortion eye
                               heights of the pulse run at the pad and at slicer 0's input
=============================  ===========================================================

Every command exits with 1 and a message on a missing or garbled input.
``pick`` is a stand-in for the training until the Icarus training runs on the
tables. It takes the locked setting whose slicer 0 sample is nearest the eye's
maximum, the trim code of least offset and the clock trims that bring each
slicer onto the maximum.

The bench ``model_blocks`` (``bench/model_blocks.tcl``) runs the
chain at one corner: ``blocks::run``, ``tables``, ``pick``, ``blocks::jitter``
and ``budget``.

The bench ``model_pad`` (``bench/model_pad.tcl``) runs the pulse deck alone and
prints ``pulse_eye``'s two heights. Its row eye_pad_model holds the pad eye to
the 200 mV of eye_pad at typ only, since it is a quick check of the transmitter,
channel and pads on the model, and eye_pad and model_agreement hold the
transistor pad eye at their corners. It reads 449.4 mV at the pad and 448.6 mV
at the slicer input at typ on the schematic, for 80 CPU s
(``signoff sim signoff/becil.toml model_pad --corner typ``). The planted fault
fault_circuit_model, tx_drv's series resistor with its width and length swapped,
takes the pad eye to 32.0 mV.

Tables for the logic bench
--------------------------

``tests/cases/model_typ``, ``model_slow`` and ``model_fast`` hold the tables
of the schematic at each corner, copied from the ``tables`` folder of bench
``lane`` in the signoff run (``python3 -m model tables`` on that run's block
simulations). ``make model-tables-typ`` (and ``-slow``, ``-fast``) makes them
again through ``bench/model_blocks.tcl`` and records the run in
``runs/model_CORNER.txt``. The logic bench's corner cases train on them.

Results
-------

Model figures from the schematic blocks, from bench ``lane`` of the signoff run
(the same script as bench ``model``, whose figures are identical), at the
codes that the logic trained on the model's own tables (``runs/lane_*.txt``).
That run had the first jitter transfer (a 20 ps step read for 30 ns and closed
to 1 at its end) and counted twice the duty movement, so its ``width_ui``,
``width_without_step_ui``, ``correlated_ui``, ``duty_ui``,
``clock_delay_ns``, ``mismatch_ui``, ``correlated_lane_ui`` (now
``correlated_own_ui``), ``sine_check_pct`` and drift tolerances are of that
method. The figures of the settled step follow the table.

==========================  ========  ========  ========
Figure                      typ       slow      fast
==========================  ========  ========  ========
``width_ui``                0.340     0.271     0.255
``width_without_step_ui``   0.578     0.597     0.540
``tracking_mhz``            >250      129.9     121.7
``opening_ui``              0.974     0.971     0.948
``rj_ui``                   0.281     0.281     0.281
``correlated_ui``           0.044     0.051     0.077
``half_step_ui``            0.238     0.326     0.285
``skew_ui``                 0.014     0.017     0.007
``duty_ui``                 0.055     0.019     0.040
``aperture_ui``             0.002     0.006     0.003
``inner_eye_mv``            447       420       449
``offset_residual_mv``      1.83      0.61      1.43
``sensitivity_mv``          4.22      4.29      24.22
``clock_delay_ns``          4.83      6.44      2.77
``mismatch_ui``             9.7       10.4      2.9
``correlated_lane_ui``      0.099     0.110     0.052
``sine_check_pct``          9.7       7.9       25.1
``clk_buf_mid_ps``          1036      1417      758
CPU s (blocks, training,    1236      1176      1356
jitter transfer)
==========================  ========  ========  ========

Bench ``model`` with the settled step (``runs/model_cpu_typ.txt`` at commit
584ba7e and ``runs/model_cpu_slow.txt`` at c66ebc0, schematic), at the codes
that the logic trained there (phase_sel 0, detune 86, coarse 1 at typ;
phase_sel 0, detune 51, coarse 2 at slow). Fast has not run with it.

==========================  ========  ========
Figure                      typ       slow
==========================  ========  ========
``width_ui``                0.349     0.280
``width_own_ui``            0.322     0.227
``width_without_step_ui``   0.587     0.585
``tracking_mhz``            >250      >250
``correlated_ui``           0.065     0.068
``correlated_own_ui``       0.092     0.122
``half_step_ui``            0.238     0.305
``duty_ui``                 0.027     0.011
``transport_ns``            3.63      4.71
``mismatch_ui``             7.26      9.41
``clock_delay_ns``          3.85      5.07
``step_settled``            0.994     0.992
``step_settle_ns``          9.6       6.7
``sine_check_pct``          1.4       1.9
``jitter_cpu_s``            125.8     122.9
``cpu_s``                   1963      1151
==========================  ========  ========

The jitter deck cost 125.8 and 122.9 CPU s for its 146 ns at typ and slow,
against 95.5 and 78.3 s for the 108 ns deck in the records before (three
corners side by side there; six to seven other simulations on the 8 cores
for typ here, about five for slow).

Bench ``model`` with the 20 ps step and the per-pulse fit
(``runs/model_cpu_typ.txt`` and ``runs/model_cpu_slow.txt``, schematic blocks
with the extracted ilo), at the same trained codes as the signoff run
before it (phase_sel 1, detune 57, coarse 2 at typ; phase_sel 3, detune 74,
coarse 2 at slow):

==========================  ============  ========
Figure                      typ           slow
==========================  ============  ========
``width_ui``                0.392         0.272
``width_own_ui``            0.376         0.255
``own_delay_ui``            6.44          10.30
``pulse_k``                 above 0.99    0.893
``tracking_mhz``            366.5 floor   178
``follows_each_pulse``      1             0
``correlated_ui``           0.064         0.113
``correlated_own_ui``       0.080         0.130
``transport_ns``            3.15          3.22
``clock_delay_ns``          3.22          5.15
``sine_gain`` at 100 MHz    0.981         0.804
``sine_check_pct``          0.91          1.61
``jitter_cpu_s``            473.0         454.2
``cpu_s``                   3504          3359
==========================  ============  ========

These two runs had a 20 ps cap on the jitter decks' time step. At fast the
jitter decks alone with that cap stopped on the sine check, and with the
5 ps cap they read ``pulse_k`` above 0.99, a sine check of 0.96 % and
``own_delay_ui`` 4.26 (``doc/notes/model-tracking-step.rst``).

The two corners ran side by side on a machine that gave about 3.4 times the
CPU seconds of the earlier records for the same decks, so ``cpu_s`` is not
comparable with the tables above. At slow ``width_ui`` fell by 0.050 UI
because the fixed delay now ends one pulse period earlier
(``doc/notes/model-tracking-step.rst``), while ``width_own_ui`` and the group
delay moved by less than 0.001 UI and 0.14 UI.

The drift figures that these runs also printed now come from bench ``drift``
(above). What the figures say:

- The eye itself is nearly square (``opening_ui`` 0.95 to 0.97), and the
  half phase step is the largest term. It comes from the gaps that the ring's
  pinned edge leaves between the four injection points.
- At fast the 5 mV overdrive of the slicer timing run did not flip any
  slicer, so the sensitivity is bounded by the 20 mV that did, plus Q times
  the assumed input noise.
- With the per-pulse fit the ring follows each pulse at typ (k above 0.99)
  and corrects 0.893 of a phase error a pulse at slow (178 MHz), so the
  tracking_bw stretch row is missed at both, above its 125 MHz.
- The first moved edge of slicer 0's clock comes 3.63 ns after the pad's at
  typ and 4.71 ns at slow, so this lane's own clock-to-data mismatch is 7.26
  and 9.41 UI against the 5 UI of the specification, and the opening there is
  0.027 and 0.053 UI narrower. At slow it is 0.227 UI, below the 0.25 UI of
  eye_width. The first method's 9.7, 10.4 and 2.9 UI were first moments,
  which held the ring's lag and the unsettled remainder.

The model's pad eye of the lane's own bit streams is within 2.66 % of the
transistor pad eye at typ, 9.55 % at slow and 0.36 % at fast (``model_error_pct``).

Benches ``model`` and ``lane`` print the CPU seconds of each deck
(``free_counts_cpu_s``, ``pulses_cpu_s``, ``offsets_cpu_s``, ``trims_cpu_s``,
``slicer_timing_cpu_s``, ``phase_sweep_cpu_s``) and of each step
(``blocks_cpu_s``, ``tables_cpu_s``, ``training_cpu_s``, and ``jitter_cpu_s``
and ``budget_cpu_s`` in bench model or ``lane_cpu_s`` in bench lane). The CPU
seconds of the table above come from the signoff run, with every core busy,
and include the drift decks that bench model no longer runs. The split of
both benches, and why no deck can be shortened without moving a figure, are
in the note "Model and lane bench CPU by deck".
