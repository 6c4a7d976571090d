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

``scripts/netlist.tcl`` now has xschem write each cell into a folder of its
own (``build/netlist.PID``) and renames the checked netlist into
``build/netlist``. A rename replaces the file in one step, so a second run, or
a bench that reads the netlists meanwhile, finds either the old netlist or the
new one, never none. Corners can be started side by side with plain ``make``
again; ``make -o netlist`` still skips the netlisting.

Run
---

``make drift-typ`` and ``make drift-slow`` started together, and
``make netlist`` again alone before ``make drift-slow``.

After the fix, two ``scripts/netlist.tcl`` runs started together in one clone
both exited 0 with all 15 cells, and the netlists matched those of the main
checkout apart from the schematic path in their first line.
