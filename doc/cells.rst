Cell ports
==========

Every leaf cell is an xschem schematic in ``cells/``, netlisted to
``build/netlist/CELL.spice`` by ``scripts/netlist.tcl``. Port order below is
the ``.subckt`` order, which xschem takes from the order of the pin symbols in
the file. Codes are single-bit ports, LSB first. Every cell but ``rx_term`` ends in
``VDD VSS``.
Logic levels are full-swing CMOS unless the table says otherwise.

Conventions
-----------

- Sampling instant of a slicer is the rising edge of its clock. The slicer
  evaluates while its clock is high and resets while it is low.
- Ring phases ``ph0 ph90 ph180 ph270`` are 500 MHz, rail to rail, 500 ps apart
  when the ring is locked at zero detune; ``ph90`` follows ``ph0``.
- Kit resistors take ``body=VSS``; no global ``sub!`` node is used.
- MOS devices give ``as ad ps pd`` (z1 = 0.34 um at an end, z2 = 0.38 um
  between fingers, as the kit's model does when they are left out).
- Wire loads are ``cparasitic`` instances (``cap_cpara.sym``) on every net
  longer than a few microns, sized at 0.1 fF/um of estimated route.

Transmitter
-----------

========  ===================================================  ==========================================
Cell      Ports                                                Function
========  ===================================================  ==========================================
tx_ser2   d0 d1 clk q VDD VSS                                  2:1 latch mux on the 250 MHz clock;
                                                               q carries d0 for the half period after the
                                                               rising edge of clk, d1 after the falling
tx_mux4   d0 d1 d2 d3 ck0 ck90 ck180 ck270 q VDD VSS           quarter-rate 4:1 mux; q carries dK in the
                                                               500 ps window that starts at the rising
                                                               edge of ck(90K)
tx_drv    in pad VDD VSS                                       predriver chain, final inverter and kit
                                                               series resistor, Ron + R = 50 ohm +-25 %;
                                                               non-inverting
pad_esd   pad VDD VSS                                          kit 2 kV ESD diodes and pad metal, 200 fF
========  ===================================================  ==========================================

Receiver, data
--------------

==========  ===================================================================  ==============================================
Cell        Ports                                                                Function
==========  ===================================================================  ==============================================
rx_term     pad vtt VSS                                                          kit rppd, 50 ohm to vtt
rx_calmux   pad vref cal out VDD VSS                                             out follows pad, or vref while cal is high
slicer      in ref clk t0 t1 t2 t3 t4 t5 outp outn VDD VSS                       StrongARM; outp falls when in > ref;
                                                                                 both outputs high while clk is low;
                                                                                 trim offset binary, 32 is zero, a higher
                                                                                 code raises the input-referred threshold
sr_latch    sb rb q qb VDD VSS                                                   NAND set-reset latch, sb and rb active low,
                                                                                 each input behind two inverters;
                                                                                 q high after sb falls
rx_demux    d0 d1 d2 d3 ck0 ck90 ck180 ck270 clk250 q0 q1 q2 q3 q4 q5 q6 q7      aligns the four decisions to one phase, then
            VDD VSS                                                              1:2 on clk250; q0 is the earliest bit of the
                                                                                 8-bit word, valid at the rising edge of clk250
==========  ===================================================================  ==============================================

Receiver, clock
---------------

=========  ===================================================================  ==============================================
Cell       Ports                                                                Function
=========  ===================================================================  ==============================================
clk_amp    in out VDD VSS                                                       AC-coupled inverter amplifier for the
                                                                                 250 MHz forwarded clock, biased by a replica
                                                                                 of its first stage
pulse_inj  clk sel0 sel1 en p0 p1 p2 p3 VDD VSS                                 one pulse per edge of clk (500 MHz), width
                                                                                 from a kit rppd and MIM delay plus two gate
                                                                                 delays, routed to pK where K = 2 sel1 + sel0;
                                                                                 others held low, and all four while en is
                                                                                 low; each pK carries 3 fF of route to the ring
ilo        p0 p1 p2 p3 tune ph0 ph90 ph180 ph270 VDD VSS                        two-stage differential ring; each injection
                                                                                 point pulls its node and the following node
                                                                                 of the other stage down and the partner node
                                                                                 up, so that the ring locks with ph(90K)
                                                                                 nearest the pulse; drawn in Magic
                                                                                 (``layout/ilo.tcl``, ``doc/layout.rst``),
                                                                                 and every bench simulates its extraction
ilo_dac    d0 d1 d2 d3 d4 d5 d6 c0 c1 tune VDD VSS                              7-bit current-steering detune DAC; a higher
                                                                                 code runs the ring faster; the coarse code
                                                                                 2 c1 + c0 scales the unit current 2:3:5:8
clk_buf    in t0 t1 t2 t3 t4 t5 t6 t7 out VDD VSS                               clock buffer with 8-bit delay trim, code 128
                                                                                 is mid-range; for a code applied from power-up
                                                                                 and read within a few ns a higher code adds
                                                                                 delay; the plates of the off capacitors float,
                                                                                 so after a code change at run time the delay
                                                                                 keeps a memory of earlier codes for
                                                                                 microseconds, a step can exceed 5 ps and a
                                                                                 lower code can give more delay
clk_div2   in out VDD VSS                                                       divides a 500 MHz phase by two (rx_clk250)
=========  ===================================================================  ==============================================
