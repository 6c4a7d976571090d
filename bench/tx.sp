Becil transmitter bench: PRBS7 at 2 Gb/s into 50 ohm to vtt

.include $ROOT/spice/tx.sp

* SUPPLIES
Vdd vdd_tx 0 {vdd}
Vddc vdd_clk 0 {vdd}
Vdd_rx vdd_rx 0 {vdd}
Vtt_d vtt_d 0 {vtt}
Vtt_c vtt_c 0 {vtt}

* CLOCKS
* ck0 rises at 2 ns and every 2 ns after, clk250 rises 0.8 ns after every other ck0 edge
Vck0 ck0_source 0 PULSE(0 {vdd} 1.975n 50p 50p 0.95n 2n)
Rck0 ck0_source ck0 50
Vck90 ck90_source 0 PULSE(0 {vdd} 0.475n 50p 50p 0.95n 2n)
Rck90 ck90_source ck90 50
Vck180 ck180_source 0 PULSE(0 {vdd} 0.975n 50p 50p 0.95n 2n)
Rck180 ck180_source ck180 50
Vck270 ck270_source 0 PULSE(0 {vdd} 1.475n 50p 50p 0.95n 2n)
Rck270 ck270_source ck270 50
Vclk250 clk250_source 0 PULSE(0 {vdd} 2.775n 50p 50p 1.95n 4n)
Rclk250 clk250_source clk250 50

* DATA
* PRBS7 b(n) = b(n-6) xor b(n-7) from seven ones; bit 8w+i goes on di and
* word w is held from 4w+0.8 ns to 4w+4.8 ns, so it changes on the falling edge of clk250
Vd0 d0_source 0 PWL(0 {vdd} 4.775n {vdd} 4.825n 0 16.775n 0 16.825n {vdd} 20.775n {vdd}
+ 20.825n 0 24.775n 0 24.825n {vdd} 32.775n {vdd} 32.825n 0 40.775n 0 40.825n {vdd}
+ 52.775n {vdd} 52.825n 0 56.775n 0 56.825n {vdd} 60.775n {vdd} 60.825n 0 64.775n 0
+ 64.825n {vdd} 68.775n {vdd} 68.825n 0)
Rd0 d0_source d0 50
Vd1 d1_source 0 PWL(0 {vdd} 4.775n {vdd} 4.825n 0 12.775n 0 12.825n {vdd} 32.775n {vdd}
+ 32.825n 0 36.775n 0 36.825n {vdd} 40.775n {vdd} 40.825n 0 56.775n 0 56.825n {vdd}
+ 68.775n {vdd} 68.825n 0)
Rd1 d1_source d1 50
Vd2 d2_source 0 PWL(0 {vdd} 4.775n {vdd} 4.825n 0 16.775n 0 16.825n {vdd} 20.775n {vdd}
+ 20.825n 0 28.775n 0 28.825n {vdd} 32.775n {vdd} 32.825n 0 40.775n 0 40.825n {vdd}
+ 48.775n {vdd} 48.825n 0 52.775n 0 52.825n {vdd} 60.775n {vdd} 60.825n 0 64.775n 0
+ 64.825n {vdd} 68.775n {vdd} 68.825n 0 72.775n 0 72.825n {vdd})
Rd2 d2_source d2 50
Vd3 d3_source 0 PWL(0 {vdd} 4.775n {vdd} 4.825n 0 8.775n 0 8.825n {vdd} 16.775n {vdd}
+ 16.825n 0 20.775n 0 20.825n {vdd} 36.775n {vdd} 36.825n 0 40.775n 0 40.825n {vdd}
+ 48.775n {vdd} 48.825n 0 60.775n 0 60.825n {vdd} 68.775n {vdd} 68.825n 0 72.775n 0
+ 72.825n {vdd})
Rd3 d3_source d3 50
Vd4 d4_source 0 PWL(0 {vdd} 4.775n {vdd} 4.825n 0 8.775n 0 8.825n {vdd} 12.775n {vdd}
+ 12.825n 0 20.775n 0 20.825n {vdd} 24.775n {vdd} 24.825n 0 28.775n 0 28.825n {vdd}
+ 40.775n {vdd} 40.825n 0 44.775n 0 44.825n {vdd} 56.775n {vdd} 56.825n 0 64.775n 0
+ 64.825n {vdd} 72.775n {vdd} 72.825n 0)
Rd4 d4_source d4 50
Vd5 d5_source 0 PWL(0 {vdd} 8.775n {vdd} 8.825n 0 16.775n 0 16.825n {vdd} 20.775n {vdd}
+ 20.825n 0 24.775n 0 24.825n {vdd} 28.775n {vdd} 28.825n 0 32.775n 0 32.825n {vdd}
+ 36.775n {vdd} 36.825n 0 40.775n 0 40.825n {vdd} 68.775n {vdd} 68.825n 0)
Rd5 d5_source d5 50
Vd6 d6_source 0 PWL(0 {vdd} 4.775n {vdd} 4.825n 0 28.775n 0 28.825n {vdd} 32.775n {vdd}
+ 32.825n 0 52.775n 0 52.825n {vdd} 60.775n {vdd} 60.825n 0)
Rd6 d6_source d6 50
Vd7 d7_source 0 PWL(0 0 12.775n 0 12.825n {vdd} 16.775n {vdd} 16.825n 0 20.775n 0
+ 20.825n {vdd} 24.775n {vdd} 24.825n 0 36.775n 0 36.825n {vdd} 52.775n {vdd} 52.825n 0
+ 60.775n 0 60.825n {vdd} 64.775n {vdd} 64.825n 0)
Rd7 d7_source d7 50

* TRANSMITTER
Xtx d0 d1 d2 d3 d4 d5 d6 d7 clk250 ck0 ck90 ck180 ck270 pad_d pad_c vdd_tx vdd_clk 0 tx

* FAR END
Xterm_d pad_d vtt_d 0 rppd w=4e-6 l=4.35e-6 m=6 b=0
Xesd_d pad_d vdd_rx 0 pad_esd
Xterm_c pad_c vtt_c 0 rppd w=4e-6 l=4.35e-6 m=6 b=0
Xesd_c pad_c vdd_rx 0 pad_esd

* DRIVER RESISTANCE
* two spare drivers held high and low, pads forced to their loaded levels
Vdd_probe vdd_probe 0 {vdd}
Xprobe_high vdd_probe probe_high vdd_probe 0 tx_drv
Xprobe_low 0 probe_low vdd_probe 0 tx_drv
Vstep step 0 0
Vprobe_high probe_high step {(vdd + vtt) / 2}
Vprobe_low probe_low step {vtt / 2}

.control
* DRIVER RESISTANCE
op
let current = i(vprobe_high)
set high_before = $&current
let current = i(vprobe_low)
set low_before = $&current
alter vstep dc = 0.01
op
let ron_hi_ohm = 0.01 / abs(i(vprobe_high) - ($high_before))
let ron_lo_ohm = 0.01 / abs(i(vprobe_low) - ($low_before))
let ron_ohm = (ron_hi_ohm + ron_lo_ohm) / 2
echo "ron_hi_ohm = $&ron_hi_ohm"
echo "ron_lo_ohm = $&ron_lo_ohm"
echo "ron_ohm = $&ron_ohm"
alter vstep dc = 0

* TRANSIENT
* bit n starts at 4 ns + n 0.5 ns at the tx_mux4 clocks; bits 16 to 142 are judged
tran 5p 77n
let start = 12n
let stop = 76n
let supply = mean(v(vdd_tx))
let vtt_level = mean(v(vtt_d))
set threshold = $&vtt_level

* POWER
meas tran idd avg i(vdd) from=$&start to=$&stop > /dev/null
meas tran iddc avg i(vddc) from=$&start to=$&stop > /dev/null
let sourced = -i(vtt_d) * (-i(vtt_d) gt 0)
meas tran itt avg sourced from=$&start to=$&stop > /dev/null
let sourced_clk = -i(vtt_c) * (-i(vtt_c) gt 0)
meas tran ittc avg sourced_clk from=$&start to=$&stop > /dev/null
let pwr_tx_mw = -idd * supply * 1e3
let pwr_clk_mw = -iddc * supply * 1e3
let vtt_source_mw = itt * supply * 1e3
let vtt_clk_source_mw = ittc * supply * 1e3
echo "pwr_tx_mw = $&pwr_tx_mw"
echo "pwr_clk_mw = $&pwr_clk_mw"
echo "vtt_source_mw = $&vtt_source_mw"
echo "vtt_clk_source_mw = $&vtt_clk_source_mw"

* SWING AND EDGES
meas tran high max v(pad_d) from=$&start to=$&stop > /dev/null
meas tran low min v(pad_d) from=$&start to=$&stop > /dev/null
let swing_mv = (high - low) * 1e3
echo "swing_mv = $&swing_mv"
let level20 = low + 0.2 * (high - low)
let level80 = low + 0.8 * (high - low)
* count from a bit centre so that each 20 % crossing pairs with its own 80 % crossing
let settled = 12.4n
let rise_sum = 0
let rise_min = 1
let rise_max = 0
let fall_sum = 0
let fall_min = 1
let fall_max = 0
let k = 1
while k le 16
  * a failed measure keeps the last value, so each starts from -1 and is checked
  let edge = -1
  meas tran edge trig v(pad_d) val=$&level20 td=$&settled rise=$&k targ v(pad_d) val=$&level80 td=$&settled rise=$&k > /dev/null
  if edge le 0
    echo "Error: rising edge $&k of pad_d not measured"
    quit 1
  end
  let rise_sum = rise_sum + edge
  let rise_min = edge * (edge lt rise_min) + rise_min * (edge ge rise_min)
  let rise_max = edge * (edge gt rise_max) + rise_max * (edge le rise_max)
  let edge = -1
  meas tran edge trig v(pad_d) val=$&level80 td=$&settled fall=$&k targ v(pad_d) val=$&level20 td=$&settled fall=$&k > /dev/null
  if edge le 0
    echo "Error: falling edge $&k of pad_d not measured"
    quit 1
  end
  let fall_sum = fall_sum + edge
  let fall_min = edge * (edge lt fall_min) + fall_min * (edge ge fall_min)
  let fall_max = edge * (edge gt fall_max) + fall_max * (edge le fall_max)
  let k = k + 1
end
let rise_ps = rise_sum / 16 * 1e12
let fall_ps = fall_sum / 16 * 1e12
let rise_min_ps = rise_min * 1e12
let rise_max_ps = rise_max * 1e12
let fall_min_ps = fall_min * 1e12
let fall_max_ps = fall_max * 1e12
echo "rise_ps = $&rise_ps"
echo "rise_min_ps = $&rise_min_ps"
echo "rise_max_ps = $&rise_max_ps"
echo "fall_ps = $&fall_ps"
echo "fall_min_ps = $&fall_min_ps"
echo "fall_max_ps = $&fall_max_ps"

* FORWARDED CLOCK DUTY CYCLE
meas tran clock_rise when v(pad_c)=$&vtt_level rise=1 td=$&settled > /dev/null
meas tran clock_fall when v(pad_c)=$&vtt_level fall=1 td=$&clock_rise > /dev/null
meas tran clock_next when v(pad_c)=$&vtt_level rise=1 td=$&clock_fall > /dev/null
let clk_duty_pct = (clock_fall - clock_rise) / (clock_next - clock_rise) * 100
echo "clk_duty_pct = $&clk_duty_pct"

* BIT CHECK
* Bits 0 to 6 are ones and bit 7 is the first zero. The first fall after 6 ns sets
* the sampling grid, so the check proves the order of the bits and latency_ps gives
* the delay from the ck270 edge that opens bit 7 to the pad.
meas tran first_fall when v(pad_d)=$&vtt_level fall=1 td=6n > /dev/null
let latency_ps = (first_fall - 7.5n) * 1e12
echo "latency_ps = $&latency_ps"
set latency = $&first_fall
linearize v(pad_d)
let step = 5p
let expected = unitvec(150)
let n = 7
while n lt 150
  let expected[n] = (expected[n - 6] + expected[n - 7]) % 2
  let n = n + 1
end
let bit_errors = 0
let bits_compared = 0
let n = 16
while n le 142
  let index = floor(($latency - 3.5n + n * 0.5n + 0.25n) / step + 0.5)
  let sample = v(pad_d)[index]
  let received = sample gt $threshold
  let bit_errors = bit_errors + (received ne expected[n])
  let bits_compared = bits_compared + 1
  let n = n + 1
end
echo "bits_compared = $&bits_compared"
echo "bit_errors = $&bit_errors"
shell sh $ROOT/bench/cpu_s.sh
.endc
.end
