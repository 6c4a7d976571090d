* Becil lane: one transmitter slice and one receiver slice, pads brought out

.subckt lane d0 d1 d2 d3 d4 d5 d6 d7 clk250_tx ck0 ck90 ck180 ck270
+ tx_pad_d tx_pad_c rx_pad_d rx_pad_c vtt vttc vref cal sel0 sel1 inj_en
+ dt0 dt1 dt2 dt3 dt4 dt5 dt6 ct0 ct1
+ s0t0 s0t1 s0t2 s0t3 s0t4 s0t5
+ s1t0 s1t1 s1t2 s1t3 s1t4 s1t5
+ s2t0 s2t1 s2t2 s2t3 s2t4 s2t5
+ s3t0 s3t1 s3t2 s3t3 s3t4 s3t5
+ c0t0 c0t1 c0t2 c0t3 c0t4 c0t5 c0t6 c0t7
+ c1t0 c1t1 c1t2 c1t3 c1t4 c1t5 c1t6 c1t7
+ c2t0 c2t1 c2t2 c2t3 c2t4 c2t5 c2t6 c2t7
+ c3t0 c3t1 c3t2 c3t3 c3t4 c3t5 c3t6 c3t7
+ q0 q1 q2 q3 q4 q5 q6 q7 rx_clk250 VDD_TX VDDC VDD_RX VSS
Xtx d0 d1 d2 d3 d4 d5 d6 d7 clk250_tx ck0 ck90 ck180 ck270 tx_pad_d tx_pad_c VDD_TX VDDC VSS tx
Xrx rx_pad_d rx_pad_c vtt vttc vref cal sel0 sel1 inj_en
+ dt0 dt1 dt2 dt3 dt4 dt5 dt6 ct0 ct1
+ s0t0 s0t1 s0t2 s0t3 s0t4 s0t5
+ s1t0 s1t1 s1t2 s1t3 s1t4 s1t5
+ s2t0 s2t1 s2t2 s2t3 s2t4 s2t5
+ s3t0 s3t1 s3t2 s3t3 s3t4 s3t5
+ c0t0 c0t1 c0t2 c0t3 c0t4 c0t5 c0t6 c0t7
+ c1t0 c1t1 c1t2 c1t3 c1t4 c1t5 c1t6 c1t7
+ c2t0 c2t1 c2t2 c2t3 c2t4 c2t5 c2t6 c2t7
+ c3t0 c3t1 c3t2 c3t3 c3t4 c3t5 c3t6 c3t7
+ q0 q1 q2 q3 q4 q5 q6 q7 rx_clk250 VDD_RX VSS rx
.ends lane
