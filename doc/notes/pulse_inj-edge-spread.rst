pulse_inj: output edges leave the 30 to 50 ps window
====================================================

The output inverters drive one 4 um injection gate and 10 um of route. Their
10 to 90 % edges move with MOS strength, by about 1.6 to one between slow and
fast, while the window allows 1.67 to one.

First try
---------

A 1.5 um rppd in series with each output kept the edges near the middle at
typical (60 ps rise, 46 ps fall with a 2u/3u inverter), but the series
resistor did not narrow the spread, because the MOS driver and the slow
decoder edge still set most of it.

Now
---

The resistor is gone and the inverter is 2.2 um / 3.4 um. The clk_front bench
gives:

=======  ============  ============
Corner   edge_rise_ps  edge_fall_ps
=======  ============  ============
typ      36.0          40.1
slow     49.1          55.3
fast     27.1          29.6
=======  ============  ============

The fall at slow and both edges at fast miss the window. This is open.

Run
---

``signoff sim signoff/becil.toml clk_front`` at typ, slow and fast.
