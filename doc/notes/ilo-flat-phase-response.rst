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
