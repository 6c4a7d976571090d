pulse_inj: enable that narrowed the pulses
==========================================

The sequencer counts the free-running ring before the phase sweep, so
pulse_inj needs an input (en) that stops every pulse. The first version made
each of the four select decodes a NAND3 with en, a 0.5 um pMOS in parallel
and a 1 um nMOS at the foot of the stack. With en high it narrowed the pulse
on p2 from 127.08 to 124.36 ps and delayed it by 1.1 ps at typ, 25 C.

Cause
-----

The decode output (select_b) drives the gate of the 6 um series pMOS of the
output NOR. The rising output couples into that gate through its overlap
capacitance, and the third nMOS in the decode's pull-down let select_b rise
further during the edge. The decode is static only in its final value.

Fix
---

The decodes and output stages are as before. en now gates the two sel1
lines, which feed every decode. The sel1 inverter becomes NOR(sel1, en_n)
(M109, M110), and a new NOR(sel1_n, en_n) (M111 to M114) drives the decodes
of p2 and p3 in place of the sel1 port. With en low both lines are low, so
every select_b is high and every p line is held low by its own pull-down. An
inverter (M107, M108) makes en_n. The pin en adds 1 fF of wire and two small
gates, and nothing is added on clk.

With en high the pulses are unchanged. With en low the highest excursion of
any p line matches that of an unselected output.

=============================  ==========  ==========  ==========  ==========
point                          width, ps   before, ps  en low, mV  unselected
=============================  ==========  ==========  ==========  ==========
typ, 25 C, 1.2 V               127.10      127.08      18.6        18.5
slow, 105 C, 1.14 V            155.37      155.34      15.7        15.6
fast, -40 C, 1.26 V            105.77      105.77      21.1        21.0
=============================  ==========  ==========  ==========  ==========

Width is the shorter of the rising- and falling-edge pulses on p2 (width_min_ps),
before is the former cell's recorded figure, en low is disabled_max_mv and
unselected is off_max_mv.

Runs
----

Bench ``clk_front`` on the schematic, which now holds a third front end with
en low, ``signoff sim signoff/becil.toml clk_front --corner typ --at temp=25
--at vdd=1.2 -j 1`` and the same at slow (105 C, 1.14 V) and fast (-40 C,
1.26 V), 117 and 122 CPU s at slow and fast on a loaded machine. The former
and the NAND3 cells were run by hand on the typ deck with the cell swapped in.
