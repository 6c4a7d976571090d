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

With the 14 um pair at 0.13 um the row was missed at the cold point
(1.005 ns). The pair runs below threshold there, and in a StrongARM the
regeneration current also flows through the pair.

The cause is the pair's length. The kit's nMOS has a strong halo implant, so
its threshold falls as the channel gets longer. At ss and -40 C, with 0.57 V
on gate and drain, a 1 um wide device carries 3.1 uA at 0.13 um, 7.3 uA at
0.18 um, 11.8 uA at 0.25 um and 14.4 uA at 0.35 um (threshold 0.53 V at
0.13 um and 0.44 V at 0.25 um). At ss and 105 C the same step from 0.13 to
0.25 um only takes 10.6 to 20.2 uA. The shortest pair is therefore the
slowest choice at the cold point.

The pair is now 7 um at 0.25 um. Its gate area (1.75 um2 against 1.82 um2)
and so its mismatch are about those of the old pair. Its input capacitance
while evaluating is 22.2 fF at ss and -40 C against 22.1 fF before (ac at
1 GHz with clk high), so the time constant behind rx_calmux stays near 10 ps.
The pair's drain load on xp and xn is half the old one, which raised the
trim's gain, so the trim units are 0.20 um long instead of 0.30 um and M49
has 8 units instead of 6.

``slicer_speed``, schematic (``runs/slicer_speed_corners.txt``,
``runs/crossed_slicer_speed.txt``):

=========================  ===========  ==========  ========
Point                      before (ns)  after (ns)  pwr_uw
=========================  ===========  ==========  ========
typ                        0.388        0.371       57.2
slow                       0.551        0.534       49.9
fast                       0.274        0.261       66.2
ss, 1.14 V, -40 C, wcs     1.005        0.636       46.8
ff, 1.14 V, 105 C, bcs     0.283        0.310       58.6
ss, 1.14 V, 105 C, bcs     0.547        0.529       49.3
ff, 1.26 V, -40 C, wcs     0.277        0.264       66.8
=========================  ===========  ==========  ========

What we tried, in order:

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
  each (``runs/slicer_offset_*_assist.txt``). Both devices conduct from the
  start of evaluation, since both outputs are high then, so they add a
  current that the input does not steer, and their own mismatch.
- The same variant rerun at typical up to the sample that had failed
  (9 samples, same seed, bench and schematic in a scratch copy of the tree)
  ran to the end, and sample 9 gave a residual of 2.2 mV and a raw offset of
  29.0 mV (``runs/slicer_offset_typ_assist_rerun.txt``). The crash did not come
  back, and the bench's session log only records that ngspice closed its
  output, so we could not tell which failure it was. We left the variant out,
  since the longer pair below meets the row without its offset cost.
- Pair 6 um at 0.30 um with 0.30 um trim units: 0.707 ns at the cold point
  and 0.609 ns at slow.
- Pair 8 um at 0.25 um: 0.637 ns and 0.534 ns with 0.30 um trim units, and
  0.593 ns and 0.507 ns with 0.20 um units, but 25.0 fF of input load, which
  gives 11.4 ps behind the mux at the cold point.
- Pair 7 um at 0.25 um with 0.20 um units, kept.

Trim reach and step
-------------------

A trim unit moves the threshold by about the pair's current over its
transconductance times the unit's share of the node capacitance. I/gm is
smallest at ss and -40 C, where the pair sits near weak inversion at 0.57 V,
and largest at ff and 105 C with vref at 0.63 V. Between these two points the
trim's span moved by 2.7 to 2.9 to one in every sizing we ran, and the
largest step is 1.3 to 1.5 times the mean step, because the offset grows
faster than the code at the upper end. A span of 80 mV at the cold point
then needs a largest step of about 80 x 2.7 x 1.4 / 63 = 4.8 mV at the hot
point. The plan's +-40 mV reach and 3 mV step cannot both hold with a six-bit
capacitive trim, and the slicer's ports leave no room for a seventh bit. We
kept the step near its old size and took the reach that follows.

Unit length with the 8 um pair at 0.25 um and 6 always-on units, without
mismatch (``slicer_trim``, runs in ``/tmp``):

=========  ==========================  ===========================
Unit (um)  ss, 1.14 V, -40 C (mV)      ff, 1.14 V, 105 C (mV)
=========  ==========================  ===========================
0.20       -26.0 to +36.4, step 1.34   -88.2 to +82.6, step 3.51
0.25       -35.2 to +44.2, step 1.80   -109.1 to +104.9, step 4.26
0.28       -39.3 to +48.4, step 1.81   -119.6 to +116.6, step 4.96
0.30       -41.7 to +50.7, step 2.31   code 0 beyond -128 mV
=========  ==========================  ===========================

Kept design without mismatch (``make slicer-trim``, ``runs/slicer_trim.txt``,
worst of the four slicers):

=========================  ===============  ============  ==========
Point                      reach (mV)       largest step  code 32
=========================  ===============  ============  ==========
typ                        -63.7 to +54.6   2.70          -7.3
slow                       -55.4 to +47.5   1.87          -5.5
fast                       -74.4 to +62.6   3.21          -9.9
ss, 1.14 V, -40 C, wcs     -29.9 to +33.0   1.32          +0.7
ff, 1.14 V, 105 C, bcs     -95.7 to +78.7   3.15          -12.6
ss, 1.14 V, 105 C, bcs     -56.4 to +48.4   2.13          -5.5
ff, 1.26 V, -40 C, wcs     -73.9 to +62.2   3.25          -10.0
=========================  ===============  ============  ==========

The old design gave -25.5 to +31.3 mV at the cold point and a largest step of
2.66 mV at fast and 3.28 mV at ff, 1.14 V, 105 C. The largest step now lies
between codes 62 and 63. The sampled offset bench no longer reads the reach
or the step, so these figures are nominal.

With 12 mismatch samples at each corner (``runs/slicer_offset.txt``, worst of
four slicers):

=======  =============  ==============  ============================
Corner   Residual (mV)  Raw (mV)        Old residual / raw (mV)
=======  =============  ==============  ============================
typ      1.66 to 2.57   5.2 to 18.0     1.10 to 2.08 / 6.9 to 18.9
slow     0.81 to 1.89   3.5 to 16.1     0.16 to 1.92 / 3.4 to 14.9
fast     2.88 to 4.89   7.9 to 20.1     2.69 to 4.01 / 11.7 to 23.1
=======  =============  ==============  ============================

The worst residual rose by 0.9 mV at fast with the larger step there, and is
still inside the 6 mV stretch. Two samples at each crossing
(``make crossed-slicer_offset``) gave residuals of 0.53 to 0.85 mV at
ss, 1.14 V, -40 C, 3.00 to 3.31 mV at ff, 1.14 V, 105 C, 1.13 to 1.26 mV at
ss, 1.14 V, 105 C and 3.92 to 4.07 mV at ff, 1.26 V, -40 C.

Behind the slicers, ``make crossed-demux`` had no word errors at any crossing,
and its worst retiming setup is 260 ps at ss, 1.14 V, -40 C. ``make
demux-corners`` gave 651, 498 and 751 ps at typ, slow and fast
(``runs/slicer_demux_corners.txt``), against 598, 431 and 711 ps with the
14 um pair.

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
fast and the crossings, for each step of the calibration mux. The older
recorded runs ``runs/slicer_offset_slow.txt``, ``runs/slicer_offset_typ.txt``
and ``runs/slicer_offset_fast.txt`` belong to the 14 um pair.

For the pair length, a device sweep by hand at ss, -40 C and 105 C, then
``signoff sim bench/crossed.toml slicer_speed`` and ``slicer_trim`` on
netlists edited in a scratch copy of the tree for each step above. Recorded
runs of the kept design: ``make corners-slicer_speed``, ``make slicer-trim``,
``make crossed-slicer_speed crossed-slicer_offset`` and ``runs/slicer_offset.txt``
(12 samples at each corner).
