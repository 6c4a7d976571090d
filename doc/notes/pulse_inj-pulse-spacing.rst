pulse_inj: alternate pulses shifted by 25 ps
============================================

The first phase splitter fed the true clock through an inverter and the
complement through a pass gate. The pulses after rising and falling clock
edges were 2025 ps and 1975 ps apart at typical, a 25 ps shift against the
duty-cycle budget of 20 ps.

Cause
-----

The pass gate was faster than the inverter, but its output had a slow edge,
so the inverters that followed it switched late. Tuning the pass gate alone
could not close the gap. A further 6 ps came from the merge NAND, whose two
inputs sat at different positions in the nMOS stack.

Fix
---

The pass gate (M3, M4) and a matched inverter (M5, M6) now each drive an
identical final inverter (M7 to M10), so clk_true and clk_comp have the same
edge. A half-strength cross-coupled pair (M11 to M14) pulls their crossings
together. The merge gate has two mirrored stacks (M51 to M54). The injector's
own share of pulse_skew_ps is now under 2.5 ps at every corner, and the
remainder follows the duty cycle of clk_amp.

Run
---

Prototype decks of the injector run by hand outside the repository at typ,
then ``signoff sim signoff/becil.toml clk_front`` at typ, slow and fast.
