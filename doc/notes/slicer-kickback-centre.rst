Trim range short at slow from kickback offset
=============================================

With the trim centred by one fixed unit on each side, the nominal slicer
behind its calibration mux read +14 mV at code 32 at every corner (14.1 mV at
typical, 14.3 mV at slow, 14.8 mV at fast). At slow the offset at code 0 was
only -32.7 mV, short of the -40 mV target.

Cause
-----

The input sees the mux gate and the 50 ohm source, about 350 ohm at slow,
while ref comes straight from the reference rail. The kickback at the start
of evaluation therefore pulls in down for longer than ref, and the slicer
needs a higher input to trip.

Fix
---

The fixed on-unit on xn became 15 units (M49). The 14 extra units pull the
threshold down by about the same amount at every corner. The nominal offset
at code 32 is now +4.3 mV (typical), +2.3 mV (slow) and +6.0 mV (fast), and
the reach at slow is -42.3 to +41.8 mV.

Run
---

``signoff sim signoff/becil.toml slicer_offset --corner slow --samples 0``
before and after the change (``build/signoff/h3_offset_slow``).
