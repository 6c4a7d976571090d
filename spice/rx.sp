* Becil receiver slice: data and forwarded-clock pads, ring, four slicers, demux

.subckt rx pad_d pad_c vtt vttc vref cal sel0 sel1 inj_en
+ dt0 dt1 dt2 dt3 dt4 dt5 dt6 ct0 ct1
+ s0t0 s0t1 s0t2 s0t3 s0t4 s0t5
+ s1t0 s1t1 s1t2 s1t3 s1t4 s1t5
+ s2t0 s2t1 s2t2 s2t3 s2t4 s2t5
+ s3t0 s3t1 s3t2 s3t3 s3t4 s3t5
+ c0t0 c0t1 c0t2 c0t3 c0t4 c0t5 c0t6 c0t7
+ c1t0 c1t1 c1t2 c1t3 c1t4 c1t5 c1t6 c1t7
+ c2t0 c2t1 c2t2 c2t3 c2t4 c2t5 c2t6 c2t7
+ c3t0 c3t1 c3t2 c3t3 c3t4 c3t5 c3t6 c3t7
+ q0 q1 q2 q3 q4 q5 q6 q7 clk250 VDD VSS

* PADS AND TERMINATION
Xesd_d pad_d VDD VSS pad_esd
Xesd_c pad_c VDD VSS pad_esd
Xterm_d pad_d vtt VSS rx_term
Xterm_c pad_c vttc VSS rx_term

* DATA INPUT
* pad to the four calibration muxes, about 150 um of route
Xw_din pad_d VSS cparasitic C=15f
Xmux0 pad_d vref cal in0 VDD VSS rx_calmux
Xmux1 pad_d vref cal in1 VDD VSS rx_calmux
Xmux2 pad_d vref cal in2 VDD VSS rx_calmux
Xmux3 pad_d vref cal in3 VDD VSS rx_calmux
Xw_ref vref VSS cparasitic C=20f
* reference decoupling, 2 pF of MIM, so that slicer kickback does not move vref
Xc_ref vref VSS cap_cmim w=36u l=36u

* SLICERS
Xslice0 in0 vref ck0 s0t0 s0t1 s0t2 s0t3 s0t4 s0t5 op0 on0 VDD VSS slicer
Xslice1 in1 vref ck90 s1t0 s1t1 s1t2 s1t3 s1t4 s1t5 op1 on1 VDD VSS slicer
Xslice2 in2 vref ck180 s2t0 s2t1 s2t2 s2t3 s2t4 s2t5 op2 on2 VDD VSS slicer
Xslice3 in3 vref ck270 s3t0 s3t1 s3t2 s3t3 s3t4 s3t5 op3 on3 VDD VSS slicer
Xlatch0 op0 on0 d0 db0 VDD VSS sr_latch
Xlatch1 op1 on1 d1 db1 VDD VSS sr_latch
Xlatch2 op2 on2 d2 db2 VDD VSS sr_latch
Xlatch3 op3 on3 d3 db3 VDD VSS sr_latch
Xw_d0 d0 VSS cparasitic C=3f
Xw_d1 d1 VSS cparasitic C=3f
Xw_d2 d2 VSS cparasitic C=3f
Xw_d3 d3 VSS cparasitic C=3f

* FORWARDED CLOCK
Xw_cin pad_c VSS cparasitic C=5f
Xamp pad_c clk VDD VSS clk_amp
Xpulse clk sel0 sel1 inj_en p0 p1 p2 p3 VDD VSS pulse_inj
Xring p0 p1 p2 p3 tune ph0 ph90 ph180 ph270 VDD VSS ilo
Xdac dt0 dt1 dt2 dt3 dt4 dt5 dt6 ct0 ct1 tune VDD VSS ilo_dac
* about 20 um of route from each ring output to its buffer
Xw_ph0 ph0 VSS cparasitic C=2f
Xw_ph90 ph90 VSS cparasitic C=2f
Xw_ph180 ph180 VSS cparasitic C=2f
Xw_ph270 ph270 VSS cparasitic C=2f

* CLOCK BUFFERS, ABOUT 60 UM TO EACH SLICER
Xbuf0 ph0 c0t0 c0t1 c0t2 c0t3 c0t4 c0t5 c0t6 c0t7 ck0 VDD VSS clk_buf
Xbuf1 ph90 c1t0 c1t1 c1t2 c1t3 c1t4 c1t5 c1t6 c1t7 ck90 VDD VSS clk_buf
Xbuf2 ph180 c2t0 c2t1 c2t2 c2t3 c2t4 c2t5 c2t6 c2t7 ck180 VDD VSS clk_buf
Xbuf3 ph270 c3t0 c3t1 c3t2 c3t3 c3t4 c3t5 c3t6 c3t7 ck270 VDD VSS clk_buf
Xw_ck0 ck0 VSS cparasitic C=6f
Xw_ck90 ck90 VSS cparasitic C=6f
Xw_ck180 ck180 VSS cparasitic C=6f
Xw_ck270 ck270 VSS cparasitic C=6f

* RETIMING AND DEMUX
Xdiv ck270 clk250 VDD VSS clk_div2
Xdemux d0 d1 d2 d3 ck0 ck90 ck180 ck270 clk250 q0 q1 q2 q3 q4 q5 q6 q7 VDD VSS rx_demux
.ends rx
