line3: even-mode fringe of Garg and Bahl
========================================

The first per-unit-length set used (er/eeff)^(1/2) on the even-mode inner
fringe capacitance. Garg and Bahl give the fourth root. The error made the
ground capacitance 1 % too high and the coupling capacitance 8 % too low, with
Cm/C at 0.058 instead of 0.063.

We corrected the exponent and refitted. The loss did not move (2.99 dB).
fext_db fell from 47.3 dB to 45.6 dB, so the far-end coupling at 1 GHz is
1.7 dB stronger, and next_db fell from 33.6 dB to 33.2 dB. Both sets of figures
come from ``signoff sim signoff/becil.toml channel --corner typ`` before and
after the change.
