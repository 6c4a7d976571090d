#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] ring_lib.tcl]

set folder [file normalize [ring::setting SIGNOFF_DIR]]
foreach cell {clk_amp pulse_inj} {
    if {![ring::has_cell $cell]} {
        puts stderr "ring: the netlist holds no $cell"
        exit 1
    }
}
set front real
# the model's coarse pick at typ and at slow (runs/ring_span_coarse.txt)
set coarse [expr {[lsearch -exact $argv --r4-slow] >= 0 ? 2 : 1}]

proc figure {name value} {
    if {$value eq ""} {
        puts stderr "ring: $name was not measured"
        exit 1
    }
    puts [format "%s = %.6g" $name $value]
}

proc locked_run {code args} {
    global folder front coarse
    return [ring::run [file join $folder lock] -front $front -buffers 0 -code $code -coarse $coarse \
        -settle 25 -window 8 -name lock {*}$args]
}

proc free_run {code} {
    global folder front coarse
    return [ring::free_mhz [file join $folder free] $code -front $front -buffers 0 -coarse $coarse \
        -settle 10 -window 5 -name free]
}

# R4 AT THE SLOW CORNER

if {[lsearch -exact $argv --r4-slow] >= 0} {
    foreach {label code} {lo 0 hi 127} {
        set result [locked_run $code]
        figure ${label}_mhz [dict get $result mhz]
        figure ${label}_locked [dict get $result locked]
    }
    exit 0
}

# FREE-RUNNING CURVE

set curve {}
foreach code {0 32 64 96 127} {
    lappend curve $code [free_run $code]
}
set free_lo [lindex $curve 1]
set free_hi [lindex $curve end]
figure free_mhz_lo $free_lo
figure free_mhz_hi $free_hi
figure mhz_per_code [expr {($free_hi - $free_lo) / 127.0}]

# Code whose free-running frequency is nearest 500 MHz, by interpolation.
set start ""
set pairs {}
foreach {code mhz} $curve {
    lappend pairs [list $code $mhz]
}
foreach earlier [lrange $pairs 0 end-1] later [lrange $pairs 1 end] {
    lassign $earlier code_a mhz_a
    lassign $later code_b mhz_b
    if {$mhz_a <= 500.0 && $mhz_b >= 500.0 && $mhz_b > $mhz_a} {
        set start [expr {round($code_a + ($code_b - $code_a) * (500.0 - $mhz_a) / ($mhz_b - $mhz_a))}]
    }
}
if {$start eq ""} {
    puts stderr "ring: the free-running curve does not cross 500 MHz, so no lock search was made"
    exit 1
}

# LOCK EDGES

# Near 500 MHz the ring may take longer to settle, so up to three codes are tried.
set centre_run ""
foreach offset {0 -4 4} {
    set code [expr {max(0, min(127, $start + $offset))}]
    set result [locked_run $code]
    if {[dict get $result locked]} {
        set start $code
        set centre_run $result
        break
    }
}
if {$centre_run eq ""} {
    puts stderr "ring: no lock near code $start"
    exit 1
}

proc edge {inside outside} {
    if {[dict get [locked_run $outside] locked]} {
        return $outside
    }
    while {abs($outside - $inside) > 1} {
        set middle [expr {($inside + $outside) / 2}]
        if {[dict get [locked_run $middle] locked]} {
            set inside $middle
        } else {
            set outside $middle
        }
    }
    return $inside
}

set low_edge [edge $start 0]
set high_edge [edge $start 127]
# Phases are referred to the zero-detune code, not the middle of the lock band, which
# the DAC's code range can cut.
set centre $start
figure lock_code_lo $low_edge
figure lock_code_hi $high_edge
figure centre_code $centre
if {$low_edge == 0 || $high_edge == 127} {
    puts "* lock reaches the end of the code range, so the lock range is a lower bound"
}
set lock_range [expr {([free_run $high_edge] - [free_run $low_edge]) / 2.0}]
figure lock_range_mhz $lock_range

# PHASE AGAINST CODE

# Phase is how far out0 runs ahead of the pad clock compared with the centre code, in degrees of
# the 2 ns period, so it rises with the code.
set reference ""
foreach offset {0 1 -1 2 -2} {
    set result [locked_run [expr {$centre + $offset}]]
    if {[dict get $result locked]} {
        set centre [expr {$centre + $offset}]
        set reference [lindex [dict get $result edges] 0]
        break
    }
}
if {$reference eq ""} {
    puts stderr "ring: no lock at the centre code"
    exit 1
}
proc phase_of {code} {
    global reference
    set result [locked_run $code]
    if {![dict get $result locked]} {
        return ""
    }
    set lead [expr {$reference - [lindex [dict get $result edges] 0]}]
    set lead [expr {$lead - 2000.0 * round($lead / 2000.0)}]
    return [expr {$lead * 360.0 / 2000.0}]
}

set grid [list [list $centre 0.0]]
foreach direction {-1 1} {
    set limit [expr {$direction < 0 ? $low_edge : $high_edge}]
    set step [expr {max(1, abs($limit - $centre) / 4)}]
    for {set code [expr {$centre + $direction * $step}]} {$direction * ($limit - $code) >= 0} {incr code [expr {$direction * $step}]} {
        set angle [phase_of $code]
        if {$angle ne ""} {
            lappend grid [list $code $angle]
        }
    }
}
set grid [lsort -integer -index 0 $grid]
puts "* phase against code: [join [lmap point $grid {format %d:%.1f {*}$point}]]"

proc code_for {target} {
    global grid
    set best [lindex $grid 0 0]
    set distance 1e9
    foreach earlier [lrange $grid 0 end-1] later [lrange $grid 1 end] {
        lassign $earlier code_a angle_a
        lassign $later code_b angle_b
        foreach {code angle} [list $code_a $angle_a $code_b $angle_b] {
            if {abs($angle - $target) < $distance} {
                set best $code
                set distance [expr {abs($angle - $target)}]
            }
        }
        # Interpolate along one branch only, since the phase jumps near zero detune.
        if {($angle_a - $target) * ($angle_b - $target) < 0 && abs($angle_b - $angle_a) < 40.0} {
            return [expr {round($code_a + ($code_b - $code_a) * ($target - $angle_a) / ($angle_b - $angle_a))}]
        }
    }
    return $best
}

# SKEW BEFORE AND AFTER TRIM

# Delay per trim code from two extra clk_buf on ph0 at codes 64 and 192. They load
# ph0 more than the other phases, so this run gives no skew figure.
set probe_run [ring::run [file join $folder slope] -front $front -code $centre -coarse $coarse -buffers 0 \
    -probes {0 64 0 192} -settle 15 -window 4 -name slope]
lassign [dict get $probe_run probes] early late
set slope [expr {($late - $early) / 128.0}]
figure trim_ps_per_code $slope

foreach {label target} {0 0 p25 25 m25 -25 p45 45 m45 -45} {
    set code [code_for $target]
    set name [file join $folder skew_$label]
    set before [ring::run $name -front $front -code $code -coarse $coarse -settle 15 -window 4 -name pre]
    if {![dict get $before locked]} {
        puts stderr "ring: code $code for $target degrees did not lock"
        exit 1
    }
    figure phase_code_$label $code
    figure phase_deg_$label [phase_of $code]
    if {$label eq "0"} {
        foreach phase {0 90 180 270} edge [dict get $before edges] {
            figure out${phase}_ps $edge
        }
    }
    set offsets [ring::deviations [dict get $before edges]]
    figure skew_pre_${label}_ps [ring::worst $offsets]

    # Trims from the measured deviations, then one correction from the trimmed run.
    set trims [lmap offset $offsets {expr {max(0, min(255, 128 - round($offset / $slope)))}}]
    for {set pass 0} {$pass < 2} {incr pass} {
        set after [ring::run $name -front $front -code $code -coarse $coarse -trims $trims -settle 15 -window 4 -name post]
        set left [ring::deviations [dict get $after edges]]
        if {[ring::worst $left] <= 5.0} {
            break
        }
        set trims [lmap trim $trims offset $left {expr {max(0, min(255, $trim - round($offset / $slope)))}}]
    }
    figure skew_post_${label}_ps [ring::worst $left]
    puts "* trims at $label: $trims"
}

# PULSE AND POWER

figure pulse_ps [dict get $centre_run pulse_ps]
figure ring_mw [expr {[dict get $centre_run ring_ma] * [ring::corner_value vdd]}]
figure cpu_s_per_ns [ring::cpu_per_ns]
