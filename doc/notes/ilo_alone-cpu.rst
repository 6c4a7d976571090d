ilo_alone: 7.3 to 8.2 CPU-min a corner
======================================

Bench ``ilo_alone`` cost 491.7, 463.3 and 440.1 CPU s at typ, slow and fast
in its old records, against 5 CPU-min in the plan. The figure it gives
(ilo_lock) is the nearer of the two lock edges, measured as the free-running
frequency at the last tune current that locks.

Cause
-----

Each corner ran 17 to 19 lock runs of 171 ns and 6 or 7 free runs of 40 ns,
about 3200 to 3500 simulated ns at 0.14 CPU s a ns.

- The search bisected both edges six times, though only the nearer one sets
  the figure, and it reached them by factors of the centre current (0.5, 0.2,
  0.1 and 0.05 below, 2, 4 and 8 above), so most runs sat deep inside the band.
- Every lock run went the whole 171 ns, also where the ring slipped within the
  first few ns of the watch.
- Each run settled for 40 ns before the watch and ran 30 ns after the 50 ps
  step. In the runs we read, at typ and fast and near both edges, the phase
  was final two pulses after the start and after the step.
- Free runs read the frequency over the last 20 ns of 40 ns. A window from
  5 to 20 ns gives the same frequency within 0.02 MHz on every free run of the
  typ record.

Fix
---

- ``ring::lock_search`` steps both sides outward by distance from 500 MHz
  (112, 160, 220, 300 and 400 MHz), at currents interpolated on log current
  and log frequency between free runs, and bisects only the side that fails
  first, down to 2 MHz of free-running frequency (the old six steps over a
  factor of 2 resolved 1.1 % of current, 0.6 to 3.5 MHz). The other side is run free
  at its furthest lock, and only where that is short of the figure is it tried
  just beyond the figure, and bisected if it fails there.
- The deck's control section checks ph0 every 4 ns from the start of the
  watch and stops the run at a slip, a missing or extra edge, or a swing of
  5 ps or more (``ring::slip_control``). The bench then checks the edges of
  the run for the same cause.
- 20 ns of settling and 20 ns after the step. A ring that has not settled by
  then fails the watch's drift rule, so this can only narrow the band.
- Free runs of 20 ns, read after 5 ns, and run again for 40 ns where the ring
  is too slow for three edges.

The watch stays at 100 ns and the step at 50 ps, as finding L1 requires, and
the figure keeps its definition.

Runs
----

``make ilo-alone`` (schematic, ``runs/ilo_alone_typ.txt``, ``_slow.txt``,
``_fast.txt``):

======  ========  ==========  ============  ======  ===========
Corner  Lock MHz  Lock runs   Free runs     ns      CPU s (old)
======  ========  ==========  ============  ======  ===========
typ     108.97    8           5             1180    211.4 (491.7)
slow    126.83    10          7             1202    212.1 (463.3)
fast    116.86    9           5             1073    170.1 (440.1)
======  ========  ==========  ============  ======  ===========

Simulated ns that each change saved, taken one after another in the order of
the table against the old counts:

==================================  =====  =====  =====
Change                              typ    slow   fast
==================================  =====  =====  =====
Search                              1941   1177   1428
Settling and recovery               240    300    270
Stops in the watch                  48     348    296
Free runs                           100    140    100
==================================  =====  =====  =====

At 0.16 to 0.18 CPU s a ns in the new runs, the search saves 190 to 350 CPU s a
corner, the shorter settling and recovery 40 to 55, the stops 9 to 60, and the
free runs about 20. The CPU of one search moves with the machine's load. The
same 1417 ns at typ, with 30 ns free runs, cost 229.7, 275.3 and 299.7 CPU s in
``make ilo-alone`` at 8a9cb17, 07da352 and 7bee59c within the hour (records
since replaced), so simulated ns are the steadier measure.
