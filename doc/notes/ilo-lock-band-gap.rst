ilo_alone: typical lock band broken above 609 MHz
=================================================

With the 120 ps bench pulses on p0, the ring alone at typical locks from
500 MHz up to a free-running 609 MHz (35.65 uA of tune current), fails from
there to at least 39.5 uA, and locks again from 40 to at least 47.2 uA. The
old bench placed its upper edge at 48.8 uA (700 MHz, 200.1 MHz of lock
range).

Cause
-----

In the gap the ring is not locked by the bench's own rule. At 35.9 to
37.5 uA it holds the pulses for the whole 100 ns watch, but the 50 ps step of
the pulses gives ph0 one extra rising edge, so the ring gains a cycle before
it settles at its old phase again. From 38.5 to 39.5 uA it slips within the
watch. The
old bench's lock test, run by hand at 36.82 and 38.5 uA, rejects both as well.

The old search doubled the tune current from the 500 MHz centre (23.6 uA),
found lock at 47.2 uA and bisected between 47.2 and 94.4 uA, so it never ran
a current inside the gap. Its 200.1 MHz is the far edge of a second band, not
the edge of the band that holds 500 MHz.

We take the gap to be another face of the reset injection (finding T1). The
ring restarts on each pulse, and whether a pulse that comes 50 ps late adds
an edge depends on where the ring's own next edge falls.

Fix
---

``ring::lock_search`` goes outward from 500 MHz in steps of distance (110,
160, 220, 300 and 400 MHz either side of 500 MHz) and bisects between the last
step that locked and the first that did not. The first failure met on the
way ends the band. A gap narrower than one step that lies between two steps
that lock is still not seen, so the figure is the edge of the band as far as
these steps show it.

Runs
----

Lock runs at typical across the gap (``ring::lock_test`` on the header and
netlist of the run below, schematic, ``runs/ilo_alone_typ_band.txt`` with its
command, 190.4 CPU s):

==========  ======================================
Tune uA     Result
==========  ======================================
35.0        locked
36.0        slip after the step, stopped at 125 ns
36.82       slip after the step, stopped at 125 ns
37.5        slip after the step, stopped at 125 ns
38.5        slip in the watch, stopped at 25 ns
39.0        slip in the watch, stopped at 25 ns
39.5        slip in the watch, stopped at 25 ns
40.0        locked
44.0        locked
47.2        locked
48.8        swing of 5 ps or more, stopped at 25 ns
==========  ======================================

The old bench's lock test, run by hand at 36.82 and 38.5 uA on the same
netlist, gave "not locked" at both. At 48.8 uA, the old upper edge, the
ring now fails the 5 ps rule as well.

``make ilo-alone`` (``runs/ilo_alone_typ.txt``, schematic) puts the upper
edge at 35.65 uA, free-running 608.97 MHz, with the lower side locked at
110.8 MHz. The figure at typical is 108.97 MHz, below the 110 MHz of
ilo_lock.
