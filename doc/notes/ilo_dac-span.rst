ilo_dac: span set by the corner spread of the ring
==================================================

At a fixed tune current the ring runs about 15 % slower at the slow corner and
15 % faster at the fast corner, and its frequency grows only as about the 0.6
power of the current. The lock band at 500 MHz therefore needs very different
tune currents (hand-made decks with an ideal current, MIM node capacitors and
injection nMOS 2.5 um):

======  ==================  ===================
corner  lock band (uA)      band centre (MHz)
======  ==================  ===================
typ     13 to 32            493
slow    22 to 58            497
fast    10 to 24            507
======  ==================  ===================

We first tried to make the reference follow the ring. A plain resistor
reference and a Vgs over R reference both give about 25 % less current at slow
than at typical, the wrong way. A beta multiplier on rppd gives 11 % more at
slow and 10 % less at fast, the right way but far too little, and a scaled-down
copy of it in weak inversion turned the wrong way again.

The DAC has a corner-flat reference (the beta multiplier, copied at 1/16 into
the unit diode) and a wide span. The first span (10.6 uA plus 0.33 uA a code)
put the centre of lock at code 37 at typical and left the slow band beyond
code 127. After the node capacitors became gate loads (ilo-mim-spread) the
bands narrowed to about 13 to 33 uA at typical, 11.5 to 28 uA at fast and 19
to 40 uA at slow, and the span is now 11.8 uA at code 0 plus 0.21 uA a code
(39.1 uA at code 127, from a DC run of the DAC into 0.5 V at each corner). The
current moves by less than 2 % over the corners.
