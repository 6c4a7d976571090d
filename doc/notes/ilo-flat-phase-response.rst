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
