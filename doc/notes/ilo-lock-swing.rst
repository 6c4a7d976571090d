ilo_alone: a period-two orbit read as lock
==========================================

Bench ``ilo_alone`` counted a ring as locked where its phase against the
pulses stayed within a 40 ps span over the 100 ns watch and drifted by 4 ps or
less. A ring whose alternate edges sit up to 40 ps apart met that rule, so a
stable period-two orbit at a lock edge was read as lock.

Cause
-----

At slow the orbit is there. With the bench pulses, tune currents just above
the lower edge give a ring whose edges alternate between two phases and stay
so for the whole run: at 16.43 uA they fall 184 and 196 ps after the pulse
(12 ps apart), at 14.46 uA 166 and 243 ps (77 ps apart). The old rule accepted
the first. Its figure at slow (140.4 MHz, lower edge 15.81 uA) lay in that
region.

The recovery test had a smaller fault of the same kind. It compared the mean
phase of the last 10 edges before the 50 ps step with the mean of the last
5 edges, so an alternation moved the comparison by a tenth of its swing.

Fix
---

A lock now counts only where the phase moves by less than 5 ps from one edge
of ph0 to the next, over the whole watch and over the last 10 ns after the
step, besides the span and drift rules of before (``ring::lock_verdict``).
The means before the step and at the end are over 4 edges each, so that an
alternation cancels. The slip watch in the deck stops a run at the first
4 ns window of the watch whose two edges are 5 ps or more off 2 ns, so a
rejected orbit costs a few ns instead of the whole run. The bench counts the
runs rejected this way (``swing_rejects``), and ``--swing-limit`` sets another
limit for runs by hand.

The same rule holds in bench ``lane_lock``, where the pulses after the rising
and falling pad edges are not alike and the swing includes the ring's answer
to that alternation.

Runs
----

``make ilo-alone`` and ``make lane-lock`` (schematic, ``runs/ilo_alone_*.txt``,
``runs/lane_lock_*.txt``) with the rule, and the same benches run by hand
with ``--swing-limit 1000`` on the netlist and header of those runs
(``runs/ilo_alone_slow_no_swing.txt``, ``runs/lane_lock_typ_no_swing.txt``,
``runs/lane_lock_slow_no_swing.txt``, with their commands). Where no run was
rejected for its swing, the search takes the same path without the rule, so
the figure is the same.

=========  ======  ==============  ===============  ============================
Bench      Corner  With rule MHz   Without MHz      Runs rejected for the swing
=========  ======  ==============  ===============  ============================
ilo_alone  typ     108.97          108.97           0
ilo_alone  slow    126.83          141.27           4
ilo_alone  fast    116.86          116.86           0
lane_lock  typ     0               167.42           8
lane_lock  slow    22.38           110.62           10
lane_lock  fast    110.92          110.92           0
=========  ======  ==============  ===============  ============================

Without the rule the lower edge of ilo_alone at slow lies at 15.74 uA, where
alternate edges sit 37.2 ps apart, as in the old record (140.4 MHz at
15.81 uA). Through the clock front at typ the ring holds steady up to
667.4 MHz, with alternate edges 39.4 ps apart there, but swings by 6.0 ps
already at 500 MHz.

