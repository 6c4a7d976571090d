First decision after the operating point reads high
===================================================

The first version of ``bench/slicer_offset.tcl`` read the raw offset at code 32
in the first clock cycle of each run and the other sweep codes in later
cycles. At typical with mismatch it reported ``lsb_mv = 6.0``. The code-32
offsets sat about 5 mV above the line through codes 31 and 33 (slicer 3 of
sample 1: 9.8, 15.8 and 15.2 mV).

Cause
-----

At the operating point the tail node floats up to the input level less a
threshold. In steady clocking it starts each evaluation near ground. The
first decision therefore sees a different kickback and a different offset.

Fix
---

Every run now starts with one warm-up cycle that repeats the first point and
is not read. The same sample then gave 12.3 mV at code 32 between 9.9 and
14.0 mV at codes 31 and 33.

Run
---

``signoff sim signoff/becil.toml slicer_offset --corner typ`` (12 samples),
then the same header and netlist of sample 1 rerun by hand in
``/tmp/slicer/dbg``.
