Demux bench: rx_demux and clk_div2 behind the receiver's slicers and latches, PRBS7 at 2 Gb/s

* SUPPLIES
Vdemux vdd_demux 0 {vdd}
Vdiv vdd_div 0 {vdd}
Vfront vdd_front 0 {vdd}
Vbench vdd_bench 0 {vdd}
Vtt vtt 0 {vtt}
Vcal cal 0 0

* RING PHASES
* Each phase comes through a copy of clk_buf's last two stages and its output resistor,
* so its edges are the lane's. ck0 crosses 50 % near 1.115 ns and every 2 ns after, the
* others follow 500 ps apart.
Vck0 ck0_src 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
Vck90 ck90_src 0 pulse(0 {vdd} 1.5n 50p 50p 950p 2n)
Vck180 ck180_src 0 pulse(0 {vdd} 0 50p 50p 950p 2n)
Vck270 ck270_src 0 pulse(0 {vdd} 0.5n 50p 50p 950p 2n)
Rck0 ck0_src ck0_in 50
Xck0_p1 ck0_mid ck0_in vdd_bench vdd_bench sg13_lv_pmos w=10u l=0.13u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xck0_n1 ck0_mid ck0_in 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xck0_p2 ck0_drive ck0_mid vdd_bench vdd_bench sg13_lv_pmos w=30u l=0.13u ng=1 m=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u
Xck0_n2 ck0_drive ck0_mid 0 0 sg13_lv_nmos w=9u l=0.13u ng=1 m=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
Xck0_r ck0_drive ck0 0 rppd w=1e-6 l=0.6e-6 m=1 b=0
Xck0_w ck0 0 cparasitic C=6f
Rck90 ck90_src ck90_in 50
Xck90_p1 ck90_mid ck90_in vdd_bench vdd_bench sg13_lv_pmos w=10u l=0.13u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xck90_n1 ck90_mid ck90_in 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xck90_p2 ck90_drive ck90_mid vdd_bench vdd_bench sg13_lv_pmos w=30u l=0.13u ng=1 m=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u
Xck90_n2 ck90_drive ck90_mid 0 0 sg13_lv_nmos w=9u l=0.13u ng=1 m=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
Xck90_r ck90_drive ck90 0 rppd w=1e-6 l=0.6e-6 m=1 b=0
Xck90_w ck90 0 cparasitic C=6f
Rck180 ck180_src ck180_in 50
Xck180_p1 ck180_mid ck180_in vdd_bench vdd_bench sg13_lv_pmos w=10u l=0.13u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xck180_n1 ck180_mid ck180_in 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xck180_p2 ck180_drive ck180_mid vdd_bench vdd_bench sg13_lv_pmos w=30u l=0.13u ng=1 m=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u
Xck180_n2 ck180_drive ck180_mid 0 0 sg13_lv_nmos w=9u l=0.13u ng=1 m=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
Xck180_r ck180_drive ck180 0 rppd w=1e-6 l=0.6e-6 m=1 b=0
Xck180_w ck180 0 cparasitic C=6f
Rck270 ck270_src ck270_in 50
Xck270_p1 ck270_mid ck270_in vdd_bench vdd_bench sg13_lv_pmos w=10u l=0.13u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
Xck270_n1 ck270_mid ck270_in 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Xck270_p2 ck270_drive ck270_mid vdd_bench vdd_bench sg13_lv_pmos w=30u l=0.13u ng=1 m=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u
Xck270_n2 ck270_drive ck270_mid 0 0 sg13_lv_nmos w=9u l=0.13u ng=1 m=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u
Xck270_r ck270_drive ck270 0 rppd w=1e-6 l=0.6e-6 m=1 b=0
Xck270_w ck270 0 cparasitic C=6f

* DATA PAD
* Bit 4g+K of the PRBS7 stream below is at the pad for the 500 ps centred on the edge of
* ck(90K) in group g, from a 50 ohm source with 60 ps edges into rx_term. Even groups are
* 20 mV either side of vtt, which the slicers resolve late (0.59 ns at slow), and odd
* groups 150 mV, which they resolve early, so both the latest and the earliest change
* of the latches are exercised.
Vpad pad_source 0 pwl(
+ 0 {vtt-0.04} 2.835n {vtt-0.04} 2.895n {vtt-0.30} 3.835n {vtt-0.30} 3.895n {vtt+0.30}
+ 4.335n {vtt+0.30} 4.395n {vtt-0.30} 4.835n {vtt-0.30} 4.895n {vtt-0.04} 6.835n {vtt-0.04}
+ 6.895n {vtt+0.30} 7.835n {vtt+0.30} 7.895n {vtt-0.30} 8.835n {vtt-0.30} 8.895n {vtt-0.04}
+ 9.835n {vtt-0.04} 9.895n {vtt+0.04} 10.335n {vtt+0.04} 10.395n {vtt-0.04} 10.835n {vtt-0.04}
+ 10.895n {vtt+0.30} 11.335n {vtt+0.30} 11.395n {vtt-0.30} 12.835n {vtt-0.30} 12.895n {vtt+0.04}
+ 14.835n {vtt+0.04} 14.895n {vtt-0.30} 15.835n {vtt-0.30} 15.895n {vtt+0.30} 16.335n {vtt+0.30}
+ 16.395n {vtt-0.30} 16.835n {vtt-0.30} 16.895n {vtt-0.04} 17.835n {vtt-0.04} 17.895n {vtt+0.04}
+ 18.335n {vtt+0.04} 18.395n {vtt-0.04} 18.835n {vtt-0.04} 18.895n {vtt+0.30} 19.835n {vtt+0.30}
+ 19.895n {vtt-0.30} 20.835n {vtt-0.30} 20.895n {vtt+0.04} 22.335n {vtt+0.04} 22.395n {vtt-0.04}
+ 22.835n {vtt-0.04} 22.895n {vtt+0.30} 23.335n {vtt+0.30} 23.395n {vtt-0.30} 23.835n {vtt-0.30}
+ 23.895n {vtt+0.30} 24.335n {vtt+0.30} 24.395n {vtt-0.30} 24.835n {vtt-0.30} 24.895n {vtt-0.04}
+ 25.335n {vtt-0.04} 25.395n {vtt+0.04} 26.835n {vtt+0.04} 26.895n {vtt+0.30} 27.835n {vtt+0.30}
+ 27.895n {vtt-0.30} 28.335n {vtt-0.30} 28.395n {vtt+0.30} 28.835n {vtt+0.30} 28.895n {vtt-0.04}
+ 30.835n {vtt-0.04} 30.895n {vtt+0.30} 32.335n {vtt+0.30} 32.395n {vtt-0.30} 32.835n {vtt-0.30}
+ 32.895n {vtt-0.04} 33.835n {vtt-0.04} 33.895n {vtt+0.04} 34.335n {vtt+0.04} 34.395n {vtt-0.04}
+ 34.835n {vtt-0.04} 34.895n {vtt-0.30} 35.335n {vtt-0.30} 35.395n {vtt+0.30} 35.835n {vtt+0.30}
+ 35.895n {vtt-0.30} 36.835n {vtt-0.30} 36.895n {vtt+0.04} 37.835n {vtt+0.04} 37.895n {vtt-0.04}
+ 38.335n {vtt-0.04} 38.395n {vtt+0.04} 38.835n {vtt+0.04} 38.895n {vtt+0.30} 39.335n {vtt+0.30}
+ 39.395n {vtt-0.30} 39.835n {vtt-0.30} 39.895n {vtt+0.30} 40.335n {vtt+0.30} 40.395n {vtt-0.30}
+ 40.835n {vtt-0.30} 40.895n {vtt+0.04} 41.835n {vtt+0.04} 41.895n {vtt-0.04} 42.335n {vtt-0.04}
+ 42.395n {vtt+0.04} 42.835n {vtt+0.04} 42.895n {vtt+0.30} 44.335n {vtt+0.30} 44.395n {vtt-0.30}
+ 44.835n {vtt-0.30} 44.895n {vtt+0.04} 45.835n {vtt+0.04} 45.895n {vtt-0.04} 46.835n {vtt-0.04}
+ 46.895n {vtt-0.30} 47.335n {vtt-0.30} 47.395n {vtt+0.30} 48.335n {vtt+0.30} 48.395n {vtt-0.30}
+ 48.835n {vtt-0.30} 48.895n {vtt+0.04} 49.335n {vtt+0.04} 49.395n {vtt-0.04} 50.335n {vtt-0.04}
+ 50.395n {vtt+0.04} 50.835n {vtt+0.04} 50.895n {vtt-0.30} 51.335n {vtt-0.30} 51.395n {vtt+0.30}
+ 52.835n {vtt+0.30} 52.895n {vtt-0.04} 53.335n {vtt-0.04} 53.395n {vtt+0.04} 54.835n {vtt+0.04}
+ 54.895n {vtt-0.30} 55.835n {vtt-0.30} 55.895n {vtt+0.30} 56.835n {vtt+0.30} 56.895n {vtt-0.04}
+ 57.835n {vtt-0.04} 57.895n {vtt+0.04} 58.335n {vtt+0.04} 58.395n {vtt-0.04} 58.835n {vtt-0.04}
+ 58.895n {vtt+0.30} 59.335n {vtt+0.30} 59.395n {vtt-0.30} 59.835n {vtt-0.30} 59.895n {vtt+0.30}
+ 60.335n {vtt+0.30} 60.395n {vtt-0.30} 60.835n {vtt-0.30} 60.895n {vtt+0.04} 62.835n {vtt+0.04}
+ 62.895n {vtt+0.30} 64.335n {vtt+0.30} 64.395n {vtt-0.30} 64.835n {vtt-0.30} 64.895n {vtt-0.04}
+ 66.835n {vtt-0.04} 66.895n {vtt-0.30} 67.335n {vtt-0.30} 67.395n {vtt+0.30} 67.835n {vtt+0.30}
+ 67.895n {vtt-0.30} 68.835n {vtt-0.30} 68.895n {vtt-0.04} 70.335n {vtt-0.04} 70.395n {vtt+0.04}
+ 70.835n {vtt+0.04} 70.895n {vtt+0.30} 71.335n {vtt+0.30} 71.395n {vtt-0.30} 72.835n {vtt-0.30}
+ 72.895n {vtt-0.04} 73.335n {vtt-0.04} 73.395n {vtt+0.04} 73.835n {vtt+0.04} 73.895n {vtt-0.04}
+ 74.335n {vtt-0.04} 74.395n {vtt+0.04}
+ )
Rpad pad_source pad 50
Xesd pad vdd_front 0 pad_esd
Xterm pad vtt 0 rx_term
Xw_pad pad 0 cparasitic C=15f

* REFERENCE, as in the receiver
Vref vref_source 0 {vref}
Rref vref_source vref 50
Xw_ref vref 0 cparasitic C=20f
Xc_ref vref 0 cap_cmim w=36u l=36u

* SLICERS AND LATCHES, trims at mid code
Vtrim_hi trim_hi 0 {vdd}
Xmux0 pad vref cal in0 vdd_front 0 rx_calmux
Xslicer0 in0 vref ck0 0 0 0 0 0 trim_hi op0 on0 vdd_front 0 slicer
Xlatch0 op0 on0 d0 db0 vdd_front 0 sr_latch
Xw_d0 d0 0 cparasitic C=3f
Xmux1 pad vref cal in1 vdd_front 0 rx_calmux
Xslicer1 in1 vref ck90 0 0 0 0 0 trim_hi op1 on1 vdd_front 0 slicer
Xlatch1 op1 on1 d1 db1 vdd_front 0 sr_latch
Xw_d1 d1 0 cparasitic C=3f
Xmux2 pad vref cal in2 vdd_front 0 rx_calmux
Xslicer2 in2 vref ck180 0 0 0 0 0 trim_hi op2 on2 vdd_front 0 slicer
Xlatch2 op2 on2 d2 db2 vdd_front 0 sr_latch
Xw_d2 d2 0 cparasitic C=3f
Xmux3 pad vref cal in3 vdd_front 0 rx_calmux
Xslicer3 in3 vref ck270 0 0 0 0 0 trim_hi op3 on3 vdd_front 0 slicer
Xlatch3 op3 on3 d3 db3 vdd_front 0 sr_latch
Xw_d3 d3 0 cparasitic C=3f

* DEVICES UNDER TEST
xdemux d0 d1 d2 d3 ck0 ck90 ck180 ck270 clk250 q0 q1 q2 q3 q4 q5 q6 q7 vdd_demux 0 rx_demux
xdiv ck270 clk250 vdd_div 0 clk_div2

* LOGIC LOADS
* Each word bit sees the D input of a standard-cell flip-flop and its route, the clock
* sees the root buffer of the logic's clock tree.
XMn0 load0 q0 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMp0 load0 q0 vdd_bench vdd_bench sg13_lv_pmos w=0.75u l=0.13u
XC0 q0 0 cparasitic C=3f
XMn1 load1 q1 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMp1 load1 q1 vdd_bench vdd_bench sg13_lv_pmos w=0.75u l=0.13u
XC1 q1 0 cparasitic C=3f
XMn2 load2 q2 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMp2 load2 q2 vdd_bench vdd_bench sg13_lv_pmos w=0.75u l=0.13u
XC2 q2 0 cparasitic C=3f
XMn3 load3 q3 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMp3 load3 q3 vdd_bench vdd_bench sg13_lv_pmos w=0.75u l=0.13u
XC3 q3 0 cparasitic C=3f
XMn4 load4 q4 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMp4 load4 q4 vdd_bench vdd_bench sg13_lv_pmos w=0.75u l=0.13u
XC4 q4 0 cparasitic C=3f
XMn5 load5 q5 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMp5 load5 q5 vdd_bench vdd_bench sg13_lv_pmos w=0.75u l=0.13u
XC5 q5 0 cparasitic C=3f
XMn6 load6 q6 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMp6 load6 q6 vdd_bench vdd_bench sg13_lv_pmos w=0.75u l=0.13u
XC6 q6 0 cparasitic C=3f
XMn7 load7 q7 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMp7 load7 q7 vdd_bench vdd_bench sg13_lv_pmos w=0.75u l=0.13u
XC7 q7 0 cparasitic C=3f
XMnclk load_clk clk250 0 0 sg13_lv_nmos w=1u l=0.13u
XMpclk load_clk clk250 vdd_bench vdd_bench sg13_lv_pmos w=2u l=0.13u
XCclk clk250 0 cparasitic C=5f

.control
set num_threads=1
tran 1p 76n 0 10p

* Resample on a 1 ps grid so that crossings, margins and bit samples are plain vector algebra.
linearize ck0 ck90 ck180 ck270 clk250 d0 d1 d2 d3 q0 q1 q2 q3 q4 q5 q6 q7 vdd_bench
+ xdemux.x0 xdemux.x1 xdemux.a0 xdemux.a1 xdemux.a2 xdemux.a3 xdemux.e0 xdemux.e1 xdemux.e2 xdemux.e3
+ vdemux#branch vdiv#branch

let vh = vdd_bench[0]/2
let grid = 1p
let npts = length(time)
let tv = time[0,npts-2]
let window_from = 10n
let window_to = 74n

* RETIMING STEPS
* One entry per step: data net, sampling clock, edge (1 rising, 0 falling) and clock period.
set sigs = ( d0 d1 xdemux.x0 xdemux.x1 d2 d3 xdemux.a0 xdemux.a1 xdemux.a2 xdemux.a3 xdemux.a0 xdemux.a1 xdemux.a2 xdemux.a3 xdemux.e0 xdemux.e1 xdemux.e2 xdemux.e3 )
set clks = ( ck180 ck270 ck90 ck90 ck90 ck90 clk250 clk250 clk250 clk250 clk250 clk250 clk250 clk250 clk250 clk250 clk250 clk250 )
set rises = ( 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 )
set periods = ( 2n 2n 2n 2n 2n 2n 4n 4n 4n 4n 4n 4n 4n 4n 4n 4n 4n 4n )

let setup_ps = 1e6
let hold_ps = 1e6
let gear_setup_ps = 1e6
let gear_hold_ps = 1e6
let i = 1
while i le 18
  let x = v($sigs[$&i]) - vh
  let xa = x[0,npts-2]
  let xb = x[1,npts-1]
  let change = ((xa lt 0)*(xb ge 0) + (xa ge 0)*(xb lt 0)) * (tv ge window_from) * (tv le window_to)
  let tchange = tv + grid*xa/((xa - xb)*change + 1 - change)
  if vecmax(change) lt 1
    echo "Error: $sigs[$&i] does not change in the window"
    quit 1
  end

  let y = v($clks[$&i]) - vh
  let ya = y[0,npts-2]
  let yb = y[1,npts-1]
  let edge = $rises[$&i]*(ya lt 0)*(yb ge 0) + (1 - $rises[$&i])*(ya ge 0)*(yb lt 0)
  let edge = edge * (tv ge window_from)
  if vecmax(edge) lt 1
    echo "Error: $clks[$&i] has no edge in the window"
    quit 1
  end
  let tedge = tv + grid*ya/((ya - yb)*edge + 1 - edge)
  let first = vecmin(tedge*edge + 1 - edge)

  let period = $periods[$&i]
  let next_edge = first + period*ceil((tchange - first)/period)
  let setup = vecmin((next_edge - tchange)*change + 1 - change)*1e12
  let hold = vecmin((tchange - next_edge + period)*change + 1 - change)*1e12
  if setup lt setup_ps
    let setup_ps = setup
  end
  if hold lt hold_ps
    let hold_ps = hold
  end
  if (i ge 7) & (setup lt gear_setup_ps)
    let gear_setup_ps = setup
  end
  if (i ge 7) & (hold lt gear_hold_ps)
    let gear_hold_ps = hold
  end
  let i = i + 1
end

* WORD TIMING AT THE LOGIC
let y = clk250 - vh
let ya = y[0,npts-2]
let yb = y[1,npts-1]
let edge = (ya lt 0)*(yb ge 0)*(tv ge 12n)
if vecmax(edge) lt 1
  echo "Error: clk250 has no rising edge after 12 ns"
  quit 1
end
let tedge = tv + grid*ya/((ya - yb)*edge + 1 - edge)
let word_clock = vecmin(tedge*edge + 1 - edge)

let word_setup_ps = 1e6
let word_hold_ps = 1e6
foreach bit q0 q1 q2 q3 q4 q5 q6 q7
  let x = $bit - vh
  let xa = x[0,npts-2]
  let xb = x[1,npts-1]
  let change = ((xa lt 0)*(xb ge 0) + (xa ge 0)*(xb lt 0)) * (tv ge window_from) * (tv le window_to)
  if vecmax(change) lt 1
    echo "Error: $bit does not change in the window"
    quit 1
  end
  let tchange = tv + grid*xa/((xa - xb)*change + 1 - change)
  let next_edge = word_clock + 4n*ceil((tchange - word_clock)/4n)
  let setup = vecmin((next_edge - tchange)*change + 1 - change)*1e12
  let hold = vecmin((tchange - next_edge + 4n)*change + 1 - change)*1e12
  if setup lt word_setup_ps
    let word_setup_ps = setup
  end
  if hold lt word_hold_ps
    let word_hold_ps = hold
  end
end

* CLOCK DELAYS
* Both are taken from the first word clock edge back to the latest rising edge of the phase.
foreach phase ck0 ck270
  let y = $phase - vh
  let ya = y[0,npts-2]
  let yb = y[1,npts-1]
  let edge = (ya lt 0)*(yb ge 0)*(tv ge window_from)
  if vecmax(edge) lt 1
    echo "Error: $phase has no rising edge in the window"
    quit 1
  end
  let tedge = tv + grid*ya/((ya - yb)*edge + 1 - edge)
  let first = vecmin(tedge*edge + 1 - edge)
  let lag_$phase = (word_clock - first - 2n*floor((word_clock - first)/2n))*1e12
end
let clk250_delay_ps = lag_ck0
let div_delay_ps = lag_ck270

* WORD CHECK
* Fourteen words are sampled at the rising edges of clk250 and compared with the stream
* at every word alignment that puts a d0 bit in q0. The divider may start in either phase.
compose prbs values
+ 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0
+ 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0
+ 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0
let words = 14
let sampled = vector(words*8)*0
let w = 0
while w lt words
  let index = floor((word_clock + w*4n)/grid + 0.5)
  let j = 0
  foreach bit q0 q1 q2 q3 q4 q5 q6 q7
    let level = $bit
    let sampled[w*8 + j] = level[index] gt vh
    let j = j + 1
  end
  let w = w + 1
end

let word_errors = words
let offset = 0
let word_offset = -1
while offset le length(prbs) - words*8
  let errors = 0
  let w = 0
  while w lt words
    let wrong = 0
    let j = 0
    while j lt 8
      let wrong = wrong + (sampled[w*8 + j] ne prbs[offset + w*8 + j])
      let j = j + 1
    end
    let errors = errors + (wrong gt 0)
    let w = w + 1
  end
  if errors lt word_errors
    let word_errors = errors
    let word_offset = offset
  end
  let offset = offset + 4
end

if word_offset lt 0
  echo "Error: no word alignment matched the stream"
  quit 1
end

* Latency from the ck0 edge that samples q0's bit to the word clock edge that captures it.
* Bit 4g sits at the pad around the ck0 edge of group g, and group 0 is the first edge.
let y = ck0 - vh
let ya = y[0,npts-2]
let yb = y[1,npts-1]
let edge = (ya lt 0)*(yb ge 0)*(tv ge 0.5n)
let tedge = tv + grid*ya/((ya - yb)*edge + 1 - edge)
let group0_ck0 = vecmin(tedge*edge + 1 - edge)
let latency_ps = (word_clock - group0_ck0 - 2n*word_offset/4)*1e12

* POWER
let start = floor(word_clock/grid + 0.5)
let stop = start + floor(words*4n/grid + 0.5)
let demux_current = vdemux#branch[start,stop]
let div_current = vdiv#branch[start,stop]
let pwr_uw = -mean(demux_current)*vdd_bench[0]*1e6
let div_pwr_uw = -mean(div_current)*vdd_bench[0]*1e6

* FIGURES
print words word_errors
print setup_ps hold_ps gear_setup_ps gear_hold_ps word_setup_ps word_hold_ps
print clk250_delay_ps div_delay_ps latency_ps
print pwr_uw div_pwr_uw
shell sh $ROOT/bench/cpu_s.sh
.endc

.end
