#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] ring_lib.tcl]

set folder [file normalize [ring::setting SIGNOFF_DIR]]
file mkdir $folder
ring::write_spiceinit $folder
if {![ring::has_cell ilo]} {
    error "ilo_alone: the netlist holds no ilo"
}

# Pulses of 120 ps at half swing (40 ps edges) on p0 through 50 ohm, one every 2 ns
# from 1 ns. From step_ns on, every pulse comes 50 ps later.
set settle_ns 40
set watch_ns 100
set recover_ns 30
set step_ns [expr {1 + $settle_ns + $watch_ns}]
set stop_ns [expr {$step_ns + $recover_ns}]

proc pulse_centres {stop_ns step_ns} {
    set centres {}
    for {set k 0} {1.0 + 2.0 * $k < $stop_ns - 0.2} {incr k} {
        set start [expr {1.0 + 2.0 * $k + (1.0 + 2.0 * $k >= $step_ns ? 0.05 : 0.0)}]
        lappend centres $start
    }
    return $centres
}

proc pulse_source {starts} {
    set points [list 0 0]
    foreach start $starts {
        foreach {offset level} {0 0 0.04 {vdd} 0.12 {vdd} 0.16 0} {
            lappend points [format %.4fn [expr {$start + $offset}]] $level
        }
    }
    return "PWL([join $points { }])"
}

proc deck {name current starts stop_ns} {
    global folder
    set lines [list "* ilo alone, tune $current A" ".include \"[ring::setting SIGNOFF_HEADER]\"" \
        ".include \"[ring::setting SIGNOFF_NETLIST]\"" ""]
    lappend lines "Vring vring 0 {vdd}" "Vload vload 0 {vdd}"
    lappend lines "Vpulse drive0 0 [pulse_source $starts]" "Rpulse drive0 p0 50"
    foreach k {1 2 3} {
        lappend lines "Rquiet$k p$k 0 50"
    }
    lappend lines "Itune tune 0 $current"
    lappend lines "Xring p0 p1 p2 p3 tune ph0 ph90 ph180 ph270 vring 0 ilo"
    foreach phase {0 90 180 270} {
        lappend lines {*}[ring::load ph$phase]
    }
    lappend lines ".control" "save v(ph0) i(vring)" "tran 2p ${stop_ns}n 0 10p" \
        "set wr_singlescale" "set wr_vecnames" "wrdata waves.txt v(ph0)" \
        "meas tran ring_current avg i(vring) from=[expr {$stop_ns - 20}]n to=${stop_ns}n" ".endc" ".end"
    set dir [file join $folder $name]
    file mkdir $dir
    ring::write_spiceinit $dir
    set handle [open [file join $dir $name.sp] w]
    puts $handle [join $lines \n]
    close $handle
    return $dir
}

set cpu 0.0
proc run {name current starts stop_ns} {
    global cpu
    set dir [deck $name $current $starts $stop_ns]
    set script "cd '$dir' && ngspice -b -o '$name.log' '$name.sp' >/dev/null 2>&1; status=\$?; times > '$name.cpu'; exit \$status"
    if {[catch {exec bash -c $script} message]} {
        error "ilo_alone: ngspice failed in $dir: $message"
    }
    set handle [open [file join $dir $name.log]]
    set log [read $handle]
    close $handle
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|error:)|Timestep too small|simulation\(s\) aborted} $line]} {
            error "ilo_alone: $line (see $dir)"
        }
    }
    set handle [open [file join $dir $name.cpu]]
    set cpu [expr {$cpu + [ring::child_cpu [read $handle]]}]
    close $handle
    if {![regexp -line {^ring_current\s*=\s*(\S+)} $log -> current] || ![string is double -strict $current]} {
        error "ilo_alone: no supply current in $dir"
    }
    set waves [ring::read_waves [file join $dir waves.txt]]
    set level [expr {[ring::corner_value vdd] / 2}]
    return [list [ring::rising [dict get $waves time] [dict get $waves v(ph0)] $level] [expr {-$current}]]
}

# Free-running frequency in MHz over the last 20 ns of 40, started by one pulse.
proc free_mhz {current} {
    set edges [lindex [run free [format %.4g $current] {1.0} 40] 0]
    set edges [ring::after $edges 20e-9]
    if {[llength $edges] < 3} {
        error "ilo_alone: the ring does not run at [format %.3g $current] A"
    }
    set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
    return [expr {1e-6 / $period}]
}

# Locked: no slip over the 100 ns watch, and back within 5 ps of the old phase,
# with no slip, in the last 10 ns after the 50 ps step of the pulses.
proc locked {current} {
    global settle_ns watch_ns step_ns stop_ns supply
    set starts [pulse_centres $stop_ns $step_ns]
    lassign [run lock [format %.4g $current] $starts $stop_ns] edges supply
    set references [lmap start $starts {expr {($start + 0.08) * 1e-9}}]
    set phases [ring::phases $edges $references]
    set watch {}
    set after {}
    set tail {}
    foreach {time phase} $phases {
        if {$time >= (1 + $settle_ns) * 1e-9 && $time < $step_ns * 1e-9} {
            lappend watch $phase
        } elseif {$time >= $step_ns * 1e-9} {
            lappend after $phase
            if {$time >= ($stop_ns - 10) * 1e-9} {
                lappend tail $phase
            }
        }
    }
    if {[llength $watch] < 40 || [llength $tail] < 4} {
        return 0
    }
    if {![ring::steady $watch]} {
        return 0
    }
    set before [ring::mean [lrange $watch end-9 end]]
    set joined [ring::unwrap [concat [lrange $watch end-9 end] $after]]
    if {[ring::largest_step $joined] > 200.0} {
        return 0
    }
    set recovered [ring::mean [lrange $joined end-[expr {[llength $tail] - 1}] end]]
    return [expr {abs($recovered - $before) <= 5.0}]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# CENTRE: the tune current for 500 MHz free-running, by interpolation on log current
set points {}
foreach current {8e-6 20e-6 50e-6} {
    lappend points [list $current [free_mhz $current]]
}
set centre ""
for {set pass 0} {$pass < 2 && $centre eq ""} {incr pass} {
    set points [lsort -real -index 0 $points]
    foreach earlier [lrange $points 0 end-1] later [lrange $points 1 end] {
        lassign $earlier current_a mhz_a
        lassign $later current_b mhz_b
        if {$mhz_a <= 500.0 && $mhz_b >= 500.0 && $mhz_b > $mhz_a} {
            set fraction [expr {(500.0 - $mhz_a) / ($mhz_b - $mhz_a)}]
            set guess [expr {exp(log($current_a) + $fraction * (log($current_b) - log($current_a)))}]
            lappend points [list $guess [free_mhz $guess]]
            if {$pass == 1 || abs([lindex $points end 1] - 500.0) < 5.0} {
                set centre $guess
            }
            break
        }
    }
}
if {$centre eq ""} {
    puts stderr "ilo_alone: the free-running ring does not cross 500 MHz between 8 and 50 uA"
    exit 1
}
if {![locked $centre]} {
    puts stderr "ilo_alone: no lock at the 500 MHz tune current [format %.3g $centre] A"
    exit 1
}
set ring_current $supply

# LOCK EDGES: bisection on log current between the centre and the nearest of a few
# currents, further and further out, where the ring does not lock
proc edge {centre factors} {
    set inside $centre
    set outside ""
    foreach factor $factors {
        set current [expr {$centre * $factor}]
        if {![locked $current]} {
            set outside $current
            break
        }
        set inside $current
    }
    if {$outside eq ""} {
        puts stderr "ilo_alone: still locked at [format %.3g $inside] A, so the edge is out of reach"
        exit 1
    }
    for {set step 0} {$step < 6} {incr step} {
        set middle [expr {sqrt($inside * $outside)}]
        if {[locked $middle]} {
            set inside $middle
        } else {
            set outside $middle
        }
    }
    return $inside
}
set low [edge $centre {0.5 0.2 0.1 0.05}]
set high [edge $centre {2.0 4.0 8.0}]
set low_mhz [free_mhz $low]
set high_mhz [free_mhz $high]

figure centre_ua [expr {$centre * 1e6}]
figure edge_lo_ua [expr {$low * 1e6}]
figure edge_hi_ua [expr {$high * 1e6}]
figure free_lo_mhz $low_mhz
figure free_hi_mhz $high_mhz
figure lock_mhz [expr {min(500.0 - $low_mhz, $high_mhz - 500.0)}]
figure ring_ua [expr {$ring_current * 1e6}]
figure cpu_s $cpu
