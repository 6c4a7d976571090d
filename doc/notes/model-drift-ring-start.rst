Model: a drift ring that never started
=======================================

In the clean-clone run of the training work, bench ``lane`` at slow stopped in
the model's budget step with "the ring does not oscillate at 1.197 V, 105 C".
The drift deck holds four free-running rings with their injection inputs tied
low. The operating point put every node of the ring at +5 % supply at exactly
0.5814 V, the balanced point of the two stages, and the noiseless transient
kept it there for all 30 ns. The same ring alone in a deck started on its own,
and the other three rings in the same deck started too, so only the solver's
path decided it. The schematic had not changed since the run before; the
slicer that loads the clock buffer had, which was enough to move the solution.

Each ring of the drift decks now gets one pulse on p0 at 1 ns, 170 ps wide
through 50 ohm, as the ring benches start a free-running ring with one clock
edge. Rerun by hand on the failing deck, the ring at +5 % runs at 2.053 ns and
the other three keep their periods within 0.5 ps.
