Offset bench cost after the shared-reference deck
================================================

``slicer_offset`` cost 78 CPU seconds a sample at typical on this machine
(``signoff sim signoff/becil.toml slicer_offset --corner typ --samples 2``,
schematic, 156 CPU seconds for two samples) and 75 CPU minutes over the 36
samples of the clean-clone run, against 1 CPU minute a sample in the plan.
The deck of the receiver's shared reference, pad and quadrature clocks
costs about 0.7 CPU seconds a simulated ns, more than the old deck, because
the four clocks and the pad switch at different times within each cycle.

Cause
-----

Each sample ran a trim search and two bisections of 11 steps, one over six
sweep codes and one at the trimmed code, and every run began with a warm-up
cycle that was not read: 117 cycles of 2 ns in all.

Fix
---

- Each slicer clock is high at the operating point and falls half a period
  before its first read edge. The tail then starts near ground, as in steady
  clocking, so the warm-up cycle is gone. Offsets read in the first and in
  later cycles at the same code agreed within 0.5 mV.
- One bisection measures code 32 (raw, 7 steps over +-64 mV, a 1 mV final
  bracket) and the trimmed code (residual, 7 steps over +-16 mV, 0.25 mV)
  side by side. A residual outside +-16 mV is bisected again over
  +-128 mV.
- The reach and step of the trim (codes 0, 31, 32, 33, 62 and 63) left the
  sampled bench. ``make slicer-trim`` runs them as bench ``slicer_trim``
  (``slicer_offset.tcl --sweep``) at every corner without mismatch.
- Each run's settings and measures go to ngspice in one batch.

A sample now takes 6 search runs and 7 bisection runs, each of 2 cycles.

Run
---

``signoff sim signoff/becil.toml slicer_offset --corner CORNER --samples 12 -j 2``
(schematic, ``runs/slicer_offset.txt``), with other benches running on the
machine:

.. list-table::
   :header-rows: 1

   * - Corner
     - cpu_s a sample
     - Whole command, CPU s
   * - typ
     - 28 to 57
     - 487
   * - slow
     - 30 to 51
     - 497
   * - fast
     - 39 to 52
     - 536

The 36 samples cost 25.3 CPU minutes, 42 CPU seconds a sample, against
75 CPU minutes before.
