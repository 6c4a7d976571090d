tx_drv: pad edges too fast without slope control
================================================

The first driver was a plain taper of four inverters (fan-out of about four
into a final stage of 100 um nMOS and 260 um pMOS). Into 400 fF (near and far
pads) and 50 ohm to vtt, the 20 to 80 % edges were 26 ps at the fast corner and
59 ps at slow, against the 40 to 80 ps target.

Cause
-----

The pad node is light (about 25 ohm times 400 fF, or 14 ps of 20 to 80 %), so
the pad follows the gate of the output stage. The gate slope came from MOS
current alone and moved by more than two to one over the corners.

Fix
---

The third stage became a slew stage whose current is set by rppd resistors in
its sources (R1 and R2, 50 to 60 ohm). Kit resistors move by about +-10 % over
the corners, so the spread of the pad edge fell to about 1.8 to one, which
fits the target with a few picoseconds to spare at each end. R2 was then made
about 15 % smaller than R1 because the rise was the slower edge at every
corner. The balanced driver gives 76.0 / 76.2 ps (rise / fall) at slow and
43.1 / 43.9 ps at fast in the tx bench.

We tried rhigh for R1 and R2, since its negative temperature coefficient
partly cancels its process spread. It narrowed the spread by only about 3 %
and brings three times the mismatch of rppd, so we kept rppd.

Run
---

Plain ngspice decks of the driver alone into 400 fF and 50 ohm, run by hand
outside the repository at typ, slow and fast, then
``signoff sim signoff/becil.toml tx --corner slow`` and ``--corner fast``.
