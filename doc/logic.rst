Training logic
==============

The logic is not built yet. This note holds the rules that it must follow
when it is, so that the cases found against the plan are not lost.

The sequencer trains the 16 lanes in turn on the 125 MHz word clock:
offset calibration of each slicer, then a sweep of ``phase_sel`` and
``detune``, then each slicer's clock trim. Every wait has a time-out, and a
lane that cannot finish ends in ``FAIL`` with a flag, never in a hang.

Rules
-----

- Calibration binary-searches each slicer's 6-bit trim on output density
  with ``cal`` high. A slicer whose output never changes sign over the range
  ends the lane in ``FAIL`` with ``offset_range``.
- A phase setting is good only if a full window of words arrived with no
  FIFO flag and no checker error, so unlocked codes, a stopped ring and 2:1
  locking score bad.
- Detune is measured from the middle of the locking codes found for that
  ``phase_sel``, not from the DAC's code 64, because code 64 is not zero
  detune at every corner. The sweep takes the centre of the longest good run
  and, between equal runs, the one nearest that middle.
- Each slicer's clock trim (8 bits, code 128 at mid-range) is swept until
  both edges of that slicer's eye are found. A slicer whose two edges are not
  both found is flagged, and its trim is not centred on one edge.
- After training, detune is corrected in the background from the drift of
  the ring's phase, or a drift monitor requests retraining before the timing
  margin is used up. Supply and temperature can move the free-running
  frequency by several percent after training.

Ports
-----

=========================  =====  ==========================================
Port (per lane)            Width  Function
=========================  =====  ==========================================
``trim0`` .. ``trim3``     6      slicer offset trims, 32 is zero
``clk_trim0`` .. ``3``     8      slicer clock delay trims, 128 is mid-range
``cal_en``                 1      slicer inputs to ``vref``
``phase_sel``              2      injection point
``detune``                 7      ring detune DAC, a higher code runs faster
``rx_d``                   8      received word, in
``rx_clk250``              1      ring clock divided by two, in
=========================  =====  ==========================================
