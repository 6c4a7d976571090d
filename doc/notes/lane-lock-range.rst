lane_lock: lock range through the clock front
=============================================

Row ilo_lock is measured with 500 MHz bench pulses of 120 ps on p0, while the
lane's ring is pulled by pulse_inj, whose pulses are 127, 156 and 106 ps wide
at typ, slow and fast and come from both edges of the pad clock. Bench
``lane_lock`` gives the lock range that the lane sees: the ring and its loads
as in ``ilo_alone``, on the same ideal tune current, driven by a 250 MHz pad
clock through 50 ohm with 60 ps edges into rx_term, pad_esd and 5 fF of wire,
then clk_amp and pulse_inj at phase_sel 0, as in the sweep decks of
``ilo_phase``. Free-running frequencies come from the ring alone, as in
``ilo_alone``. The lock rule and the search are those of ``ilo_alone``, with
40 ns of settling for clk_amp's bias. No row reads it; ``make lane-lock``
records it in ``runs/lane_lock_*.txt``.

Results
-------

``make lane-lock`` (schematic), beside ``make ilo-alone`` on the same
schematic, both with the 5 ps rule. Rejects counts the runs of lane_lock
rejected for their swing:

======  =========  ==============================  ===========  =======  ======
Corner  lane_lock  Edges (free-running MHz)        ilo_alone    Rejects  CPU s
======  =========  ==============================  ===========  =======  ======
typ     0          500 MHz itself not locked       108.97       8        278.5
slow    22.38      396.75 and 522.38               126.83       10       702.6
fast    110.92     610.92, lower side past 387.87  116.86       0        660.3
======  =========  ==============================  ===========  =======  ======

At fast, where pulse_inj is narrowest, the lane sees 6 MHz less than the bench
pulses give, close to the 111.6 MHz that the ring alone locks with 106 ps
pulses. Every run there swings by 1.5 ps or less, so the 5 ps rule takes
nothing away. At typ and slow the rule sets the figure.

The pulses after the rising and the falling pad edge are not alike, so
alternate pulse intervals differ, and the ring passes that alternation on to
its edges by an amount that depends on the detune. At typ the swing is 1.4 ps
with the ring free-running at 389 MHz, 6.0 ps at 500 MHz and 6.2 to 6.8 ps
above it, so no current at or above 500 MHz meets the 5 ps rule and the
figure is 0. At slow the swing stays under 5 ps only from 397 to 522 MHz.
