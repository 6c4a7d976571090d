Lane: codes reached the wrong ports
===================================

The first whole transistor lane at typical gave 13 errors in 152 bits, all on
slicer 2 and all a 0 read as 1 ahead of a 1. In the lane, ``ck0`` sat 190 ps
early and ``ck180`` 156 ps late against the clock-path deck that had chosen
the trims, while ``ck90`` and ``ck270`` agreed within 5 ps.

Cause: the bench listed the code nets for ``Xlane`` slicer by slicer, each
slicer's offset trim followed by its clock trim, while the ``lane`` subcircuit
takes all four offset trims first and then all four clock trims. The sources
were named right, but the instance joined them to the wrong ports.

Fix: the bench writes the code nets in the subcircuit's port order.
