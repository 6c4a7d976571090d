ilo: lock on one side of 500 MHz only
=====================================

With every inverter starved by a pMOS and an nMOS source per stage, the ring
locked to bench pulses only while it ran faster than 500 MHz (free-running 520
to 650 MHz at typical). Below 500 MHz it slipped, and with wider injection
devices it stopped (see ilo-stuck-state).

A pulse that pulls a node low can delay that node by restarting its rise, but
it can only advance the ring if the partner node rises within the pulse. With
the latch pMOS starved, the partner rises at the starved rate and loses the
race, so the advance side of the phase response was nearly empty.

We starve only the nMOS side (tail_a, tail_b) and leave the pMOS unstarved:
a weak forward pMOS (0.5 um) and a strong latch pMOS (2 um). The partner now
flips within the pulse and the ring locks on both sides of 500 MHz. The runs
were hand-made ngspice decks with an ideal tune current, outside the
repository.
