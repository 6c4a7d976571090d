Demux bench: rx_demux and clk_div2 on four 500 MHz phases, PRBS7 at 2 Gb/s

* SUPPLIES
Vdemux vdd_demux 0 {vdd}
Vdiv vdd_div 0 {vdd}
Vbench vdd_bench 0 {vdd}

* RING PHASES
* ck0 crosses 50 % at 1.025 ns and every 2 ns after, the others follow 500 ps apart.
Vck0 ck0_src 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)
Vck90 ck90_src 0 pulse(0 {vdd} 1.5n 50p 50p 950p 2n)
Vck180 ck180_src 0 pulse(0 {vdd} 0 50p 50p 950p 2n)
Vck270 ck270_src 0 pulse(0 {vdd} 0.5n 50p 50p 950p 2n)
Rck0 ck0_src ck0 50
Rck90 ck90_src ck90 50
Rck180 ck180_src ck180 50
Rck270 ck270_src ck270 50

* SR LATCH OUTPUTS
* dK carries bit 4g+K of the PRBS7 stream below. It changes 250 ps after the rising edge of
* ck(90K) in even groups g and 100 ps after it in odd groups, so both the latest and the
* earliest change of the latch are exercised. 1 kohm stands for the NAND output.
Vd0 d0_src 0 pwl(
+ 0 0  7.1n 0 7.15n {vdd}  9.25n {vdd} 9.3n 0  11.1n 0 11.15n {vdd}
+ 15.1n {vdd} 15.15n 0  19.1n 0 19.15n {vdd}  25.25n {vdd} 25.3n 0  27.1n 0 27.15n {vdd}
+ 29.25n {vdd} 29.3n 0  31.1n 0 31.15n {vdd}  33.25n {vdd} 33.3n 0  37.25n 0 37.3n {vdd}
+ 47.1n {vdd} 47.15n 0  49.25n 0 49.3n {vdd}  51.1n {vdd} 51.15n 0  59.1n 0 59.15n {vdd}
+ 65.25n {vdd} 65.3n 0
+ )
Vd1 d1_src 0 pwl(
+ 0 0  7.6n 0 7.65n {vdd}  9.75n {vdd} 9.8n 0  13.75n 0 13.8n {vdd}
+ 15.6n {vdd} 15.65n 0  19.6n 0 19.65n {vdd}  23.6n {vdd} 23.65n 0  25.75n 0 25.8n {vdd}
+ 29.75n {vdd} 29.8n 0  31.6n 0 31.65n {vdd}  33.75n {vdd} 33.8n 0  35.6n 0 35.65n {vdd}
+ 39.6n {vdd} 39.65n 0  41.75n 0 41.8n {vdd}  49.75n {vdd} 49.8n 0  51.6n 0 51.65n {vdd}
+ 55.6n {vdd} 55.65n 0  61.75n 0 61.8n {vdd}  65.75n {vdd} 65.8n 0  67.6n 0 67.65n {vdd}
+ )
Vd2 d2_src 0 pwl(
+ 0 0  4.1n 0 4.15n {vdd}  6.25n {vdd} 6.3n 0  10.25n 0 10.3n {vdd}
+ 12.1n {vdd} 12.15n 0  14.25n 0 14.3n {vdd}  20.1n {vdd} 20.15n 0  22.25n 0 22.3n {vdd}
+ 28.1n {vdd} 28.15n 0  32.1n 0 32.15n {vdd}  36.1n {vdd} 36.15n 0  40.1n 0 40.15n {vdd}
+ 42.25n {vdd} 42.3n 0  44.1n 0 44.15n {vdd}  46.25n {vdd} 46.3n 0  48.1n 0 48.15n {vdd}
+ 50.25n {vdd} 50.3n 0  52.1n 0 52.15n {vdd}  66.25n {vdd} 66.3n 0
+ )
Vd3 d3_src 0 pwl(
+ 0 0  14.75n 0 14.8n {vdd}  16.6n {vdd} 16.65n 0  26.75n 0 26.8n {vdd}
+ 30.75n {vdd} 30.8n 0  38.75n 0 38.8n {vdd}  40.6n {vdd} 40.65n 0  42.75n 0 42.8n {vdd}
+ 44.6n {vdd} 44.65n 0  50.75n 0 50.8n {vdd}  58.75n {vdd} 58.8n 0  62.75n 0 62.8n {vdd}
+ 64.6n {vdd} 64.65n 0
+ )
Rd0 d0_src d0 1k
Rd1 d1_src d1 1k
Rd2 d2_src d2 1k
Rd3 d3_src d3 1k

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

  let y = v($clks[$&i]) - vh
  let ya = y[0,npts-2]
  let yb = y[1,npts-1]
  let edge = $rises[$&i]*(ya lt 0)*(yb ge 0) + (1 - $rises[$&i])*(ya ge 0)*(yb lt 0)
  let edge = edge * (tv ge window_from)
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
let tedge = tv + grid*ya/((ya - yb)*edge + 1 - edge)
let word_clock = vecmin(tedge*edge + 1 - edge)

let word_setup_ps = 1e6
let word_hold_ps = 1e6
foreach bit q0 q1 q2 q3 q4 q5 q6 q7
  let x = $bit - vh
  let xa = x[0,npts-2]
  let xb = x[1,npts-1]
  let change = ((xa lt 0)*(xb ge 0) + (xa ge 0)*(xb lt 0)) * (tv ge window_from) * (tv le window_to)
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

* Latency from the ck0 edge that samples q0's bit to the word clock edge that captures it.
let latency_ps = (word_clock - 1.025n - 2n*word_offset/4)*1e12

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
.endc

.end
