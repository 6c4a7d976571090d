Becil slicer resolution time and power, 20 mV overdrive through the calibration mux

* SUPPLIES
Vdd vdd 0 {vdd}
Vslicer vdd_slicer 0 {vdd}
Vlatch vdd_latch 0 {vdd}
Vbuf vdd_buf 0 {vdd}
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
* 500 MHz through 50 ohm into a clk_buf at mid code, so the slicer sees the lane's clock edge
Vclk clk_src 0 pulse(0 {vdd} 0.2n 50p 50p 0.95n 2n)
Rclk clk_src clk_in 50
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
Vc6 c6 0 0
Vc7 c7 0 {vdd}
Xbuf clk_in c0 c1 c2 c3 c4 c5 c6 c7 clk vdd_buf 0 clk_buf

* CLOCK LOAD
* the demux clock input and about 60 um of route, as on ck0 in the receiver
Xck_n ck_b clk 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xck_p ck_b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xw_ck clk 0 cparasitic C=6f

* DATA
* vref + 20 mV until the first step at data_delay, then -20 mV and +20 mV in turn every 2 ns.
* The first run finds the slicer clock, and the second puts every data step 1 ns after a rising edge.
.param data_delay=5n
Vdata data_src 0 pulse({vref+0.02} {vref-0.02} {data_delay} 50p 50p 1.95n 4n)
Rdata data_src pad 50

* DEVICE UNDER TEST
Xmux pad vref cal in vdd 0 rx_calmux
Xslicer in vref clk t0 t1 t2 t3 t4 t5 outp outn vdd_slicer 0 slicer
Xlatch outp outn q qb vdd_latch 0 sr_latch

* DEMUX INPUT
* pass gate and master inverter as in rx_demux, gate held open, and the route to the demux
Xpass_n q vdd master 0 sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xpass_p q 0 master vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
Xinv_n master_b master 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xinv_p master_b master vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xw_q q 0 cparasitic C=5f

* MUX RESISTANCE
* a second mux between vref +-5 mV; its DC current gives the on resistance at the common mode
Vrc_hi rc_hi 0 {vref+0.005}
Vrc_lo rc_lo 0 {vref-0.005}
Xmux_rc rc_hi vref cal rc_lo vdd 0 rx_calmux

.csparam half={vdd/2}
.csparam low={0.1*vdd}
.csparam high={0.9*vdd}
.csparam supply={vdd}

.control
set num_threads=1

* FIND THE SLICER CLOCK
tran 5p 5n
meas tran t_first when v(clk)=$&half rise=1
let delay = t_first + 3e-9
set delay = "$&delay"
alterparam data_delay = $delay
reset

* RESOLUTION
* Data steps 1 ns after the second, third and fourth edges, so the third edge decides -20 mV after a
* +20 mV decision and the fourth decides +20 mV after a -20 mV one.
tran 5p 12n
meas tran t_clk_neg when v(clk)=$&half rise=1 from=$delay
let later = $delay + 2e-9
meas tran t_clk_pos when v(clk)=$&half rise=1 from=$&later
meas tran t_q_neg when v(q)=$&low fall=1 from=$&t_clk_neg
meas tran t_qb_neg when v(qb)=$&high rise=1 from=$&t_clk_neg
meas tran t_q_pos when v(q)=$&high rise=1 from=$&t_clk_pos
meas tran t_qb_pos when v(qb)=$&low fall=1 from=$&t_clk_pos
let resolve_pos = (max(t_q_pos, t_qb_pos) - t_clk_pos)*1e9
let resolve_neg = (max(t_q_neg, t_qb_neg) - t_clk_neg)*1e9
let resolve = max(resolve_pos, resolve_neg)

* CLOCK EDGE
meas tran t_edge trig v(clk) val=$&low rise=1 from=$delay targ v(clk) val=$&high rise=1 from=$delay
let edge = t_edge*1e12

* POWER
* two full clock periods with one decision of each sign
let stop = t_clk_neg + 4e-9
meas tran i_slicer avg i(Vslicer) from=$&t_clk_neg to=$&stop
meas tran i_latch avg i(Vlatch) from=$&t_clk_neg to=$&stop
meas tran i_rc find i(Vrc_hi) at=0
let pwr = -i_slicer*supply*1e6
let latch_pwr = -i_latch*supply*1e6
let calmux = -0.01/i_rc

* FIGURES
echo "resolve_pos_ns = $&resolve_pos"
echo "resolve_neg_ns = $&resolve_neg"
echo "resolve_ns = $&resolve"
echo "clk_edge_ps = $&edge"
echo "pwr_uw = $&pwr"
echo "latch_uw = $&latch_pwr"
echo "calmux_ohm = $&calmux"
.endc

.end
