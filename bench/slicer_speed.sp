Becil slicer resolution time and power, 20 mV overdrive through the calibration mux

* SUPPLIES
Vdd vdd 0 {vdd}
Vslicer vdd_slicer 0 {vdd}
Vlatch vdd_latch 0 {vdd}
Vref vref 0 {vref}
Vcal cal 0 0

* TRIM AT CODE 32
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 {vdd}

* CLOCK
* 500 MHz, 50 ps edges through 50 ohm; rising edges at 1, 3, 5 and 7 ns
Vclk clk_src 0 pulse(0 {vdd} 0.975n 50p 50p 0.95n 2n)
Rclk clk_src clk 50

* DATA
* vref + 20 mV, then -20 mV, alternating; each step lands on a falling clock edge
Vdata data_src 0 pwl(0 {vref+0.02} 1.975n {vref+0.02} 2.025n {vref-0.02} 3.975n {vref-0.02}
+ 4.025n {vref+0.02} 5.975n {vref+0.02} 6.025n {vref-0.02})
Rdata data_src pad 50

* DEVICE UNDER TEST
Xmux pad vref cal in vdd 0 rx_calmux
Xslicer in vref clk t0 t1 t2 t3 t4 t5 outp outn vdd_slicer 0 slicer
Xlatch outp outn q qb vdd_latch 0 sr_latch

* DEMUX INPUT
* pass gate and master inverter as in rx_demux, gate held open
Xpass_n q vdd master 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xpass_p q 0 master vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xinv_n master_b master 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xinv_p master_b master vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* MUX RESISTANCE
* a second mux between vref +-5 mV; its DC current gives the on resistance at the common mode
Vrc_hi rc_hi 0 {vref+0.005}
Vrc_lo rc_lo 0 {vref-0.005}
Xmux_rc rc_hi vref cal rc_lo vdd 0 rx_calmux

.tran 5p 8.9n

* RESOLUTION
.meas tran t_clk_pos when v(clk)={vdd/2} rise=3
.meas tran t_clk_neg when v(clk)={vdd/2} rise=4
.meas tran t_q_pos when v(q)={0.9*vdd} rise=1 from=5n
.meas tran t_qb_pos when v(qb)={0.1*vdd} fall=1 from=5n
.meas tran t_q_neg when v(q)={0.1*vdd} fall=1 from=7n
.meas tran t_qb_neg when v(qb)={0.9*vdd} rise=1 from=7n
.meas tran resolve_pos_ns param='(max(t_q_pos, t_qb_pos) - t_clk_pos)*1e9'
.meas tran resolve_neg_ns param='(max(t_q_neg, t_qb_neg) - t_clk_neg)*1e9'
.meas tran resolve_ns param='max(resolve_pos_ns, resolve_neg_ns)'

* POWER
* two full clock periods with one decision of each sign
.meas tran i_slicer avg i(Vslicer) from=4.9n to=8.9n
.meas tran i_latch avg i(Vlatch) from=4.9n to=8.9n
.meas tran pwr_uw param='-i_slicer*vdd*1e6'
.meas tran latch_uw param='-i_latch*vdd*1e6'
.meas tran i_rc find i(Vrc_hi) at=0
.meas tran calmux_ohm param='-0.01/i_rc'

.end
