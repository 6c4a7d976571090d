#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] ring_lib.tcl]

namespace eval coarse {
    variable target_mhz 500.0
    variable cpu 0.0
}

# MEASUREMENT

# Fine code of zero detune by linear interpolation in points (a dict of fine code and
# MHz), or "below" when even the lowest code runs faster than the target and "above"
# when even the highest runs slower.
proc coarse::zero_code {points} {
    variable target_mhz
    set codes [lsort -integer [dict keys $points]]
    if {[llength $codes] < 2} {
        error "coarse: zero detune needs two codes or more"
    }
    foreach code $codes {
        if {![string is double -strict [dict get $points $code]]} {
            error "coarse: frequency [dict get $points $code] at code $code is not a number"
        }
    }
    foreach low [lrange $codes 0 end-1] high [lrange $codes 1 end] {
        if {[dict get $points $high] <= [dict get $points $low]} {
            error "coarse: the ring runs no faster at code $high than at code $low"
        }
    }
    if {[dict get $points [lindex $codes 0]] > $target_mhz} {
        return below
    }
    if {[dict get $points [lindex $codes end]] < $target_mhz} {
        return above
    }
    foreach low [lrange $codes 0 end-1] high [lrange $codes 1 end] {
        set f_low [dict get $points $low]
        set f_high [dict get $points $high]
        if {$f_high >= $target_mhz} {
            return [expr {$low + ($target_mhz - $f_low) * ($high - $low) / ($f_high - $f_low)}]
        }
    }
}

# MHz per fine code between the two measured codes that bracket code, or the nearest
# two at either end.
proc coarse::slope {points code} {
    set codes [lsort -integer [dict keys $points]]
    set low [lindex $codes 0]
    set high [lindex $codes 1]
    foreach earlier [lrange $codes 0 end-1] later [lrange $codes 1 end] {
        set low $earlier
        set high $later
        if {$later >= $code} {
            break
        }
    }
    return [expr {([dict get $points $high] - [dict get $points $low]) / double($high - $low)}]
}

# Coarse code whose zero detune lies nearest the middle of the fine range (64), from
# a dict of coarse code and zero code; -1 when no coarse code holds it in range.
proc coarse::pick {zeros} {
    set best -1
    set distance ""
    foreach code [lsort -integer [dict keys $zeros]] {
        set zero [dict get $zeros $code]
        if {![string is double -strict $zero]} {
            if {$zero ni {below above}} {
                error "coarse: zero code $zero of coarse code $code is neither a code nor out of range"
            }
            continue
        }
        if {$distance eq "" || abs($zero - 64.0) < $distance} {
            set best $code
            set distance [expr {abs($zero - 64.0)}]
        }
    }
    return $best
}

# Value of a .meas line "name = value ..." in a log, which must be there exactly once.
proc coarse::measured {log name} {
    set values [regexp -all -inline -line "^$name\\s+=\\s+(\\S+)" $log]
    if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
        error "coarse: no single measure $name in the log"
    }
    return [lindex $values 1]
}

# FREE-RUNNING DECK

# Ring and DAC alone at one coarse and fine code, started by one pulse on p0. The DAC
# has its own supply and a 0 V sense source in tune, so its output and its own draw
# are read apart from the ring's.
proc coarse::run {folder range code} {
    variable cpu
    set vdd [ring::corner_value vdd]
    set dir [file join $folder c${range}_$code]
    file mkdir $dir
    ring::write_spiceinit $dir

    set lines [list "* ring_coarse, coarse code $range, fine code $code" \
        ".include \"[ring::setting SIGNOFF_HEADER]\"" ".include \"[ring::setting SIGNOFF_NETLIST]\"" "" \
        "Vdd vdd 0 {vdd}" "Vdac vdac 0 {vdd}" "Vload vload 0 {vdd}" \
        "Vstart drive0 0 PWL(0 0 1n 0 1.04n {vdd} 1.12n {vdd} 1.16n 0)" "Rstart drive0 p0 50"]
    foreach k {1 2 3} {
        lappend lines "Rquiet$k p$k 0 50"
    }
    foreach bit [ring::bits $code 7] index {0 1 2 3 4 5 6} {
        lappend lines "Vcode$index d$index 0 [expr {$bit ? "{vdd}" : 0}]"
    }
    foreach bit [ring::bits $range 2] index {0 1} {
        lappend lines "Vcoarse$index c$index 0 [expr {$bit ? "{vdd}" : 0}]"
    }
    lappend lines "Xring p0 p1 p2 p3 tune ph0 ph90 ph180 ph270 vdd 0 ilo" \
        "Vsense tune tune_dac 0" \
        "Xdac d0 d1 d2 d3 d4 d5 d6 c0 c1 tune_dac vdac 0 ilo_dac"
    foreach phase {0 90 180 270} {
        lappend lines {*}[ring::route ph$phase] {*}[ring::load ph$phase]
    }
    lappend lines ".control" "save v(ph0) i(vsense) i(vdac) i(vdd)" "tran 2p 40n 0 10p" \
        "meas tran tune_a avg i(vsense) from=20n to=40n" \
        "meas tran dac_a avg i(vdac) from=20n to=40n" \
        "meas tran ring_a avg i(vdd) from=20n to=40n" \
        "set wr_singlescale" "set wr_vecnames" "wrdata waves.txt v(ph0)" ".endc" ".end"
    set handle [open [file join $dir free.sp] w]
    puts $handle [join $lines \n]
    close $handle

    set script "cd '$dir' && ngspice -b -o free.log free.sp >/dev/null 2>&1; status=\$?; times > free.cpu; exit \$status"
    if {[catch {exec bash -c $script} message]} {
        error "coarse: ngspice failed in $dir: $message"
    }
    set handle [open [file join $dir free.cpu]]
    set cpu [expr {$cpu + [ring::child_cpu [read $handle]]}]
    close $handle
    set handle [open [file join $dir free.log]]
    set log [read $handle]
    close $handle
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|error:)|Timestep too small|simulation\(s\) aborted} $line]} {
            error "coarse: $line (see $dir)"
        }
    }
    set waves [ring::read_waves [file join $dir waves.txt]]
    set edges [ring::rising [dict get $waves time] [dict get $waves v(ph0)] [expr {$vdd / 2}]]
    # currents into the positive node of each source are negative for a supply
    return [dict create mhz [ring::edge_mhz $edges 20e-9] \
        tune_ua [expr {1e6 * [coarse::measured $log tune_a]}] \
        dac_ua [expr {-1e6 * [coarse::measured $log dac_a]}] \
        ring_ua [expr {-1e6 * [coarse::measured $log ring_a]}]]
}

# SWEEP

proc coarse::main {} {
    variable cpu
    set folder [file normalize [ring::setting SIGNOFF_DIR]]
    file mkdir $folder
    foreach cell {ilo ilo_dac} {
        if {![ring::has_cell $cell]} {
            error "coarse: the netlist holds no $cell"
        }
    }
    if {![ring::has_cell ilo_dac {d0 d1 d2 d3 d4 d5 d6 c0 c1 tune vdd vss}]} {
        error "coarse: ilo_dac has no coarse inputs c0 c1 in the expected order"
    }

    set zeros [dict create]
    foreach range {0 1 2 3} {
        set runs [dict create]
        foreach code {0 32 96 127} {
            dict set runs $code [coarse::run $folder $range $code]
        }
        set points [dict map {key value} $runs {dict get $value mhz}]
        set zero [coarse::zero_code $points]

        # Two correction steps from runs at the interpolated code, then the local slope
        # over eight codes towards the middle.
        if {[string is double -strict $zero]} {
            for {set step 0} {$step < 2} {incr step} {
                set code [expr {round($zero)}]
                if {![dict exists $runs $code]} {
                    dict set runs $code [coarse::run $folder $range $code]
                }
                set points [dict map {key value} $runs {dict get $value mhz}]
                set zero [coarse::zero_code $points]
            }
            set code [expr {round($zero)}]
            set other [expr {$code <= 64 ? $code + 8 : $code - 8}]
            foreach fine [list $code $other] {
                if {![dict exists $runs $fine]} {
                    dict set runs $fine [coarse::run $folder $range $fine]
                }
            }
            set points [dict map {key value} $runs {dict get $value mhz}]
            set zero [coarse::zero_code $points]
            set local [expr {abs(([dict get $points $other] - [dict get $points $code]) / double($other - $code))}]
            set shown [format %.1f $zero]
            set nearest [dict get $runs $code]
        } else {
            set local [coarse::slope $points [expr {$zero eq "below" ? 0 : 127}]]
            set shown $zero
        }
        dict set zeros $range $zero
        dict set picked $range [list $zero $local [dict get $points 0]]

        set prefix "c$range"
        foreach {name value} [list free_mhz_0 [dict get $points 0] free_mhz_32 [dict get $points 32] \
                free_mhz_96 [dict get $points 96] free_mhz_127 [dict get $points 127] \
                mhz_per_code_mid [expr {([dict get $points 96] - [dict get $points 32]) / 64.0}] \
                mhz_per_code $local] {
            puts [format "%s_%s = %.5g" $prefix $name $value]
        }
        puts "* coarse $range zero-detune fine code $shown"
        if {[string is double -strict $zero]} {
            puts [format "%s_zero_code = %.1f" $prefix $zero]
            foreach name {tune_ua dac_ua ring_ua} {
                puts [format "%s_%s = %.4g" $prefix $name [dict get $nearest $name]]
            }
        }
    }
    set pick [coarse::pick $zeros]
    puts "pick = $pick"
    if {$pick < 0} {
        error "coarse: no coarse code puts zero detune inside the fine range"
    }
    lassign [dict get $picked $pick] zero local bottom
    puts [format "zero_code = %.1f" $zero]
    puts [format "mhz_per_code = %.5g" $local]
    puts [format "free_mhz_0 = %.5g" $bottom]
    puts [format "cpu_s = %.4g" $cpu]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {coarse::main} message]} {
        puts stderr $message
        exit 1
    }
}
