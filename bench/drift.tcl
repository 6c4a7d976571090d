#!/usr/bin/env tclsh

set bench_dir [file dirname [file normalize [info script]]]
source [file join $bench_dir measure.tcl]
source [file join $bench_dir spice_run.tcl]
source [file join $bench_dir ring_lib.tcl]
source [file join $bench_dir blocks.tcl]

namespace eval drift {
    variable period_ps 2000.0
    variable target_mhz 500.0
    variable free_codes {16 40 64 88 112 127}
    variable free_dwell_ns 10.0
    variable sweep_step 6
    variable sweep_settle_ns 24.0
    variable sweep_dwell_ns 12.0
    variable point_settle_ns 28.0
    variable point_window_ns 16.0
    variable temp_step 15.0
    variable supply_step 0.05
    variable temp_range {-40.0 105.0}
    variable supply_range {1.14 1.26}
    variable locked_deg 45.0
    variable settle_ps 1.0              ;# halves of the window may differ by this much
    variable lock_drift_ps 5.0          ;# pair against pair in a sweep dwell
}

# MEASUREMENT

# MHz in each window, given as {start stop} in s, from the rising edges inside it.
# Fails where a window holds fewer than two edges.
proc drift::dwell_mhz {edges windows} {
    set result {}
    foreach window $windows {
        lassign $window from stop
        set inside [lmap t $edges {expr {$t >= $from && $t < $stop ? $t : [continue]}}]
        if {[llength $inside] < 2} {
            error "drift: the ring does not run between [format %.1f [expr {$from * 1e9}]] and [format %.1f [expr {$stop * 1e9}]] ns"
        }
        lappend result [expr {1e-6 * ([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]
    }
    return $result
}

# Code at which the free-running frequency crosses target, interpolated between
# the two codes that bracket it. codes rise and mhz must rise with them.
proc drift::zero_code {codes mhz target} {
    if {[llength $codes] != [llength $mhz] || [llength $codes] < 2} {
        error "drift: zero_code needs two codes or more, each with a frequency"
    }
    foreach a [lrange $mhz 0 end-1] b [lrange $mhz 1 end] {
        if {![string is double -strict $a] || ![string is double -strict $b] || $b <= $a} {
            error "drift: the free-running ring does not run faster at every higher code"
        }
    }
    foreach code_a [lrange $codes 0 end-1] code_b [lrange $codes 1 end] a [lrange $mhz 0 end-1] b [lrange $mhz 1 end] {
        if {$target >= $a && $target <= $b} {
            return [expr {$code_a + ($code_b - $code_a) * ($target - $a) / ($b - $a)}]
        }
    }
    error "drift: $target MHz lies outside the free-running span [format %.1f [lindex $mhz 0]] to [format %.1f [lindex $mhz end]] MHz"
}

# Detune code at a locked phase of degrees (Adler's relation), from the zero-detune
# code and the lock band's edge on one side: sin(degrees) of the way to the edge.
proc drift::trained_code {zero edge degrees} {
    set pi [expr {acos(-1)}]
    set code [expr {round($zero + sin($degrees * $pi / 180.0) * ($edge - $zero))}]
    if {$code < 0 || $code > 127} {
        error "drift: trained code $code lies outside the DAC"
    }
    return $code
}

# Codes of a sweep, each dwell_ns long after the first's start_ns, read from the
# four clock edges in the last 8 ns of each dwell (phases: pairs of edge time and
# phase against the pad). ring::dwell_phases is not used because its 3.9 ns
# windows read a single edge where the clock edge sits in the 0.1 ns between
# them, as at fast. A code holds lock where both pairs of edges agree within
# tolerance and the phase moved less than 300 ps from the code before. Returns
# {code phase} pairs up to the first code that does not hold lock.
proc drift::sweep_phases {phases codes start_ns dwell_ns tolerance} {
    set result {}
    set previous ""
    set index 0
    foreach code $codes {
        set end [expr {($start_ns + $dwell_ns * $index) * 1e-9}]
        set begin [expr {$end - 8e-9}]
        incr index
        set window [lmap {time phase} $phases {expr {$time >= $begin && $time < $end ? $phase : [continue]}}]
        if {[llength $window] != 4} {
            break
        }
        set window [ring::unwrap $window]
        set first [ring::mean [lrange $window 0 1]]
        set value [ring::mean [lrange $window 2 3]]
        if {abs($value - $first) > $tolerance} {
            break
        }
        if {$previous ne ""} {
            set value [lindex [ring::unwrap [list $previous $value]] 1]
            if {abs($value - $previous) > 300.0} {
                break
            }
        }
        lappend result $code $value
        set previous $value
    }
    return $result
}

# Slope in ps a code at code, from the swept codes on either side of it.
proc drift::code_slope {points code} {
    set below ""
    set above ""
    foreach {swept phase} $points {
        if {$swept <= $code} {
            set below [list $swept $phase]
        }
        if {$swept > $code && $above eq ""} {
            set above [list $swept $phase]
        }
    }
    if {$below eq "" || $above eq ""} {
        error "drift: code $code is not inside the locked sweep"
    }
    lassign $below code_a phase_a
    lassign $above code_b phase_b
    set step [expr {$phase_b - $phase_a}]
    set step [expr {$step - 2000.0 * round($step / 2000.0)}]
    return [expr {$step / double($code_b - $code_a)}]
}

# Reading of one point: phases (pairs of edge time and phase) inside a window
# from start to stop, in s, split in halves. Returns a dict: phase_ps (mean),
# settled (halves within settle_ps), locked (ring::steady on the window).
proc drift::reading {phases start stop settle_ps} {
    set middle [expr {($start + $stop) / 2.0}]
    set early {}
    set late {}
    set all {}
    foreach {time phase} $phases {
        if {$time < $start || $time >= $stop} {
            continue
        }
        lappend all $phase
        if {$time < $middle} {
            lappend early $phase
        } else {
            lappend late $phase
        }
    }
    if {[llength $early] < 2 || [llength $late] < 2} {
        error "drift: the window holds [llength $early] and [llength $late] clock edges in its halves, so the ring is not running"
    }
    # whole pad periods in each half, since alternate edges sit some 10 ps apart
    set whole [expr {[llength $early] == [llength $late] && [llength $early] % 2 == 0}]
    set all [ring::unwrap $all]
    set first [ring::mean [lrange $all 0 [llength $early]-1]]
    set second [ring::mean [lrange $all [llength $early] end]]
    set mean [ring::modulo [ring::mean $all]]
    set locked [expr {$whole && [llength $all] >= 8 && [ring::steady $all]}]
    return [dict create phase_ps $mean move_ps [expr {$second - $first}] \
        settled [expr {$whole && abs($second - $first) <= $settle_ps}] locked $locked]
}

# Shift of b against a in ps, wrapped into half a period either side.
proc drift::shift {a b} {
    variable period_ps
    set step [expr {$b - $a}]
    return [expr {$step - $period_ps * round($step / $period_ps)}]
}

# Falling crossings of level, in s.
proc drift::falling {times values level} {
    return [ring::rising $times [lmap value $values {expr {-$value}}] [expr {-$level}]]
}

# One rising crossing of level a period, in s, for each whole period from start
# up to stop: of the crossings that rise inside a period, the one followed by the
# longest time above level. A pulse that pulls an output low while it is high
# leaves a short runt after it, which this passes over. Fails on a period
# without a crossing and on a crossing that does not fall before the data end.
proc drift::period_edges {name times values level start stop period} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "drift: $name has [llength $times] times and [llength $values] values"
    }
    set previous -Inf
    foreach time $times value $values {
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "drift: $name holds a sample that is not a number: $time $value"
        }
        if {$time <= $previous} {
            error "drift: the times of $name do not rise at [format %.4f [expr {$time * 1e9}]] ns"
        }
        set previous $time
    }
    set count [expr {$period > 0 ? int(floor(($stop - $start) / $period + 1e-6)) : 0}]
    if {$count < 1} {
        error "drift: no whole period of [format %.1f [expr {$period * 1e12}]] ps between the window's ends for $name"
    }

    set rises [ring::rising $times $values $level]
    set falls [falling $times $values $level]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set from [expr {$start + $k * $period}]
        set to [expr {$from + $period}]
        set best ""
        set longest -1.0
        foreach rise $rises {
            if {$rise < $from || $rise >= $to} {
                continue
            }
            set index [lsearch -real -sorted -bisect -increasing $falls $rise]
            if {$index + 1 >= [llength $falls]} {
                error "drift: $name rises at [format %.3f [expr {$rise * 1e9}]] ns and does not fall before the data end"
            }
            set high [expr {[lindex $falls $index+1] - $rise}]
            if {$high > $longest} {
                set best $rise
                set longest $high
            }
        }
        if {$best eq ""} {
            error "drift: $name has no rising crossing between [format %.3f [expr {$from * 1e9}]] and [format %.3f [expr {$to * 1e9}]] ns"
        }
        lappend result $best
    }
    return $result
}

# Mean lag in ps of the edges inside a window (start to stop, in s) behind the
# latest reference edge at or before each. Fails on fewer than four edges.
proc drift::lag {edges references start stop} {
    set lags {}
    set index -1
    set count [llength $references]
    foreach edge $edges {
        if {$edge < $start || $edge >= $stop} {
            continue
        }
        while {$index + 1 < $count && [lindex $references $index+1] <= $edge} {
            incr index
        }
        if {$index < 0} {
            error "drift: an edge at [format %.3f [expr {$edge * 1e9}]] ns comes before every reference edge"
        }
        lappend lags [expr {($edge - [lindex $references $index]) * 1e12}]
    }
    if {[llength $lags] < 4} {
        error "drift: [llength $lags] edges in the window, four or more are needed"
    }
    return [ring::mean $lags]
}

# Mean width in ps of the pulses that rise inside a window, each to the first
# fall after its rise.
proc drift::width {rises falls start stop} {
    set widths {}
    foreach rise $rises {
        if {$rise < $start || $rise >= $stop} {
            continue
        }
        set index [lsearch -real -sorted -bisect -increasing $falls $rise]
        if {$index + 1 >= [llength $falls]} {
            error "drift: a pulse at [format %.3f [expr {$rise * 1e9}]] ns does not fall"
        }
        lappend widths [expr {([lindex $falls $index+1] - $rise) * 1e12}]
    }
    if {[llength $widths] < 4} {
        error "drift: [llength $widths] pulses in the window, four or more are needed"
    }
    return [ring::mean $widths]
}

# Slope across points given as {x shift} pairs, from the lowest to the highest x,
# and the steeper of the slopes from the middle point to each side. middle is
# the x of the training point. Returns {chord worst}.
proc drift::slopes {points middle} {
    if {[llength $points] < 4} {
        error "drift: a slope needs two points or more"
    }
    set sorted [lsort -real -index 0 [lmap {x y} $points {list $x $y}]]
    lassign [lindex $sorted 0] x_low y_low
    lassign [lindex $sorted end] x_high y_high
    if {$x_high <= $x_low} {
        error "drift: the points do not span a range"
    }
    set chord [expr {double($y_high - $y_low) / ($x_high - $x_low)}]
    set centre ""
    foreach point $sorted {
        if {abs([lindex $point 0] - $middle) < 1e-9} {
            set centre [lindex $point 1]
        }
    }
    if {$centre eq ""} {
        error "drift: no point at the training value $middle"
    }
    set worst 0.0
    foreach point $sorted {
        lassign $point x y
        if {abs($x - $middle) < 1e-9} {
            continue
        }
        set slope [expr {double($y - $centre) / ($x - $middle)}]
        if {abs($slope) > abs($worst)} {
            set worst $slope
        }
    }
    return [list $chord $worst]
}

# Points around value, one step either side, clamped into range; a side that
# clamps onto the value itself is dropped.
proc drift::around {value step range} {
    lassign $range low high
    set result {}
    foreach side [list [expr {$value - $step}] [expr {$value + $step}]] {
        set side [expr {min($high, max($low, $side))}]
        if {abs($side - $value) > 1e-9} {
            lappend result $side
        }
    }
    return $result
}

# DECKS

# Clock path of rx as blocks::clock_receiver connects it, fed from a 50 ohm source
# with 60 ps edges through pad_esd and rx_term. The pad clock keeps the corner's
# supply, so only the receiver moves with supply. schedule holds {time code}
# pairs of detune, time in s.
proc drift::deck {dir name temperature supply sel schedule tstop tstart vectors} {
    global env
    variable coarse
    set fh [open [file join $dir $name.sp] w]
    puts $fh "Becil drift, clock path at $temperature C and $supply V"
    puts $fh ".include $env(SIGNOFF_HEADER)"
    puts $fh ".include $env(SIGNOFF_NETLIST)"
    puts $fh ".temp $temperature"
    puts $fh "Vdd_rx vdd_rx 0 $supply"
    puts $fh "Vtt_c vtt_c 0 {vtt}"
    puts $fh "Vref vref 0 {vref}"
    puts $fh "Vclock clock_s 0 PULSE(0 {vdd} 1n 60p 60p 1.94n 4n)"
    puts $fh "Rclock clock_s rx_pad_c 50"
    puts $fh "Xesd_c rx_pad_c vdd_rx 0 pad_esd"
    puts $fh "Xterm_c rx_pad_c vtt_c 0 rx_term"
    foreach bit [ring::bits $sel 2] i {0 1} {
        puts $fh "Vsel$i sel$i 0 [blocks::level $bit $supply]"
    }

    # detune from the schedule, 50 ps edges
    for {set i 0} {$i < 7} {incr i} {
        puts $fh "Vdt$i dt$i 0 [blocks::code_pwl $schedule $i $supply]"
    }

    # clock trims at mid-code 128
    for {set k 0} {$k < 4} {incr k} {
        foreach bit [ring::bits 128 8] i {0 1 2 3 4 5 6 7} {
            puts $fh "Vc${k}t$i c${k}t$i 0 [blocks::level $bit $supply]"
        }
    }
    blocks::clock_receiver $fh $coarse 1 $supply

    # 10 ps steps hold edge times to about 1 ps (bench/ring_lib.tcl)
    puts $fh ".control"
    puts $fh "set wr_singlescale"
    puts $fh "set wr_vecnames"
    puts $fh "option numdgt=7"
    puts $fh "save [join $vectors { }]"
    puts $fh "tran 2p $tstop $tstart 10p"
    puts $fh "wrdata $name.txt [join $vectors { }]"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
}

# free_ring at the picked coarse code, as blocks::free_counts runs it, at a
# temperature and receiver supply, with its start pulse at 1 ns. schedule holds
# {time code} pairs of detune, time in s.
proc drift::ring_deck {dir name temperature supply schedule tstop} {
    global env
    variable coarse
    set fh [open [file join $dir $name.sp] w]
    puts $fh "Becil drift, free-running ring at $temperature C and $supply V"
    puts $fh ".include $env(SIGNOFF_HEADER)"
    puts $fh ".include $env(SIGNOFF_NETLIST)"
    puts $fh ".include $ring::free_ring_file"
    puts $fh ".temp $temperature"
    puts $fh "Vdd vdd 0 $supply"
    puts $fh "Vload vload 0 $supply"
    puts $fh "Vstart drive0 0 PWL(0 0 1n 0 1.04n $supply 1.12n $supply 1.16n 0)"
    for {set i 0} {$i < 7} {incr i} {
        puts $fh "Vdt$i dt$i 0 [blocks::code_pwl $schedule $i $supply]"
    }
    foreach bit [ring::bits $coarse 2] i {0 1} {
        puts $fh "Vct$i ct$i 0 [blocks::level $bit $supply]"
    }
    puts $fh "Xfree drive0 dt0 dt1 dt2 dt3 dt4 dt5 dt6 ct0 ct1 ph0 vdd vload free_ring"
    puts $fh ".control"
    puts $fh "set wr_singlescale"
    puts $fh "set wr_vecnames"
    puts $fh "option numdgt=7"
    puts $fh "save v(ph0)"
    puts $fh "tran 2p $tstop 0 10p"
    puts $fh "wrdata $name.txt v(ph0)"
    puts $fh ".endc"
    puts $fh ".end"
    close $fh
}

# Runs a deck, checks its temperature and returns {cpu waves}.
proc drift::simulate {dir name temperature} {
    set cpu [spice::run $dir $name.sp]
    set text [spice::read_text [file join $dir $name.log]]
    if {![regexp {Doing analysis at TEMP = ([-0-9.]+)} $text -> used] || abs($used - $temperature) > 0.01} {
        error "drift: $name did not run at $temperature C"
    }
    return [list $cpu [ring::read_waves [file join $dir $name.txt]]]
}

proc drift::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Clock path at one point, held at code from the start. Returns a dict: clock and
# ring (phase of ck0 and ph0 against the pad, ps), clk_amp and inject (lag of clk
# and of the p0 pulse behind either pad edge, ps), width (p0 pulse, ps), locked,
# temperature, supply and cpu_s. Prints each figure with the point's name.
proc drift::point {dir name temperature supply sel code vtt} {
    variable point_settle_ns
    variable point_window_ns
    variable settle_ps
    variable period_ps
    set stop [expr {($point_settle_ns + $point_window_ns) * 1e-9}]
    set start [expr {$point_settle_ns * 1e-9}]
    set period [expr {$period_ps * 1e-12}]

    # one period past the window, so that ph0 falls after its last edge
    deck $dir point_$name $temperature $supply $sel [list 0 $code] [expr {$stop + $period}] [expr {($point_settle_ns - 8) * 1e-9}] \
        {v(rx_pad_c) v(clk) v(p0) v(ph0) v(ck0)}
    lassign [simulate $dir point_$name $temperature] cpu waves
    set times [dict get $waves time]
    set half [expr {$supply / 2}]
    set pad [ring::rising $times [dict get $waves v(rx_pad_c)] $vtt]

    # clk_amp and pulse_inj after either pad edge
    set pad_edges [lsort -real [concat $pad [falling $times [dict get $waves v(rx_pad_c)] $vtt]]]
    set amp_edges [lsort -real [concat [ring::rising $times [dict get $waves v(clk)] $half] \
        [falling $times [dict get $waves v(clk)] $half]]]
    set pulse_rises [ring::rising $times [dict get $waves v(p0)] $half]
    set amp_ps [lag $amp_edges $pad_edges $start $stop]
    set inject_ps [lag $pulse_rises $pad_edges $start $stop]
    # the last pulse of the run may be cut by its end
    set width_ps [width $pulse_rises [falling $times [dict get $waves v(p0)] $half] $start [expr {$stop - 1e-9}]]

    # ck0 and ph0 against the pad
    set clock [reading [ring::phases [ring::rising $times [dict get $waves v(ck0)] $half] $pad] $start $stop $settle_ps]
    # ph0 from its edge with the longest high time a period, because at fast the
    # p0 pulse can pull ph0 below half supply while it is high and leave a runt
    set ring_edges [period_edges ph0 $times [dict get $waves v(ph0)] $half $start $stop $period]
    set ring [reading [ring::phases $ring_edges $pad] $start $stop $settle_ps]
    set locked [expr {[dict get $clock locked] && [dict get $clock settled]}]
    figure temp_$name $temperature
    figure vdd_$name $supply
    figure phase_ps_$name [dict get $clock phase_ps]
    figure ring_ps_$name [dict get $ring phase_ps]
    figure clk_amp_ps_$name $amp_ps
    figure inject_ps_$name $inject_ps
    figure pulse_width_ps_$name $width_ps
    figure settle_move_ps_$name [dict get $clock move_ps]
    figure locked_$name $locked
    return [dict create temperature $temperature supply $supply clock [dict get $clock phase_ps] \
        ring [dict get $ring phase_ps] clk_amp $amp_ps inject $inject_ps width $width_ps locked $locked cpu_s $cpu]
}

# Slopes a C and a V (chords) of the whole clock path and of each stage, from
# readings of drift::point keyed by label, against the one labelled train. The
# locked ring is ph0 behind the p0 pulse, clk_buf is ck0 behind ph0. Prints each
# with prefix and returns them as a dict keyed stage,c and stage,v, with the
# clock path's steeper side as worst,c and worst,v.
proc drift::stage_slopes {prefix readings temp vdd} {
    set train [dict get $readings train]
    set series {}
    foreach {label reading} $readings {
        set shift [shift [dict get $train clock] [dict get $reading clock]]
        set ring_shift [shift [dict get $train ring] [dict get $reading ring]]
        set inject_shift [expr {[dict get $reading inject] - [dict get $train inject]}]
        if {$label ne "train"} {
            figure ${prefix}shift_ps_$label $shift
        }
        set values [list clock $shift ring $ring_shift \
            clk_amp [expr {[dict get $reading clk_amp] - [dict get $train clk_amp]}] inject $inject_shift \
            locked [expr {$ring_shift - $inject_shift}] clk_buf [expr {$shift - $ring_shift}] \
            pulse_width [expr {[dict get $reading width] - [dict get $train width]}]]
        if {[dict get $reading supply] == $vdd} {
            foreach {name value} $values {
                dict lappend series $name,c [dict get $reading temperature] $value
            }
        }
        if {[dict get $reading temperature] == $temp} {
            foreach {name value} $values {
                dict lappend series $name,v [dict get $reading supply] $value
            }
        }
    }
    set result {}
    foreach axis {c v} middle [list $temp $vdd] {
        # an axis left with the training point alone has no slope
        if {[llength [dict get $series clock,$axis]] < 4} {
            continue
        }
        foreach name {clock ring clk_amp inject locked clk_buf pulse_width} {
            lassign [slopes [dict get $series $name,$axis] $middle] chord worst
            dict set result $name,$axis $chord
            if {$name eq "clock"} {
                dict set result worst,$axis $worst
                figure ${prefix}ps_per_$axis $chord
                figure ${prefix}worst_ps_per_$axis $worst
            } else {
                figure ${prefix}${name}_ps_per_$axis $chord
            }
        }
    }
    return $result
}

# MHz a code of the free-running ring about code, from the two measured codes
# that bracket it, or the top two above the last.
proc drift::local_slope {codes mhz code} {
    foreach code_a [lrange $codes 0 end-1] code_b [lrange $codes 1 end] a [lrange $mhz 0 end-1] b [lrange $mhz 1 end] {
        if {$code >= $code_a && $code <= $code_b} {
            return [expr {($b - $a) / double($code_b - $code_a)}]
        }
    }
    if {$code < [lindex $codes 0]} {
        error "drift: code $code lies below the free-running codes"
    }
    return [expr {([lindex $mhz end] - [lindex $mhz end-1]) / double([lindex $codes end] - [lindex $codes end-1])}]
}

# Rows of drift_points.txt for the model: code, label, temperature, supply,
# clock, ring and injection phase (ps), free-running MHz and locked.
proc drift::write_points {path rows} {
    set fh [open $path w]
    foreach row $rows {
        if {[llength $row] != 9} {
            close $fh
            error "drift: a point row needs nine fields, not \"$row\""
        }
        lassign $row code label temperature supply clock ring inject mhz locked
        foreach value [list $temperature $supply $clock $ring $inject $mhz] {
            if {![string is double -strict $value]} {
                close $fh
                error "drift: $value in the row of point $label is not a number"
            }
        }
        puts $fh [format "%d %s %g %g %.3f %.3f %.3f %.4f %d" $code $label $temperature $supply $clock $ring $inject $mhz $locked]
    }
    close $fh
}

# BENCH

proc drift::main {} {
    global env
    variable period_ps
    variable target_mhz
    variable free_codes
    variable free_dwell_ns
    variable sweep_step
    variable sweep_settle_ns
    variable sweep_dwell_ns
    variable temp_step
    variable supply_step
    variable temp_range
    variable supply_range
    variable locked_deg
    variable lock_drift_ps

    foreach cell {pad_esd rx_term clk_amp pulse_inj ilo ilo_dac clk_buf slicer sr_latch} {
        if {![ring::has_cell $cell]} {
            error "drift: the netlist holds no $cell"
        }
    }
    set dir [file normalize [ring::setting SIGNOFF_DIR]]
    file mkdir $dir
    spice::write_init $dir
    set vdd [ring::corner_value vdd]
    set vtt [ring::corner_value vtt]
    set temp [ring::corner_value temp]
    set cpu 0.0
    set sel 0

    # COARSE CODE, by the sequencer's rule from the ring-alone counts of the
    # model's blocks at fine codes 32 and 96
    variable coarse
    set counts [file join $dir counts]
    file mkdir $counts
    lassign [blocks::free_counts $dir $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [dict create vdd $vdd] $counts] run rows
    set cpu [expr {$cpu + $run}]
    set table {}
    foreach row $rows {
        lassign $row count_coarse fine mhz
        dict lappend table $count_coarse $mhz
    }
    dict for {count_coarse pair} $table {
        puts "* free-running MHz at coarse $count_coarse, fine codes 32 and 96: [join [lmap mhz $pair {format %.2f $mhz}] { }]"
    }
    lassign [ring::coarse_pick $table] coarse coarse_zero
    if {$coarse < 0} {
        error "drift: no coarse code puts zero detune within fine codes 0 to 127 (coarse_range)"
    }
    figure coarse_code $coarse

    # ZERO DETUNE, free-running ring
    set schedule {}
    set dwells {}
    set t 0.0
    foreach code $free_codes {
        set length [expr {$free_dwell_ns + ($t == 0.0 ? 4.0 : 0.0)}]
        lappend schedule [expr {$t * 1e-9}] $code
        # the last 8 ns of each dwell; the ring follows a new code within a period
        lappend dwells [list [expr {($t + $length - 8.0) * 1e-9}] [expr {($t + $length) * 1e-9}]]
        set t [expr {$t + $length}]
    }
    ring_deck $dir free $temp $vdd $schedule ${t}n
    lassign [simulate $dir free $temp] run waves
    set cpu [expr {$cpu + $run}]
    set edges [ring::rising [dict get $waves time] [dict get $waves v(ph0)] [expr {$vdd / 2}]]
    set free [dwell_mhz $edges $dwells]
    puts "* free-running MHz at codes [join $free_codes { }]: [join [lmap mhz $free {format %.1f $mhz}] { }]"
    set zero [zero_code $free_codes $free $target_mhz]
    set zero_code [expr {round($zero)}]
    figure zero_code $zero_code

    # LOCK BAND above zero detune, phase_sel 0
    set codes {}
    for {set code $zero_code} {$code < 127} {incr code $sweep_step} {
        lappend codes $code
    }
    lappend codes 127
    set schedule [list 0 [lindex $codes 0]]
    set t $sweep_settle_ns
    foreach code [lrange $codes 1 end] {
        lappend schedule [expr {$t * 1e-9}] $code
        set t [expr {$t + $sweep_dwell_ns}]
    }
    set tstop [expr {$sweep_settle_ns + $sweep_dwell_ns * ([llength $codes] - 1)}]
    deck $dir sweep $temp $vdd $sel $schedule ${tstop}n 0 {v(rx_pad_c) v(ck0)}
    lassign [simulate $dir sweep $temp] run waves
    set cpu [expr {$cpu + $run}]
    set times [dict get $waves time]
    set phases [ring::phases [ring::rising $times [dict get $waves v(ck0)] [expr {$vdd / 2}]] \
        [ring::rising $times [dict get $waves v(rx_pad_c)] $vtt]]
    set swept [sweep_phases $phases $codes $sweep_settle_ns $sweep_dwell_ns $lock_drift_ps]
    if {[llength $swept] < 4} {
        error "drift: phase_sel $sel does not hold lock above the zero-detune code $zero_code"
    }
    puts "* slicer 0 clock phase, code:ps [join [lmap {code phase} $swept {format %d:%.1f $code [ring::modulo $phase]}] { }]"
    set edge [lindex $swept end-1]
    figure lock_code_hi $edge
    figure band_clipped [expr {$edge == 127}]
    set trained [trained_code $zero $edge $locked_deg]
    figure phase_sel $sel
    figure detune $trained
    figure clk_trim 128
    set ps_per_code [code_slope $swept $trained]
    figure phase_ps_per_code $ps_per_code

    # POINTS at the trained code, and at the zero-detune code for the ring's own
    # delay behind its pulse, which is taken there and applied at the trained code
    # as the model does
    set points [list train $temp $vdd]
    foreach value [around $temp $temp_step $temp_range] {
        lappend points [expr {$value < $temp ? "cold" : "hot"}] $value $vdd
    }
    foreach value [around $vdd [expr {$vdd * $supply_step}] $supply_range] {
        lappend points [expr {$value < $vdd ? "low" : "high"}] $temp $value
    }
    set all_locked 1
    set rows {}
    foreach code [list $trained $zero_code] prefix {"" zero_} {
        set readings {}
        foreach {label temperature supply} $points {
            set reading [point $dir $prefix$label $temperature $supply $sel $code $vtt]
            set cpu [expr {$cpu + [dict get $reading cpu_s]}]
            set all_locked [expr {$all_locked && [dict get $reading locked]}]
            dict set readings $label $reading
        }
        if {![dict get $readings train locked]} {
            error "drift: the ring does not hold lock at the training point of code $code"
        }
        if {$prefix eq ""} {
            figure lead_deg_train [expr {-[shift [lindex $swept 1] [dict get $readings train clock]] * 360.0 / $period_ps}]
        }
        # a point that does not hold lock is kept out of the slopes; the model
        # takes it as the limit of the drift on its side
        stage_slopes $prefix [dict filter $readings script {label reading} {dict get $reading locked}] $temp $vdd

        # free-running ring at each point, for the share of the locked drift
        # that follows the ring's own frequency
        foreach {label temperature supply} $points {
            ring_deck $dir free_$prefix$label $temperature $supply [list 0 $code] 14n
            lassign [simulate $dir free_$prefix$label $temperature] run waves
            set cpu [expr {$cpu + $run}]
            set edges [ring::rising [dict get $waves time] [dict get $waves v(ph0)] [expr {$supply / 2}]]
            set mhz [lindex [dwell_mhz $edges {{6e-9 14e-9}}] 0]
            figure ${prefix}free_mhz_$label $mhz
            set reading [dict get $readings $label]
            lappend rows [list $code $label $temperature $supply [dict get $reading clock] [dict get $reading ring] \
                [dict get $reading inject] $mhz [dict get $reading locked]]
        }
    }

    # MODEL on the bench's own readings: locked ps a MHz from the sweep and the
    # free-running DAC slope, times the free-running ring's MHz a C (or a V),
    # plus the injection path, the ring's delay behind its pulse from the
    # zero-detune code and clk_buf, against the margin of a lane on the
    # eye_width row
    set fh [open [file join $dir drift.manifest] w]
    foreach {name value} [list temp $temp vdd $vdd trained_code $trained zero_code $zero_code \
            trained_ps_per_code $ps_per_code zero_ps_per_code [code_slope $swept $zero_code] \
            trained_mhz_per_code [local_slope $free_codes $free $trained] \
            zero_mhz_per_code [local_slope $free_codes $free $zero_code]] {
        puts $fh "$name $value"
    }
    close $fh
    write_points [file join $dir drift_points.txt] $rows
    set before [spice::children_cpu]
    foreach line [split [blocks::model drift $dir] \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            puts "$name = $value"
        } elseif {[string trim $line] ne ""} {
            error "drift: unparsed model line: $line"
        }
    }
    figure model_cpu_s [expr {[spice::children_cpu] - $before}]
    figure all_locked $all_locked
    figure cpu_s $cpu
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {drift::main} message]} {
        puts stderr $message
        exit 1
    }
}
