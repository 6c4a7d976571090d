Slicer and calibration mux at ss, 1.14 V, -40 C
================================================

At ss, 1.14 V and -40 C a 20 mV overdrive took 1.034 ns to full logic against
0.586 ns at the slow corner, and rx_calmux read 1439 ohm against 354 ohm. Both
work at mid-rail, where the cold ss devices have several times less overdrive
than hot ones.

Calibration mux
---------------

The nMOS of each transmission gate is nearly off at the cold point, and the
pMOS lost a further 0.1 V of drive to body effect, since its well sat at VDD
and its source at 0.57 V. Both pMOS wells are now tied to vref and the pMOS is
56 um. The pad never rises far enough above vref to open the well diode. The
on resistance is 454 ohm at the cold point (9.5 ps with the 21 fF that the
slicer input shows while it evaluates), 173 ohm at slow, 104 ohm at typical
and 62 ohm at fast.

The lower resistance changed the kickback offset that the always-on trim
units on xn cancel, so the trim was re-centred. The trim units are 0.30 um
long instead of 0.28 um, and M49 is 6 units instead of 15. Nominal figures
from ``slicer_offset``:

=========================  ========  ===============  =====
Point                      raw (mV)  reach (mV)       LSB
=========================  ========  ===============  =====
typ                        1.5       -52.4 to 60.2    1.72
slow                       2.1       -41.6 to 47.9    1.72
fast                       1.6       -62.6 to 73.4    2.66
ss, 1.14 V, -40 C, wcs     2.6       -25.5 to 31.3    0.94
ff, 1.14 V, 105 C, bcs     2.6       -76.0 to 87.9    3.28
=========================  ========  ===============  =====

At the cold point the old trim reached only -24.9 to +35.7 mV too, so the
reach there was short before this change. The LSB at ff, 1.14 V, 105 C was
2.34 mV before it. With 12 mismatch samples the worst residual after trim is
2.3 (slow), 2.7 (typ) and 3.7 mV (fast), and the largest step between
neighbouring codes reaches 3.3 (slow) and 3.6 mV (fast) in single samples.

Resolution time
---------------

The row is still missed at the cold point (1.005 ns). The input pair runs
below threshold there, and in a StrongARM the regeneration current also
flows through the pair. What we tried:

- Input pair 36 um and tail 28 um: 0.647 ns, but the trim reach at slow fell
  to -3.4 to +39.9 mV, because the pair's drain capacitance dilutes the trim
  capacitors. With the trim capacitors scaled to restore the reach, the
  integrating nodes are as slow as with 14 um.
- Input pair and tail 36 um: 0.643 ns, reach -2.3 to +39.8 mV, LSB 5.5 mV.
- Two 0.6 um nMOS from xp and xn to the tail, gated by the opposite outputs,
  so that regeneration bypasses the pair, with 0.20 um trim units and 11
  always-on units: 0.635 ns at the cold point and a reach of at least
  +-44 mV at every corner and crossing. The worst residual rose to 7.7 mV at
  fast (stretch 6 mV missed) and the largest step to 4.4 mV, and in two
  12-sample runs at typical ngspice ended without a message in one sample
  each (``runs/slicer_offset_*_assist.txt``). We left it out until that crash
  is understood.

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

Hand-written prototype decks outside the repository, then
``signoff sim bench/crossed.toml slicer_speed`` and
``signoff sim bench/crossed.toml slicer_offset --samples 0`` at typ, slow,
fast and the crossings, for each step above. Recorded runs:
``runs/slicer_speed_corners.txt``, ``runs/slicer_offset_slow.txt``,
``runs/slicer_offset_typ.txt``, ``runs/slicer_offset_fast.txt`` and
``make crossed-slicer_speed crossed-slicer_offset``.
