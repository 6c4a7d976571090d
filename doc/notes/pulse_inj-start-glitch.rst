pulse_inj: second pulse from the long-channel start delay
=========================================================

With both devices of the start-delay inverter made long-channel, each
one-shot fired a second, wider pulse on the opposite clock edge.

Cause
-----

The long pMOS delayed the falling edge of the start signal by about 510 ps.
The stop signal of the same one-shot returned high before the start signal
fell, so the NAND saw both inputs high again.

Fix
---

Only the nMOS of the first start inverter is long (M15, M23). The pMOS is a
short 1.5 um device, so the start signal falls within one gate delay of its
clock edge.

Run
---

Prototype deck of the injector run by hand outside the repository at typ.
