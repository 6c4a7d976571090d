Slicer and calibration mux at ss, 1.14 V, -40 C
================================================

At ss, 1.14 V and -40 C a 20 mV overdrive took 1.034 ns to full logic against
0.586 ns at the slow corner, and rx_calmux read 1439 ohm against 354 ohm. Both
work at mid-rail, where the cold ss devices have several times less overdrive
than hot ones.

Cause
-----

The input pair runs below threshold at the cold point. In a StrongARM the
regeneration current also flows through the pair, so both the integration
and the regeneration slowed down. Widening the pair does not help for long,
because the pair's drain capacitance dilutes the trim capacitors. A 36 um
pair resolved in 0.65 ns but cut the trim reach at slow to -3.4 to +39.9 mV,
and with the trim capacitors scaled to restore the reach the integrating
nodes are as slow as before.

In the mux the nMOS of each transmission gate is nearly off at the cold
point, and the pMOS lost a further 0.1 V of drive to body effect, since its
well sat at VDD and its source at 0.57 V.

Fix
---

- M50 and M51 (0.6 um) connect xp and xn to the tail, gated by the opposite
  outputs. They add the same current to both nodes while both outputs are
  high, and once one output leads they pull its own integrating node down
  without going through the pair. Their current does not depend on the input
  common mode, so the gain is largest where the pair is weakest.
- The extra current also raises the trim gain, most of all at the cold point,
  so the trim units are 0.20 um long instead of 0.28 um.
- The always-on unit on xn (M49) is 11 units instead of 15, to re-centre the
  trim after the mux change below.
- Both pMOS wells of rx_calmux are tied to vref, and the pMOS is 56 um. The
  pad never rises far enough above vref to open the well diode.

Results
-------

Schematic, nominal devices. Resolution time from ``slicer_speed``, trim reach
and LSB from ``slicer_offset`` with no mismatch.

=========================  ==========  ========  ================  =====
Point                      resolve     mux       reach (mV)        LSB
=========================  ==========  ========  ================  =====
typ                        0.350 ns    104 ohm   -64.0 to 55.7     1.88
slow                       0.491 ns    173 ohm   -50.2 to 44.3     1.88
fast                       0.252 ns    62 ohm    -79.0 to 63.5     2.66
ss, 1.14 V, -40 C, wcs     0.635 ns    454 ohm   -121.3 to 45.1    1.72
ff, 1.14 V, 105 C, bcs     0.280 ns    65 ohm    -69.9 to 65.2     2.66
=========================  ==========  ========  ================  =====

The mux now gives 9.5 ps with the 21 fF that the slicer input shows while it
evaluates at the cold point. The old trim reached only -24.9 to +35.7 mV
there.

With 12 mismatch samples the worst residual offset after trim is 3.4 mV at
slow and 7.7 mV at fast, against 12 mV. The fast corner misses the 6 mV
stretch, which it met at 3.7 mV without M50 and M51: the residual there
follows the trim's step near code 36, not the mismatch. The largest step
between neighbouring codes reaches 3.75 mV (slow) and 4.4 mV (fast) in single
samples, above the 3 mV target, against 3.3 and 3.6 mV without M50 and M51.
These are open.

Latch
-----

sr_latch now pulls qb low from set (M17) and q low from reset (M18), so both
outputs move together rather than one after the other, and its second
inverters and NAND gates are wider. The input inverters, which are the
slicer's load, are unchanged.

Bench
-----

``slicer_speed`` now takes its clock from a clk_buf at mid code, driven through
50 ohm, with the demux clock input and 6 fF of route on the slicer clock, and
5 fF of route on q. The clock edge at the slicer is about 70 ps at slow against
50 ps from the old source. A first run finds the slicer clock and a second puts
each data step 1 ns after a rising edge.

Run
---

Hand-written prototype decks outside the repository at every corner, then
``signoff sim bench/crossed.toml slicer_speed`` and
``signoff sim bench/crossed.toml slicer_offset --samples 0`` at typ, slow,
fast and the crossings, for each step above. Recorded runs:
``runs/slicer_speed_corners.txt``, ``runs/slicer_offset_slow.txt``,
``runs/slicer_offset_typ.txt``, ``runs/slicer_offset_fast.txt`` and
``make crossed-slicer_speed crossed-slicer_offset``.
