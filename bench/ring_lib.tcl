namespace eval ring {
    variable period_ps 2000.0
    variable cpu_seconds 0.0
    variable simulated_ns 0.0
    variable runs 0

    # The sweep's newest edge must lie within this time before a pause, or the ring has
    # stopped.
    variable edge_age 2.5e-9
}

# ENVIRONMENT

proc ring::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "ring: $name is not set; run under signoff sim or export it"
    }
    return $::env($name)
}

proc ring::corner_value {name} {
    set value [ring::setting SIGNOFF_[string toupper $name]]
    if {![string is double -strict $value]} {
        error "ring: SIGNOFF_[string toupper $name] is not a number: $value"
    }
    return $value
}

# With ports, the subcircuit line must list exactly those ports in that order.
proc ring::has_cell {cell {ports {}}} {
    set handle [open [ring::setting SIGNOFF_NETLIST]]
    set text [read $handle]
    close $handle
    if {[llength $ports] == 0} {
        return [regexp -nocase -line "^\\.subckt\\s+$cell\\s" $text]
    }
    return [regexp -nocase -line "^\\.subckt\\s+$cell\\s+[join $ports { }]\\s*\$" $text]
}

# Frequency in MHz from the rising edges (s) at or after start.
proc ring::edge_mhz {edges start} {
    set edges [ring::after $edges $start]
    if {[llength $edges] < 3} {
        error "ring: [llength $edges] edges after [expr {$start * 1e9}] ns, the ring does not run"
    }
    return [expr {1e-6 * ([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

proc ring::write_spiceinit {dir} {
    set osdi [file join [ring::setting PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set lines [list "set num_threads=1" "set ng_nomodcheck"]
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $osdi $model.osdi]
        if {![file exists $path]} {
            error "ring: missing $path"
        }
        lappend lines "osdi '$path'"
    }
    set handle [open [file join $dir .spiceinit] w]
    puts $handle [join $lines \n]
    close $handle
}

# CODES

proc ring::bits {code count} {
    if {![string is integer -strict $code] || $code < 0 || $code >= (1 << $count)} {
        error "ring: code $code does not fit $count bits"
    }
    set result {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend result [expr {($code >> $bit) & 1}]
    }
    return $result
}

# COARSE RANGE

# Coarse code of ilo_dac for the phase sweep, from table (a dict of coarse code 0 to 3
# and the free-running MHz at fine codes 32 and 96). Each coarse code puts zero detune
# at fine code 32 + 64 (500 - f32) / (f96 - f32). Of those that lie in 0 to 127 with
# f96 above f32, the one nearest 64 wins, the lower coarse code on a tie. Returns the
# coarse code and its zero-detune fine code, or -1 and "" when none qualifies.
proc ring::coarse_pick {table} {
    set best -1
    set best_zero ""
    foreach coarse {0 1 2 3} {
        if {![dict exists $table $coarse]} {
            error "ring: no free-running figures for coarse code $coarse"
        }
        set pair [dict get $table $coarse]
        if {[llength $pair] != 2} {
            error "ring: coarse code $coarse needs two frequencies, not \"$pair\""
        }
        lassign $pair low high
        foreach value $pair {
            if {![string is double -strict $value] || $value <= 0} {
                error "ring: free-running frequency $value at coarse code $coarse is not a frequency"
            }
        }
        if {$high <= $low} {
            continue
        }
        set zero [expr {32.0 + 64.0 * (500.0 - $low) / ($high - $low)}]
        if {$zero < 0.0 || $zero > 127.0} {
            continue
        }
        if {$best < 0 || abs($zero - 64.0) < abs($best_zero - 64.0)} {
            set best $coarse
            set best_zero $zero
        }
    }
    if {[dict size $table] != 4} {
        error "ring: coarse codes [lsort [dict keys $table]] are not 0 to 3"
    }
    return [list $best $best_zero]
}

# DECK

# Options: -sel -code -coarse (of ilo_dac, 1 at reset) -trims -inject -front (real or
# bench) -buffers (1 or 0) -settle and -window (periods of 2 ns), -probes (pairs of
# phase and trim code, each an extra clk_buf on that phase) and -name.
proc ring::options {arguments} {
    set options [dict create -sel 0 -code 64 -coarse 1 -trims {128 128 128 128} -inject 1 \
        -front real -buffers 1 -settle 30 -window 10 -probes {} -name ring]
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "ring: unknown option $key"
        }
        dict set options $key $value
    }
    if {[llength [dict get $options -trims]] != 4} {
        error "ring: -trims needs four codes"
    }
    foreach key {-settle -window} {
        if {![string is integer -strict [dict get $options $key]] || [dict get $options $key] < 2} {
            error "ring: $key must be a count of periods, 2 or more"
        }
    }
    ring::bits [dict get $options -coarse] 2
    if {[dict get $options -front] ni {real bench}} {
        error "ring: -front is real or bench"
    }
    foreach {phase code} [dict get $options -probes] {
        if {$phase ni {0 90 180 270}} {
            error "ring: probe phase $phase is not a ring phase"
        }
        ring::bits $code 8
    }
    return $options
}

proc ring::deck_text {options} {
    variable period_ps
    set sel [dict get $options -sel]
    set inject [dict get $options -inject]
    set buffers [dict get $options -buffers]
    set periods [expr {[dict get $options -settle] + [dict get $options -window]}]
    set stop_ns [expr {1.0 + $periods * $period_ps / 1000.0}]
    lassign [ring::bits $sel 2] sel0 sel1

    set lines [list "* ring clock path, sel $sel, detune code [dict get $options -code], trims [dict get $options -trims]"]
    lappend lines ".include \"[ring::setting SIGNOFF_HEADER]\"" ".include \"[ring::setting SIGNOFF_NETLIST]\"" ""

    lappend lines "* SUPPLIES"
    lappend lines "Vdd vdd 0 {vdd}" "Vring vring 0 {vdd}" "Vtt vtt 0 {vtt}" "Vload vload 0 {vdd}" ""

    # A free-running run gets one clock edge only, to start the ring from its balanced
    # operating point; every later edge is absent.
    lappend lines "* PAD CLOCK"
    if {$inject} {
        lappend lines "Vclock source 0 PULSE(0 {vdd} 1n 60p 60p 1.94n 4n)"
    } else {
        lappend lines "Vclock source 0 PWL(0 0 1n 0 1.06n {vdd} 3n {vdd} 3.06n 0)"
    }
    lappend lines "Rsource source pad 50" "Xterm pad vtt 0 rx_term" "Xesd pad vdd 0 pad_esd" ""

    lappend lines "* INJECTION"
    if {[dict get $options -front] eq "real"} {
        lappend lines "Xamp pad clock vdd 0 clk_amp"
        lappend lines "Vsel0 sel0 0 [expr {$sel0 ? "{vdd}" : 0}]" "Vsel1 sel1 0 [expr {$sel1 ? "{vdd}" : 0}]"
        lappend lines "Xinject clock sel0 sel1 vdd p0 p1 p2 p3 vdd 0 pulse_inj"
    } else {
        # Bench pulses, 110 ps wide at half swing, 120 ps after each pad edge.
        for {set k 0} {$k < 4} {incr k} {
            if {$k != $sel} {
                lappend lines "Vpulse$k drive$k 0 0"
            } elseif {$inject} {
                lappend lines "Vpulse$k drive$k 0 PULSE(0 {vdd} 1.13n 40p 40p 70p 2n)"
            } else {
                lappend lines "Vpulse$k drive$k 0 PULSE(0 {vdd} 1.13n 40p 40p 70p 100u)"
            }
            lappend lines "Rpulse$k drive$k p$k 50"
        }
    }
    lappend lines ""

    lappend lines "* RING AND DETUNE DAC"
    lappend lines "Xring p0 p1 p2 p3 tune ph0 ph90 ph180 ph270 vring 0 ilo"
    set code_nodes {}
    foreach bit [ring::bits [dict get $options -code] 7] index {0 1 2 3 4 5 6} {
        lappend lines "Vcode$index d$index 0 [expr {$bit ? "{vdd}" : 0}]"
        lappend code_nodes d$index
    }
    foreach bit [ring::bits [dict get $options -coarse] 2] index {0 1} {
        lappend lines "Vcoarse$index c$index 0 [expr {$bit ? "{vdd}" : 0}]"
    }
    lappend lines "Xdac [join $code_nodes] c0 c1 tune vring 0 ilo_dac" ""

    # Each output carries a slicer clock input copied as about 20 fF of kit gates,
    # fed from its own supply so that the load does not count in vdd.
    lappend lines "* PHASE BUFFERS AND SLICER LOADS"
    foreach phase {0 90 180 270} trim [dict get $options -trims] {
        if {$buffers} {
            set trim_nodes {}
            foreach bit [ring::bits $trim 8] index {0 1 2 3 4 5 6 7} {
                lappend lines "Vtrim${phase}_$index t${phase}_$index 0 [expr {$bit ? "{vdd}" : 0}]"
                lappend trim_nodes t${phase}_$index
            }
            lappend lines "Xbuffer$phase ph$phase [join $trim_nodes] out$phase vdd 0 clk_buf"
        } else {
            lappend lines "Vtap$phase ph$phase out$phase 0"
        }
        lappend lines {*}[ring::load out$phase]
    }
    set outputs {v(out0) v(out90) v(out180) v(out270)}
    set index 0
    foreach {phase trim} [dict get $options -probes] {
        set trim_nodes {}
        foreach bit [ring::bits $trim 8] position {0 1 2 3 4 5 6 7} {
            lappend lines "Vprobe${index}_$position probe${index}_$position 0 [expr {$bit ? "{vdd}" : 0}]"
            lappend trim_nodes probe${index}_$position
        }
        lappend lines "Xprobe$index ph$phase [join $trim_nodes] probe$index vdd 0 clk_buf"
        lappend lines {*}[ring::load probe$index]
        lappend outputs v(probe$index)
        incr index
    }
    lappend lines ""

    lappend lines "* RUN"
    # The 10 ps step limit holds edge times to about 1 ps; 25 ps moved them by 4 ps.
    set vectors [list v(pad) v(p$sel) {*}$outputs]
    lappend lines ".control" "save [join $vectors] i(vring)"
    lappend lines "tran 2p ${stop_ns}n 0 10p"
    lappend lines "set wr_singlescale" "set wr_vecnames"
    lappend lines "wrdata waves.txt [join $vectors]"
    set from [expr {$stop_ns - [dict get $options -window] * $period_ps / 1000.0}]
    lappend lines "meas tran ring_current avg i(vring) from=${from}n to=${stop_ns}n"
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

proc ring::load {node} {
    return [list \
        "XloadP_$node sink_$node $node vload vload sg13_lv_pmos w=6.5u l=0.13u ng=1 m=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u" \
        "XloadN_$node sink_$node $node 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=1 m=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u"]
}

# SIMULATION

proc ring::simulate {dir options} {
    variable cpu_seconds
    variable simulated_ns
    variable runs
    variable period_ps
    file mkdir $dir
    ring::write_spiceinit $dir
    set name [dict get $options -name]
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts $handle [ring::deck_text $options]
    close $handle
    file delete -force [file join $dir waves.txt] [file join $dir $name.log]

    # bash reports the child's CPU time, which ngspice does not print in batch mode
    set script "cd '$dir' && ngspice -b -o '$name.log' '$name.sp' >/dev/null 2>&1; status=\$?; times > '$name.cpu'; exit \$status"
    set status [catch {exec bash -c $script} message]
    set log [file join $dir $name.log]
    if {![file exists $log]} {
        error "ring: ngspice left no log for $deck: $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} {
        error "ring: ngspice failed on $deck, see $log"
    }
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal|error:)|Timestep too small|simulation\(s\) aborted|Unable to open} $line]} {
            error "ring: $line (see $log)"
        }
    }
    if {![file exists [file join $dir waves.txt]]} {
        error "ring: no waveforms from $deck, see $log"
    }

    set handle [open [file join $dir $name.cpu]]
    set seconds [ring::child_cpu [read $handle]]
    close $handle
    set cpu_seconds [expr {$cpu_seconds + $seconds}]
    set periods [expr {[dict get $options -settle] + [dict get $options -window]}]
    set simulated_ns [expr {$simulated_ns + 1.0 + $periods * $period_ps / 1000.0}]
    incr runs

    set current ""
    regexp -line {^ring_current\s*=\s*(\S+)} $text -> current
    return [dict create log $log cpu $seconds ring_current $current]
}

# Child CPU seconds (user plus system) from the last line of bash's times.
proc ring::child_cpu {text} {
    set lines [split [string trim $text] \n]
    set parts [lindex $lines end]
    if {[llength $parts] != 2} {
        error "ring: no CPU times in \"$text\""
    }
    set seconds 0.0
    foreach part $parts {
        if {![regexp {^(\d+)m([\d.]+)s$} $part -> minutes rest]} {
            error "ring: unreadable CPU time $part"
        }
        set seconds [expr {$seconds + 60 * $minutes + $rest}]
    }
    return $seconds
}

# MEASUREMENT

proc ring::read_waves {path} {
    set handle [open $path]
    set header [gets $handle]
    set names [lrange $header 1 end]
    set columns [dict create time {}]
    foreach name $names {
        dict set columns $name {}
    }
    while {[gets $handle line] >= 0} {
        if {[llength $line] != [llength $header]} {
            continue
        }
        dict lappend columns time [lindex $line 0]
        foreach name $names value [lrange $line 1 end] {
            dict lappend columns $name $value
        }
    }
    close $handle
    if {[llength [dict get $columns time]] < 100} {
        error "ring: $path holds too few points"
    }
    return $columns
}

# Rising crossings of level, linearly interpolated, in seconds.
proc ring::rising {times values level} {
    set result {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous < $level && $value >= $level} {
            lappend result [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
    return $result
}

proc ring::after {times start} {
    return [lmap time $times {expr {$time >= $start ? $time : [continue]}}]
}

proc ring::edge {times values level reference} {
    set crossings [ring::after [ring::rising $times $values $level] $reference]
    if {[llength $crossings] == 0} {
        error "ring: an output has no rising edge after the pad reference"
    }
    return [ring::modulo [expr {([lindex $crossings 0] - $reference) * 1e12}]]
}

# Width at half swing of the first whole pulse after start, or "" without one.
proc ring::pulse_width {times values level start} {
    set rise ""
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time >= $start} {
            set crossing [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
            if {$previous < $level && $value >= $level} {
                set rise $crossing
            } elseif {$previous >= $level && $value < $level && $rise ne ""} {
                return [expr {($crossing - $rise) * 1e12}]
            }
        }
        set previous_time $time
        set previous $value
    }
    return ""
}

proc ring::modulo {value} {
    variable period_ps
    set value [expr {fmod($value, $period_ps)}]
    return [expr {$value < 0 ? $value + $period_ps : $value}]
}

# Lock needs every pair of periods of out0 in the window within 10 ps of 4 ns and a
# total drift against the pad clock of 4 ps or less. Pairs, because the pulses after
# rising and falling pad edges alternate with the duty cycle of clk_amp.
proc ring::measure {waves options} {
    variable period_ps
    set vdd [ring::corner_value vdd]
    set vtt [ring::corner_value vtt]
    set times [dict get $waves time]
    set stop [lindex $times end]
    set start [expr {$stop - [dict get $options -window] * $period_ps * 1e-12}]
    set result [dict create locked 0 mhz 0.0 edges {} probes {} drift_ps {} period_ps {} pulse_ps {}]

    set edges [ring::after [ring::rising $times [dict get $waves v(out0)] [expr {$vdd / 2}]] $start]
    if {[llength $edges] % 2 == 0} {
        set edges [lrange $edges 1 end]
    }
    if {[llength $edges] < 3} {
        error "ring: out0 has fewer than three rising edges in the window, so the ring is not running"
    }
    set span [expr {([lindex $edges end] - [lindex $edges 0]) * 1e12}]
    set period [expr {$span / ([llength $edges] - 1)}]
    dict set result period_ps $period
    dict set result mhz [expr {1e6 / $period}]
    if {![dict get $options -inject]} {
        return $result
    }

    set worst 0.0
    foreach earlier [lrange $edges 0 end-2] later [lrange $edges 2 end] {
        set worst [expr {max($worst, abs(($later - $earlier) * 1e12 - 2 * $period_ps))}]
    }
    set cycles [expr {round($span / $period_ps)}]
    set drift [expr {$span - $cycles * $period_ps}]
    dict set result drift_ps $drift
    dict set result locked [expr {$worst <= 10.0 && abs($drift) <= 4.0}]

    set pad [ring::after [ring::rising $times [dict get $waves v(pad)] $vtt] $start]
    if {[llength $pad] == 0} {
        error "ring: no pad clock edge in the window"
    }
    set reference [lindex $pad 0]
    set phases {}
    foreach phase {0 90 180 270} {
        lappend phases [ring::edge $times [dict get $waves v(out$phase)] [expr {$vdd / 2}] $reference]
    }
    dict set result edges $phases
    set probes {}
    for {set index 0} {[dict exists $waves v(probe$index)]} {incr index} {
        lappend probes [ring::edge $times [dict get $waves v(probe$index)] [expr {$vdd / 2}] $reference]
    }
    dict set result probes $probes
    dict set result pulse_ps [ring::pulse_width $times [dict get $waves v(p[dict get $options -sel])] [expr {$vdd / 2}] $start]
    return $result
}

# Deviation from the best 500 ps grid: half the spread of the edge residues.
proc ring::deviations {edges} {
    if {[llength $edges] != 4} {
        error "ring: four edges needed, got [llength $edges]"
    }
    set residues {}
    foreach edge $edges quarter {0 1 2 3} {
        set residue [expr {$edge - 500.0 * $quarter - [lindex $edges 0]}]
        lappend residues [expr {$residue - 2000.0 * round($residue / 2000.0)}]
    }
    set middle [expr {([tcl::mathfunc::max {*}$residues] + [tcl::mathfunc::min {*}$residues]) / 2.0}]
    return [lmap residue $residues {expr {$residue - $middle}}]
}

proc ring::worst {values} {
    return [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
}

# MAIN CALLS

# Returns a dict: locked (0 or 1), mhz, edges (ps modulo 2000 of out0 out90 out180
# out270 after the rising vtt crossing at the pad), probes (the same for each probe),
# period_ps, drift_ps, pulse_ps, ring_ma (ilo and ilo_dac together) and cpu_s.
proc ring::run {dir args} {
    set options [ring::options $args]
    if {[dict get $options -front] eq "real"} {
        foreach cell {clk_amp pulse_inj} {
            if {![ring::has_cell $cell]} {
                error "ring: the netlist holds no $cell; use -front bench"
            }
        }
    }
    set probes [llength [dict get $options -probes]]
    if {([dict get $options -buffers] || $probes) && ![ring::has_cell clk_buf]} {
        error "ring: the netlist holds no clk_buf; use -buffers 0 and no -probes"
    }
    set run [ring::simulate $dir $options]
    set result [ring::measure [ring::read_waves [file join $dir waves.txt]] $options]
    dict set result cpu_s [dict get $run cpu]
    set current [dict get $run ring_current]
    dict set result ring_ma [expr {[string is double -strict $current] ? -1000.0 * $current : ""}]
    return $result
}

proc ring::free_mhz {dir code args} {
    return [dict get [ring::run $dir -code $code -inject 0 {*}$args] mhz]
}

proc ring::cpu_per_ns {} {
    variable cpu_seconds
    variable simulated_ns
    if {$simulated_ns <= 0} {
        error "ring: no run yet"
    }
    return [expr {$cpu_seconds / $simulated_ns}]
}

# PHASE TRACKING

# Pairs of edge time (s) and phase (ps, 0 to 2000) of each edge against the latest
# reference edge at or before it. Edges before the first reference are dropped.
proc ring::phases {edges references} {
    if {[llength $references] == 0} {
        error "ring: no reference edges"
    }
    set result {}
    set index 0
    set count [llength $references]
    foreach edge $edges {
        while {$index + 1 < $count && [lindex $references $index+1] <= $edge} {
            incr index
        }
        set reference [lindex $references $index]
        if {$reference > $edge} {
            continue
        }
        lappend result $edge [ring::modulo [expr {($edge - $reference) * 1e12}]]
    }
    return $result
}

# Removes the wraps of a phase sequence, so that no step exceeds half the period.
proc ring::unwrap {values} {
    variable period_ps
    if {[llength $values] == 0} {
        return {}
    }
    set result [list [lindex $values 0]]
    set offset 0.0
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] {
        set step [expr {$value + $offset - $previous}]
        set offset [expr {$offset - $period_ps * round($step / $period_ps)}]
        set previous [expr {$value + $offset}]
        lappend result $previous
    }
    return $result
}

proc ring::mean {values} {
    if {[llength $values] == 0} {
        error "ring: mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Lock over a window of unwrapped phases: no slip (span within limit) and a drift
# between the first and last quarter of the window within drift.
proc ring::steady {phases {limit 40.0} {drift 4.0}} {
    set count [llength $phases]
    if {$count < 8} {
        error "ring: $count phases are too few to judge lock"
    }
    set unwrapped [ring::unwrap $phases]
    set span [expr {[tcl::mathfunc::max {*}$unwrapped] - [tcl::mathfunc::min {*}$unwrapped]}]
    set quarter [expr {$count / 4}]
    set first [ring::mean [lrange $unwrapped 0 $quarter-1]]
    set last [ring::mean [lrange $unwrapped end-[expr {$quarter - 1}] end]]
    return [expr {$span <= $limit && abs($last - $first) <= $drift}]
}

# Largest gap between neighbouring phases around the period, in ps.
proc ring::largest_gap {phases} {
    variable period_ps
    if {[llength $phases] < 2} {
        error "ring: a gap needs two phases or more"
    }
    set sorted [lsort -real [lmap phase $phases {ring::modulo $phase}]]
    set gap [expr {[lindex $sorted 0] + $period_ps - [lindex $sorted end]}]
    foreach earlier [lrange $sorted 0 end-1] later [lrange $sorted 1 end] {
        set gap [expr {max($gap, $later - $earlier)}]
    }
    return $gap
}

# Largest step between neighbouring entries of an unwrapped sequence, in ps.
proc ring::largest_step {values} {
    if {[llength $values] < 2} {
        error "ring: a step needs two values or more"
    }
    set step 0.0
    foreach earlier [lrange $values 0 end-1] later [lrange $values 1 end] {
        set step [expr {max($step, abs($later - $earlier))}]
    }
    return $step
}

# Overlap in ps of two arcs given as {start end} in ps, b starting after a on the circle.
proc ring::overlap {a b} {
    variable period_ps
    lassign $a start_a end_a
    lassign $b start_b end_b
    if {$end_a < $start_a || $end_b < $start_b} {
        error "ring: an arc must end after it starts"
    }
    set start_b [expr {$start_a + [ring::modulo [expr {$start_b - $start_a}]]}]
    return [expr {$end_a - $start_b}]
}

# PHASE SWEEP

# Phases of the last three edges up to stop (s), as the controller of ilo_phase reads
# them at a pause at stop, or fewer when the last is older than edge_age. The run stops
# one time step after stop, so an edge up to step (s) later is still read.
proc ring::window_phases {phases stop {step 20e-12}} {
    variable edge_age
    set window {}
    foreach {time phase} $phases {
        if {$time > $stop + $step} {
            break
        }
        lappend window $time $phase
    }
    if {[llength $window] == 0 || [lindex $window end-1] <= $stop - $edge_age} {
        return {}
    }
    return [lmap {time phase} [lrange $window end-5 end] {set phase}]
}

# Locked phase of each accepted code of a sweep, from phases (pairs of edge time and
# phase against the pad) and dwells (pairs of code and its pause in s). A code is read
# from the last three clock edges at its pause as the mean of the second and third.
# These follow a rising and a falling pad edge, whose pulses pull the ring some 10 ps
# apart. The code has settled when the first and third edges, which follow like pad
# edges, agree within 1 ps. The sweep ends at the first code without three edges or
# whose phase moves by more than 300 ps (a slip). Returns the pairs of code and
# unwrapped phase, and the count of codes that had not settled.
proc ring::dwell_phases {phases dwells {step 20e-12}} {
    variable period_ps
    set points {}
    set unsettled 0
    set previous ""
    foreach {code end} $dwells {
        if {![string is double -strict $end]} {
            error "ring: window end $end of code $code is not a time"
        }
        set window [ring::window_phases $phases $end $step]
        if {[llength $window] != 3} {
            break
        }
        lassign [ring::unwrap $window] first second third
        set value [expr {($second + $third) / 2.0}]
        if {$previous ne ""} {
            set value [lindex [ring::unwrap [list $previous $value]] 1]
            if {abs($value - $previous) > 300.0} {
                break
            }
        }
        if {abs($third - $first) > 1.0} {
            incr unsettled
        }
        lappend points $code $value
        set previous $value
    }
    return [list $points $unsettled]
}

# Accepted codes and their pauses (s) from the "dwell:" lines of a controller's log.
# Returns the pairs of code and pause, and the way the sweep ended: slip, unsettled
# or last (every code accepted). A log without its end line fails.
proc ring::dwell_lines {text} {
    set dwells {}
    set ending ""
    foreach line [split $text \n] {
        if {![string match "dwell:*" $line]} {
            continue
        }
        if {$ending ne ""} {
            error "ring: controller line after the sweep ended: $line"
        }
        if {[regexp {^dwell: code (\S+) end (\S+)$} $line -> code end]} {
            if {![string is double -strict $code] || ![string is double -strict $end]} {
                error "ring: garbled controller line: $line"
            }
            lappend dwells [expr {round($code)}] $end
        } elseif {[regexp {^dwell: (slip|unsettled|last) (\S+)$} $line -> ending code]} {
            if {![string is double -strict $code]} {
                error "ring: garbled controller line: $line"
            }
        } else {
            error "ring: garbled controller line: $line"
        }
    }
    if {$ending eq ""} {
        error "ring: the controller never ended its sweep"
    }
    return [list $dwells $ending]
}

# SWEEP CONTROLLER

# Nutmeg lines that bring a time into -1 to 1 ns, modulo the 2 ns of the ring.
proc ring::wrap {name} {
    return [list "if $name > 1e-9" "let $name = $name - 2e-9" "end" "if $name < -1e-9" "let $name = $name + 2e-9" "end"]
}

# Control lines of one ilo_phase sweep, which steps the DC sources vcode0 to vcode6
# through codes (times in ns, the step cap in ps). The run pauses every 2 ns and reads
# the last three rising edges of node, the newest within edge_age of the pause. The
# first and third follow like pad edges, so the code has settled once they agree within
# 1 ps, with the first edge 2 ns or more after the change; the first edge after a
# change still carries the DAC's kick. The phase is the mean of the second and third
# edges, and its move since the change is summed from pause to pause. A code whose move
# exceeds twice the first step (10 ps at least) is watched until watch_ns after its
# change and ends the sweep with a slip if it moves by 5 ps more. After the start code a
# move beyond 500 ps is a slip, and a code not settled limit_ns after its change ends
# the sweep. Each
# accepted code prints "dwell: code C end T", and the end "dwell: slip C",
# "dwell: unsettled C" or "dwell: last C".
proc ring::sweep_control {codes vdd node start_ns limit_ns watch_ns step_ps} {
    variable edge_age
    if {[llength $codes] == 0} {
        error "ring: a sweep needs one code or more"
    }
    foreach code $codes {
        ring::bits $code 7
    }
    foreach {name value} [list start_ns $start_ns limit_ns $limit_ns watch_ns $watch_ns step_ps $step_ps] {
        if {![string is double -strict $value] || $value <= 0} {
            error "ring: $name must be a positive number, not $value"
        }
    }
    set half [format %.4g [expr {$vdd / 2}]]
    set stop [expr {$start_ns + max($limit_ns, $watch_ns) * [llength $codes] + 100.0}]
    set vectors [list v(pad) v($node)]
    set lines [list ".control" "save [join $vectors]"]
    for {set index 0} {$index < 7} {incr index} {
        lappend lines "compose bits$index values [lmap code $codes {expr {($code >> $index) & 1 ? $vdd : 0}}]"
    }
    lappend lines "compose codes values $codes" \
        "let count = [llength $codes]" "let index = 0" "let code = codes\[0\]" \
        "let pause = 2e-9" "let least = [expr {$start_ns - 0.05}]e-9" "let limit = [expr {$start_ns + $limit_ns - 0.05}]e-9" \
        "let begin = -1" "let last = -1" "let move = 0" "let hold = 0" \
        "let centre = -1" "let watch = 0" "let running = 1" \
        "let known = 0" "let edge_1 = -1" "let edge_2 = -1" "let edge_3 = -1" \
        "stop when time > \$&pause" "tran 2p ${stop}n 0 ${step_ps}p"

    # READING
    # Edges are counted from the start of the run. A meas with td misreads an edge that
    # lies within one time step after td by several ps.
    lappend lines "while running > 0.5" \
        "let more = 1" "while more > 0.5" "let rank = known + 1" "let next = -1" \
        "meas tran next when v($node)=$half rise=\$&rank" \
        "if next > 0" "let edge_1 = edge_2" "let edge_2 = edge_3" "let edge_3 = next" "let known = rank" \
        "else" "let more = 0" "end" "end" \
        "let settled = 0" \
        "if edge_1 > 0 & edge_3 > pause - $edge_age" \
        "let reading = (edge_2 + edge_3) / 2" "let like = edge_3 - edge_1 - 4e-9" \
        "if abs(like) <= 1e-12 & edge_1 >= begin + 2e-9" "let settled = 1" "end" \
        "if last > 0" "let shift = reading - last - 2e-9" {*}[ring::wrap shift] "let move = move + shift" "end" \
        "let last = reading" \
        "else" "let last = -1" "end" \
        "let threshold = 10e-12" "if centre > 5e-12" "let threshold = 2 * centre" "end"

    # SLIP WATCH AND SETTLING
    lappend lines "let accept = 0" \
        "if watch > 0.5" \
        "if abs(move - hold) > 5e-12" "echo \"dwell: slip \$&code\"" "let running = 0" "end" \
        "if running > 0.5 & pause >= begin + [expr {$watch_ns - 0.05}]e-9" "let accept = 1" "end" \
        "else" \
        "if settled > 0.5 & pause >= least" \
        "if index > 0.5 & centre < 0" "let centre = abs(move)" "end" \
        "if index > 0.5 & abs(move) > threshold" "let watch = 1" "let hold = move" "else" "let accept = 1" "end" \
        "else" \
        "if index > 0.5 & abs(move) > 500e-12" "echo \"dwell: slip \$&code\"" "let running = 0" "end" \
        "if running > 0.5 & pause >= limit" "echo \"dwell: unsettled \$&code\"" "let running = 0" "end" \
        "end" \
        "end"

    # NEXT CODE
    lappend lines "if accept > 0.5" \
        "echo \"dwell: code \$&code end \$&pause\"" \
        "let index = index + 1" \
        "if index >= count" "echo \"dwell: last \$&code\"" "let running = 0" "end" \
        "end" \
        "if accept > 0.5 & running > 0.5" "let code = codes\[index\]"
    for {set index 0} {$index < 7} {incr index} {
        lappend lines "let level = bits$index\[index\]" "alter vcode$index dc = level"
    }
    lappend lines "let begin = pause" "let least = pause" "let limit = pause + [expr {$limit_ns - 0.05}]e-9" \
        "let move = 0" "let watch = 0" "end" \
        "if running > 0.5" "let pause = pause + 2e-9" "delete all" "stop when time > \$&pause" "resume" "end" \
        "end" \
        "set wr_singlescale" "set wr_vecnames" "wrdata waves.txt [join $vectors]" ".endc" ".end"
    return $lines
}

# Figures of the eight sweeps. sweeps maps each phase_sel to its up and down lists
# of code and phase pairs, both starting at the zero-detune code. Returns lines:
# one comment line a phase_sel with its curve, then "name = value" lines.
proc ring::phase_summary {sweeps} {
    set lines {}
    set all {}
    foreach sel {0 1 2 3} {
        if {![dict exists $sweeps $sel]} {
            error "ring: no sweeps for phase_sel $sel"
        }
        lassign [dict get $sweeps $sel] up down
        if {[llength $up] < 2 || [llength $down] < 2} {
            error "ring: phase_sel $sel is not locked at the start code"
        }
        dict set starts $sel [list [lindex $up 1] [lindex $down 1]]
        set values {}
        set codes {}
        foreach {value code} [lreverse $down] {
            lappend values $value
            lappend codes $code
        }
        foreach {code value} [lrange $up 2 end] {
            lappend values $value
            lappend codes $code
        }
        set values [ring::unwrap $values]
        dict set bands $sel [list [lindex $codes 0] [lindex $codes end]]
        dict set curves $sel $values
        lappend all {*}$values
        lappend lines "* phase_sel $sel code:ps [join [lmap code $codes value $values {format %d:%.1f $code [ring::modulo $value]}]]"
    }
    lappend lines [format "max_step_ps = %.6g" [ring::largest_gap $all]]
    set worst_state 0.0
    set worst_pair 0.0
    foreach sel {0 1 2 3} {
        lassign [dict get $bands $sel] first last
        set curve [dict get $curves $sel]
        set low [tcl::mathfunc::min {*}$curve]
        set high [tcl::mathfunc::max {*}$curve]
        lappend lines "lock_code_lo_$sel = $first" "lock_code_hi_$sel = $last"
        lappend lines [format "cover_deg_%d = %.6g" $sel [expr {($high - $low) * 360.0 / 2000.0}]]
        lappend lines [format "point_step_ps_%d = %.6g" $sel [ring::largest_step $curve]]
        lassign [dict get $starts $sel] from_up from_down
        set state [expr {abs([lindex [ring::unwrap [list $from_up $from_down]] 1] - $from_up)}]
        set worst_state [expr {max($worst_state, $state)}]
        if {$sel < 2} {
            set apart [ring::modulo [expr {[lindex [dict get $starts [expr {$sel + 2}]] 0] - $from_up}]]
            set worst_pair [expr {max($worst_pair, abs($apart - 1000.0))}]
        }
        dict set arcs $sel [list $low $high]
    }
    lappend lines [format "start_state_ps = %.6g" $worst_state] [format "opposite_error_ps = %.6g" $worst_pair]

    # overlap of each point's arc with the arc that starts next around the circle
    set order [lsort -real -index 1 [lmap sel {0 1 2 3} {list $sel [ring::modulo [lindex [dict get $arcs $sel] 0]]}]]
    set least ""
    foreach item $order next [concat [lrange $order 1 end] [lrange $order 0 0]] {
        set overlap [ring::overlap [dict get $arcs [lindex $item 0]] [dict get $arcs [lindex $next 0]]]
        set least [expr {$least eq "" ? $overlap : min($least, $overlap)}]
    }
    lappend lines [format "overlap_deg = %.6g" [expr {$least * 360.0 / 2000.0}]]
    return $lines
}
