namespace eval lane_codes {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable ui 500e-12
    variable period 2e-9
    # clock-path runs: settle, then measure
    variable settle 100e-9
    variable window 12e-9
    variable max_iterations 6
}

# COMMON DECK PARTS
proc lane_codes::deck_head {fh title header cells} {
    variable root
    puts $fh $title
    puts $fh ".include $header"
    puts $fh ".include $cells"
    puts $fh ".include [file join $root spice tx.sp]"
    puts $fh ".include [file join $root bench line3.sp]"
    puts $fh "Vdd_tx vdd_tx 0 {vdd}"
    puts $fh "Vdd_clk vdd_clk 0 {vdd}"
    puts $fh "Vdd_rx vdd_rx 0 {vdd}"
    puts $fh "Vtt_d vtt_d 0 {vtt}"
    puts $fh "Vtt_c vtt_c 0 {vtt}"
    puts $fh "Vref_s vref_s 0 {vref}"
    puts $fh "Rref vref_s vref 50"
}

# Bench sources of the transmitter: clk250, and unless clock_only the four
# 500 MHz phases and the eight data streams, bit j of each word on dj. With
# power_on and ramp in timing, every source waits power_on before its first
# edge, and a stream that starts high ramps up with the supplies.
proc lane_codes::tx_sources {fh bits timing {clock_only 0}} {
    variable ui
    set power_on 0.0
    set ramp 0
    dict with timing {}
    set word [expr {8 * $ui}]
    set edge 50e-12
    puts $fh "Vclk250 clk250_s 0 PULSE(0 {vdd} [expr {$power_on + $tx_clk_delay}] $edge $edge [expr {$word / 2 - $edge}] $word)"
    puts $fh "Rclk250 clk250_s clk250_tx 50"
    if {$clock_only} {
        return
    }
    foreach phase {0 90 180 270} {
        set delay [expr {$power_on + $tx_ck_delay + $phase / 90 * $ui}]
        puts $fh "Vck$phase ck${phase}_s 0 PULSE(0 {vdd} $delay $edge $edge [expr {$word / 4 - $edge}] [expr {$word / 2}])"
        puts $fh "Rck$phase ck${phase}_s ck$phase 50"
    }
    set words [expr {[llength $bits] / 8}]
    for {set j 0} {$j < 8} {incr j} {
        set stream {}
        for {set w 0} {$w < $words} {incr w} {
            lappend stream [lindex $bits [expr {8 * $w + $j}]]
        }
        puts $fh "Vd$j d${j}_s 0 [spice::pwl_bits $stream [expr {$power_on + $tx_clk_delay + $tx_data_delay}] $word $edge "{vdd}" $ramp]"
        puts $fh "Rd$j d${j}_s d$j 50"
    }
}

# Transmitter, both lines with quiet neighbours, receiver pads and
# terminations. With clock_only, the forwarded clock's own driver and line
# alone, as spice/tx.sp builds them.
proc lane_codes::deck_tx {fh bits timing {clock_only 0}} {
    tx_sources $fh $bits $timing $clock_only
    if {$clock_only} {
        puts $fh "Xdrv_c clk250_tx tx_pad_c vdd_clk 0 tx_drv"
        puts $fh "Xesd_tx_c tx_pad_c vdd_clk 0 pad_esd"
        set lines {c {near_c tx_pad_c near_e far_c rx_pad_c far_e}}
    } else {
        puts $fh "Xtx d0 d1 d2 d3 d4 d5 d6 d7 clk250_tx ck0 ck90 ck180 ck270 tx_pad_d tx_pad_c vdd_tx vdd_clk 0 tx"
        set lines {d {near_a tx_pad_d near_b far_a rx_pad_d far_b} c {near_c tx_pad_c near_e far_c rx_pad_c far_e}}
    }
    foreach {name nets} $lines {
        puts $fh "Xline_$name [join $nets { }] 0 line3"
        foreach net [lmap index {0 2 3 5} {lindex $nets $index}] {
            puts $fh "Rq_$net $net vtt_n 50"
        }
        set pad [lindex $nets 4]
        puts $fh "Xesd_$name $pad vdd_rx 0 pad_esd"
        puts $fh "Xterm_$name $pad vtt_$name 0 rx_term"
    }
    puts $fh "Vtt_n vtt_n 0 {vtt}"
}

# Circular mean of times modulo a period.
proc lane_codes::circular_mean {times modulo} {
    if {[llength $times] == 0} {
        error "lane_codes: no edges to average"
    }
    set x 0.0
    set y 0.0
    set pi [expr {acos(-1)}]
    foreach t $times {
        set angle [expr {2 * $pi * $t / $modulo}]
        set x [expr {$x + cos($angle)}]
        set y [expr {$y + sin($angle)}]
    }
    set mean [expr {atan2($y, $x) / (2 * $pi) * $modulo}]
    return [expr {$mean < 0 ? $mean + $modulo : $mean}]
}

# Phase of each edge against the latest reference edge before it.
proc lane_codes::phases {edges references} {
    set result {}
    foreach t $edges {
        set last ""
        foreach r $references {
            if {$r <= $t} {
                set last $r
            }
        }
        if {$last ne ""} {
            lappend result [expr {$t - $last}]
        }
    }
    return $result
}

# Wraps x into (-half, half].
proc lane_codes::wrap {x modulo} {
    set half [expr {$modulo / 2.0}]
    set y [expr {fmod($x + $half, $modulo)}]
    if {$y <= 0} {
        set y [expr {$y + $modulo}]
    }
    return [expr {$y - $half}]
}

# DATA TIMING
# Returns the centre of the data eye at the slicer input, modulo one UI,
# against the rising vtt crossing of the forwarded clock at the receiver pad.
proc lane_codes::data_centre {dir header cells timing} {
    variable ui
    variable period
    set bits [measure::prbs7 [expr {8 * 12}]]
    set fh [open [file join $dir data_timing.sp] w]
    deck_head $fh "Becil lane, data timing" $header $cells
    deck_tx $fh $bits $timing
    puts $fh "Vcal cal 0 0"
    for {set k 0} {$k < 4} {incr k} {
        puts $fh "Xmux$k rx_pad_d vref cal in$k vdd_rx 0 rx_calmux"
        puts $fh "Vckl$k ckl$k 0 0"
        puts $fh "Xload$k in$k vref ckl$k 0 0 0 0 0 vdd_rx op$k on$k vdd_rx 0 slicer"
    }
    puts $fh ".control"
    puts $fh "set wr_singlescale"
    puts $fh "set wr_vecnames"
    puts $fh "option numdgt=7"
    puts $fh "tran 5p [expr {12 * 8 * $ui + 2e-9}] 0 20p"
    puts $fh "linearize v(in0) v(rx_pad_c) v(rx_pad_d)"
    puts $fh "wrdata data_timing.txt v(in0) v(rx_pad_c) v(rx_pad_d)"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    set cpu [spice::run $dir data_timing.sp]
    set table [measure::read_table [file join $dir data_timing.txt]]
    set times [measure::column $table time]
    set vtt [dict get $timing vtt]
    set start [expr {10e-9}]
    set clock_edges [lsearch -all -inline -not -exact [lmap t [measure::crossings $times [measure::column $table v(rx_pad_c)] $vtt rise] {
        expr {$t > $start ? $t : ""}}] {}]
    set data_edges [lsearch -all -inline -not -exact [lmap t [measure::crossings $times [measure::column $table v(in0)] $vtt both] {
        expr {$t > $start ? $t : ""}}] {}]
    set crossing [circular_mean [phases $data_edges $clock_edges] $ui]
    set centre [expr {fmod($crossing + $ui / 2, $ui)}]
    return [dict create centre $centre crossing $crossing cpu $cpu data_edges [llength $data_edges]]
}

# CLOCK PATH
# Forwarded clock through the transmitter's clock driver and line, then the
# receiver's clock path to the four slicers. Returns lock state, frequency and
# the phase of each slicer clock against the rising vtt crossing at the pad.
proc lane_codes::clock_path {dir header cells timing sel detune coarse trims tag} {
    variable period
    variable settle
    variable window
    set fh [open [file join $dir clock_$tag.sp] w]
    deck_head $fh "Becil lane, clock path $tag" $header $cells
    deck_tx $fh {} $timing 1
    set levels [list sel0 [expr {$sel & 1}] sel1 [expr {($sel >> 1) & 1}]]
    for {set i 0} {$i < 7} {incr i} {
        lappend levels dt$i [expr {($detune >> $i) & 1}]
    }
    foreach bit [spice::code_bits $coarse 2] i {0 1} {
        lappend levels ct$i $bit
    }
    lappend levels inj_en 1
    for {set k 0} {$k < 4} {incr k} {
        for {set i 0} {$i < 8} {incr i} {
            lappend levels c${k}t$i [expr {([lindex $trims $k] >> $i) & 1}]
        }
    }
    foreach {net bit} $levels {
        puts $fh "V$net $net 0 [expr {$bit ? {{vdd}} : 0}]"
    }
    puts $fh "Xw_cin rx_pad_c 0 cparasitic C=5f"
    puts $fh "Xamp rx_pad_c clk vdd_rx 0 clk_amp"
    puts $fh "Xpulse clk sel0 sel1 inj_en p0 p1 p2 p3 vdd_rx 0 pulse_inj"
    puts $fh "Xring p0 p1 p2 p3 tune ph0 ph90 ph180 ph270 vdd_rx 0 ilo"
    puts $fh "Xdac dt0 dt1 dt2 dt3 dt4 dt5 dt6 ct0 ct1 tune vdd_rx 0 ilo_dac"
    set k 0
    foreach phase {0 90 180 270} {
        puts $fh "Xbuf$k ph$phase c${k}t0 c${k}t1 c${k}t2 c${k}t3 c${k}t4 c${k}t5 c${k}t6 c${k}t7 ck$k vdd_rx 0 clk_buf"
        puts $fh "Xw_ck$k ck$k 0 cparasitic C=6f"
        puts $fh "Xload$k vref vref ck$k 0 0 0 0 0 vdd_rx op$k on$k vdd_rx 0 slicer"
        incr k
    }
    puts $fh ".control"
    puts $fh "set wr_singlescale"
    puts $fh "set wr_vecnames"
    puts $fh "option numdgt=7"
    puts $fh "tran 5p [expr {$settle + $window}] [expr {$settle - 2 * $period}] 20p"
    puts $fh "linearize v(rx_pad_c) v(ck0) v(ck1) v(ck2) v(ck3)"
    puts $fh "wrdata clock_$tag.txt v(rx_pad_c) v(ck0) v(ck1) v(ck2) v(ck3)"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    set cpu [spice::run $dir clock_$tag.sp]
    set table [measure::read_table [file join $dir clock_$tag.txt]]
    set times [measure::column $table time]
    set vdd [dict get $timing vdd]
    set vtt [dict get $timing vtt]
    set references [measure::crossings $times [measure::column $table v(rx_pad_c)] $vtt rise]
    set result [dict create cpu $cpu]
    set locked 1
    for {set k 0} {$k < 4} {incr k} {
        set edges [lsearch -all -inline -not -exact [lmap t [measure::crossings $times [measure::column $table v(ck$k)] [expr {$vdd / 2}] rise] {
            expr {$t > $settle ? $t : ""}}] {}]
        if {[llength $edges] < 4} {
            dict set result locked 0
            dict set result phases {}
            return $result
        }
        set cycle [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
        if {abs($cycle - $period) > 2e-12} {
            set locked 0
        }
        if {$k == 0} {
            dict set result mhz [expr {1e-6 / $cycle}]
            # drift of phase over the window, for a ring that slips slowly;
            # pairs of edges, since alternate pulses may sit apart by the duty-cycle error
            set spread [phases $edges $references]
            set first [circular_mean [lrange $spread 0 1] $period]
            set last [circular_mean [lrange $spread end-1 end] $period]
            if {abs([wrap [expr {$last - $first}] $period]) > 5e-12} {
                set locked 0
            }
        }
        dict lappend result phases [circular_mean [phases $edges $references] $period]
    }
    dict set result locked $locked
    return $result
}

# FREE-RUNNING RING
# The ring and its DAC alone with no injection; returns MHz at one detune
# code and coarse code.
proc lane_codes::free_mhz {dir header cells vdd code coarse} {
    set fh [open [file join $dir free_$code.sp] w]
    puts $fh "Becil lane, free-running ring at detune $code, coarse $coarse"
    puts $fh ".include $header"
    puts $fh ".include $cells"
    puts $fh "Vdd_rx vdd_rx 0 {vdd}"
    set nets {}
    foreach bit [spice::code_bits $code 7] i {0 1 2 3 4 5 6} {
        puts $fh "Vdt$i dt$i 0 [expr {$bit ? {{vdd}} : 0}]"
        lappend nets dt$i
    }
    foreach bit [spice::code_bits $coarse 2] i {0 1} {
        puts $fh "Vct$i ct$i 0 [expr {$bit ? {{vdd}} : 0}]"
        lappend nets ct$i
    }
    puts $fh "Xring 0 0 0 0 tune ph0 ph90 ph180 ph270 vdd_rx 0 ilo"
    puts $fh "Xdac [join $nets { }] tune vdd_rx 0 ilo_dac"
    puts $fh "Xload ph0 0 cparasitic C=10f"
    puts $fh ".control"
    # ten periods after five, inside 60 ns down to 290 MHz
    puts $fh "tran 5p 60n 0 20p"
    puts $fh "meas tran t_first when v(ph0)=[expr {$vdd / 2}] rise=5"
    puts $fh "meas tran t_last when v(ph0)=[expr {$vdd / 2}] rise=15"
    puts $fh "echo \"free_result \$&t_first \$&t_last\""
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    set cpu [spice::run $dir free_$code.sp]
    set fh [open [file join $dir free_$code.log]]
    set text [read $fh]
    close $fh
    if {![regexp {free_result ([-0-9.eE+]+) ([-0-9.eE+]+)} $text -> first last] || $last <= $first} {
        error "lane_codes: ring does not oscillate at detune $code"
    }
    return [dict create mhz [expr {10 / ($last - $first) * 1e-6}] cpu $cpu]
}

# CLOCK BUFFER DELAY PER CODE
proc lane_codes::trim_step {dir header cells timing} {
    variable period
    set fh [open [file join $dir trim_step.sp] w]
    puts $fh "Becil lane, clock buffer trim step"
    puts $fh ".include $header"
    puts $fh ".include $cells"
    puts $fh "Vdd_rx vdd_rx 0 {vdd}"
    puts $fh "Vref vref 0 {vref}"
    puts $fh "Vin in_s 0 PULSE(0 {vdd} 1n 50p 50p [expr {$period / 2 - 50e-12}] $period)"
    puts $fh "Rin in_s in 50"
    set codes {64 192}
    foreach code $codes k {0 1} {
        set nets {}
        for {set i 0} {$i < 8} {incr i} {
            puts $fh "Vt${k}_$i t${k}_$i 0 [expr {($code >> $i) & 1 ? {{vdd}} : 0}]"
            lappend nets t${k}_$i
        }
        puts $fh "Xbuf$k in [join $nets { }] out$k vdd_rx 0 clk_buf"
        puts $fh "Xload$k vref vref out$k 0 0 0 0 0 vdd_rx op$k on$k vdd_rx 0 slicer"
    }
    puts $fh ".control"
    puts $fh "tran 5p 12n 0 20p"
    puts $fh "meas tran d0 trig v(in) val=[expr {[dict get $timing vdd] / 2}] rise=4 targ v(out0) val=[expr {[dict get $timing vdd] / 2}] rise=4"
    puts $fh "meas tran d1 trig v(in) val=[expr {[dict get $timing vdd] / 2}] rise=4 targ v(out1) val=[expr {[dict get $timing vdd] / 2}] rise=4"
    puts $fh "echo \"trim_step_result \$&d0 \$&d1\""
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
    set cpu [spice::run $dir trim_step.sp]
    set fh [open [file join $dir trim_step.log]]
    set text [read $fh]
    close $fh
    if {![regexp {trim_step_result ([-0-9.eE+]+) ([-0-9.eE+]+)} $text -> d0 d1]} {
        error "lane_codes: trim_step printed no delays"
    }
    set step [expr {($d1 - $d0) / ([lindex $codes 1] - [lindex $codes 0])}]
    if {$step <= 0} {
        error "lane_codes: clock buffer delay does not rise with code"
    }
    return [dict create step $step cpu $cpu]
}

# PICK
# timing holds vdd, vtt and the bench's tx_clk_delay, tx_ck_delay and tx_data_delay.
# Every ring run is at the given coarse code.
proc lane_codes::pick {dir header cells timing coarse} {
    variable ui
    variable period
    variable max_iterations
    set vdd [dict get $timing vdd]
    set cpu 0.0

    # slicer offset trims, by the logic's own binary search on output density
    variable root
    uplevel #0 [list source [file join $root bench slicer_cal.tcl]]
    set calibration [file join $dir slicer_cal]
    file mkdir $calibration
    set before [spice::children_cpu]
    set trims [slicer_cal::codes $calibration]
    set cpu [expr {$cpu + [spice::children_cpu] - $before}]

    # data eye centre against the clock pad
    set data [data_centre $dir $header $cells $timing]
    set centre [dict get $data centre]
    set cpu [expr {$cpu + [dict get $data cpu]}]

    # zero detune: the code where the free-running ring is at 500 MHz, by the
    # secant on frequency; the logic measures detune from the middle of lock, which
    # sits here
    set target [expr {1e-6 / $period}]
    set free [dict create]
    foreach code {32 96} {
        set run [free_mhz $dir $header $cells $vdd $code $coarse]
        set cpu [expr {$cpu + [dict get $run cpu]}]
        dict set free $code [dict get $run mhz]
    }
    for {set i 0} {$i < 3} {incr i} {
        lassign [lrange [dict keys $free] end-1 end] a b
        set slope [expr {([dict get $free $b] - [dict get $free $a]) / double($b - $a)}]
        if {$slope <= 0} {
            error "lane_codes: the ring does not run faster at a higher detune code"
        }
        set code [expr {max(0, min(127, int(round($b + ($target - [dict get $free $b]) / $slope))))}]
        if {[dict exists $free $code]} {
            break
        }
        set run [free_mhz $dir $header $cells $vdd $code $coarse]
        set cpu [expr {$cpu + [dict get $run cpu]}]
        dict set free $code [dict get $run mhz]
    }
    set zero_code $code
    set mhz_per_code $slope

    # detune: secant on slicer 0's phase error from zero detune, held within
    # 20 codes of it so that the ring keeps most of its tracking bandwidth;
    # the clock trims take what is left
    set sel 0
    set mid {128 128 128 128}
    set runs [dict create]
    set code $zero_code
    for {set i 0} {$i < $max_iterations} {incr i} {
        set run [clock_path $dir $header $cells $timing $sel $code $coarse $mid "d$code"]
        set cpu [expr {$cpu + [dict get $run cpu]}]
        if {![dict get $run locked]} {
            error "lane_codes: ring not locked at detune $code"
        }
        dict set run error [wrap [expr {[lindex [dict get $run phases] 0] - $centre}] $ui]
        dict set runs $code $run
        if {abs([dict get $run error]) < 15e-12} {
            break
        }
        if {[dict size $runs] == 1} {
            set next [expr {$code + 8}]
        } else {
            lassign [lrange [dict keys $runs] end-1 end] a b
            set slope [expr {([dict get $runs $b error] - [dict get $runs $a error]) / double($b - $a)}]
            if {$slope == 0} {
                break
            }
            set next [expr {int(round($b - [dict get $runs $b error] / $slope))}]
        }
        set next [expr {max($zero_code - 20, min($zero_code + 20, max(0, min(127, $next))))}]
        if {[dict exists $runs $next]} {
            break
        }
        set code $next
    }
    set detune ""
    dict for {code run} $runs {
        if {$detune eq "" || abs([dict get $run error]) < abs([dict get $runs $detune error])} {
            set detune $code
        }
    }
    set run [dict get $runs $detune]

    # clock trims: each slicer clock onto its own eye centre
    set step [trim_step $dir $header $cells $timing]
    set cpu [expr {$cpu + [dict get $step cpu]}]
    set clock_trims {}
    set skew_pre 0.0
    foreach phase [dict get $run phases] {
        set error_ps [wrap [expr {$phase - $centre}] $ui]
        set skew_pre [expr {max($skew_pre, abs($error_ps))}]
        lappend clock_trims [expr {max(0, min(255, 128 - int(round($error_ps / [dict get $step step]))))}]
    }

    # the trimmed clocks, once, for the error left
    set check [clock_path $dir $header $cells $timing $sel $detune $coarse $clock_trims "trimmed"]
    set cpu [expr {$cpu + [dict get $check cpu]}]
    if {![dict get $check locked]} {
        error "lane_codes: ring not locked with the clock trims"
    }
    set skew_post 0.0
    foreach phase [dict get $check phases] {
        set skew_post [expr {max($skew_post, abs([wrap [expr {$phase - $centre}] $ui]))}]
    }

    set result [dict create phase_sel $sel detune $detune coarse $coarse]
    for {set k 0} {$k < 4} {incr k} {
        dict set result trim$k [lindex $trims $k]
        dict set result clk_trim$k [lindex $clock_trims $k]
    }
    dict set result centre_ps [format %.1f [expr {$centre * 1e12}]]
    dict set result zero_detune_code $zero_code
    dict set result mhz_per_code [format %.2f $mhz_per_code]
    dict set result phase_error_pre_ps [format %.1f [expr {$skew_pre * 1e12}]]
    dict set result phase_error_post_ps [format %.1f [expr {$skew_post * 1e12}]]
    dict set result trim_step_ps [format %.2f [expr {[dict get $step step] * 1e12}]]
    dict set result codes_cpu_s [format %.1f $cpu]
    return $result
}
