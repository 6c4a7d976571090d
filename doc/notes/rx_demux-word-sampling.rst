Demux bench: word check sampled nothing
=======================================

What failed
-----------

The first typical run of the demux bench (``signoff sim signoff/becil.toml demux
--corner typ``, schematic) reported ``word_errors = 14`` out of 14 words, a
latency of 12255 ps and one ngspice message per sampled bit ("Data for an index
vector must fit exactly"). The margins, delays and power of the same run were
sensible, so the circuit was not suspected first.

Cause
-----

The bits were read as ``$bit[index]`` inside ``foreach bit q0 ... q7``. ngspice
takes the brackets as a subscript of the control variable ``bit`` rather than of
the vector it names, so the right-hand side was the whole 76001-point waveform.
Every element assignment was rejected and the sampled word stayed all zero.

Fix
---

The waveform is copied into a plain vector first (``let level = $bit``) and
``level[index]`` is sampled. The next typical run gave ``word_errors = 0`` and a
latency of 7755 ps.

To check that the word check can fail, we swapped q1 and q2 at the demux
instance in a scratch copy of the slow deck. That run reported 9 word errors out
of 14.
