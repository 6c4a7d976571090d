False ISI from the bench's settling
===================================

The first pulse responses ended 0.33 mV below the quiet level before the
victim bit, 12 ns later, and the crosstalk records ended at the same offset.

Cause
-----

The bench settles slowly over the run. Peak distortion sums the magnitude of
every later UI of a record, so a constant 0.3 mV over 24 UI of victim and 16 UI
of each neighbour took about 10 mV off the eye.

Fix
---

Each record is taken against a line through the quiet levels before it and
before the next record. The typical eye at the slicer went from 443.8 to
453.6 mV, and every tail now ends within 0.01 mV of zero.

Run
---

``blocks::pulses`` at typical on the schematic (bench ``model_blocks``).
