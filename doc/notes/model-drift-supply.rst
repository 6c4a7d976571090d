Model: supply drift of the clock path
=====================================

Bench ``drift`` moved slicer 0's clock by -4.36 ps/mV of receiver supply at
typical, while the model's formula on the bench's own block figures gave
-2.70 ps/mV, 62 % of it. At slow and fast the formula gave 73 % and 58 %.
Temperature agreed within 0.14 ps/C at every corner.

Cause
-----

The formula had two terms, the locked ring's share of the free-running drift
and ``clk_buf``'s delay drift. We saved ``clk`` and ``p0`` in the bench's point
decks and split the shift of slicer 0's clock into stages. At typical:

==================================  ========  ========
Stage                               ps/V      ps/C
==================================  ========  ========
``clk_amp``, pad to ``clk``         -218      -0.04
``pulse_inj``, ``clk`` to p0 pulse  -871      +0.19
ring, p0 pulse to ph0               -1392     -1.86
(free-running share)                -824      -1.76
(the ring's own delay)              -568      -0.10
``clk_buf``, ph0 to ck0             -1874     +0.44
whole path                          -4355     -1.26
==================================  ========  ========

Two terms were missing. The injection path (672 ps from the pad to the pulse)
moves like any CMOS delay, and the locked ring's delay behind its pulse moves
at a fixed detune. Both are small per degree, which is why temperature agreed.
At the zero-detune code the ring's own term is -829 ps/V, so it depends on the
lock point as well.

While checking the model's own drift runs we found that ``blocks::drift`` ties
t0 of each ring's ``clk_buf`` high, which is code 1 and not the code 128 of its
comment. The model's ``clk_buf_mid_ps`` (1036 ps at typical) and
``clk_buf_ps_per_v`` (-1446) are code-1 figures. With t7 high the same deck
gives 1476 ps and -1869 ps/V, against the bench's -1874.

Fix
---

- ``clock_ps_per_v`` = ``locked_ps_per_mhz`` x ``ring_mhz_per_v`` +
  ``inject_ps_per_v`` + ``lock_ps_per_v`` + ``clk_buf_ps_per_v``, and likewise
  per degree (``model/drift.py``).
- Each supply of the drift runs carries the pad clock through ``pad_esd``,
  ``rx_term``, ``clk_amp`` and ``pulse_inj`` into a ring of its own at code 64.
  Its pulse gives ``inject_ps_per_v``, and its ph0 behind the pulse, less the
  free-running share at code 64, gives ``lock_ps_per_v``.
- The bench takes the ring's own term at the zero-detune code and applies it
  at the trained code, as the model applies code 64's.

On the bench's own figures the formula now gives 1.06 / 1.00 / 1.03 of the
measured slope at typical / slow / fast (0.62 / 0.73 / 0.58 before). The
model's own drift runs with the path give -4.24 and -3.06 ps/mV at the bench's
codes at typical and fast, 0.97 and 0.92 of the bench. At slow their path ring
at code 64 sits at its lock edge and is still moving at -5 % supply, so the
model stops with that message until the drift runs move to the picked coarse
code.

The drift runs' path and the ``clk_buf`` code belong to ``blocks::drift`` and
are to be merged with the coarse-range ports.

Run
---

Bench ``drift`` at every corner (``make drift``, ``runs/drift_*.txt``), and a
study deck by hand at typical with the ring at codes 56 and 99 at three
supplies. ``blocks::drift`` with the path and ``clk_buf`` at code 128, by hand at
typical, slow and fast, read by ``model.drift`` and the phase tables of
``tests/cases/model_*``.
