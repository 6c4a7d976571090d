Drawn ilo: ring nodes with ten times the estimated wiring
=========================================================

The schematic carried 2 fF of estimated route on each ring node (0.1 fF/um
over 20 um). The first drawing of ``layout/ilo.tcl`` passed DRC and LVS at
once, but its capacitance-only extraction put 34.7 to 37.4 fF of wiring on
the four ring nodes, and the ring ran a third slower. Bench ``ring_span`` at
typ on the extracted ring:

================================  ==========  ===============
Figure                            Schematic   First drawing
================================  ==========  ===============
``free_mhz_c1_96``                558.0       370.6
``free_mhz_c3_96``                741.3       492.5
``coarse_code``                   1           3
``zero_code``                     67          102
================================  ==========  ===============

At typ the ring needed the last coarse code to reach 500 MHz, and at slow it
would not have reached it at all.

Cause
-----

The block is two device rows with three channels of metal3 tracks: nMOS drains
and sources below the nMOS row, every gate between the rows, pMOS drains and
sources above the pMOS row. A ring node has drains in both outer channels and
gates in the middle one, so it has three tracks, a metal4 link across both
rows, and a metal2 run from each of its eleven device terminals.

- The tails (M4, M5, 8 um) set the height of the nMOS row, so every nMOS drain
  ran about 9 um down to its track, across the substrate tap.
- Every gate shared by an nMOS and a pMOS (the latch, the forward inverter,
  the node capacitor and the buffer, four a node) crosses the whole middle
  channel, 12.7 um with one track for each of its 18 nets.
- The kit generator covers each drain and source with metal2 as well as
  metal1, and for devices under 1 um wide its gate pad meets those strips
  closer than M2.b allows.
- The ring tracks sat next to each other, so ring0 saw 8.4 fF to ring90.

Fix
---

- The tails and the tune mirror (M1, M2) are drawn as fingers of 2 um, so no
  row is taller than 2.3 um. LVS merges the fingers.
- The substrate and well taps run along the outer edges, so the drains reach
  their tracks without crossing them (every device is within 12 um of a tap).
- Nets whose tracks do not overlap share a height in the middle channel (for
  example ring0 with p0_n and bias with both outer buffers), which takes it
  from 18 to 10 track heights. The script stops if two of them overlap.
- Drains and sources stay on metal1, with one via up at their middle, and the
  gate leaves its pad on metal1 for 0.4 um before it goes up.
- The ring tracks are 0.7 um apart and ordered so that ring0 and ring180, and
  ring90 and ring270, have mirrored neighbours.

That brought the ring nodes to 17.8 to 19.9 fF. With the old node capacitors
the ring barely sped up (``free_mhz_c1_96`` 373.6 MHz at typ, on a drawing with
about 22 fF a node). We have not found why taking some 14 fF off each node
moved it so little, and the node capacitors were resized against the drawn
wiring instead. They were
1.2 um by 1 um (M42 to M49), and the wiring takes the place of 2 fF of
estimate. At 0.6 by 1 um slow still needed coarse code 3 (fine code 60). At
0.6 by 0.5 um, a quarter of the old area, slow is back where the schematic
was:

================================  ===================  ========================
Figure at slow                    Schematic, 1.2 x 1   Extracted, 0.6 x 0.5
================================  ===================  ========================
``free_mhz_c2_32``                471.4                455.1
``free_mhz_c2_96``                576.0                586.9
``coarse_code``                   2                    2
``zero_code``                     44                   48
================================  ===================  ========================

Smaller node capacitors also give the injection more pull: the ring alone
locked 188.5 / 154.2 / 137.7 MHz at typ / slow / fast on this drawing
(``signoff run signoff/ilo.toml``), against 108.97 / 126.83 / 116.86 MHz on the
schematic, and 184.59 / 136.59 / 136.32 MHz on the final one below
(runs/ilo_alone_*.txt).

The width 0.3 um was tried too and fails DRC (V1.c, V1.c1, M1.d): the
script's via lands on the drain and source metal1 of the device, which is too
short there. A wider landing was not tried.

Injection lines
---------------

With those node capacitors the lane carried PRBS7 with no errors at every
corner, but bench model at slow read ``width_ui`` 0.0764 against the row's
0.25 (0.2807 on the schematic). Its phase sweep locked only between detune
codes 29 and 92, so the largest step between locked phases of slicer 0's
clock was 520.1 ps (305 ps on the schematic). The pulse inverters (M54 to
M61) sat at the ends of the rows, so each pK line ran from one end of the
block to the injection devices beside the ring, and each inverted line back.
The extraction put 8.2 to 11.4 fF on p0 to p3 and 8.2 to 11.0 fF on p0_n to
p3_n, against nothing drawn on the schematic.

The same phase-sweep deck at slow was run again with the ilo's netlist edited,
and then with two other placements. The locked codes run from the lowest
code that any phase select locks to the highest:

=============================================  =====================  =================
ilo netlist in the slow phase sweep            Locked detune codes    Largest step, ps
=============================================  =====================  =================
extracted, inverters at the ends               29 to 92               520.1
no capacitance on p0 to p3 or p0_n to p3_n     0 to 127               198.3
no capacitance on p0 to p3                     0 to 123               299.6
no capacitance on p0_n to p3_n                 5 to 127               380.2
no capacitance off the ring nodes              0 to 127               340.5
inverters beside their injection pMOS          21 to 100              400.5
injection devices and inverters in the middle  37 to 123              280.8
=============================================  =====================  =================

The injection devices and their inverters now sit between the two halves of
the ring, which brings p0 to p3 to 3.6 to 6.1 fF and p0_n to p3_n to 6.1 to
6.6 fF. The ring nodes grew to 19.6 to 22.6 fF, since they now reach across
the middle.

Runs
----

Extracted layout unless marked. ``signoff run signoff/ilo.toml --only
drc,lvs,pex`` after every change to the script, with the wiring summed from
``build/signoff/ilo/netlists/ilo.spice``; ``signoff sim signoff/becil.toml
ring_span`` at typ for the first drawing, and at typ and slow in copies of the
tree for node capacitors of 1.2 x 1, 0.6 x 1, 0.5 x 1, 0.3 x 1, 0.6 x 0.6
and 0.6 x 0.5 um. Four of those copies ran side by side with 16 ngspice on 8
cores, so their ``cpu_s`` is not a measure of the bench. ``make model-cpu-slow``
on the first placement (runs/model_cpu_slow.txt was then overwritten by the run
on the final one), and ``phase_sweep.sp`` from its folder run again by hand with
the ilo subcircuit in ``lane_cells.spice`` edited or replaced by the
extraction of the other placements; the locked codes and the largest step
were read with ``model/blocks.py`` and ``model/budget.py``.
