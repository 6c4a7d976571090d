* becil channel: line3 loss and crosstalk, pad_esd capacitance, rx_term resistance

.include $ROOT/bench/line3.sp

* VICTIM DRIVEN
vvictim victim_src 0 dc 0 ac 1
rvictim_src victim_src va2 50
rvictim_load vb2 0 50
rv1_near va1 0 50
rv1_far vb1 0 50
rv3_near va3 0 50
rv3_far vb3 0 50
xline_victim va1 va2 va3 vb1 vb2 vb3 0 line3

* NEIGHBOUR 1 DRIVEN
vaggressor aggressor_src 0 dc 0 ac 1
raggressor_src aggressor_src xa1 50
raggressor_load xb1 0 50
rx2_near xa2 0 50
rx2_far xb2 0 50
rx3_near xa3 0 50
rx3_far xb3 0 50
xline_aggressor xa1 xa2 xa3 xb1 xb2 xb3 0 line3

* PAD AT VTT
vpad pad 0 dc {vtt} ac 1
vsupply vdd 0 dc {vdd}
xpad pad vdd 0 pad_esd

* TERMINATION AT VTT
vterm term_pad 0 dc {vtt} ac 1
vtt_supply term_vtt 0 dc {vtt}
xterm term_pad term_vtt 0 rx_term

.control
ac lin 1 1e9 1e9
let s21 = 2 * v(vb2)
let loss_db = -20 * log10(mag(s21))
let delay_ps = -ph(s21) / (2 * pi * 1e9) * 1e12
let next_db = -20 * log10(mag(2 * v(xa2)))
let fext_db = -20 * log10(mag(2 * v(xb2)))
let pad_ff = imag(-i(vpad)) / (2 * pi * 1e9) * 1e15
print loss_db delay_ps next_db fext_db pad_ff

* the 1 MHz point reads the resistor without its strap capacitance
ac lin 1 1e6 1e6
let term_ohm = 1 / real(-i(vterm))
print term_ohm
shell sh $ROOT/bench/cpu_s.sh
.endc

.end
