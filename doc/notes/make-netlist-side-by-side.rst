Make: two corners started at once
=================================

``make drift-typ`` and ``make drift-slow``, started in the same second, both
ran the ``netlist`` target first. The second one stopped with
``netlist: failed: clk_div2 ilo_dac rx_calmux slicer``, and its bench never
started.

Cause
-----

``scripts/netlist.tcl`` deletes each cell's netlist in ``build/netlist`` and
has xschem write it again. Two runs at once delete and write the same files,
so one of them finds a cell's netlist missing. The run that passed had copied
a complete netlist into its own folder (its ``cells.spice`` matched the one of
``runs/lane_typ.txt``'s run cell by cell), but a bench that starts while the
other run is still netlisting could read a half-written cell.

Fix
---

We run ``make netlist`` once and start the corners with ``make -o netlist``
(for example ``make -o netlist lane-record-slow``), which takes the netlists
as they are. The recorded runs name the bench command, which is the same
either way.

Run
---

``make drift-typ`` and ``make drift-slow`` started together, and
``make netlist`` again alone before ``make drift-slow``.
