ilo_phase: CPU of the phase sweep
=================================

Bench ``ilo_phase`` runs eight sweep decks a corner, two for each phase_sel,
each stepping the detune DAC one code at a time outward from the zero-detune
code until the first slip. It cost 6513, 6601 and 7010 CPU s at typ, slow and
fast (110 to 117 CPU-min, ``runs/ilo_phase_*.txt`` before this change),
against 1200 s in the plan. CI also ran four decks a corner at once, which
put more ngspice on the machine than it has cores.

Where the CPU goes
------------------

We cut the bench's own deck for phase_sel 0 at typ (coarse code 1, a few
codes from the zero-detune code 67) and ran it by hand with ``rusage all`` at
the end of its control section. The deck holds 372 MOS: pulse_inj 114,
clk_buf 120, ilo 65, ilo_dac 55, clk_amp 10 and eight more in the cut
buffers and the slicer load.

- Matrix load (device evaluation) is 94 % of the CPU. The time step sits at
  its cap almost everywhere (10383 points in 100 ns at a 10 ps cap), with 3.5
  to 3.9 Newton iterations a point, so the CPU follows the devices, the cap
  and the simulated time.
- The per-window stop and resume and the ``meas`` calls over the whole vector
  cost little. Everything outside the transient analysis, the deck's parse
  included, is 1 to 2 s of a 75 s deck, and 500 ``meas`` calls on a
  100,000-point vector take under 0.1 s.
- The dwells are the simulated time. A settled code took 12 ns or more (the
  kicked pad period and two equal ones), a watched code 40 ns, and each deck
  spent 40 ns at its start code. About 480 codes are read a corner.

The CPU of one Newton iteration varied from 1.3 to 3.3 ms on the same deck
with the load of the machine (load average 4 to 7.5 on 8 cores), so the
iteration counts compare decks better than the CPU seconds.

=====================================  ========  =========  ===========  ==========  =====
Trial deck, phase_sel 0 at typ         Step cap  Simulated  Time points  Iterations  CPU s
=====================================  ========  =========  ===========  ==========  =====
codes 67 to 72, old controller, ck0    10 ps     100 ns     10383        36067       74.4
the same                               20 ps     100 ns     5549         21635       45.3
the same, buffer cut, read on ph0      20 ps     96 ns      5194         19066       27.6
codes 67 to 127, new controller, ck0   10 ps     626 ns     65425        228486      677.7
=====================================  ========  =========  ===========  ==========  =====

Changes
-------

- The controller pauses every 2 ns instead of every pad period. At each pause
  it reads the last three rising edges of ck0. The first and third follow
  like pad edges, so a code has settled once they agree within 1 ps, with the
  first of them at least 2 ns after the code change. The phase is the mean of
  the second and third edge, one after each pad edge, as before.
- The controller counts the edges of ck0 from the start of the run instead of
  measuring them after a start time (``meas`` with ``td``). ``meas`` read an
  edge that lay within one time step after ``td`` about 5 ps early, and in a
  trial at fast the like edges of one code then stayed 3 to 5 ps apart for
  100 ns. The old record at slow met the same hazard, where ``meas`` skipped
  an edge 4 ps after a window's start (``doc/notes/ilo-phase-start-code.rst``).
- Every code may dwell up to 100 ns before an unsettled code ends the sweep
  (40 ns before). Codes in the middle of the band settle in 8 to 12 ns, so
  only the slow codes near the ends of the band use it.
- After the start code a phase move of more than 500 ps since the code change
  ends the sweep as a slip, so a beat ends it without waiting for the limit.
  The start code is exempt because the ring pulls in from its initial state.
  Every log ends with one line that says how the sweep ended (slip,
  unsettled or last), and the bench prints it for each deck.
- The watch (a code whose step exceeded twice the first step, 10 ps at least,
  held 40 ns after its change and ended as a slip on a 5 ps move), the start
  from both ring states and the 40 ns start were kept in that round. The
  watch has since moved to the band end (below).
- The decks run one at a time unless ``--jobs N`` (1 to 8) says otherwise, in
  place of the variable ILO_PHASE_JOBS.

On the whole typ deck of phase_sel 0 upward (codes 67 to 127) the 61 codes
took 9.8 ns each on average (8 ns for 8 codes, 10 ns for 51, 12 ns for 1),
against 12 ns or more before. A code takes 8 ns only where the second edge
after the change already lies within 1 ps of its final phase, and most codes
need one more pair. The watched codes keep their 40 ns. In the trial run at
20 ps, the typ deck going down from code 67 watched 19 of its 47 codes, which
took 760 of its 1138 ns (``runs/ilo_phase_step20_trial.txt``).

Step cap
--------

The plan puts the sweep at a 20 ps cap, from one typ deck on which every phase
moved by about 9 ps and each step by less than 0.3 ps. We kept 10 ps. On the
flat part of the curves the plan's figures roughly hold, but where the phase
runs steeply or the ring settles slowly the 20 ps cap reads a different
ring.

- typ, phase_sel 0, codes 67 to 127 (whole deck, new controller): every phase
  8.3 to 11.3 ps later at 20 ps, the steps within 0.75 ps, the largest step
  5.47 ps against 5.31 ps.
- typ, phase_sel 0, codes 22 down to 16 (cut deck, steep part): code 19 reads
  245.5 ps at 20 ps against 264.0 ps at 10 ps, so two steps change by 18 ps.
- fast, phase_sel 0, codes 100 to 104 (cut deck): at 10 ps each code settles
  in 8 to 10 ns. At 20 ps code 101 takes 92 ns and the like edges wander by
  up to 10 ps. In the trial of the whole bench at 20 ps, phase_sel 0 upward
  ended unsettled after code 102, where the old record locks to code 127, and
  from code 90 to 102 its steps scatter from 0.3 to 6.3 ps against 2.3 to
  4.2 ps in the old record.

We then cut the two hard places of the bench's own decks again (clean-clone
run of e2224a3, schematic) and ran them at several caps and both integration
methods. Each cut deck starts at its first code from the deck's own initial
state, so its phases are not those of the whole sweep, but the variants
compare with each other.

==============================  ==========================================  ============================================
Cap and method                  typ, phase_sel 0, codes 22 to 16 (steps)    fast, phase_sel 0, codes 98 to 104
==============================  ==========================================  ============================================
5 ps, trapezoidal               33.2 42.7 46.1 26.5 5.4 2.7                 3.5 to 4.9 ps a code, settled
10 ps, trapezoidal              33.1 42.7 46.0 27.7 5.1 3.0                 3.1 to 4.8 ps a code, settled
12.5 ps, trapezoidal            33.6 42.1 46.1 28.2 5.7 2.6                 3.1 to 4.9 ps a code, settled
15 ps, trapezoidal              not run                                     code 101 never settles
20 ps, trapezoidal              false slip at code 21                       steps -0.6 to 9.3 ps, code 104 takes 88 ns
10 ps, Gear                     30.1 37.8 43.2 38.2 11.0 4.0                3.1 to 4.2 ps a code
20 ps, Gear                     false slip at code 21                       2.7 to 3.7 ps a code
==============================  ==========================================  ============================================

So 10 ps reads the steps of 5 ps within 1.2 ps, Gear's damping moves a step
by 11.7 ps, and the cap at which fast stops settling lies between 12.5 and
15 ps. We kept 10 ps, since 12.5 ps saves a fifth of the time points with
that edge close by.

The ring's output
-----------------

Reading the ring's own output ph0 with slicer 0's buffer cut to its first
stage, like the other three phases, takes another 39 % of the CPU away, and
on a trial deck at typ ph0 and ck0 gave the same steps within 1.1 ps. We do
not use it. In a trial of the whole bench at fast on ph0 (20 ps cap),
phase_sel 0 upward ended on a false slip at code 96. There the injection
pulse on p0 pulls ph0 down while it is high, to 0.23 V at 461.6 ns, so ph0
crosses vdd/2 twice more in a period. The old record on ck0 locks to code 127
there, so clk_buf does not pass the dip to ck0. A reading on ph0 would read
less than the bench claims, and the trial was stopped without a both-ways
record.

Band end
--------

The watch of every large step held 34 to 55 codes a corner for 40 ns each in
the clean-clone run of e2224a3, almost all of them well inside the band. It
assumed that an unlocked code can lie inside the band. The lock band of an
injection-locked ring is one range of detune, and a code that slips slowly
beyond its edge is followed by codes further out that slip faster and end
the sweep, so watching the last accepted code finds the edge. The
controller (``ring::sweep_control``) now accepts every code once settled. When
the sweep ends (a slip, an unsettled code or the DAC's last code), the last
accepted code is taken again and must hold within 5 ps for 40 ns once
settled, or it is rejected and the code before it is tried. The bench keeps
the codes up to the one that held (``ring::confirmed_points``). A jump to the
ring's second lock state inside the band (184 ps at typ, 254 ps at slow) is
read like any other code. ``tests/ring_lib.test`` runs the controller on a
behavioural clock with a band end that drifts or moves 10 ps in its watch, a
beat, a slow code and a ring that stops.

Strides, tried
--------------

In that run 452 of the 502 steps at typ moved the phase by less than 10 ps.
We let the controller take the next code as many codes on (1 to 8) as should
move the phase by two thirds of 20 ps at the last step a code. A code reached
over more than one code whose move exceeded 20 ps, turned against the last
step or fell short of half the predicted move sent the sweep back to the code
after the last accepted one, one code at a time. The largest gap can then
only be read high, and above 20 ps it is the one that every code gives
where the curve does not turn among skipped codes (branch ``wip-stride``,
with its tests). A first rule that went back wherever the move left a line
by more than 1 ps went back at most strides at fast, where the steps scatter
by a ps from code to code.

==========================  ================  ================  ================
Bench ilo_phase             typ               slow              fast
==========================  ================  ================  ================
cpu_s, every code           6893              6885              5971
cpu_s, strides              4434              4587              4412
cpu_s, band-end watch       6293              6109              5690
max_step_ps, every code     100.2             199.6             193.9
max_step_ps, band-end       100.2             200.4             194.3
max_step_ps, strides        103.0             222.1             194.2
codes read, strides         245               259               278
==========================  ================  ================  ================

The every-code figures are those of the clean-clone run of e2224a3 (typ in
``runs/ilo_phase_typ_old.txt``), with the watch of every large step. The
band-end rows are the clean-clone run of 08ceb5d (``runs/ilo_phase_*.txt``),
which reads every code and watches only the band end, and the strides runs
are ``runs/ilo_phase_*_stride.txt``, run three corners side by side with
three, three and two decks at a time. All are on the schematic, and the
clean-clone runs had two decks a corner beside the other benches of the run. We dropped the strides
for two reasons.

- At slow the sweep of phase_sel 2 went from code 106 to 114, beyond the jump
  to the ring's second lock state at code 112, and then back to code 107. The
  ring stayed in the second state, 300 ps or more from the curve, so the
  reader ended the curve at code 106 where the code-by-code sweep reads it
  to code 111, and the largest gap grew by 22.5 ps. A code taken again from
  beyond such a jump reads the other state, and no rule in the controller can
  go back to the first one.
- At typ the largest gap lies between phase_sel 3 at code 16 and phase_sel 2
  at code 127. The codes above 80 of the upward sweeps read 1.1 to 2.9 ps
  later than in the code-by-code run, growing with the code, and code 127 of
  phase_sel 2 by 2.9 ps. The strides reach code 127 at about 250 ns instead
  of 600 ns, so the clock path is still settling by a few ps when it is
  read. The code-by-code figure carries the same settling, only less of it.
  Code 14 of phase_sel 2, at the turn of its curve, read 16.7 ps earlier.

Runs of the 2 ns pauses
-----------------------

At a 10 ps cap and one deck at a time a corner takes about as long as its CPU
(100 minutes or more), so the three corners of ``make ilo-phase`` could not
be recorded in the time left. We recorded slow only, with three decks at a
time through ``bench/ilo_phase.toml`` (``runs/ilo_phase_slow_jobs3.txt``,
schematic, load average about 7 on the 8 cores). Slow has the same coarse
code (2) and start code (44) as its old record, and it is the corner of the
settling limit of design review T11.

========================  =====================  =====================
Bench ilo_phase at slow   old record             new record
========================  =====================  =====================
cpu_s                     6601                   6348
simulated_ns              7020                   7458
codes read                about 410              495
max_step_ps               185.6                  199.6
locking codes, sel 0      15 to 116              0 to 127
sel 1                     15 to 116              18 to 127
sel 2                     15 to 116              18 to 111
sel 3                     15 to 116              1 to 127
start_state_ps            1.20                   1.07
opposite_error_ps         13.3                   12.2
unsettled_codes           1                      7
========================  =====================  =====================

No sweep ended on its settling rule. Five ended on the last code of the DAC
and three on a slip (phase_sel 1 after code 4, phase_sel 2 after code 111,
phase_sel 3 after code 1). The reader ends a curve at a step of more than
300 ps or a window without three edges, so phase_sel 1 and 2 count from code
18, though their controllers went on to codes 4 and 0. The 495 codes took 11.1 ns each on average outside the 55 watched
codes (37 codes 8 ns, 240 codes 10 ns, 155 codes 12 ns or more).

The new record reads the phase of phase_sel 0, 1 and 3 stepping by 254 to
256 ps between codes 111 and 112, where the old record read steps of 3 to 4
ps up to code 116. The watch held code 112 for 40 ns with no further move.
The same jump, one code later, showed in the trial at 20 ps, so it does not
come from the step cap. The old controller took code 112 before the ring had
moved, and the new one, which waits for the same 1 ps agreement of like
edges, did not; we have not found out why.

What remains
------------

Every accepted code takes 8 ns or more, and the band of this ring covers
nearly the whole DAC at every corner, so eight decks read close to 500 codes a
corner. At the 0.85 to 1.0 CPU s a simulated ns of these decks (372 MOS at a
10 ps cap) that alone is about 70 CPU-min a corner against the plan's 20,
whose figure assumed the 20 ps cap and the reading of ph0. Both fail on this
ring for the same cause as its phase step: the injection pulls a ring node
rail to rail for about 120 ps (design review T1). The stiff pulse needs the
10 ps cap, and its dip on ph0 needs clk_buf behind it. The push-pull,
current-limited injection that T1 brings is to be timed again at 20 ps and
on ph0 when it is built. The clean-clone run of this change is in the README
and in the pending row ``ilo_phase_cpu``.
