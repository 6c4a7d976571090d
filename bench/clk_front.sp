clk_front: forwarded-clock amplifier and edge-pulse injector, 600 and 300 mVpp at the pad

* SUPPLIES
* The two front ends under test have their own supplies so that pwr_uw counts the cells alone.
Vdd vdd 0 {vdd}
Vtt vtt 0 {vtt}
Vdut vdut 0 {vdd}
Vdut300 vdut300 0 {vdd}
Vdut_off vdut_off 0 {vdd}

* CLOCK SOURCES
* Both swing around vtt and halve into the 50 ohm termination: 600 and 300 mVpp at the pad.
.param swing=0.6 swing300=0.3
Vclk source 0 pulse({vtt-swing} {vtt+swing} 1n 60p 60p 1.94n 4n)
Rsource source pad 50
Vclk300 source300 0 pulse({vtt-swing300} {vtt+swing300} 1n 60p 60p 1.94n 4n)
Rsource300 source300 pad300 50
Vclk_off source_off 0 pulse({vtt-swing} {vtt+swing} 1n 60p 60p 1.94n 4n)
Rsource_off source_off pad_off 50

* SELECT CODE
* sel1 high and sel0 low select p2. The third front end has its injection off.
Vsel0 sel0 0 0
Vsel1 sel1 0 {vdd}
Ven en 0 {vdd}
Ven_off en_off 0 0

* DEVICES UNDER TEST
Xesd pad vdd 0 pad_esd
Xterm pad vtt 0 rx_term
Xamp pad clk vdut 0 clk_amp
Xinj clk sel0 sel1 en p0 p1 p2 p3 vdut 0 pulse_inj

Xesd300 pad300 vdd 0 pad_esd
Xterm300 pad300 vtt 0 rx_term
Xamp300 pad300 clk300 vdut300 0 clk_amp
Xinj300 clk300 sel0 sel1 en q0 q1 q2 q3 vdut300 0 pulse_inj

Xesd_off pad_off vdd 0 pad_esd
Xterm_off pad_off vtt 0 rx_term
Xamp_off pad_off clk_off vdut_off 0 clk_amp
Xinj_off clk_off sel0 sel1 en_off r0 r1 r2 r3 vdut_off 0 pulse_inj

* LOADS
* Each output sees the gate of one ring injection device and 10 um of route.
XL0 0 p0 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL1 0 p1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2 0 p2 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL3 0 p3 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XW0 p0 0 cparasitic C=1f
XW1 p1 0 cparasitic C=1f
XW2 p2 0 cparasitic C=1f
XW3 p3 0 cparasitic C=1f
XM0 0 q0 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1 0 q1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM2 0 q2 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3 0 q3 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XV0 q0 0 cparasitic C=1f
XV1 q1 0 cparasitic C=1f
XV2 q2 0 cparasitic C=1f
XV3 q3 0 cparasitic C=1f
XN0 0 r0 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN1 0 r1 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN2 0 r2 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN3 0 r3 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XU0 r0 0 cparasitic C=1f
XU1 r1 0 cparasitic C=1f
XU2 r2 0 cparasitic C=1f
XU3 r3 0 cparasitic C=1f

* RUN
* The clock starts at 1 ns and the replica bias settles within 20 ns. Everything below is measured over the next ten periods.
.param half={vdd/2} low={0.1*vdd} high={0.9*vdd}
.tran 5p 62n 20n

* DUTY CYCLE
* After 21 ns the first crossing of clk is a rising one, so rise=k and fall=k bound the same high phase.
.meas tran h1 trig v(clk) val={half} rise=1 td=21n targ v(clk) val={half} fall=1 td=21n
.meas tran h2 trig v(clk) val={half} rise=2 td=21n targ v(clk) val={half} fall=2 td=21n
.meas tran h3 trig v(clk) val={half} rise=3 td=21n targ v(clk) val={half} fall=3 td=21n
.meas tran h4 trig v(clk) val={half} rise=4 td=21n targ v(clk) val={half} fall=4 td=21n
.meas tran h5 trig v(clk) val={half} rise=5 td=21n targ v(clk) val={half} fall=5 td=21n
.meas tran h6 trig v(clk) val={half} rise=6 td=21n targ v(clk) val={half} fall=6 td=21n
.meas tran h7 trig v(clk) val={half} rise=7 td=21n targ v(clk) val={half} fall=7 td=21n
.meas tran h8 trig v(clk) val={half} rise=8 td=21n targ v(clk) val={half} fall=8 td=21n
.meas tran h9 trig v(clk) val={half} rise=9 td=21n targ v(clk) val={half} fall=9 td=21n
.meas tran h10 trig v(clk) val={half} rise=10 td=21n targ v(clk) val={half} fall=10 td=21n
.meas tran duty_err_pct param='((h1+h2+h3+h4+h5+h6+h7+h8+h9+h10)/10/2n-1)*50'
.meas tran duty_first_pct param='abs(h1/2n-1)*50'

* PULSE WIDTHS
* Odd pulses follow rising clock edges and even pulses falling ones.
.meas tran a1 trig v(p2) val={half} rise=1 td=21n targ v(p2) val={half} fall=1 td=21n
.meas tran b1 trig v(p2) val={half} rise=2 td=21n targ v(p2) val={half} fall=2 td=21n
.meas tran a2 trig v(p2) val={half} rise=3 td=21n targ v(p2) val={half} fall=3 td=21n
.meas tran b2 trig v(p2) val={half} rise=4 td=21n targ v(p2) val={half} fall=4 td=21n
.meas tran a3 trig v(p2) val={half} rise=5 td=21n targ v(p2) val={half} fall=5 td=21n
.meas tran b3 trig v(p2) val={half} rise=6 td=21n targ v(p2) val={half} fall=6 td=21n
.meas tran a4 trig v(p2) val={half} rise=7 td=21n targ v(p2) val={half} fall=7 td=21n
.meas tran b4 trig v(p2) val={half} rise=8 td=21n targ v(p2) val={half} fall=8 td=21n
.meas tran a5 trig v(p2) val={half} rise=9 td=21n targ v(p2) val={half} fall=9 td=21n
.meas tran b5 trig v(p2) val={half} rise=10 td=21n targ v(p2) val={half} fall=10 td=21n
.meas tran a6 trig v(p2) val={half} rise=11 td=21n targ v(p2) val={half} fall=11 td=21n
.meas tran b6 trig v(p2) val={half} rise=12 td=21n targ v(p2) val={half} fall=12 td=21n
.meas tran a7 trig v(p2) val={half} rise=13 td=21n targ v(p2) val={half} fall=13 td=21n
.meas tran b7 trig v(p2) val={half} rise=14 td=21n targ v(p2) val={half} fall=14 td=21n
.meas tran a8 trig v(p2) val={half} rise=15 td=21n targ v(p2) val={half} fall=15 td=21n
.meas tran b8 trig v(p2) val={half} rise=16 td=21n targ v(p2) val={half} fall=16 td=21n
.meas tran a9 trig v(p2) val={half} rise=17 td=21n targ v(p2) val={half} fall=17 td=21n
.meas tran b9 trig v(p2) val={half} rise=18 td=21n targ v(p2) val={half} fall=18 td=21n
.meas tran a10 trig v(p2) val={half} rise=19 td=21n targ v(p2) val={half} fall=19 td=21n
.meas tran b10 trig v(p2) val={half} rise=20 td=21n targ v(p2) val={half} fall=20 td=21n
.meas tran width_rise_ps param='(a1+a2+a3+a4+a5+a6+a7+a8+a9+a10)/10*1e12'
.meas tran width_fall_ps param='(b1+b2+b3+b4+b5+b6+b7+b8+b9+b10)/10*1e12'
.meas tran shortest_a param='min(min(min(min(a1,a2),min(a3,a4)),min(min(a5,a6),min(a7,a8))),min(a9,a10))'
.meas tran shortest_b param='min(min(min(min(b1,b2),min(b3,b4)),min(min(b5,b6),min(b7,b8))),min(b9,b10))'
.meas tran longest_a param='max(max(max(max(a1,a2),max(a3,a4)),max(max(a5,a6),max(a7,a8))),max(a9,a10))'
.meas tran longest_b param='max(max(max(max(b1,b2),max(b3,b4)),max(max(b5,b6),max(b7,b8))),max(b9,b10))'
.meas tran width_min_ps param='min(shortest_a,shortest_b)*1e12'
.meas tran width_max_ps param='max(longest_a,longest_b)*1e12'

* PULSE SPACING
* Signed: positive when a falling-edge pulse comes late after the rising-edge pulse before it.
.meas tran s1 trig v(p2) val={half} rise=1 td=21n targ v(p2) val={half} rise=2 td=21n
.meas tran s2 trig v(p2) val={half} rise=3 td=21n targ v(p2) val={half} rise=4 td=21n
.meas tran s3 trig v(p2) val={half} rise=5 td=21n targ v(p2) val={half} rise=6 td=21n
.meas tran s4 trig v(p2) val={half} rise=7 td=21n targ v(p2) val={half} rise=8 td=21n
.meas tran s5 trig v(p2) val={half} rise=9 td=21n targ v(p2) val={half} rise=10 td=21n
.meas tran s6 trig v(p2) val={half} rise=11 td=21n targ v(p2) val={half} rise=12 td=21n
.meas tran s7 trig v(p2) val={half} rise=13 td=21n targ v(p2) val={half} rise=14 td=21n
.meas tran s8 trig v(p2) val={half} rise=15 td=21n targ v(p2) val={half} rise=16 td=21n
.meas tran s9 trig v(p2) val={half} rise=17 td=21n targ v(p2) val={half} rise=18 td=21n
.meas tran s10 trig v(p2) val={half} rise=19 td=21n targ v(p2) val={half} rise=20 td=21n
.meas tran pulse_skew_ps param='((s1+s2+s3+s4+s5+s6+s7+s8+s9+s10)/10-2n)*1e12'

* DELAY AND EDGES
.meas tran latency trig v(pad) val={vtt} rise=1 td=21n targ v(p2) val={half} rise=1 td=21n
.meas tran rising trig v(p2) val={low} rise=1 td=21n targ v(p2) val={high} rise=1 td=21n
.meas tran falling trig v(p2) val={high} fall=1 td=21n targ v(p2) val={low} fall=1 td=21n
.meas tran delay_ps param='latency*1e12'
.meas tran edge_rise_ps param='rising*1e12'
.meas tran edge_fall_ps param='falling*1e12'

* POWER
.meas tran idut avg i(Vdut) from=21n to=61n
.meas tran pwr_uw param='-idut*vdd*1e6'

* UNSELECTED OUTPUTS
.meas tran top0 max v(p0) from=21n to=61n
.meas tran top1 max v(p1) from=21n to=61n
.meas tran top3 max v(p3) from=21n to=61n
.meas tran bot0 min v(p0) from=21n to=61n
.meas tran bot1 min v(p1) from=21n to=61n
.meas tran bot3 min v(p3) from=21n to=61n
.meas tran off_max_mv param='max(max(max(top0,top1),top3),-min(min(bot0,bot1),bot3))*1e3'

* INJECTION OFF
* en low: every output must stay at ground while the clock runs.
.meas tran top_off0 max v(r0) from=21n to=61n
.meas tran top_off1 max v(r1) from=21n to=61n
.meas tran top_off2 max v(r2) from=21n to=61n
.meas tran top_off3 max v(r3) from=21n to=61n
.meas tran bot_off0 min v(r0) from=21n to=61n
.meas tran bot_off1 min v(r1) from=21n to=61n
.meas tran bot_off2 min v(r2) from=21n to=61n
.meas tran bot_off3 min v(r3) from=21n to=61n
.meas tran disabled_max_mv param='max(max(max(top_off0,top_off1),max(top_off2,top_off3)),-min(min(bot_off0,bot_off1),min(bot_off2,bot_off3)))*1e3'
.meas tran ioff avg i(Vdut_off) from=21n to=61n
.meas tran pwr_disabled_uw param='-ioff*vdd*1e6'

* 300 MVPP INPUT
.meas tran k1 trig v(clk300) val={half} rise=1 td=21n targ v(clk300) val={half} fall=1 td=21n
.meas tran k2 trig v(clk300) val={half} rise=2 td=21n targ v(clk300) val={half} fall=2 td=21n
.meas tran k3 trig v(clk300) val={half} rise=3 td=21n targ v(clk300) val={half} fall=3 td=21n
.meas tran k4 trig v(clk300) val={half} rise=4 td=21n targ v(clk300) val={half} fall=4 td=21n
.meas tran k5 trig v(clk300) val={half} rise=5 td=21n targ v(clk300) val={half} fall=5 td=21n
.meas tran k6 trig v(clk300) val={half} rise=6 td=21n targ v(clk300) val={half} fall=6 td=21n
.meas tran k7 trig v(clk300) val={half} rise=7 td=21n targ v(clk300) val={half} fall=7 td=21n
.meas tran k8 trig v(clk300) val={half} rise=8 td=21n targ v(clk300) val={half} fall=8 td=21n
.meas tran k9 trig v(clk300) val={half} rise=9 td=21n targ v(clk300) val={half} fall=9 td=21n
.meas tran k10 trig v(clk300) val={half} rise=10 td=21n targ v(clk300) val={half} fall=10 td=21n
.meas tran duty_err_300_pct param='((k1+k2+k3+k4+k5+k6+k7+k8+k9+k10)/10/2n-1)*50'
.meas tran duty_first_300_pct param='abs(k1/2n-1)*50'

.meas tran c1 trig v(q2) val={half} rise=1 td=21n targ v(q2) val={half} fall=1 td=21n
.meas tran d1 trig v(q2) val={half} rise=2 td=21n targ v(q2) val={half} fall=2 td=21n
.meas tran c2 trig v(q2) val={half} rise=3 td=21n targ v(q2) val={half} fall=3 td=21n
.meas tran d2 trig v(q2) val={half} rise=4 td=21n targ v(q2) val={half} fall=4 td=21n
.meas tran c3 trig v(q2) val={half} rise=5 td=21n targ v(q2) val={half} fall=5 td=21n
.meas tran d3 trig v(q2) val={half} rise=6 td=21n targ v(q2) val={half} fall=6 td=21n
.meas tran c4 trig v(q2) val={half} rise=7 td=21n targ v(q2) val={half} fall=7 td=21n
.meas tran d4 trig v(q2) val={half} rise=8 td=21n targ v(q2) val={half} fall=8 td=21n
.meas tran c5 trig v(q2) val={half} rise=9 td=21n targ v(q2) val={half} fall=9 td=21n
.meas tran d5 trig v(q2) val={half} rise=10 td=21n targ v(q2) val={half} fall=10 td=21n
.meas tran width_rise_300_ps param='(c1+c2+c3+c4+c5)/5*1e12'
.meas tran width_fall_300_ps param='(d1+d2+d3+d4+d5)/5*1e12'

.meas tran t1 trig v(q2) val={half} rise=1 td=21n targ v(q2) val={half} rise=2 td=21n
.meas tran t2 trig v(q2) val={half} rise=3 td=21n targ v(q2) val={half} rise=4 td=21n
.meas tran t3 trig v(q2) val={half} rise=5 td=21n targ v(q2) val={half} rise=6 td=21n
.meas tran t4 trig v(q2) val={half} rise=7 td=21n targ v(q2) val={half} rise=8 td=21n
.meas tran t5 trig v(q2) val={half} rise=9 td=21n targ v(q2) val={half} rise=10 td=21n
.meas tran pulse_skew_300_ps param='((t1+t2+t3+t4+t5)/5-2n)*1e12'
.meas tran latency300 trig v(pad300) val={vtt} rise=1 td=21n targ v(q2) val={half} rise=1 td=21n
.meas tran delay_300_ps param='latency300*1e12'

.end
