Model bench CPU by deck
=======================

Bench ``model`` cost 939 CPU seconds at typical at a load average of about 4
on the 8 cores, against 480 s (8 CPU minutes) in the plan. The same work cost
1398 s in the clean-clone signoff run, where every core was busy, and 1101 s
in a second run at a load average of about 5.6, all with identical figures and
codes. The bench now prints the CPU seconds of each deck and step, so the
split below (the 939 s run) comes from the bench itself.

===============  ============  =============  ===========
Step             CPU s         Simulated ns   CPU s a ns
===============  ============  =============  ===========
pulses           33.7          38             0.89
offsets          104.9         10 runs of 22  0.49
trims            42.4          12             3.5
slicer_timing    141.5         73.5           1.9
drift            72.4          2 x 30         1.2
phase_sweep      466.4         750            0.62
jitter           68.7          108            0.64
tables           0.8
training         7.0
budget           1.2
total            939.0
===============  ============  =============  ===========

Cause
-----

The phase sweep is half of the chain, and each of its 68 dwells is already as
short as the reading allows. The longest relock is 9.9 ns of the 10 ns dwell
(``relock_ns``), so a shorter dwell or a coarser code step leaves codes that
have not settled and moves the lock bands.

The settles that looked long have not ended either:

- In the sweep's first dwell, slicer 0's pair phase is within 1.5 ps of its
  final value after 16 ns but still moves about 0.04 ps a ns at 40 ns
  (353.3 ps at 20 ns, 351.6 ps at 50 ns). Starting the codes 20 ns earlier
  would move every phase of the table by about 1 ps.
- In the drift decks the ring's frequency settles within one period, but the
  ``clk_buf`` delay still moves by up to 1.7 ps between the 10 to 20 ns and
  the 20 to 30 ns windows. ``clk_buf_ps_per_c`` is 6.6 ps over the 20 C step,
  and a 20 ns run would move it by about 7 %.
- In the trim deck the delays after the first edge agree within 0.6 ps, and
  an 8 ns run moves the trim table by 0.12 ps at typical. At slow, the codes
  that delay by more than the 2 ns period pair their first output edge with
  the second input edge, and that first edge is up to 5 ps off. A shorter run
  would give it a third of the mean instead of a quarter, for 14 CPU s.

The simulator settings give nothing either. On the trim deck a 40 ps step
limit took 51.7 CPU s against 48.2 s at 20 ps, a 20 ps output step 48.0 s,
and KLU 51.1 s. Device evaluation is about 70 % of the time at 3.5 Newton
iterations a time point, so the cost follows the devices and the simulated
time.

Result
------

The block chain and jitter run stay at 930 to 1130 CPU s a corner on a partly
loaded machine and about 1400 s in a full signoff run, since the CPU seconds
of the same deck grow with the load (the phase sweep took 466, 586 and 601 s
in three runs). Reaching the plan's 8 CPU minutes would take a sweep that
reads fewer codes or a shorter dwell, which changes what the model measures,
so it is left as a pending row. Bench ``lane`` adds the 122 ns transistor
lane, which cost 604 CPU s (4.95 s a simulated ns) in a run at a load average
of about 7, for 1750 s in all against the plan's 17 CPU minutes.

Run
---

``signoff sim signoff/becil.toml model --corner typ -j 1`` and
``signoff sim signoff/becil.toml lane --corner typ -j 1`` on the schematic,
with the figures ``NAME_cpu_s`` of the benches. The settles were read from the
run's ``phase_sweep.txt``, ``drift_base.txt``, ``drift_other.txt`` and
``trims.txt``, and the simulator settings were timed on its ``trims.sp`` by
hand.
