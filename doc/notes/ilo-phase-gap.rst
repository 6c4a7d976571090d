ilo: locked phase jumps below the centre code
=============================================

The ring bench at typical with bench pulses and the first schematic (MIM node
capacitors) found the lock band at detune codes 7 to 68 and the centre at 37.
It was bench/ring.tcl run by hand with the typical environment, before clk_amp
and pulse_inj existed. Above the centre the phase of out0 rises smoothly to
about 37 degrees at code 65. Below it the phase reaches only -7 degrees (code
35) before it jumps to the other side of the circle, so no code gives -25 or
-45 degrees on the same injection point.

The cause is a dead zone in the phase response. We measured it with single
pulses on p0 into the free-running ring, in a hand-made deck with an ideal
tune current and ideal node capacitors: a pulse that lands within about 230 ps
after ring180 has finished falling moves the ring by less than 20 ps, because
the pulled node is already held low by its own latch. Near zero detune the
locked phase has to cross that zone, and it does so in one step.

The present schematic (gate node capacitors, injection nMOS 2.3 um) shows the
same behaviour. ``signoff sim signoff/becil.toml ring --corner typ`` with clk_amp
and pulse_inj in place gave these phases of out0 against the centre code 60:

=====  ======  =====  ======  =====
code   degree  code   degree
=====  ======  =====  ======  =====
0      -136.3  75     11.8
15     -122.3  90     21.6
30     -106.1  105    62.2
45     -24.2   120    69.3
60     0.0
=====  ======  =====  ======  =====

The steps from code 30 to 45 and from 90 to 105 are the gaps. The bench picks
code 105 (62 degrees) for +45 and code 45 (-24 degrees) for -45.

The dead zone is removed in the present schematic by injecting into both
stages (ilo-flat-phase-response). The figures above are from the ring before
that change.
