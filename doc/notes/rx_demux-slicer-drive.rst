Demux bench drove its data kinder than the slicers
==================================================

The demux bench changed each latch output 100 or 250 ps after its clock edge
with 50 ps edges, and its clocks were ideal 50 ps pulses behind 50 ohm
(design review L6). The slicer and ``sr_latch`` resolve a 20 mV input in up
to 0.59 ns at slow, so the first retiming step (``d0`` on ``ck180``, 1 ns after
``ck0``) was never tested with the data as late as the lane gives it.

Fix
---

The bench now drives ``rx_demux`` from the receiver's own front end: one pad
with ``rx_term``, ``pad_esd`` and a 50 ohm source, the shared vref network,
four ``rx_calmux`` and four slicers at trim code 32, and four ``sr_latch``
with 3 fF of route on ``d0`` to ``d3``. Bit 4g+K of the PRBS7 stream is at
the pad for the 500 ps centred on the edge of ``ck(90K)`` in group g. Even
groups sit 20 mV either side of vtt and odd groups 150 mV, so the latches
change both late and early. Each clock phase comes through a copy of
``clk_buf``'s last two stages and its output resistor. The latency is now
referred to the measured first edge of ``ck0``, and every margin loop stops
the run when its net does not change or its clock has no edge in the window.

Results
-------

``signoff sim signoff/becil.toml demux --corner CORNER -j 1``, schematic,
14 words checked at each corner:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ, old drive
     - typ
     - slow
     - fast
   * - word_errors
     - 0
     - 0
     - 0
     - 0
   * - setup_ps (worst retiming step)
     - 746
     - 598
     - 431
     - 711
   * - hold_ps
     - 603
     - 643
     - 704
     - 604
   * - gear_setup_ps / gear_hold_ps
     - 1005 / 955
     - 1004 / 955
     - 1004 / 940
     - 1007 / 968
   * - latency_ps
     - 7755
     - 7765
     - 7873
     - 7689
   * - cpu_s
     - 60
     - 168
     - 201
     - 188

The old drive at typical was rerun by hand from the earlier deck with the
typical corner's models (``ngspice -b``, 60 CPU seconds). The late data took
148 ps of setup margin at typical and leaves 431 ps at slow.
