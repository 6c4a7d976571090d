Lane phase sweep at slow: time step too small on the extracted ring
====================================================================

The first clean-clone run with the drawn ring (commit b764f86) lost bench lane
and bench model at slow before either reached its lane deck. The phase sweep of
the block simulations, which reads slicer 0's clock for every detune code and
phase select, stopped at 141 ns::

    doAnalyses: TRAN:  Timestep too small; time = 1.41e-07, timestep = 2.5e-23:
    trouble with node "vdd_clk#branch"

The same deck stops at the same time when run again. Typ and fast ran through.

Cause
-----

141 ns is a rising edge of the bench's 250 MHz clock source, 1 ns after a
detune code change at 140 ns. The named branch is the supply of the
forwarded-clock driver, which draws no current until that edge, so ngspice
names it but it is not where the trouble starts: the ring's nodes are the only
part of the deck that changed. With ``.option xmu=0.45`` the deck stops at the
clock edge at 133 ns instead, after the code change at 130 ns. Up to that
point the 20 ps step cap of the block decks also read the ring's clock late.
Against the same deck with a 10 ps cap, slicer 0's last rising edge at each
code came 6.3 to 10.0 ps later where the ring had settled, and up to 80 ps
either way at the three codes where it was still pulling in:

================================  ===========================  ==================
Deck, 0 to 150 ns at slow         Stopped                      ck0 edges against 10 ps
================================  ===========================  ==================
trapezoidal, 20 ps cap            at 141 ns                    6.3 to 10.0 ps late
trapezoidal, 20 ps, xmu 0.45      at 133 ns                    (not compared)
Gear, 20 ps cap                   no                           17 to 35 ps late
trapezoidal, 10 ps cap            no                           reference
================================  ===========================  ==================

Fix
---

The phase sweep runs with the 10 ps step cap that bench ilo_phase uses; the
other block decks and the lane deck keep 20 ps. Gear was not taken, because it
moved the settled edges by 17 to 35 ps at 20 ps, and at 10 ps it moved a steep
step of ilo_phase by 11.7 ps (``doc/notes/ilo-phase-cpu.rst``).

Runs
----

Extracted ring, slow corner. The deck ``phase_sweep.sp`` from the clean-clone
run's bench lane, run again by hand as it was, then cut to 150 ns with each of
the four settings above; the edges were read from ``v(ck0)`` at half the
supply.
