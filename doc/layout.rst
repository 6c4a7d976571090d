Drawn oscillator
================

The ilo is the one drawn block. ``layout/ilo.tcl`` draws it in Magic from the
kit's device generators and writes ``build/layout/ilo.gds`` (``make layout``);
the GDS is never committed. The script reads every device, its nets and its
size from the schematic's netlist, so the only sizes it holds are its own
rules and pitches. Every bench that holds the ilo simulates the
capacitance-only extraction that ``signoff`` makes from this GDS, in
``signoff/becil.toml`` and in ``signoff/ilo.toml``, where the ring alone is
judged. The ilo's estimated wire loads have left its schematic.

.. image:: plots/ilo_layout.png

Floorplan
---------

The block is two rows of devices, nMOS below and pMOS above, with a channel of
metal3 tracks under the nMOS row, one between the rows and one over the pMOS
row. Each column holds an nMOS device under a pMOS device; where the two share
a gate (the ring inverters, the latch, the node capacitors and the buffers)
one metal2 line joins the gates across the middle channel.

- Drains and sources go down (nMOS) or up (pMOS) on metal2 to their tracks in
  the outer channels, and gates to tracks in the middle channel. A net with
  tracks in more than one channel is joined by one metal4 line across the rows.
- The eight ring inverters sit in the middle, the four latch inverters
  inside and the four forward ones outside them. The columns are mirrored
  about the centre, so
  that ring0 and ring180, and ring90 and ring270, have mirrored devices.
- Each node's two injection nMOS and its injection pMOS sit beside the
  inverters that drive it, and its node capacitor and first buffer beside the
  inverters that it drives.
- The tails and the tune mirror are fingers of 2 um, so no row is taller than
  2.3 um. The substrate tap runs along the bottom edge and the well tap along
  the top, with one nwell over the pMOS row, its channel and the tap.
- Ports are labelled on their metal3 tracks in the top cell.

Figures
-------

From ``make layout`` and ``signoff run signoff/ilo.toml`` (extracted layout).

==================================  ==================================
Figure                              Value
==================================  ==================================
Size                                58.22 x 36.40 um
``ilo.area_um2``                    2091.8
``ilo.wiring_fF``                   206.5 fF over all nets
Wiring on ring0 / 90 / 180 / 270    19.85 / 18.82 / 19.42 / 17.77 fF
Wiring on p0 / p1 / p2 / p3         11.2 / 8.2 / 11.4 / 9.5 fF
Wiring on ph0 / 90 / 180 / 270      9.5 / 8.8 / 8.8 / 9.2 fF
DRC (kit KLayout deck)              0 errors
LVS (netgen)                        match
==================================  ==================================

The wiring of a node counts every capacitance that the extraction hangs on it,
to ground and to other nets. The ring nodes match within 6 % in pairs (ring0
against ring180 2.2 %, ring90 against ring270 5.9 %). Most of the difference
between ring90 and ring270 is their coupling to the tails (3.2 against 2.8 fF)
and to the injection line that runs beside ring90's gate track (0.77 fF to p3
against 0.13 fF from ring270 to p1). The four ring tracks of an outer channel
cannot all have the same neighbours.

The node capacitors (M42 to M49) were cut to a quarter of their area when the
ring was drawn, because the drawn wiring on each node is about ten times the
2 fF that the schematic had estimated (``doc/notes/ilo-drawn-wiring.rst``).
