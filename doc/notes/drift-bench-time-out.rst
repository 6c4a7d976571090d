Drift bench: time-out at typ
============================

``make drift-typ`` stopped with "the command of bench drift had not finished
after 20 minutes". The bench had read every point and was in its last
free-running decks. The recorded run at typ before had cost 1188 CPU s, just
under the 20 minutes of wall time that ``signoff/becil.toml`` allows, and this
run went side by side with bench drift at slow and other work at a load
average of about 7 on the 8 cores.

Cause
-----

The free-running readings (the coarse pick, the zero-detune code and the
ring at each of the ten points) ran the whole receiver clock path with one pad
edge, for about a third of the bench's wall time. Only the ring's frequency is
read there.

Fix
---

The free-running readings run the ring and ``ilo_dac`` alone, as the model's
coarse count and bench ``ilo_phase`` do (``drift::ring_deck`` and
``blocks::free_counts``). At typ the free-running MHz of the six codes moved by
0.2 MHz at most (375.0, 439.8, 493.1, 542.2, 584.7 and 609.1 MHz against 375.0,
439.8, 493.2, 542.3, 584.7 and 609.3 in the stopped run), and the point
readings that both runs printed (two at typ, six at slow) by 0.09 MHz at most.
The bench then cost 1025.7 CPU s at typ and 789.3 s at slow, and the typ run
took 17.3 minutes at the same load, still within 3 minutes of the limit. The
limit in ``signoff/becil.toml`` should be raised to 40 minutes, since no row
reads the bench.

Run
---

``make drift-typ`` and ``make drift-slow`` on the schematic, side by side,
once with the clock-path decks (stopped at typ, not kept) and once with the
ring alone (``runs/drift_typ.txt``, ``runs/drift_slow.txt``).
