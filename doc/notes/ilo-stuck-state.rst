ilo: ring stopped after an injection pulse
===========================================

The first ring had both stages starved at top and bottom, with latch inverters
half the width of the forward inverters (nMOS 0.5 um against 1 um). Driven by
bench pulses on p0 at tune currents below the lock band, the ring stopped
within a few pulses: ring0 and ring180 both sat near 0.16 V and ring90 and
ring270 near 0.81 V.

The four forward inverters form one loop of four inversions, which has a stable
DC state of its own. Only the latches make that state unstable, and with half
width they could not lift a node that the forward nMOS held low. A pulse that
pulled ring180 low while ring0 was already low put the ring straight into that
state.

We made the latch nMOS as wide as the forward nMOS and the latch pMOS four times
the forward pMOS. No run since then has stopped, with or without injection.
The figures come from hand-made ngspice decks run outside the repository with
an ideal tune current and bench pulses through 50 ohm.
