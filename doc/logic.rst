Training logic
==============

The logic is SystemVerilog in ``rtl/``. ``becil_top`` holds 16 lanes, one
shared sequencer, one PRBS7 generator for the transmitters and a register
port. The sequencer trains the enabled lanes
one after another: offset calibration of the four slicers, a count of the
free-running ring that picks the coarse range, a sweep of the 512 phase
settings at that range, then the clock trim of each slicer. Every wait has a
fixed length or a time-out, and a watchdog ends a lane that runs too long, so a
lane always ends in ``DONE`` or ``FAIL``.

Three clocks come from the forwarded clock at the receiver. ``bit_clk``
(250 MHz) and ``word_clk`` (125 MHz, ``bit_clk`` divided by two) share one
root, so a ``word_clk`` edge samples registers of the ``bit_clk`` edge before
it with no synchroniser. Each lane also has its own ``rx_clk250`` from its
ring, which is asynchronous to both. The register port, the sequencer and the
code registers run on ``word_clk``.

Lane
----

``becil_lane`` contains the receive path, a checker and the lane's code
registers.

- ``rx_d[7:0]`` is written on ``rx_clk250`` into an eight-entry FIFO
  (``becil_fifo``) with a Gray write pointer, and read on every ``bit_clk``
  edge once the synchronised pointer shows two entries, which puts the real
  fill at four or five. There is no flow control.
- Each entry carries the parity of the write lap, so a read of an entry from
  the lap before (underflow) or the lap after (overflow) sets the sticky
  ``slip`` flag at once. Flags taken from the synchronised pointers would lag
  by two or three entries of the eight.
- A flush asserts the read side's reset at once and releases it on
  ``bit_clk``. The write side stays in reset until the read side is out, and
  is released on ``rx_clk250``, so a stopped ring holds it in reset.
- ``becil_rx_gear`` pairs two bytes into a 16-bit word on ``word_clk``, bit 0
  earliest.
- The FIFO's write pointer, after its synchroniser on ``bit_clk``, doubles as
  a count of ``rx_clk250`` edges modulo 16 (``ring_count``). The sequencer
  reads it on ``word_clk`` for the coarse count, so no counter of its own
  runs on the ring clock. It moves by at most four between two ``word_clk``
  edges, even with the ring at 940 MHz.
- ``becil_prbs_chk`` seeds itself from the data: every bit is checked
  against the bits six and seven before it. An all-zero word passes that
  check (the XOR of zero words is zero), so it is counted as an error too.
  An all-ones word already fails it. The lane counts words with an error,
  and counts clean words up to 64, which is the ``idle`` condition for
  requests, so a line idling at 0 is never idle.

In ``becil_top``, ``becil_prbs_gen`` makes PRBS7 (x^7 + x^6 + 1), 16 bits a
word, and ``becil_tx_gear`` sends it as two bytes on ``bit_clk`` to the
``tx_d`` of every lane. Generators of their own would start from the same seed
on the same clock, so every lane sent the same pattern before as well.

Registers that load rarely take their clock through a latch-based gate
(``becil_clock_gate``) in place of a load enable on every bit, because the kit
has no enable flip-flop. The gated groups are each FIFO entry with its lap bit,
the ``phase_sel``, ``detune``, ``coarse`` and ``inj_en`` group and each
slicer's trim and clock trim of a lane, and the sequencer's map of good
settings. Counters keep their enables, since a gate costs more than it saves
on them.

Sequencer
---------

``becil_seq`` works on one lane at a time and writes that lane's codes
through a shared write bus. It has its own checker on the observed lane. Its
slicer check uses the bits 24 and 28 before each bit, because every fourth
bit of PRBS7 is PRBS7 again, so an error stays in the bit positions of the
slicer that made it. Slicer k owns bit positions k, k + 4, k + 8 and k + 12.

Each measurement waits a settling time, optionally flushes the FIFO, waits at
most 24 cycles for the first checked word, then counts words, ones and errors
over a window of ``word_clk`` cycles. The settling time is the relock wait
after a phase change and 8 cycles after a trim change. The 8 cycles cover the
FIFO, the gear and the two words of checker history.

Training runs in four steps.

1. Calibration sets ``cal_en`` and measures each slicer first at trim 0 and
   63. Unless the decisions are mostly ones at code 0 and mostly zeros at
   code 63, the lane ends in ``FAIL`` with ``offset_range``. Otherwise a
   six-step binary search finds the highest code with more ones than zeros.
   A window with fewer words than ``cal_window`` (a stopped ring) ends the
   lane with ``timeout``.
2. The coarse count clears ``inj_en``, so the ring runs free, and counts
   ``rx_clk250`` over 512 cycles at fine codes 32 and 96 of each coarse code,
   after a wait of ``relock`` cycles. A ring at 500 MHz gives 1024 edges, and
   one edge is 0.49 MHz of the ring. From the two counts the sequencer finds
   the fine code z of 500 MHz by linear interpolation and keeps the coarse
   code whose z lies nearest 64 within 0 to 127, the lower code on a tie.
   Without such a code the lane ends in ``FAIL`` with ``coarse_range``, and a
   window with no edge (a stopped ring) ends it with ``timeout``. The lane then
   gets the chosen code with ``inj_en`` set, before the sweep. The step takes
   eight windows of ``relock`` + 515 cycles and the division, about 4,200
   cycles (34 us) at ``relock`` 4.
3. The phase sweep sets every ``phase_sel`` and ``detune`` in turn, with all
   clock trims at 128. It waits ``relock`` cycles, flushes the FIFO and
   counts over ``window`` cycles. A setting is locking if a full window of
   words arrived with no slip, and good if it is locking and had no error.
   Unlocked codes, a stopped ring and 2:1 locking are therefore bad, because
   the FIFO runs dry or overflows at any rate far from 250 MHz. A ring that
   has not quite locked can still hold the FIFO through a window and count as
   locking, but its data fail the check. Data stuck at 0 are bad as well,
   because every word is a zero word. The good bits of one ``phase_sel``
   are shifted into a 128-bit register and then scanned for runs. The
   longest run wins,
   and between runs of equal length the one whose centre is nearest the
   middle of the locking codes of its own ``phase_sel`` wins (code 64 is not
   zero detune). The lane gets the centre code of that run, relocks,
   flushes and measures it once more over a settle window. With no good
   setting, or a settle window that is not good, the lane ends in ``FAIL``
   with ``no_eye``.
4. Each slicer's clock trim is measured at 128 first, and a bad window
   there ends the lane in ``FAIL`` with ``no_eye``. The trim is then
   stepped out four codes at a time until a window shows a slicer error, a
   stream error, a slip or a short window, then back in one code at a time
   to the first good code. The stream error marks the edge where the slicer
   starts to sample its neighbour's bit, which its own check cannot see.
   This is done below and above 128, and the trim is set midway between the
   two last good codes.

Where only one side of a slicer finds an edge, its trim is placed
``HALF_EYE`` codes from that edge toward the other side (clipped to 0 or
255), and the lane is flagged ``no_edges``. Where neither side finds one,
the slicer keeps 128 and the lane is flagged ``no_edges``. Keeping 128 with
one edge found had left a slicer up to 205 ps from its eye centre in the
bench.

The pick uses integers only. With S twice 1024 less both counts and d the
count at fine 96 less the count at fine 32, z - 64 is 32 S / d. The sequencer
divides 128 |S| by d one bit a cycle, which gives four times the distance of
z from 64, and the first bit already rejects |S| > 2d. A code is a candidate
when d > 0 and z lies within 0 to 127 exactly, and a later code must be
strictly nearer to replace an earlier one.

Runs are counted along ``detune`` within one ``phase_sel``, never across
``phase_sel`` values, because neighbouring codes of two injection points are
not neighbours in phase.

Requests
--------

A retrain request reruns the coarse count, the phase sweep and the clock
trims of one lane, keeping its offset trims. A recentre request keeps the
coarse code, sets the clock trims to 128 and sweeps only the current
``phase_sel`` over the trained detune plus or minus ``recentre_span`` codes.
It takes the centre of the longest good run, judges it over the settle
window and then centres the clock trims as a training does.

The detune step alone cannot follow a drift. The phases move by different
amounts per code (in the typ phase table slicer 0 by about 5 ps and slicer
1 by less than 1 ps), and a good run that reaches code 127 has its centre
pulled toward the trained code. On the typ tables, seven codes of drift left
a detune-only recentre at the trained code 86 with one slicer 38.9 ps from
its eye centre, where the trained trims would have needed detune 93 (the
bench of this section run on the logic before these changes). The clock
trims take up what the detune leaves.

A recentre whose sweep finds no good setting restores the trained
``phase_sel`` and detune, sets ``no_eye`` and leaves the status at
``DONE``. It still centres the clock trims there if the settle window
passes. A recentre whose settle window fails also goes back to the trained
setting with ``no_eye``, and its clock trims stay at 128. A bad window at
trim 128 in a recentre flags ``no_eye`` and leaves that slicer at 128
instead of ending in ``FAIL``.

A request is taken only when the lane's own checker has seen 64 clean PRBS7
words in a row, none of them all zero. Otherwise the sequencer sets ``not_idle`` and leaves the codes
and the FIFO alone. A FIFO slip does not block a request, because the flush
that the request brings is what clears it. Requests wait while a training is
running.

Times
-----

At the defaults (``window`` 32, ``cal_window`` 64) one setting of the sweep
takes about ``relock`` + 44 cycles. A whole training of one lane on the typ
tables (``relock`` 4) took 38,464 ``word_clk`` cycles (0.31 ms) in the bench,
of which the coarse count took about 4,200. A recentre over 65 codes with
its clock trims took 10,000 cycles (80 us) at typ and 10,528 at fast, of
which the detune steps are about 3,900. A lane with a slicer beyond its trim
range ends within 32 measurements of at most 101 cycles, 3,300 cycles
(26 us), after the start. The watchdog default of 512 x 256 cycles (1.05 ms)
must be raised with a longer ``window`` or ``relock``.

Ports
-----

Per-lane buses of ``becil_top`` are packed, lane i in slice i (for example
``detune[7*i +: 7]``).

==========================  ===========  =====  =============================================
Port                        Width        Dir    Function
==========================  ===========  =====  =============================================
``bit_clk``                 1            in     250 MHz from the forwarded clock
``word_clk``                1            in     ``bit_clk`` divided by two, same root
``rst_n``                   1            in     asynchronous reset, released on ``word_clk``
``rx_clk250``               16           in     each lane's ring clock divided by two
``rx_d``                    16 x 8       in     four decisions of two ring periods, bit 0 first
``trim0`` .. ``trim3``      16 x 6       out    slicer offset trims, 32 is mid-range
``clk_trim0`` .. ``3``      16 x 8       out    slicer clock trims, 128 is mid-range
``cal_en``                  16           out    slicer inputs to ``vref``
``phase_sel``               16 x 2       out    injection point
``detune``                  16 x 7       out    ring detune DAC, a higher code runs faster
``coarse``                  16 x 2       out    coarse range of the detune DAC, unit current 2:3:5:8
``inj_en``                  16           out    injection pulses on, low only during the coarse count
``tx_d``                    16 x 8       out    PRBS7 for the transmitter, bit 0 first
``rx_word``                 16 x 16      out    received word on ``word_clk``, bit 0 first
``rx_word_valid``           16           out    ``rx_word`` holds data read from the FIFO
``reg_addr``                9            in     register address
``reg_write``               1            in     write strobe, ``word_clk``
``reg_wdata``               16           in     write data
``reg_rdata``               16           out    read data of ``reg_addr``, combinational
==========================  ===========  =====  =============================================

Registers
---------

Global registers have ``reg_addr[8]`` low. A lane's registers are at
``256 + 8 x lane + index``. A write to a lane's code registers overrides its
codes and is ignored while the sequencer is busy. Status values are 0
``IDLE``, 1 ``BUSY``, 2 ``DONE`` and 3 ``FAIL``. The six flag bits are, from
bit 0, ``offset_range``, ``no_eye``, ``no_edges``, ``timeout``, ``not_idle``
and ``coarse_range``. A write to ``PHASE`` sets ``inj_en`` as well.

===========  ==================  ====  ======================================================
Address      Name                Type  Fields (default)
===========  ==================  ====  ======================================================
0x000        ``CONTROL``         R/W   write bit 0: start training of the enabled lanes;
                                       read [0] busy, [4:1] lane, [7:5] step (1 calibration,
                                       2 sweep, 3 clock trim, 4 coarse count)
0x001        ``LANE_ENABLE``     R/W   [15:0] lanes to train (0x0001)
0x002        ``REQUEST``         R/W   a write requests [3:0] lane, [4] recentre, else retrain
0x003        ``WINDOW``          R/W   [7:0] word_clk cycles a setting (32)
0x004        ``RELOCK``          R/W   [7:0] word_clk cycles after a phase change (24)
0x005        ``CAL_WINDOW``      R/W   [7:0] words a calibration decision (64)
0x006        ``RECENTRE_SPAN``   R/W   [6:0] detune codes each side of the trained code (16)
0x007        ``WATCHDOG``        R/W   [15:0] limit of a lane, units of 256 cycles (512)
0x008        ``ERROR_LANE``      R/W   [3:0] lane whose bit errors are counted while idle;
                                       a write clears the counts
0x009        ``HALF_EYE``        R/W   [6:0] clock trim codes from a lone edge to the
                                       trim's placement (70)
0x010-0x01F  ``BIT_ERRORS``      R     [5:0] slicer-check errors of bit position n,
                                       saturating at 63, observed lane
lane + 0     ``STATUS``          R     [1:0] status, [7:2] flags, [8] idle, [9] FIFO slip
lane + 1     ``PHASE``           R/W   [1:0] ``phase_sel``, [8:2] ``detune`` (64), [9] ``cal_en``,
                                       [11:10] ``coarse`` (1)
lane + 2     ``TRIM01``          R/W   [5:0] ``trim0``, [13:8] ``trim1`` (32)
lane + 3     ``TRIM23``          R/W   [5:0] ``trim2``, [13:8] ``trim3`` (32)
lane + 4     ``CLK_TRIM01``      R/W   [7:0] ``clk_trim0``, [15:8] ``clk_trim1`` (128)
lane + 5     ``CLK_TRIM23``      R/W   [7:0] ``clk_trim2``, [15:8] ``clk_trim3`` (128)
lane + 6     ``ERROR_WORDS``     R/W   [7:0] words with a stream error, saturating; a write
                                       clears it
===========  ==================  ====  ======================================================

The bench and ``tb/train.tcl`` set ``RELOCK`` from the tables' ``relock_ns``
(rounded up to cycles, plus two) and ``RECENTRE_SPAN`` to 32, so that a
recentre sees both ends of a good run of up to about 50 codes after a drift of
seven codes. They set ``HALF_EYE`` to half the eye's open width in
``eye.txt`` (the mean over the four slicers at their offset trims) divided by
the clock trim's mean step, rounded down: 70, 61 and 75 codes on the typ,
slow and fast tables. The default is the typ value.

Bench
-----

The bench is ``tb/logic.tcl``, run as the command bench ``logic``
(``make logic``, which is ``signoff sim signoff/becil.toml logic --corner
typ -j 1``). It builds three Icarus benches and prints one line for each
case, then ``failures`` (cases missed), ``x_outputs`` and ``cpu_s``. It stops
with a non-zero exit when Icarus is missing, a table file is missing or
garbled, or a simulation gives no result.

The lane model (``tb/becil_lane_model.sv``) reads one corner's six tables
and answers the codes that the RTL drives. With ``inj_en`` low it runs
``rx_clk250`` at half the free-running frequency of ``coarse.txt``, on the
line through fine codes 32 and 96 of the coarse code driven, with random
decisions, and a coarse code whose rows are 0 has a stopped ring. The phase
table holds for the coarse code in ``params.txt`` (``coarse``). Loading fails
when ``coarse.txt`` picks another code, and a sweep setting at another coarse
code counts against the case. Slicer k samples at its table edge
plus the clock trim delay (plus a bench clock-to-data shift), within the
same ring period as slicer 0. A decision is right when half the eye opening
at that instant exceeds the threshold at its trim code plus the sensitivity,
and a seeded random bit otherwise. The decision moves to the next bit where
the eye is most closed, which on the model's tables is not 250 ps from the
peak. With ``cal_en`` high a decision is one when
a seeded normal sample of ``noise_uv`` exceeds the threshold. Unlocked rings
run ``rx_clk250`` at half the ring frequency with random decisions, stopped
rings hold it low, and a code change gives random decisions for
``relock_ns``. The model marks codes whose ring had not settled within its
dwell as free-running, and most of them run within 3 % of 500 MHz. Such a
code holds the FIFO, as in the RTL, when its rate error over one
measurement (76 bytes) stays below 3.5 FIFO entries. The lane model's copy
of the sequencer's pick uses that rule, and it only aims the slip of
``fifo_slip``.

Every trained lane is judged by the eye margin of the tables, never by the
sequencer's own rules. A slicer's eye centre is the middle of the instants
within one bit where its decision is right at its offset trim, and its
opening is judged by the distance of its sampling instant from that centre.
The bench requires:

- the coarse code that ``coarse.txt`` picks, and no sweep setting at another
  coarse code;
- offset residuals within 1.2 trim LSB;
- every slicer at most 25 ps further from its eye centre than the clock trim
  nearest that centre would put it;
- ``no_edges`` exactly when the tables put an edge of a slicer's eye beyond
  the trim's reach at the lane's setting;
- 1,000 words of traffic with no error word and no slip.

The line of a case gives ``worst_centre_error_ps`` (the worst slicer's
distance), ``unreachable_ps`` (the worst distance left at the nearest trims)
and ``nearest_trims``. Beside the lane's own setting it prints the setting
with the widest opening at clock trim 128 (``widest``, the working setting
whose worst slicer lies nearest its eye centre) with that distance
(``widest_ps``), and the lane's own distance at 128 (``own_ps``). These are
not judged, because the clock trims move every slicer to its centre after
the sweep. A recentre after a drift is judged the same way against the
drifted eye centres, and its line gives the detune at which the trained
trims would meet them (``expected_detune``).

The limit of 25 ps comes from the trim and the eye. Two edges found one code
apart put the centre within one trim step, at most 3.6, 4.1 and 3.2 ps in
the typ, slow and fast tables. A slicer placed from one edge adds the
spread of the steps over half an eye, up to 9.6 ps at slow (61 codes of
3.3 to 4.1 ps about their mean), and half a code of rounding in
``HALF_EYE``. That sums to about 16 ps, and 25 ps still leaves 218 ps of the
243 ps half eye of the typ tables.

The training cases use a ``becil_top`` of two lanes, because the lane model
drives at most two. The reset test uses all sixteen. The two-lane
case also passes on the full top (``iverilog -g2012`` of the same files
without ``-Pbecil_tb.LANES=2``, then ``vvp`` with ``+two_lanes +shift=0
+shift1=1250``), on the model's typ tables, in 80 CPU seconds against 43
for the two-lane top, both run with the machine loaded (a load average of
about 7 on 8 cores).

The corner cases train on the model's tables of the clean-clone signoff run
(the run of ``runs/lane_*.txt``, committed under ``tests/cases/model_typ``,
``model_slow`` and ``model_fast``). Their ``coarse.txt`` and ``coarse`` are
provisional. They hold the free-running ring and DAC of bench ring_coarse at
fine codes 32 and 96 (``runs/ring_span_coarse.txt``, schematic, without
pulse_inj), which pick 1, 2 and 1, while their phase tables still come from
the single-range DAC. The cases of shapes that the corner
tables lack are the typ tables with one change, made by
``tests/cases/logic/make_tables.tcl`` (``make logic-tables``). The drift of
the requests is 15 C at the ring's MHz/C over the DAC's MHz a code from the
same run (0.928 and 2.048 at typ, 1.184 and 2.493 at fast, so seven codes
at both), because a locked code of the phase table holds 500 MHz rather than
its free-running frequency.

===================  ===========================================================
Case                 What it checks
===================  ===========================================================
typ, slow, fast      training on each corner's model tables, judged by the
                     tables' eye centres
typ_zero_line,       retrain and recentre on a line idling at 0: refused,
fast_zero_line       ``not_idle``, codes unchanged, no FIFO reset
typ_not_idle,        retrain and recentre on random data: refused, ``not_idle``,
fast_not_idle        codes unchanged, no FIFO reset
typ_recentre_drift,  15 C of ring drift (seven codes at typ and fast), then
fast_recentre_drift  a recentre: judged by the drifted eye centres, no errors
fast_retrain_drift   an accepted retrain after the drift
delay_0000 ..        eight clock-to-data shifts, multiples of 312.5 ps within the
delay_1875           2 ns circle, each at its own place in the UI (62.5 ps apart);
                     lanes 0 and 1 are trained in turn for 0 and 1250 ps
offset_range         slicer 2 thresholds raised by 70 mV, past the trim's reach
                     of 56.6 mV: ``FAIL offset_range`` within 3,300 cycles
stopped              rings stopped at four settings (1/76, 1/77, 2/5, 3/127);
                     1/76 and 1/77 were the typ pick of earlier tables
lock21               every free-running code of the typ tables locks 2:1 and
                     gives a clean decimated stream, which must still score bad
no_eye               eye lowered by its peak and 10 mV, closed at every
                     instant: ``FAIL no_eye``
no_edges             clock trim delays scaled by 0.05 (+-22 ps), so no edge is
                     in reach: ``DONE``, ``no_edges``, every clock trim at 128
watchdog             a watchdog limit of 16 x 256 cycles, shorter than a
                     training: ``FAIL timeout`` within 4,200 cycles
fifo_slip            five ``rx_clk250`` edges swallowed inside the window of the
                     setting that would have won
stuck_zero           every decision 0 once calibration is over: ``FAIL no_eye``
settle_fail          random decisions at the setting that the sweep picks, from
                     the pick on: ``FAIL no_eye``
typ_coarse_override  coarse code 2 written through the port, then a recentre:
                     the lane keeps code 2 and the lane model counts the
                     sweep against the case, which checks the bench itself
coarse_low,          free-running rows of ff, 1.14 V, 105 C and ss, 1.14 V,
coarse_high          -40 C, which pick coarse codes 0 and 3: trained as typ,
                     at the picked code
coarse_none          every free-running frequency scaled by 0.6, so no code
                     holds 500 MHz: ``FAIL coarse_range`` within 6,600 cycles
coarse_stop          the ring stopped at coarse code 0 with injection off:
                     ``FAIL timeout`` within 3,000 cycles
fifo_phase_walk      ``rx_clk250`` stepped against ``bit_clk`` over 4 ns in 16
                     steps of 10,000 words, on one lane: no word lost
reset (x_outputs)    ``becil_top`` with 16 lanes, every ``rx_clk250`` still and
                     ``rx_d`` unknown: every output bit and every register
                     after reset must be known
===================  ===========================================================

Results
-------

``signoff sim signoff/becil.toml logic --corner typ -j 1`` on the model's
tables (``make logic``, recorded in ``runs/logic_typ.txt``): 33 cases,
``failures = 0``, ``x_outputs = 0``, ``cpu_s = 334.4`` (Icarus 13, on a
machine shared with other work, at a load average of about 7 on 8 cores).
That is 11 % over the plan's target of 5 CPU minutes for this bench. In
that run a training case took 8.5 to 14.8 CPU seconds, most of it in the
512-setting sweep, the run of two lanes 45.2, the fast case with its four
requests 35.5 and the typ case with its four 25.9.

The CPU of this bench moves with the load of the machine. Run back to back
by hand at a load average of about 7 (``runs/logic_cpu_compare.txt``), the
bench and logic before these changes took 264.1 CPU seconds for 29 cases
and the present ones 278.3 for 33. The two zero-line cases,
``stuck_zero``, ``settle_fail`` and the clock trims of the recentres
account for the 14 CPU seconds between them.

========  ======  =========  ======  ============  ===============  ==================
Tables    coarse  phase_sel  detune  offset trims  clock trims      worst centre error
========  ======  =========  ======  ============  ===============  ==================
typ       1       3          86      35 35 35 35   133 104 112 123  4.2 ps
slow      2       0          47      35 35 35 35   158 162 157 158  3.1 ps
fast      1       2          47      36 36 36 36   136 128 133 136  1.2 ps
========  ======  =========  ======  ============  ===============  ==================

The codes are those that bench lane used in the signoff run
(``runs/lane_*.txt``), because the changes to the checker, the settle
window and the clock trim moved none of them on these tables. The coarse
codes are those of the provisional ``coarse.txt`` files. With the counts of
the lane model the distance of z from 64 came out as 5, 14.5 and 18 codes at
typ, slow and fast, and 11.5 and 12.75 codes for ``coarse_low`` and
``coarse_high``. In ``coarse_none`` the nearest code (coarse 3) has
|S| = 418 against 2d = 384, so the lane ends after about 6,500 cycles.

The centre error is the distance of each slicer's sampling instant from its
eye centre in the lane model. It is not a margin of the circuit. In every
trained case it is 1.2 to 4.3 ps, with 1.0 to 1.7 ps left at the nearest
trims. In ``no_edges`` it is 83.5 ps with 61.3 ps beyond the trim's reach
of 22 ps.

At two of the eight clock-to-data shifts (187.5 and 625 ps) the chosen
setting puts one slicer's far edge beyond the trim range. That slicer is
placed from its near edge and ends 4.3 and 3.7 ps from its eye centre,
where keeping 128 had left it 194.0 and 205.4 ps away, and the lane is
flagged ``no_edges``, as the tables predict.

After seven codes of drift a recentre keeps detune 86 at typ and moves 47
to 51 at fast, where the trained trims would have needed 93 and 54. The
clock trims of the recentre then put every slicer within 2.6 and 1.6 ps of
its drifted eye centre.

The setting with the widest opening at trim 128 differs from the
sequencer's in most cases: 3/98 at 79.3 ps against 3/86 at 83.5 ps at typ,
and 0/29 at 48.8 ps against 0/47 at 131.8 ps at slow. The widest lies at one
end of a good run in most cases, next to a lock edge at slow and at code 127
in ``delay_0625``, where a small drift loses it.

``tclsh tb/train.tcl TABLES_DIR CODES_FILE [TRACE_FILE]`` trains lane 0 on
one folder of tables and writes ``codes.txt`` (``name value`` lines, flags
joined by commas or ``none``) and a CSV trace of every measurement. It exits
non-zero when the lane ends in ``FAIL`` unless ``--allow-fail`` comes first.
``make train`` runs it on the typ tables and draws the trace
(``scripts/plot_training.py``, ``doc/plots/training_trace.png``).

Size
----

``make logic-cells`` records the Yosys count of ``becil_top``
(``runs/logic_cells.txt``): 18,004 generic cells, of which 4,447 are
flip-flops and 273 latches. Mapped to the SG13G2 typical Liberty with
``dfflibmap`` and ``abc`` (no buffering or placement) it is 15,121 cells,
1,121 over the plan's budget of 14,000. Before the changes to the checker,
the settle window, the clock trim and the recentre it was 14,868, and before
the coarse count 13,886. Each clock gate maps to a latch, an inverter and an
AND gate.

Of the 253 cells added, the sequencer synthesised alone grows by 141 (the
settle and trim-128 decisions, the recentre's return to its trained setting,
and the placement from one edge, which shares one adder with the centre
between two edges). ``HALF_EYE`` adds 57 to the register block, and the
zero-word test adds 7 to the checker synthesised alone, of which there are
17. Only the all-zero word is tested, because an all-ones word already fails
the recurrence. A first coding that tested both words and placed a one-edge
trim with two adders of its own came to 15,235, and the present logic
with a reset value of 71 in ``HALF_EYE`` in place of 70 to 15,139. ``abc`` moves the top by about 70
cells between two codings of the same logic (14,798 and 14,868 in earlier
runs). No lane has a counter on its ring clock, because the FIFO's
synchronised write pointer already counts ``rx_clk250``.

==================  ==========  ======  ===========================================
Module (alone)      Cells       Flops   Main change
==================  ==========  ======  ===========================================
``becil_lane``      686 (658)   233     zero word in the checker
``becil_fifo``      294 (294)   106
``becil_prbs_chk``  132 (125)   30      zero word counted as a stream error
``becil_seq``       3,042       515     settle window, trim from 128, one-edge
                    (2,901)             placement, recentre with clock trims
``becil_regs``      1,052       177     ``HALF_EYE``
                    (995)
==================  ==========  ======  ===========================================

The counts in brackets are those before these changes. The FIFO and one
checker are counted within the lane, and one checker within the sequencer.
Each module is synthesised alone, so the sum differs from the whole top,
where Yosys merges logic across modules. The count from the stock flow is
later work.
