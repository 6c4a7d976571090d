tx_drv: false operating point with a gate resistor
==================================================

The first slew control put a kit rppd (about 95 ohm) in series between the
last predriver inverter and the gate of the output stage. At the slow corner
the operating point of a driver held high came out with its output gate at
about -4e15 V, its output at 0 V and 10 A in the gate resistor. ngspice gave
no warning apart from the r3_cmc vmax messages, and the 10 mV step then read a
driver resistance of 0.4 ohm.

Cause
-----

The gate node was reached only through the r3_cmc resistor, whose current
saturates at large fields. The first direct Newton pass of the operating
point ran the node away and settled on a solution that the resistor model
accepts. With ``.option noopiter`` gmin stepping found the right point, which
showed that the circuit itself was sound. We did not want every bench that
holds a tx_drv to depend on that option.

Fix
---

The resistors moved into the sources of the slew stage (R1 to VDD, R2 to
VSS), so the output gate is a MOS drain again. The operating point then
converged at every corner, and the slope control works as before because the
resistors still set the current that charges the output gate.

Run
---

A plain ngspice deck of the driver at the slow corner, run by hand outside
the repository (two drivers held high and low, pads forced to their loaded
levels, one operating point at each of two pad voltages 10 mV apart).
