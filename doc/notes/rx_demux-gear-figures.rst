Demux bench: gear figures voided the run
========================================

What failed
-----------

After ``gear_setup_ps`` and ``gear_hold_ps`` were added, the slow and fast runs
of the demux bench (``signoff sim signoff/becil.toml demux --corner slow`` and
``--corner fast``, schematic) were voided with "vector gear_setup_ps is not
available or has zero length".

Cause
-----

The two vectors were first created inside the loop at the first 1:2 step, and
later steps compared against them with ``if (i gt 7) & (setup lt
gear_setup_ps)``. ngspice evaluates both operands of ``&``, so the comparison
also ran on the six earlier steps, before the vectors existed.

Fix
---

Both vectors are created with a large value before the loop, like
``setup_ps`` and ``hold_ps``, and the condition uses ``i ge 7``. The slow run
that followed completed with no ngspice error.
