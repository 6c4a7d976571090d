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
the twenty pulses measured on p2.

============================  ============  ============
Point                         width_min_ps  width_max_ps
============================  ============  ============
typ                           132.0         132.6
slow                          see runs      see runs
fast                          see runs      see runs
============================  ============  ============

The figures at the four crossings are in ``runs/crossed_clk_front.txt``. The
prototype of the same sizes gave 132 (typ), 163 (slow), 109 (fast), 178 (ss,
-40 C), 117 (ff, 1.14 V, 105 C), 132 (ss, bcs), 127 (ff, wcs), 151 (ss, -40 C,
bcs) and 136 ps (ff, 1.14 V, 105 C, wcs).

The width moves the ring's lock range. With the pulses about 20 % shorter at
typical than before (183 ps), the lock range of the ring bench has to be
measured again.

Run
---

Hand-written prototype decks outside the repository at every point above,
then ``signoff sim signoff/becil.toml clk_front`` at typ, slow and fast and
``make crossed-clk_front``.
