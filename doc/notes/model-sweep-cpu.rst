Phase sweep cost
================

A 30 ns trial of the phase sweep deck, with the whole receiver clock path as
``spice/rx.sp`` loads it, cost 105 CPU seconds (3.5 CPU s a simulated ns), so
the planned 100 ns of settling and 68 codes of 14 ns would have cost about
70 CPU minutes a corner against 8 for the whole model bench.

Cause
-----

Four ``clk_buf`` (137 devices each), four slicers and their latches, and
``rx_demux`` (368 devices) switch every nanosecond. The ring bench's 0.64 CPU s
a simulated ns holds for the ring and its buffers alone.

Fix
---

``rx_demux`` and ``clk_div2`` are left off the slicer clocks in the sweep and
the jitter run (2.5 CPU s a simulated ns), and each code dwells 10 ns, read over
the last 8 ns. The sweep is then about 810 ns, still about 34 CPU minutes a
corner, and the whole bench about four times the plan. The missing clock-pin
load of the demux is listed in the model's document.

Run
---

``phase_sweep.sp`` cut to 30 ns at typical, with and without ``rx_demux`` and
``clk_div2``, timed by hand.
