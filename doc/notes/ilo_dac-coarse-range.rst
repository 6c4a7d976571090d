ilo_dac: two-bit coarse range
=============================

One fine range of ilo_dac does not hold 500 MHz at every point of the
specified range. With the single range, zero detune sat at code 54, 92 and 35
at typ, slow and fast, code 127 reached only 456 MHz at ss, 1.14 V, -40 C, and
zero detune fell to code 18 at ff, 1.14 V, 105 C. Part of the spread comes from
the DAC itself. Its reference is flat over the three corners but not at the
crossings, where code 127 gave 22.4 uA at ss, 1.14 V, -40 C against 39.1 uA at
typical.

The coarse inputs are wired through the receiver, the lane, the logic and the
model. Before the phase sweep the sequencer stops the injection and counts the
free-running ring at two fine codes of each coarse code, and the model picks
the coarse code of its own phase sweep by the same rule from the same
free-running frequencies. The cell's own bench is ``ring_coarse``
(``bench/ring_coarse.tcl``, ``bench/coarse.toml``).

Design
------

Two static inputs c0 and c1 scale the unit current of the DAC, so the always-on
base (55 units) and every bit scale together. The pMOS copy of the reference
that feeds the unit diode is split into legs of the former unit bias device
(0.5 um by 1 um), and the unit diode grows from 11 to 36 units to bring the
scale at coarse code 0 down to about 0.6 of the former DAC.

========  =============================  ==========================================
device    size                           role
========  =============================  ==========================================
M8        pMOS 0.5/1 um, 2 fingers       fixed leg, on at every coarse code
M47       pMOS 0.5/1 um, 1 finger        leg switched by c0
M48       pMOS 0.5/1 um, 3 fingers       legs switched by c1
M49       pMOS 2/0.13 um, 2 fingers      closed switch in M8's source
M50, M51  pMOS 2/0.13 um, 1 and 3        source switches of c0 and c1
M56       pMOS 0.5/1 um, 2 fingers       legs on c0 and c1 together
M57, M58  pMOS 2/0.13 um, 4 each         series source switches of M56
M52..M55  inverters, as M33 and M34      coarse0_n and coarse1_n
M9        nMOS 0.3/2 um, 36 (was 11)     unit diode
========  =============================  ==========================================

The legs gave 2, 3, 5 and 6 units at coarse codes 0 to 3. Coarse code 3 is
8 units since M56 was added (``ilo_dac-cold-coarse.rst``). Each leg has its own
source switch with one finger a leg, and the fixed leg has a closed dummy, so
every leg sees the same drop and the ratios hold. The measured output at typ is
7.5, 10.9, 17.5 and 20.7 uA at fine code 0 (0.63, 0.92, 1.48 and 1.76 of the
former 11.8 uA). The upper legs give up to 8 % less than their size (2.77
rather than 3 times coarse code 0), which the pick absorbs. Fine code 127
stays 3.23 to 3.32 times code 0 at every coarse code and corner, so the
steering switches keep their headroom up to the largest output, 103 uA at
coarse code 3 at ff, 1.14 V, 105 C. The reference itself gives 44 % less
than at typ at ss, 1.14 V, -40 C and 57 % more at ff, 1.14 V, 105 C.

We chose scaling over a fixed base current added per coarse code. Near
zero detune the ring's frequency goes as about the 0.5 power of its current,
so the step per fine code is about 0.5 x 500 MHz / (55 + z) with z the zero
detune code. With scaling this depends only on where zero detune sits in the
fine range, not on the corner, and gives about 2.9 to 1.7 MHz a code between
codes 32 and 96. With an added base the step is set by the unit current against
the whole tune current. With the former unit current and the measured tune
current at 500 MHz that is about 3.8 MHz a code at ff, 1.14 V, 105 C and
1.1 MHz a code at ss, 1.14 V, -40 C.

Wire loads are 0.5 fF on each leg source, 1 fF on each coarse gate line and
3.5 fF (was 2.5 fF) on the longer unit gate line.

Results
-------

The bench ring_coarse runs the ring and the DAC free-running at fine codes 0,
32, 96 and 127 for each coarse code, interpolates the fine code of 500 MHz and
corrects it with two runs near it. The step is the slope over eight codes from
zero detune towards the middle. The runs are on the schematic, with c0 and c1
tied as DC levels. The zero-detune fine code of each coarse code, with the one
nearest code 64 marked:

==================  ========  ========  ========  ========
corner              coarse 0  coarse 1  coarse 2  coarse 3
==================  ========  ========  ========  ========
typ                 121.3     **66.6**  19.9      8.3
slow                above     107.3     **44.9**  29.0
fast                89.6      **43.8**  6.8       below
ss 1.14 V -40 C     above     above     97.6      **73.5**
ff 1.14 V 105 C     **49.4**  17.2      below     below
ss 1.14 V 105 C     above     **80.4**  27.9      15.1
ff 1.26 V -40 C     above     **77.2**  26.7      14.2
==================  ========  ========  ========  ========

"above" means that fine code 127 is still slower than 500 MHz, and "below"
that fine code 0 is already faster. At the marked coarse code:

==================  ======  =========  ===========  ==============  ==========
corner              coarse  MHz at 0   MHz at 127   MHz a code      ring+DAC
==================  ======  =========  ===========  ==============  ==========
typ                 1       323.6      611.1        1.78            407 uA
slow                2       379.5      606.1        1.92            416 uA
fast                1       359.2      693.4        2.76            428 uA
ss 1.14 V -40 C     3       325.1      577.3        1.83            345 uA
ff 1.14 V 105 C     0       352.5      654.6        2.49            449 uA
ss 1.14 V 105 C     1       324.9      558.3        1.57            405 uA
ff 1.26 V -40 C     1       306.9      596.8        2.20            406 uA
==================  ======  =========  ===========  ==============  ==========

Every corner and crossing has a coarse code with zero detune between fine
codes 32 and 96, the step there is 1.6 to 2.8 MHz a code, and the lowest
setting of the marked code is above 300 MHz at every slow point (325 MHz at
the coldest). The step still varies by 1.8 to 1 over the points, because zero
detune lands anywhere from code 44 to 80.

Power stays near the former design. With the former DAC at its zero-detune
code (hand-made decks of the same kind) ring and DAC drew 405 uA at typ
against 407 uA now. The DAC's own draw (reference, legs and dumped bits) moves
by less than 20 uA: 38 against 57 uA at ss, 1.14 V, -40 C, where the former
DAC could not reach 500 MHz, and 129 against 111 uA at ff, 1.14 V, 105 C.

Picking the coarse code
-----------------------

The bench's own pick (zero detune nearest fine code 64) needs the free-running
frequency. A short sweep of one phase_sel, taking the coarse code whose locking
codes are most nearly centred, cannot make that pick. At typ with phase_sel 0
the ring locks at fine codes 0 and 127 at coarse code 1 and at fine codes 0
and 16 at coarse code 0, free-running at 262 MHz there (hand-made decks with
clk_amp and pulse_inj, no clk_buf, 80 ns each). The locking codes reach both
ends of the fine range at coarse code 1. At coarse code 0 we ran only the low
codes, but code 127 there runs free at 508 MHz and can be expected to lock as
well. Zero detune is at 66.6 and 121.3, yet both bands look equally centred.

The sequencer therefore counts the free-running ring with injection off
(pulse_inj's input en, ``inj_en`` of rx), at fine codes 32 and 96 for each
coarse code. For each coarse code c the fine code of 500 MHz is
z = 32 + 64 (500 - f32) / (f96 - f32). Of the codes with z from 0 to 127 (and
f96 above f32) the one nearest 64 is picked, the lower one on a tie. Without
one the lane ends in FAIL with the flag coarse_range. The phase sweep runs at
the picked code only, a recentre keeps it and a retrain counts again.

The model applies the same rule to eight decks of the receiver's clock path
with the pad clock running, pulse_inj's en low and the clock trims at 128,
one for each coarse code and fine code, each started by one pulse on p0 at
1 ns. Its ring decks (phase sweep and drift) then run at the picked code, and
its tables carry the eight frequencies (``coarse.txt``) and the pick
(``coarse`` in ``params.txt``).

At each corner the model's free-running frequencies lie within 0.1 MHz of
bench ring_coarse's, although its decks hold the whole clock path with the pad
clock running. The fine code of 500 MHz by the rule, in parentheses where it
lies outside 0 to 127:

======  ===============  ===============  ===============  ===============  =====
corner  coarse 0         coarse 1         coarse 2         coarse 3         pick
======  ===============  ===============  ===============  ===============  =====
typ     117.3            69.2             15.8             (-3.3)           1
slow    (153.4)          104.8            49.5             28.2             2
fast    90.5             45.8             (-1.7)           (-18.0)          1
======  ===============  ===============  ===============  ===============  =====

The picks, 1, 2 and 1, are the bench's. The frequencies are in the tables'
``coarse.txt`` (``tests/cases/model_*``).

Integration
-----------

- ilo_dac ports are d0 .. d6 c0 c1 tune VDD VSS, pulse_inj's are
  clk sel0 sel1 en p0 .. p3 VDD VSS. ``spice/rx.sp`` carries inj_en after
  sel1 and ct0 ct1 after dt6, and ``spice/lane.sp`` passes them through.
- The lane bench reads ``coarse`` from the trained codes, ties ct0 ct1 to it
  and ties inj_en high.
- becil_lane and becil_top carry coarse[1:0] beside detune, reset to 1, read
  back in the spare bits of register 1 ({4'd0, coarse, cal_en, detune,
  phase_sel}).

Cost
----

The model's phase sweep is unchanged at the picked code. The eight
free-running decks of the model cost 422, 407 and 425 CPU s at typ, slow and
fast (bench model at typ, bench lane at slow and fast, with the machine
loaded), about 53 CPU s a deck against the 10 CPU s of a ring_coarse deck,
because each holds the pad clock, clk_amp, pulse_inj and the clock buffers
over 40 ns in 2 ps steps. They add about a quarter to the block runs of
benches model and lane. Sweeping the phase at all four coarse codes instead would cost about 2340
CPU s a corner, 29 CPU minutes more.

ring_coarse itself took 200 to 298 CPU s a corner (21 to 28 decks of 40 ns),
1750 CPU s for the seven points.

Runs
----

``signoff sim bench/coarse.toml ring_coarse --corner typ,slow,fast,slow_cold,fast_hot,slow_bcs,fast_wcs -j 1 --out build/coarse/all``,
recorded with its figures in ``runs/ring_span_coarse.txt``. The model's table
comes from ``signoff sim signoff/becil.toml model --corner typ -j 1`` and
bench lane at slow and fast (``make lane-record-CORNER``, ``runs/lane_*.txt``),
all on the schematic. The comparison
with the former DAC and the lock checks were hand-made decks outside the
repository.
