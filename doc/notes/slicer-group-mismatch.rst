Trim step above 3 mV from group mismatch
========================================

With the warm-up cycle in place, slicer 3 of typical sample 1 still stepped
3.3 mV from code 31 to code 32, against a nominal step of 1.7 mV.

Cause
-----

The capacitor groups were drawn as one unit device with ``m`` of 2 to 32. The
kit applies its width and length spread once per instance, so a whole group
moved as one unit width: 4 nm on 0.15 um is 2.7% of 32 units, close to one
unit of error at the MSB.

Fix
---

Each group is now one device with 2 to 32 fingers of 0.15 um (``ng``), which
is how it would be drawn. The width spread then applies to the whole device
width and the threshold spread scales with the gate area as before.

Run
---

Sample 1 header and netlist from the typical run, rerun by hand in
``/tmp/slicer/dbg`` with ``dbg2.tcl``.
