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
- The eight ring inverters sit in two halves, the forward inverters outside
  and the latch inverters inside, with the twelve injection devices and the
  four pulse inverters between the halves. The columns are mirrored about the
  centre, so that ring0 and ring180, and ring90 and ring270, have mirrored
  devices.
- Each pK line and its inverted copy therefore reach only the middle of the
  block. Their wiring is part of the injection's load: with the pulse
  inverters at the ends of the rows, 8 to 11 fF on each line narrowed the lock
  bands at slow until the model's largest phase step was 520 ps
  (``doc/notes/ilo-drawn-wiring.rst``).
- Each node's capacitor and first buffer sit beside the half of the ring that
  the node drives.
- The tails and the tune mirror are fingers of 2 um, so no row is taller than
  2.3 um. The substrate tap runs along the bottom edge and the well tap along
  the top, with one nwell over the pMOS row, its channel and the tap.
- Ports are labelled on their metal3 tracks in the top cell.

Figures
-------

From ``make layout`` and ``signoff run signoff/ilo.toml`` (extracted layout).

=====================================  ==================================
Figure                                 Value
=====================================  ==================================
Size                                   58.22 x 36.40 um
``ilo.area_um2``                       2091.8
``ilo.wiring_fF``                      194.4 fF over all nets
Wiring on ring0 / 90 / 180 / 270       22.62 / 19.58 / 22.11 / 19.79 fF
Wiring on p0 / p1 / p2 / p3            5.89 / 3.62 / 6.09 / 4.32 fF
Wiring on p0_n / p1_n / p2_n / p3_n    6.55 / 6.49 / 6.22 / 6.14 fF
Wiring on ph0 / 90 / 180 / 270         9.33 / 8.77 / 7.67 / 9.01 fF
DRC (kit KLayout deck)                 0 errors
LVS (netgen)                           match
=====================================  ==================================

The wiring of a node counts every capacitance that the extraction hangs on it,
to ground and to other nets. The mirrored nodes match within 2.3 % (ring0
against ring180) and 1.1 % (ring90 against ring270). The nodes of the two
stages differ by 13 %, ring0 and ring180 carrying more. Each slicer's clock
has its own delay trim in ``clk_buf``, set by training, for the spacing error
that this leaves between the four phases (review finding R1).

The node capacitors (M42 to M49) were cut to a quarter of their area when the
ring was drawn, because the drawn wiring on each node is about ten times the
2 fF that the schematic had estimated (``doc/notes/ilo-drawn-wiring.rst``).

The fault fault_layout of ``signoff/ilo.toml`` (``tests/faults/fault_layout.patch``)
draws the well tap's via1 at the substrate tap's height, so the well and the
bodies of the 30 pMOS devices are left off VDD. LVS reports the well as a net of
its own (27 nets in the layout against 26). The planted build and LVS take
about 8 s.

Schematic against layout
------------------------

The schematic figures are from the records and the clean-clone run before the
ring was drawn (node capacitors 1.2 x 1 um, 2 fF of estimated wiring a node);
the extracted ones from the records of the final placement (``runs/``) and
the clean-clone run named in the README.

=================================================  ==============================  ==============================
Figure, typ / slow / fast                          Schematic                       Extracted ilo
=================================================  ==============================  ==============================
Coarse code, zero-detune fine code                 1, 67 / 2, 44 / 1, 43           2, 37 / 2, 66 / 1, 67
Detune slope, MHz a code                           2.17 / 1.63 / 2.54              2.68 / 1.92 / 2.58
Trained phase_sel, detune, coarse                  0, 86, 1 / 0, 51, 2 / 2, 48, 1  1, 57, 2 / 3, 74, 2 / 2, 81, 1
Lock range of the ring alone, MHz                  108.97 / 126.83 / 116.86        184.59 / 136.59 / 136.32
Largest step of the model's phase table, ps        237.9 / 305 / not recorded      204.5 / 280.8 / 287.9
Largest locked-phase step of ilo_phase, ps        100.2 / 200.4 / 194.3           134.0 / 197.2 / 233.8
Model eye width, UI                                0.351 / 0.281 / 0.369           0.392 / 0.322 / 0.288
Model eye width at the lane's own delay, UI        0.323 / 0.227 / 0.379           0.377 / 0.255 / 0.298
Pad eye of the lane, mV                            442.3 / 394.8 / 454.7           440.4 / 394.6 / 453.9
PRBS7 errors in the bits compared                  0 in 160 / 152 / 152            0 in 160 / 152 / 152
Energy per bit at typ, pJ                          5.32                            5.35
=================================================  ==============================  ==============================

- The drawn ring runs slower at a given code than the schematic did, so typ
  moved to coarse code 2, and slow sits higher in coarse code 2. The detune
  slope per code grew, since the node capacitors are smaller.
- With a quarter of the node capacitance in the MOS capacitors, the same
  pulse pulls the node further, and the ring alone locks over a wider range
  at every corner.
- The phase table's largest step improved at slow and typ, and the model's
  eye width with it. At fast it grew (287.9 ps against 214.8 ps with the
  first placement), which takes the fast eye width from 0.369 to 0.288 UI.
  Bench ilo_phase, which reads every code, finds larger steps at typ and fast
  than on the schematic ring; the row stays listed (phase_step).
- The pad eye and the energy do not depend on the ring, and moved by less
  than 2 mV and 1 %.
