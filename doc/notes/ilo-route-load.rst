ilo: route load on the phase outputs
====================================

The ilo schematic carried about 2 fF on each of ph0 to ph270 for the route to
its clk_buf. Drawing the ring removed every wire load of the schematic, and the
extraction holds only the block's own 7.7 to 9.3 fF on each output. Neither
clk_buf nor ``spice/rx.sp`` added the route, so every bench ran the outputs
without it (design review D7).

Fix
---

- ``spice/rx.sp`` carries a kit ``cparasitic`` of 2 fF (about 20 um at
  0.1 fF/um) on each of ph0 to ph270, so the lane has the load and it follows
  the cap corner.
- The ring benches take the same load from the subcircuit ``ring_route`` of
  ``spice/free_ring.sp``. ``free_ring`` places it on its four outputs, and
  ``ring::route`` writes it flat into the decks that do not use free_ring
  (``ring::deck_text``, ``ring::alone_deck``, ilo_phase's sweep decks,
  ring_coarse and ``blocks::clock_receiver``). A test checks that rx carries
  the same value.

Results
-------

The outputs are buffered inside the ilo, so the load hardly reaches the ring
nodes. On the extracted ring:

==============================  ===============  ===============
Figure                          Without route    With route
==============================  ===============  ===============
ring_span typ ``zero_code``     37               37
ring_span slow ``zero_code``    66               66
ring_span fast ``zero_code``    67               67
ilo_alone typ ``lock_mhz``      184.59           184.60
ilo_alone slow ``lock_mhz``     136.59           136.59
ilo_alone fast ``lock_mhz``     136.32           137.83
ilo_alone typ ``ring_ua``       354.46           359.2
==============================  ===============  ===============

The free-running frequencies move by 0.02 MHz or less, and the ring draws
about 5 uA more at typ (four outputs of 2 fF at 1.2 V and 500 MHz). The lock
range at fast moved by less than the search's 2 MHz resolution, and ilo_lock
(110 MHz) stays met at every corner and crossing.

Runs
----

Without the route, the records of 26a9e64 (``runs/ring_span_*.txt``,
``runs/ilo_alone_*.txt``). With it, ``make ring-span`` and ``make ilo-alone``,
which wrote those files again.
