pulse_inj: RC pulse width spreads wider than the window
=======================================================

The first one-shot took its width from an rppd and cap_cmim delay alone. Over
the corners the width moved by +30 % at slow and -23 % at fast, against a
window of 100 to 125 ps (about +-11 %).

Cause
-----

The kit moves rppd and cap_cmim the same way in each corner (rppd 234 / 286
ohm per square, cap_cmim 0.9 / 1.1 times nominal, plus the rppd temperature
coefficient), so the RC product alone spreads by about +22 % and -20 %. The
inverters that drive and sense the ramp add MOS delay, which spreads by about
+37 % and -27 %. No RC delay built from these two kit parts can hold +-11 %.

Fix tried
---------

The start of each pulse is delayed by an inverter with a long-channel nMOS
(w 0.5 um, l 0.88 um), so the width is the RC delay minus a MOS delay that
spreads faster than RC. In the prototype this brought the corner widths within
about 15 % of each other (slow and fast now land within 3 ps of each other),
but typical sits on top of a curve and stays about 30 ps above the two
corners.

Status
------

Replaced. The window is now 100 to 200 ps at every corner and crossing, and
the width is a sum of an RC delay and two gate delays (pulse_inj-crossed-corners).

Run
---

Prototype decks of the injector run by hand outside the repository at typ,
slow and fast (rppd length 5 to 13.5 um, long-channel length 0.5 to 1.3 um),
then ``signoff sim signoff/becil.toml clk_front`` at each corner.
