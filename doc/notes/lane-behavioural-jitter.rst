Lane: behavioural clock blocks fail the lock check
==================================================

With the behavioural ``clk_amp`` and ``pulse_inj`` in place, the clock-path
deck reported the ring unlocked at every code. The slicer clocks alternated
between 1.99 and 2.01 ns periods, and the pulse edges moved by up to one time
step.

Cause: the stand-ins switched through hard comparisons and XSPICE bridges.
A bridge samples its input only at analog time points, so each edge carries
up to a time step (20 ps at the lane's step limit) of jitter. The lock check
allows 2 ps of period error and 5 ps of phase drift.

Fix: the behavioural clock amplifier and pulse generator are smooth analog
functions (``tanh`` and an analog XOR), so their edges are interpolated like
any transistor node. The lock check also compares pairs of edges, since
alternate pulses sit apart by the duty-cycle error of the forwarded clock.
