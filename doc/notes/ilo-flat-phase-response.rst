ilo: flat zone in the phase response
====================================

The locked phase of one injection point jumped across a dead zone near zero
detune (ilo-phase-gap). We measured the cause with single pulses of 120 ps on
p0 into the free-running ring at 500 MHz, one pulse per ring copy at 20
positions across the period, and read how far ph0 moved 10 ns later. These
were hand-made ngspice decks at typical with an ideal tune current and bench
pulses through 50 ohm, outside the repository.

The response of the first ring had two branches, each with a slope near -1 ps
per ps of pulse position. A pulse that landed while the pulled node (ring180)
was high started its fall at once, so the ring advanced to the leading edge of
the pulse. A pulse that landed while the node was rising held it low, so the
ring was delayed to the trailing edge. Between the two branches lay about 370
ps of positions where the shift stayed within 7 ps, because the pulled node
was already low and its partner already high. A lock near zero detune can sit
anywhere in that zone, and the phase crosses it in one step.

We tried to keep the injected stage out of the rails first:

- diode-connected pMOS loads with the forward pMOS removed, so that the low
  level sat near 0.25 V. The nodes recovered from the pulse within tens of ps
  and a flat zone of about 200 ps remained.
- pMOS current sources on the top of each stage, matched to the tails. The
  nodes still reached both rails between transitions and the locked phase
  still jumped twice over the tune range.
- a pMOS on the partner node alone (signed, pulling up while the nMOS pulls
  down). It removed a bump on the delay side but left a flat zone of about
  250 ps.

The fix injects into both stages. Each injection point also pulls down the
node of the other stage that follows its pulled node (M50 to M53, 2 um), so
that wherever the pulse lands, one of the two pulled nodes is high or moving.
The pMOS on the partner (M62 to M65, 2 um, driven through a small inverter
in the cell) stays, for the delay side. Every injection device pulls one way
only, so the injection keeps its sign and no mirrored lock appears 1 ns away.

With both changes the single-pulse response at typical falls monotonically
from +1010 ps to -960 ps over the period, with slopes between -0.8 and -1.7.
At the slow corner a small bump remains near -440 ps of shift, which a ring
about 110 MHz faster than the pulses would need. The slow corner's top DAC
code does not reach it. A slower ramp of the tune current with pulses at
typical (8 to 45 uA over 600 ns) moved the phase smoothly from code to code
up to about 38 uA, where it slipped once by about 100 ps. That current lies
at the top code of ilo_dac.

Weaker injection brought the flat zone back. At 0.6 times the widths the
response had a plateau of about 20 ps on the advance side and a bump on the
delay side, and at 0.8 times a bump of a few ps on the delay side. At full
width the lock range is well above the 110 MHz row (bench ``ilo_alone``: 191
MHz at typical and 137 MHz at slow, both on the upper side).

Because each pulse now sets the ring almost completely, the ring also copies
the timing difference between the pulses after rising and falling pad edges.
Slicer 0's clock alternates by about 10 ps from one ring period to the next at
typical, where the first ring averaged part of it.

The same strength pins one edge of the pulled node to the pulse. The node is
held low to the end of the pulse and rises right after it, and detune moves
mainly its falling edge, so the duty cycle takes up the detune. A tune ramp on
the ring alone with pulses on p2 (hand-made deck, typical, 12 to 38 uA) moved
the falling edge of ph0 by 720 ps and its rising edge by 240 ps, most of that
below 18 uA. Slicers sample on the rising edge, so where slicer 0's clock comes
from a pinned edge its phase hardly moves. Bench ``ilo_phase`` at typical found no jump on any
injection point, but a coverage of 136, 82 and 14 degrees for phase_sel 0, 1
and 2 over the whole code range, so the four points do not close the circle.
This is not fixed. The injection has to leave both edges free to move (weaker
injection with the flat zone kept out, or injection spread over both edges of
the pair) before the phase step row can be met.

Why one edge stays
------------------

The waveforms of the locked ring show what the pulse does. At typical with
pulses on p2 and 23 uA of tune current, ring0 is at its low rail when the
pulse comes, M52 drives ring90 from mid-swing to ground within the pulse, and
ring0 then rises along the same path after every pulse. Each pulse puts the
ring into the same state, so an edge that follows the pulse by a fraction x of
the period moves with detune by only about x times the change of the free
period (up to 440 ps on the fast side and 560 ps on the slow side at the
lock edges). Slicer 0's clock rises about 500 ps after the pulse for
phase_sel 2 and about 1.6 ns after it for phase_sel 0, which matches the 58
and 190 degrees found by ``ilo_phase``. Added over the four injection points,
which sit 500 ps apart, the arcs come to about 1.5 + 4 x0 times that change
(x0 below 0.25), which cannot close the circle with 10 degrees of overlap
even where the DAC spans the whole lock band. The ring needs a pulse that moves
the state part of the way (a phase response with a slope of about -0.5 rather
than -1) while it still shifts the ring by up to a quarter of the period at
the lock edges.

We tried to get there by weakening the pull and by slowing the stages. Each
attempt was a hand-made deck at typical outside the repository: the ring
alone, pulses of 120 ps on p2 through 50 ohm every 2 ns, and the tune current
ramped from 8 to 45 uA over 300 ns after 40 ns at 8 uA. We read the rising
edge of ph0 against the pulse, which on the schematic moves from 609 to 470
ps over the ramp.

- Injection nMOS M22 to M25 at 1 um instead of 2.3 um. The edge still stays
  between 690 and 428 ps, and near 35 uA the ring falls into a second lock
  with the edge near 1.8 ns. At 0.5 um the same happens near 31 uA. With the
  partner pMOS M62 to M65 widened to 4 um as well the edge moves from 756 to
  463 ps.
- Every injection device at half width, and at 0.3 times. At half width the
  edge jumps from about 1050 to 505 ps near 21 uA and the lock breaks above 33
  uA. At 0.3 times the ring locks only in parts of the ramp.
- The next-stage pull-down M50 to M53 at 0.6 um. The edge jumps by about 550
  ps near 21 uA, the flat zone that those devices removed.
- Latch pairs M10 to M13 and M18 to M21 at 0.7 um. The edge stays between
  614 and 460 ps.
- Pull-ups starved like the pull-downs, each stage's pMOS fed from a 16 um
  pMOS on the tune gate (4 times the diode, as the nMOS tails). Now the edge
  moves from 1895 to 1470 ps between 8 and 16 uA and from 1343 to 576 ps
  between 26 and 44 uA, both edges of the node follow detune and the ring
  draws 296 uA instead of 383 uA. Between 17 and 25 uA, in the middle of
  the ramp, the ring does not lock at all (periods from 1.3 to 2.7 ns), and injection
  devices 1.5 times as wide do not change that. With 8 um sources the ring
  is too slow and locks at half rate over most of the ramp. With both sources
  and tails at 6.4 times the diode (26 um and 13 um), meant to bring 500 MHz
  down to about 24 uA, the ring also locked at half rate between 22 and 28 uA
  and at 2 ns only above 31 uA.

The starved pull-ups come closest, but a ring with a hole in its lock band is
worse than today's, so the schematic is unchanged and the phase
step row stays open. The next step is to find the zone without lock in the
starved ring with the single-pulse measurement above (we expect a stretch of
the period where a pulse on p2 finds ring0, ring90 and ring180 already where it
pulls them and the nodes at rest), and to size a current-limited injection
(an nMOS switch in series with a copy of the tail) for a slope of about -0.5.

Starved ring, continued
-----------------------

The cell of attempt 10 below is kept on branch ``wip-ring2``, with its runs
recorded here as ``runs/ilo_*_ring2.txt``. The main line still has the ring
of the training work, because its slow and fast sweeps, the DAC's reach on it
and the lane on it have not been run.

We went on from the starved pull-ups with hand-made ngspice decks at typical
outside the repository: the ring alone with its ph outputs loaded as in bench
``ilo_alone``, pulses of 120 ps through 50 ohm every 2 ns, and an ideal tune
current ramped from 8 to 45 uA over 300 ns after 40 ns at 8 uA. A second copy
of the ring in the same deck runs free on the same ramp, so every pulse has the
free-running frequency beside it. A pulse counts as locked where ph0 rises
exactly once in its 2 ns and that edge moves by less than 60 ps against the
pulses before and after. Single-pulse responses used 20 copies of the ring
with one pulse each, spread over one free period after the ph0 rising edge,
and read ph0 10 ns later. Lock edges below are free-running frequencies.

6. The hole of the last attempt. Free-running, the starved ring ran at 180 MHz
   at 8 uA, 341 MHz at 20 uA, 383 MHz at 24 uA and 510 MHz at 40 uA, so 500
   MHz lay near 38 uA and the hole (17 to 25 uA) lay 110 to 195 MHz below it.
   In the hole ph0 still rises once every 2 ns, but the edge alternates between
   two positions from pulse to pulse (1140 and 1871 ps after the pulse at 18
   uA), which gives the periods of 1.3 and 2.7 ns seen before. At 20 uA each
   pulse has to advance the ring by 929 ps, and the single-pulse response has
   a slope of -2.4 to -2.5 there. Beyond -2 the locked point of the
   pulse-to-pulse phase map is unstable and the phase flips about it every
   pulse. Below 16 uA the needed advance lies past the jump of the response,
   so each pulse resets the ring and forces a lock far outside the band. The
   hole is therefore neither the stuck state (ilo-stuck-state) nor a second
   mode nor a half-rate lock. The ring was simply more than 110 MHz slow there.
7. Attempt 5 re-centred with M1 at 2.5 um, so that the sources and tails carry
   6.4 times the tune current. With pulses on p2 the ring locked from 399 MHz
   to the end of the ramp (646 MHz), and the rising edge of ph0 moved from
   1439 to 547 ps, mostly below 530 MHz. The lower edge is the period-two
   orbit again.
8. Changes to attempt 7, with the lower lock edge on p2. Latch pMOS M10, M12,
   M18 and M20 back on VDD: a forced lock down to 112 MHz, but ph0 moves only
   from 979 to 526 ps and stays near 600 ps above 520 MHz. Partner pMOS M62 to
   M65 fed from top_a and top_b: 416 MHz. The same at 0.5 um: 408 MHz, and at
   4 um: 393 MHz. Injection nMOS M22 to M25 and M50 to M53 at 0.6 times: 424
   MHz, and above 612 MHz a second lock with the edge near the pulse. The same
   at 1.5 times: 386 MHz. The injection nMOS in series with one shared tail of
   12.8 times the tune current (the current-limited injection proposed above):
   lock only from 420 to 485 MHz. Stronger injection lowers the edge, and
   current-limited injection does not help.
9. Attempt 7 with the injection nMOS 1.5 times as wide (M22 to M25 3.45 um,
   M50 to M53 3 um). At typical the four injection points locked from 379,
   407, 386 and 386 MHz (p0 to p3) to the end of the ramp at 624 MHz. At 26 uA
   (497 MHz free) the single-pulse response on p2 falls monotonically from
   +951 to -861 ps with one reset jump. Its slope is -0.32 to -0.75 for pulses
   700 to 1400 ps after the ph0 edge (around zero advance), -1.0 to -1.3 on the
   delay side and -1.7 to -2.4 for advances above 500 ps. There is no flat
   zone. At slow, however, the ring saturates at 533 MHz (60 uA) and cannot
   reach the upper side of the band.
10. Attempt 9 with the node gate loads M42 to M49 at 0.6 um, and M1 at 3 um
    (5.3 times) to put 500 MHz near 20 uA at typical. Free-running it gives
    397 MHz at 14 uA, 500 MHz at 20 uA, 599 MHz at 28 uA and 705 MHz at 40 uA
    at typical, and 393, 497, 612 and 645 MHz at 16, 26, 48 and 60 uA at slow.
    At typical the points locked from 397, 434, 405 and 405 MHz (p0 to p3) up
    to 705, 705, 685 and 705 MHz, at slow p0 and p2 from 393 and 392 MHz to
    the end of the ramp at 645 MHz. Over 14 to 39 uA at typical the rising
    edge of ph0 covers 1290 to 2238 ps after the pulse for p0, 930 to 2047
    ps for p1, 600 to 1455 ps for p2 and 1650 to 2784 ps for p3, so the four
    arcs overlap by 180 ps or more and close the circle. Neighbouring pulses
    of this ramp lie 0.21 uA apart, about one DAC code, and the largest move
    of the edge between them is 44 ps (p0 near 19 uA). With the full node
    loads of attempt 9 it was 27 ps.
11. Attempt 10 with the partner pMOS at 4 um, and the same with the injection
    nMOS at 2 times: the lower edges came to 420 and 425 MHz, and 404 and 419
    MHz (p0 and p1), no better.

Attempt 10 is now the schematic. Bench ``ilo_alone`` (pulses on p0) gave
these figures on it:

======  ==========  ==================  ===========  ============
corner  centre uA   lock edges (MHz)    lock (MHz)   ring (uA)
======  ==========  ==================  ===========  ============
typ     20.2        367 to 711          133          280
slow    26.3        364 to 709          136          281
fast    17.9        311 to 685          185          292
======  ==========  ==================  ===========  ============

The bench finds the lower edge by bisection from half the centre current and
accepts a phase that swings by up to 40 ps, so it does not see the period-two
orbit near the lower edge or a stretch without lock inside the band. On the
ramps the swing dies out only at about 400 MHz on p0 and p2 at typical and 420
MHz at fast, and at 405 to 434 MHz on p1 and p3 at typical. At fast with
pulses on p0 the ramp also left the lock for seven pulses near 604 MHz and came
back.

Bench ``ilo_phase`` at typical (``make ilo-phase CORNER=typ
ILO_PHASE_JOBS=2``, schematic, 6068 CPU s) put zero detune at code 37 and
found a largest step of 136.0 ps, against 143.6 ps before. The four points now
cover 180, 144, 47 and 210 degrees, and every gap around the circle but one is
38.7 ps or less. The one gap lies between the ends of two sweeps, phase_sel 2
at code 36 (937 ps) and phase_sel 1 at code 112 (1073 ps). Neither sweep ended
in a slip. Phase_sel 2 stopped at code 35 because its edge did not settle
within 1 ps in the 40 ns the bench allows, and phase_sel 1 stopped at code 113
near its upper lock edge, where the second edge of each pad period still moved
by up to 10 ps. Near zero detune the steps are 45 to 52 ps a code on every
point (2.57 MHz a code), and up to 62 ps at the lower lock edge of phase_sel 1.
A step near zero detune shrinks only by about 0.6 a pad period, which puts the
slope of the response there near -0.25 with the pulses of pulse_inj (we did
not measure it directly on this ring). The small slope and the steeper
frequency of the lighter nodes together give the large steps.

The phase step row therefore stays open. The starved ring moves both edges,
and its four arcs overlap, so the circle can close once the response near zero
advance is about -0.5 instead of -0.25 and the frequency per code is lower, for
example with the node loads of attempt 9 (27 ps between ramp pulses) and a
ring fast enough at slow by other means. The lower lock edge at typical (about
400 MHz) must also move down by 10 to 45 MHz.

Correction
----------

The one gap of attempt 11 (937 to 1073 ps) and the 143.6 ps of the ring on
the main line both lie across the 100 ps blind zone between the windows of the
sweep controller, which stopped each sweep there and has since been fixed
(``doc/notes/ilo-phase-start-code.rst``). Phase_sel 2 at code 35 and
phase_sel 1 at code 113 may well be locked. With every other gap at 38.7 ps or
less, the starved ring of branch ``wip-ring2`` should be run again with the
fixed controller before any other change to the ring.

Starved ring with the fixed controller
--------------------------------------

We ran the starved ring of attempt 11 again on the coarse range, with the
sweep's windows overlapping (branch ``wip-ring3``, ``runs/ilo_phase_typ_ring2.txt``).
At typ the pick is coarse code 1 with zero detune at fine code 46. Every point
locks from code 4 to 6 up to 127, except phase_sel 1, which stops at code 35,
and the four arcs cover 170, 138, 160 and 198 degrees. The largest gap is
38.4 ps, which meets the 40 ps row at typ. The start states agree within
2.9 ps and phase_sel 2 lies 8.2 ps off 1000 ps. The steps within one point
are up to 48 ps, so the union closes only because the arcs overlap.

Slow and fast, the ring alone on the coarse range, the model and the lane
have not been run on this ring. It goes to the main line once they have.
