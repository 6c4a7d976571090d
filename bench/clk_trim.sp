clk_trim: clk_buf delay against trim code, 500 MHz clock through 50 ohm

* SUPPLIES
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* CLOCK SOURCE
Vclk source 0 pulse(0 {vdd} 0.2n 50p 50p 950p 2n)
Rsource source in 50

* TRIM CODE
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0
Vt0 t0 0 {c0*vdd}
Vt1 t1 0 {c1*vdd}
Vt2 t2 0 {c2*vdd}
Vt3 t3 0 {c3*vdd}
Vt4 t4 0 {c4*vdd}
Vt5 t5 0 {c5*vdd}
Vt6 t6 0 {c6*vdd}
Vt7 t7 0 {c7*vdd}

* DEVICE UNDER TEST
Xdut in t0 t1 t2 t3 t4 t5 t6 t7 out vdd 0 clk_buf

* LOAD
* A slicer clock input and the demux and divider inputs, copied as one kit inverter (about 30 fF) and 100 um of route.
XLP sink out vload vload sg13_lv_pmos w=10u l=0.13u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XLN sink out 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XLW out 0 cparasitic C=10f

* MEASURE LEVELS
* Delay and duty cycle at half supply, edges from 10 to 90 %.
.csparam half={vdd/2}
.csparam low={0.1*vdd}
.csparam high={0.9*vdd}
.csparam supply={vdd}

.control
set num_threads=1
let code = 0
let last_run = -2
let previous = 0
let step_max = -1e9
let step_min = 1e9
let duty_error = 0
let runs = 0

* CODE SWEEP
* Codes run: 0 to 15, 120 to 136 and both sides of every multiple of 8 (every carry into bit 3 and up).
* Edges are matched by count from the start (out follows in, both low at the operating point),
* because at the slow corner the delay is longer than the 2 ns period.
* Running results live in the const plot, since every tran opens a new plot and hides the last one.
while code < 256
  let remainder = code - 8*floor(code/8)
  let wanted = (code lt 16) + (code gt 119)*(code lt 137) + (remainder eq 0) + (remainder eq 7)
  if wanted > 0
    let rest = code
    let bit = 0
    while bit < 8
      let upper = floor(rest/2)
      let value = rest - 2*upper
      alterparam c{$&bit} = $&value
      let rest = upper
      let bit = bit + 1
    end
    reset
    save in out vdd#branch vclk#branch
    tran 5p 6.2n

    meas tran t_in when v(in)=$&half rise=2
    meas tran t_in_fall when v(in)=$&half fall=2
    meas tran t_next when v(in)=$&half rise=3
    meas tran t_out when v(out)=$&half rise=2
    meas tran t_out_fall when v(out)=$&half fall=2
    let delay = (t_out - t_in)*1e12
    let duty_in = 100*(t_in_fall - t_in)/(t_next - t_in)
    let duty_out = 100*(t_out_fall - t_out)/(t_next - t_in)
    set delay_now = "$&delay"
    set duty_in_now = "$&duty_in"
    set duty_out_now = "$&duty_out"

    if const.code = 0
      meas tran charge integ i(vclk) from=2.1n to=2.7n
      let input_cap = -charge/supply*1e15
      set input_cap = "$&input_cap"
      set delay_min = "$&delay"
    end
    if const.code = 128
      meas tran t_rise trig v(out) val=$&low rise=2 targ v(out) val=$&high rise=2
      meas tran t_fall trig v(out) val=$&high fall=2 targ v(out) val=$&low fall=2
      meas tran supply_current avg i(vdd) from=$&t_in to=$&t_next
      let rise = t_rise*1e12
      let fall = t_fall*1e12
      let power = -supply_current*supply*1e6
      set rise = "$&rise"
      set fall = "$&fall"
      set power = "$&power"
      set delay_mid = "$&delay"
      set duty_mid = "$&duty_out"
      set duty_input = "$&duty_in"
    end
    if const.code = 255
      set delay_max = "$&delay"
    end

    setplot const
    destroy all
    let delay = $delay_now
    let duty_gap = abs($duty_out_now - $duty_in_now)
    if duty_gap > duty_error
      let duty_error = duty_gap
    end
    if last_run = code - 1
      let step = delay - previous
      if step > step_max
        let step_max = step
      end
      if step < step_min
        let step_min = step
      end
    end
    let previous = delay
    let last_run = code
    let runs = runs + 1
    if code = 16*floor(code/16)
      echo "code $&code delay $&delay ps"
    end
  end
  let code = code + 1
end

* FIGURES
if step_min gt step_max
  echo "Error: no two neighbouring codes were run"
  quit 1
end
let range = $delay_max - $delay_min
echo "codes_run = $&runs"
echo "delay_min_ps = $delay_min"
echo "delay_mid_ps = $delay_mid"
echo "delay_max_ps = $delay_max"
echo "range_ps = $&range"
echo "lsb_max_ps = $&step_max"
echo "lsb_min_ps = $&step_min"
echo "duty_in_pct = $duty_input"
echo "duty_out_pct = $duty_mid"
echo "duty_error_pct = $&duty_error"
echo "rise_ps = $rise"
echo "fall_ps = $fall"
echo "pwr_uw = $power"
echo "cin_ff = $input_cap"
shell sh $ROOT/bench/cpu_s.sh
.endc

.end
