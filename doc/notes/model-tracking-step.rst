Tracking bandwidth read at the limit of its measurement
=======================================================

Bench model printed ``tracking_mhz`` = 250 with ``tracking_above_nyquist``
= 1 at every corner (``runs/model_cpu_*.txt`` before this change). The
figure was the first -3 dB point of H(f) from a 100 ps step, sampled once a
2 ns pulse period, and the search stopped at 250 MHz. A ring that follows
each pulse therefore read "above 250 MHz", and that floor came from the
search, not from the ring.

Cause
-----

The -3 dB point of a sampled step depends on where the samples fall.
Design review D5 fed the model a continuous first-order tracker of 100 MHz,
sampled every 2 ns, and read 117 or 83 MHz depending on the sample phase, and
a 150 MHz one read "above 250 MHz" or 110 MHz. The transform alone, on
samples 0.5 and 1.5 ns after the tracker's start, reads 82 and 94 MHz for
100 MHz and 102 and 144 MHz for 150 MHz. The 20 MHz sine check could not
catch it, because at 20 MHz a 100 MHz tracker and a flat one differ by less
than its 5 % limit.

Fix
---

- The forwarded clock steps by 20 ps, and the sine is 20 ps peak at 100 MHz
  for three periods. The run is 140 ns against 160 ns.
- The step, from its first moved edge, is fitted as
  y[n] = 1 - (1 - k)^(n - 1 + x). The ring's per-pulse correction is k, and x
  is the share of a pulse period that the first moved edge had to correct.
  ``tracking_mhz`` is -ln(1 - k) x 500 MHz / 2 pi. On the 100 MHz tracker the
  fit reads 100.0 MHz at both sample phases.
- The step is judged settled to 1 %, so where k exceeds 0.99 the model prints
  ``follows_each_pulse`` = 1 and the bandwidth at k = 0.99, 366.5 MHz, as a
  floor. The stretch row tracking_bw stays missed on that figure.
- The sine checks the fit. The output that the fitted response predicts for
  the pad's edges must agree with slicer 0's clock within 5 % at 100 MHz,
  where a ring of k = 0.715 (100 MHz) has a gain of 0.75 and a flat one 1.

- The jitter decks run with a 5 ps cap on the time step. At 20 ps the fast
  corner's ck0 edge 84 ps after the pad's moved edge read 1.6 ps early
  (-0.080 of the step) against the run without step, because the pad edge's
  breakpoints changed the time grid there. That edge set the fixed delay at
  0.08 ns, and the sine lay 19.5 % from the fit, so the model stopped. With
  the 5 ps cap the same edge reads -0.0001 of the step.

The fitted x matters at slow. There the first moved edge takes 0.087 of the
step, the next 0.898 and the third 1.009. With x held at 1 the fit reads
k = 0.47 (51 MHz), because the partial first edge looks like a slow start.
With x free it reads k = 0.893 and x = 0.04, and the sine agrees within
1.6 %.

The smaller step also moves the fixed delay at slow. The 5 % threshold is
now 1 ps, and the partial first edge (1.7 ps) crosses it, so
``transport_ns`` reads 3.22 ns against 5.23 ns with the 100 ps step, where
that edge stayed under 5 ps. The ring's own transfer then holds one more
pulse period of lag (``ring_lag_ns`` 1.93), and ``correlated_ui`` rises from
0.063 to 0.113 UI, which takes ``width_ui`` from 0.322 to 0.272 UI. The
own-delay opening uses the whole transfer and does not depend on that split
(``width_own_ui`` 0.255 before and after).

Runs
----

Bench model (``make model-cpu-typ``, ``make model-cpu-slow``, schematic
blocks with the extracted ilo, the two corners side by side):

=======================  ===========  ===========
Figure                   typ          slow
=======================  ===========  ===========
``pulse_k``              > 0.99       0.893
``first_pulse_share``    0.27         0.04
``tracking_mhz``         366.5 floor  178
``follows_each_pulse``   1            0
``sine_gain`` (100 MHz)  0.981        0.804
``sine_check_pct``       0.91         1.61
``transport_ns``         3.15         3.22
``own_delay_ui``         6.44         10.30
``width_ui``             0.392        0.272
``width_own_ui``         0.376        0.255
``jitter_cpu_s``         473.0        454.2
``cpu_s``                3503.9       3359.0
=======================  ===========  ===========

The jitter decks alone at fast, at the codes of the fast record before this
change (phase_sel 2, detune 81, coarse 1), with the same header and cells,
run by hand:

=======================  ===============  ===============
Figure                   20 ps step cap   5 ps step cap
=======================  ===============  ===============
``transport_ns``         0.08             2.08
``pulse_k``              0.818            above 0.99
``follows_each_pulse``   0                1
``sine_check_pct``       19.5 (stops)     0.96
``own_delay_ui``         5.20             4.26
jitter decks, CPU s      492              1427
=======================  ===============  ===============

The typ and slow runs above used the 20 ps cap. The slow jitter decks alone
at 5 ps, at the slow run's codes and run by hand (1082 CPU s for both), read
the same partial first edge (0.085 of the step at 3.21 ns), k = 0.880
(169 MHz), a sine check of 1.51 % and ``own_delay_ui`` 10.57, so the slow
figures are not an error of the time step.

At typ the first moved edge takes 0.959 of the step and the next 1.003. With
x held at 1 that reads k = 0.96 (255 MHz), and the 100 MHz sine cannot tell
k = 0.96 from 1, so the ring follows each pulse to within about 4 %.

The 5 ps cap costs about 2.9 times the CPU of the jitter decks at 20 ps, so
on the earlier records' machine the decks would take about 400 CPU s and
bench model about 1270 CPU s (21 CPU-min) a corner, above the plan's 18.

The machine ran about 3.4 times slower a CPU second than for the records
before (the phase sweep took 2121 and 2039 CPU s at typ and slow against 600
and 598), so ``cpu_s`` is not comparable with them. Against the phase sweep
of the same run, the jitter decks cost 0.22 of it against 0.26 before.
