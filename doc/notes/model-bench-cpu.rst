Model and lane bench CPU by deck
================================

Benches ``model`` and ``lane`` are one script (``bench/lane.tcl``). Both run
the block decks of ``bench/blocks.tcl`` and train the logic on the model's
tables. Model goes on to the jitter run and the budget, and lane to the 122 ns
transistor lane. Before the split below, bench lane cost 2159 to 2512 CPU s a
corner and bench model 1606 to 1929 s (``runs/lane_*.txt`` and
``runs/model_cpu_*.txt`` as recorded at bb23d92), against the plan's 1800 s
(30 CPU minutes) for lane and 1200 s (20 CPU minutes) for model.

Cause
-----

- Bench lane ran every step of bench model, although no lane row reads the
  drift decks (79 to 89 s), the jitter run (85 to 117 s) or the budget.
- The free-running count that picks the coarse code ran the whole receiver
  clock path with its injection off, eight decks of 40 ns at a 10 ps step
  limit, for 336 to 425 s a corner. Only the ring's frequency is read.
- Bench model ran the drift decks (180 to 280 s), which step the supply 5 %
  either side of the corner's own. At slow that puts the ring at 1.083 V,
  below the specified 1.14 V, and a ring that did not lock there ended the
  whole bench.

Fix
---

- Bench lane runs only the decks that the tables need: ``free_counts``
  (``coarse.txt``), ``pulses`` and ``slicer_timing`` (``eye.txt`` and the
  sensitivity in ``params.txt``), ``offsets`` (``offset.txt``), ``trims``
  (``trim.txt``) and ``phase_sweep`` (``phase.txt`` and ``relock_ns``). Then
  the logic trains, and the lane deck and the model's pad eye of the same bit
  streams run as before. The jitter run and the budget belong to bench model
  alone.
- The drift decks are gone from ``blocks::run``. The budget prints
  ``margin_ps`` and ``locked_ps_per_code`` at the trained codes in place of the
  drift figures.
- The free-running count runs the ring and ``ilo_dac`` alone, as bench
  ``ilo_phase`` does, with each phase loaded by ``ring::load`` and the ring
  started by one pulse on p0. A deck costs about 9 s instead of 42 s.
- Drift is bench ``drift`` alone (``make drift-CORNER``,
  ``runs/drift_CORNER.txt``), whose points stay within 1.14 to 1.26 V and
  -40 to 105 C. At a corner on the edge of the range a step goes one way
  only. The bench passes its readings to ``python3 -m model drift``, which
  gives the drift figures. A point where the ring does not hold lock is left
  out of the slopes and bounds the drift on its side to its own step, and the
  run goes on. Its free-running readings run on the ring alone as well, and it
  cost 1025.7 CPU s at typ and 789.3 s at slow (note "Drift bench: time-out at
  typ").

The free-running MHz at typ moved by 0.1 MHz at most, so the pick is the
same:

===========  ===================  ===================
Coarse code  clock path, 32 / 96  ring alone, 32 / 96
===========  ===================  ===================
0            339.99 / 460.02      339.98 / 459.99
1            419.42 / 558.09      419.40 / 558.02
2            538.97 / 692.92      538.91 / 692.82
3            585.82 / 741.34      585.75 / 741.26
pick         1, fine code 69.2    1, fine code 69.2
===========  ===================  ===================

The clock-path column is ``tests/cases/model_typ/coarse.txt``, made before the
3 fF routes on p0 to p3.

Result
------

CPU s of each deck and step at typ, from the benches' own ``NAME_cpu_s``:

=================  ==============  ==============  ==============  ==============
Step               lane before     lane after      model before    model after
=================  ==============  ==============  ==============  ==============
free_counts        336.4           69.7            355.6           78.8
pulses             30.5            27.4            32.8            37.6
offsets            89.9            100.1           114.0           130.7
trims              59.7            55.9            61.3            48.5
slicer_timing      179.2           170.7           176.2           145.9
drift              78.9                            218.3
phase_sweep        701.6           711.6           641.2           723.0
tables, training   14.0            13.2            10.6            14.3
jitter             116.6                           95.5            103.3
budget             1.5                             1.2             1.3
lane deck          715.1           648.0
total (cpu_s)      2324.8          1797.8          1707.3          1284.0
=================  ==============  ==============  ==============  ==============

Bench lane comes to 1797.8 s at typ, and the whole process to 1804 s of user
and system time. At slow and fast it comes to 1856.2 and 2161.4 s (2159.4 and
2512.3 before), of which the phase sweep is 686.7 and 785.6 s and the lane
deck 680.0 and 818.1 s. Those two decks alone take 1367 s at slow and 1604 s
at fast. Bench model comes to 1284.0 s at typ, 84 s over its target, and to
731.5 and 996.5 s at slow and fast (1605.6 and 1928.7 before).

The same deck costs up to about twice as much when the machine is busy. The
phase sweep at slow wrote the same 40186 time points in both benches and took
686.7 s in bench lane at a load average of about 7 and 310.1 s in bench model
at about 4. At typ it has taken 466, 586, 601, 641, 702, 712 and 723 s in
seven runs. The runs above went two at a time beside other work, at load
averages from about 3 to 8 on the 8 cores, so the corners of one bench are not
comparable with each other. Bench lane meets its target only at typ, by 2 s,
and bench model only at slow and fast. Neither has the margin to hold its
target in a full signoff run, where every core is busy.

What is left is the phase sweep, the lane deck, the slicer timing and the
offset bisection. We did not find a cut in them that leaves the figures as
they are:

- Each of the sweep's 68 dwells is as short as the reading allows. The
  longest relock is 9.4 ns of the 10 ns dwell (``relock_ns`` of this run), so
  a shorter dwell or a coarser code step moves the lock bands. An earlier run
  showed slicer 0's pair phase still moving about 0.04 ps a ns at 40 ns in the
  first dwell, so a shorter settle would move every phase of the table by
  about 1 ps.
- The sweep, the trims and the lane deck already run at a 20 ps step limit.
  Earlier hand timings of the trim deck gave 51.7 CPU s at a 40 ps limit, 48.0 s
  with a 20 ps output step and 51.1 s with KLU, against 48.2 s. Device
  evaluation is about 70 % of the time, so the cost follows the devices and
  the simulated time.
- A deck's start costs 0.8 CPU s (a free-running deck cut to 1 ns), so merging
  decks gains little. Every deck saves only the vectors that are read.

Trained codes
-------------

At typ the logic now trains to phase_sel 0, detune 86 with clock trims 121,
132, 103 and 110, against phase_sel 3, detune 86 with 133, 104, 112 and 123
before. The slicer trims (35) and the coarse code (1) are unchanged. The two
settings put the four slicer clocks at the same four instants within 2.9 ps:
phase_sel 3 moves the ring by a quarter of its period (one UI), so each slicer
takes its neighbour's place, and each clock trim lies within two codes of its
neighbour's old one. The 3 fF routes on p0 to p3 and the junctions of
``sr_latch`` moved the phases of both settings by 1.7 to 2.9 ps, and the
training's pick moved from one near tie to the other. Training the logic again
on the new tables with one old file swapped in gives phase_sel 3 only for the
old ``phase.txt``, and the old free-running table, the only input that the
ring-alone count moved, leaves the new codes as they are. The lane at typ
still runs error-free, now on 160 bits (152 before), with a pad eye of
442.3 mV (442.2) and a model agreement of 2.60 % (2.62).

The same holds at the other corners. At slow the logic trains to detune 51
with clock trims 164, 168, 159 and 162 (47 with 158, 162, 157 and 158
before), and at fast to detune 48 with 135, 128, 134 and 137 (47 with 136,
128, 133 and 136). Phase_sel (0 and 2), the coarse code (2 and 1) and the
slicer trims (35 and 36) are unchanged. With the old ``phase.txt`` of
``tests/cases/model_slow`` or ``model_fast`` in place of the new one, the
training gives the old codes at both corners. At slow the routes moved slicer
0's phases by 4 to 6 ps and left 97 of phase_sel 0's codes locked (100
before), and the pick moved by four codes, about 26 ps of slicer 0's phase.
Both lanes run error-free on 152 bits, with pad eyes of 394.8 and 454.7 mV
(394.8 and 454.6 before) and model agreements of 9.53 and 0.34 %.

Run
---

``make lane-record-typ`` and ``make model-cpu-typ`` on the schematic with the
scripts of d1aebd9, side by side (``runs/lane_typ.txt``,
``runs/model_cpu_typ.txt``), then ``make -o netlist lane-record-slow`` and
``lane-record-fast`` side by side, and ``model-cpu-slow`` and ``model-cpu-fast``
after them. The codes were checked with ``tb/train.tcl`` by
hand on copies of the model run's ``tables`` folder and
``tests/cases/model_typ``.
