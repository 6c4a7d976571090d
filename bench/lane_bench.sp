* Lane bench circuit: supplies, channels, neighbours and the lane, around the
* sources that bench/lane.tcl writes (TX clocks and data, neighbour streams,
* codes and the parameter power_ramp)

* SUPPLIES
* Every supply and bench level ramps from 0 over power_ramp, so the run starts
* from power-on under uic. At ss, 1.14 V, -40 C the lane has no DC operating point.
Vdd_tx vdd_tx 0 PWL(0 0 {power_ramp} {vdd})
Vdd_clk vdd_clk 0 PWL(0 0 {power_ramp} {vdd})
Vdd_rx vdd_rx 0 PWL(0 0 {power_ramp} {vdd})
Vdd_bench vdd_bench 0 PWL(0 0 {power_ramp} {vdd})
Vtt_d vtt_d 0 PWL(0 0 {power_ramp} {vtt})
Vtt_c vtt_c 0 PWL(0 0 {power_ramp} {vtt})
Vtt_n vtt_n 0 PWL(0 0 {power_ramp} {vtt})
Vref_s vref_s 0 PWL(0 0 {power_ramp} {vref})
Rref vref_s vref 50

* CHANNELS, data and forwarded clock, each with two neighbours
Xline_d near_a tx_pad_d near_b far_a rx_pad_d far_b 0 line3
Xline_c near_c tx_pad_c near_e far_c rx_pad_c far_e 0 line3

* NEIGHBOURS, driven through 50 ohm and terminated like the victim
Rnear_a near_a_s near_a 50
Rnear_b near_b_s near_b 50
Rnear_c near_c_s near_c 50
Rnear_e near_e_s near_e 50
Xesd_near_a near_a vdd_bench 0 pad_esd
Xesd_near_b near_b vdd_bench 0 pad_esd
Xesd_near_c near_c vdd_bench 0 pad_esd
Xesd_near_e near_e vdd_bench 0 pad_esd
Xterm_far_a far_a vtt_n 0 rx_term
Xterm_far_b far_b vtt_n 0 rx_term
Xterm_far_c far_c vtt_n 0 rx_term
Xterm_far_e far_e vtt_n 0 rx_term
Xesd_far_a far_a vdd_bench 0 pad_esd
Xesd_far_b far_b vdd_bench 0 pad_esd
Xesd_far_c far_c vdd_bench 0 pad_esd
Xesd_far_e far_e vdd_bench 0 pad_esd

* LANE
Vcal cal 0 0
Xlane d0 d1 d2 d3 d4 d5 d6 d7 clk250_tx ck0 ck90 ck180 ck270
+ tx_pad_d tx_pad_c rx_pad_d rx_pad_c vtt_d vtt_c vref cal sel0 sel1 inj_en
+ dt0 dt1 dt2 dt3 dt4 dt5 dt6 ct0 ct1
+ s0t0 s0t1 s0t2 s0t3 s0t4 s0t5
+ s1t0 s1t1 s1t2 s1t3 s1t4 s1t5
+ s2t0 s2t1 s2t2 s2t3 s2t4 s2t5
+ s3t0 s3t1 s3t2 s3t3 s3t4 s3t5
+ c0t0 c0t1 c0t2 c0t3 c0t4 c0t5 c0t6 c0t7
+ c1t0 c1t1 c1t2 c1t3 c1t4 c1t5 c1t6 c1t7
+ c2t0 c2t1 c2t2 c2t3 c2t4 c2t5 c2t6 c2t7
+ c3t0 c3t1 c3t2 c3t3 c3t4 c3t5 c3t6 c3t7
+ q0 q1 q2 q3 q4 q5 q6 q7 rx_clk250 vdd_tx vdd_clk vdd_rx 0 lane

* about 5 fF of logic input on each output
Xload_q0 q0 0 cparasitic C=5f
Xload_q1 q1 0 cparasitic C=5f
Xload_q2 q2 0 cparasitic C=5f
Xload_q3 q3 0 cparasitic C=5f
Xload_q4 q4 0 cparasitic C=5f
Xload_q5 q5 0 cparasitic C=5f
Xload_q6 q6 0 cparasitic C=5f
Xload_q7 q7 0 cparasitic C=5f
Xload_rx_clk250 rx_clk250 0 cparasitic C=5f
