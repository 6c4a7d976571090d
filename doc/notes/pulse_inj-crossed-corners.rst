pulse_inj: no pulse where passives and transistors cross
========================================================

The injector took its width as an rppd and MIM delay less the delay of a
long-channel nMOS inverter. At ff, 1.14 V, 105 C with bcs passives no pulse
reached p2 at all, while at ss, 1.14 V, -40 C the pulse was 301 ps. The locked
corners (183, 155 and 153 ps) hid this, because there the two delays move the
same way.

Cause
-----

The difference of two delays that spread apart. At ff, 1.14 V, 105 C the RC
delay is at its shortest (bcs) while the long-channel nMOS, hot and at low
supply, is slow, so the difference went to zero.

Fix
---

The width is now a sum, never a difference:

- Each one-shot has a start path of four inverters from one clock phase
  (M15 to M30) and a stop path from the other phase with the same first two
  inverters, an rppd of 8 um (4.2 kohm) and a 1.5 um MIM between them, and two
  extra small inverters. The matched inverters cancel, so the width is the RC
  delay plus two gate delays.
- Where MOS is slow the gates downstream also shrink a narrow pulse, and the
  two extra gate delays give it back. The RC term holds the width at the fast
  corners.
- The decoder is a static NAND of the select bits, and each output is one NOR
  of the buffered pulse (pulse_b) with it. The old chain (merge, NAND3,
  inverter) lost pulses under 110 ps at ss with bcs passives.
- The one-shot NANDs have 8 um nMOS stacks and the merge gate 8 um, so the
  pulse reaches the rails at ss and 105 C.

Results
-------

Schematic, ``clk_front`` bench, 600 mVpp at the pad, shortest and longest of
the twenty pulses measured on p2. The 300 mVpp pad gives the same widths
within 0.1 ps.

=================================  =====  =====  ==========  ==========
Point                              min    max    edge rise   edge fall
=================================  =====  =====  ==========  ==========
typ                                127.1  127.7  54 ps       51 ps
slow                               155.3  155.7  73 ps       71 ps
fast                               105.8  106.2  40 ps       39 ps
ss, 1.14 V, -40 C, wcs             172.5  172.7  66 ps       60 ps
ff, 1.14 V, 105 C, bcs             110.5  111.5  51 ps       55 ps
ss, 1.14 V, 105 C, bcs             119.5  120.5  69 ps       72 ps
ff, 1.26 V, -40 C, wcs             123.8  124.1  40 ps       40 ps
ss, 1.14 V, -40 C, bcs             144.2  144.7  66 ps       59 ps
ff, 1.14 V, -40 C, bcs             116.6  117.1  46 ps       45 ps
ff, 1.14 V, 105 C, wcs             131.3  132.0  51 ps       55 ps
=================================  =====  =====  ==========  ==========

Every point gives one pulse per clock edge on p2 only (pulse spacing within
10 ps of 2 ns, unselected outputs under 22 mV). The output edges are slower
than before (49 and 55 ps at slow then), because each output is now a NOR
with a two-high pMOS stack.

The width moves the ring's lock range. The pulses are about 30 % shorter at
typical than before (183 ps), so the lock range of the ring bench has to be
measured again.

Run
---

Hand-written prototype decks outside the repository, then
``signoff sim signoff/becil.toml clk_front`` at typ, slow and fast
(``runs/clk_front_*.txt``) and ``make crossed-clk_front``
(``runs/crossed_clk_front.txt``).
