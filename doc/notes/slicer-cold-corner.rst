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
and its source at 0.57 V. We tied both pMOS wells to vref and doubled the pMOS
to 56 um. The pad never rises far enough above vref to open the well diode.
The on resistance is now 454 ohm at the cold point (9.5 ps with the 21 fF that
the slicer input shows while it evaluates), 173 ohm at slow, 104 ohm at
typical and 62 ohm at fast.

The lower resistance changed the kickback offset that the fixed trim units on
xn cancel, so the trim had to be re-centred:

- The trim units are 0.30 um long instead of 0.28 um.
- The fixed unit on xn (M49) is 6 units instead of 15.

With these the nominal offset at code 32 and the reach of the trim are:

=======  ========  ==============  ======
Corner   raw (mV)  reach (mV)      LSB
=======  ========  ==============  ======
typ      1.5       -52.4 to 60.2   1.72
slow     2.1       -41.6 to 47.9   1.72
fast     1.6       -62.6 to 73.4   2.66
=======  ========  ==============  ======

The mismatch runs behind the offset rows are in ``runs/slicer_offset_*.txt``.

Resolution time
---------------

The row is still missed at the cold point. What we tried:

- Input pair 36 um and tail 28 um, with the mux above and an earlier latch
  sizing: 0.647 ns at the cold point. The trim reach at slow fell to -3.4 to +39.9 mV, because the pair's
  drain capacitance dilutes the trim capacitors.
- Input pair and tail 36 um: 0.643 ns, reach -2.3 to +39.8 mV, LSB 5.5 mV.
- Input pair 14 um with the mux above and a faster latch: 1.005 ns.

For a fixed trim reach the trim capacitance has to grow with the pair, so a
wider pair does not speed up the integrating nodes. Meeting 0.7 ns at the
cold point needs another trim scheme (on the output nodes, or a current trim)
or a slicer whose regeneration does not run through the input pair.

Latch
-----

sr_latch now pulls qb low from set (M17) and q low from reset (M18), so both
outputs move together rather than one after the other, and its second
inverters and NAND gates are wider. The input inverters, which are the
slicer's load, are unchanged. At slow the resolution time fell from 0.586 ns
to 0.551 ns with the clock below.

Bench
-----

``slicer_speed`` now takes its clock from a clk_buf at mid code, driven through
50 ohm, with the demux clock input and 6 fF of route on the slicer clock, and
5 fF of route on q. The clock edge at the slicer is 69 ps at slow and 64 ps at
the cold point, against 50 ps from the old source. A first run finds the
slicer clock and a second puts each data step 1 ns after a rising edge.

Run
---

``signoff sim bench/crossed.toml slicer_speed --corner slow_cold,slow,typ,fast``
and ``signoff sim signoff/becil.toml slicer_offset --samples 0`` at each
corner, for each change above.
