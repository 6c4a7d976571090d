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
    lappend lines "* PHASE ROUTES, BUFFERS AND SLICER LOADS"
    foreach phase {0 90 180 270} trim [dict get $options -trims] {
        lappend lines {*}[ring::route ph$phase]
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

namespace eval ring {
    variable free_ring_file [file join [file dirname [file dirname [file normalize [info script]]]] spice free_ring.sp]
}

# Devices of subcircuit name in free_ring_file, flat on node. The subcircuit's first
# port is its input and a second, where there is one, its supply. Each device and
# inner net takes the suffix _node, and the supply port keeps its name.
proc ring::flat {name node} {
    variable free_ring_file
    set handle [open $free_ring_file]
    set text [read $handle]
    close $handle
    regsub -all {\n[ \t]*\+} $text { } text

    # CARDS OF THE SUBCIRCUIT
    set ports {}
    set cards {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $name} {
            set ports [lrange $words 2 end]
        } elseif {[llength $ports] > 0} {
            if {$first eq ".ends"} {
                break
            }
            if {$first ne "" && ![string match {[*]*} $first]} {
                lappend cards $words
            }
        }
    }
    if {[llength $ports] == 0 || [llength $ports] > 2 || [llength $cards] == 0} {
        error "ring: $free_ring_file holds no $name with an input and at most a supply port"
    }
    lassign $ports input supply

    # FLAT DEVICES
    set result {}
    foreach words $cards {
        if {![string match -nocase x* [lindex $words 0]]} {
            error "ring: $name may hold only subcircuit calls, not [lindex $words 0]"
        }
        # nets run up to the model, the last word without "="
        set model [expr {[llength $words] - 1 - [lsearch -not [lreverse $words] *=*]}]
        set renamed [list [lindex $words 0]_$node]
        foreach net [lrange $words 1 $model-1] {
            if {$net eq $input} {
                lappend renamed $node
            } elseif {($supply ne "" && $net eq $supply) || $net eq "0"} {
                lappend renamed $net
            } else {
                lappend renamed ${net}_$node
            }
        }
        lappend result [join [concat $renamed [lrange $words $model end]]]
    }
    return $result
}

# A slicer's clock input on node.
proc ring::load {node} {
    return [ring::flat ring_load $node]
}

# The route from a ring output to its clk_buf, on node.
proc ring::route {node} {
    return [ring::flat ring_route $node]
}

# SIMULATION

# Writes text as dir/name.sp, runs ngspice on it and returns its log; fails
# where ngspice fails or leaves no log. bash reports the child's CPU time in
# name.cpu, which ngspice does not print in batch mode.
proc ring::ngspice {dir name text} {
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    file delete -force [file join $dir waves.txt] [file join $dir $name.log]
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
    return $text
}

proc ring::simulate {dir options} {
    variable cpu_seconds
    variable simulated_ns
    variable runs
    variable period_ps
    file mkdir $dir
    ring::write_spiceinit $dir
    set name [dict get $options -name]
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set text [ring::ngspice $dir $name [ring::deck_text $options]]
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

# LOCK RANGE

# Injection times in ns, one every 2 ns from 1 ns up to stop_ns, each 50 ps later
# from step_ns on.
proc ring::event_times {stop_ns step_ns} {
    set times {}
    for {set k 0} {1.0 + 2.0 * $k < $stop_ns - 0.2} {incr k} {
        set time [expr {1.0 + 2.0 * $k}]
        lappend times [expr {$time >= $step_ns ? $time + 0.05 : $time}]
    }
    return $times
}

# Verdict on one lock run from phases (pairs of edge time and phase against the
# injection times), the end of settling, the 50 ps step and the end of the run (s).
# The watch runs from settle to step; tail is the last 10 ns. locked needs a steady
# watch with no change of swing_limit ps or more from one edge to the next, and after
# the step no slip, a return within 5 ps of the phase before it, and no such change in
# the tail. steady is the same verdict without the swing limit. travel_ps is the
# span of the unwrapped phase from settle on, which a slip makes large.
proc ring::lock_verdict {phases settle step stop {swing_limit 5.0}} {
    set watch {}
    set after {}
    set tail {}
    foreach {time phase} $phases {
        if {$time >= $settle && $time < $step} {
            lappend watch $phase
        } elseif {$time >= $step} {
            lappend after $phase
            if {$time >= $stop - 10e-9} {
                lappend tail $phase
            }
        }
    }
    set result [dict create locked 0 steady 0 swing_ps "" recovered_ps "" travel_ps 0.0]
    set all [ring::unwrap [concat $watch $after]]
    if {[llength $all] > 0} {
        dict set result travel_ps [expr {[tcl::mathfunc::max {*}$all] - [tcl::mathfunc::min {*}$all]}]
    }
    if {[llength $watch] < 40 || [llength $tail] < 4 || ![ring::steady $watch]} {
        return $result
    }
    # even counts, so that an alternation does not bias the means
    set watch [ring::unwrap $watch]
    set before [ring::mean [lrange $watch end-3 end]]
    set joined [ring::unwrap [concat [lrange $watch end-3 end] $after]]
    if {[ring::largest_step $joined] > 200.0} {
        return $result
    }
    set tail [lrange $joined end-[expr {2 * ([llength $tail] / 2) - 1}] end]
    set recovered [expr {[ring::mean $tail] - $before}]
    set swing [expr {max([ring::largest_step $watch], [ring::largest_step $tail])}]
    dict set result swing_ps $swing
    dict set result recovered_ps $recovered
    if {abs($recovered) > 5.0} {
        return $result
    }
    dict set result steady 1
    dict set result locked [expr {$swing < $swing_limit}]
    return $result
}

# Current (A) for a free-running frequency (MHz) on points, pairs of current and MHz,
# interpolated on log current against log frequency; "" outside the points.
proc ring::current_for {points mhz} {
    set points [lsort -real -index 0 $points]
    if {[llength $points] < 2} {
        error "ring: two free-running points or more are needed"
    }
    foreach point $points {
        lassign $point current value
        if {![string is double -strict $current] || ![string is double -strict $value] || $current <= 0 || $value <= 0} {
            error "ring: free-running point \"$point\" is not a current and a frequency"
        }
    }
    foreach earlier [lrange $points 0 end-1] later [lrange $points 1 end] {
        lassign $earlier current_a mhz_a
        lassign $later current_b mhz_b
        if {$mhz_b <= $mhz_a} {
            error "ring: the free-running ring is no faster at [format %.3g $current_b] A than at [format %.3g $current_a] A"
        }
        if {$mhz >= $mhz_a && $mhz <= $mhz_b} {
            set fraction [expr {log($mhz / $mhz_a) / log($mhz_b / $mhz_a)}]
            return [expr {exp(log($current_a) + $fraction * log($current_b / $current_a))}]
        }
    }
    return ""
}

# Free-running MHz at current (A) on points, interpolated as in ring::current_for;
# "" outside the points.
proc ring::mhz_for {points current} {
    set swapped [lmap point $points {list [lindex $point 1] [lindex $point 0]}]
    return [ring::current_for $swapped $current]
}

# Lock edges of a ring on a tune current. free takes a current (A) and returns the
# free-running MHz, locked takes a current and returns 1 or 0. Both sides of 500 MHz
# are tried at each distance of ladder (MHz) until one fails, at currents interpolated
# between free runs (seeds first, more added by factors of 2.5 where a distance lies
# outside them). The first distance lies just beyond the 110 MHz of ilo_lock, so that
# a lock there meets the row whatever the error of the interpolation. The side that
# failed is bisected on log current until its bracket spans resolution MHz or less
# on the interpolation, and its furthest locked current is run free for its figure.
# The other side is run free at its furthest locked current. Where that comes short
# of the first side's figure, it is tried again just beyond that figure, and bisected
# the same way only where it does not lock there. Where the 500 MHz current itself
# does not lock, the figure is 0.
# Returns a dict: lock_mhz, centre (current for 500 MHz), points, and for each of lo
# and hi: edge (A), mhz (free-running at edge, "" where unknown) and bisected (0 where
# only a bound).
proc ring::lock_search {free locked {ladder {112 160 220 300 400}} {resolution 2.0} {seeds {8e-6 20e-6 50e-6}}} {
    set points {}
    foreach current $seeds {
        ring::search_free points $free $current
    }
    set centre [ring::search_current points $free 500.0]
    if {$centre eq ""} {
        error "ring: the free-running ring does not reach 500 MHz"
    }
    foreach side {lo hi} {
        dict set sides $side [dict create inside $centre outside "" bisected 0 mhz ""]
    }

    # LADDER, both sides at each distance
    set failed {}
    foreach distance $ladder {
        foreach side {lo hi} {
            if {[ring::search_try sides $side $distance points $free $locked] eq "0"} {
                lappend failed $side
            }
        }
        if {[llength $failed] > 0} {
            break
        }
    }
    if {[llength $failed] == 0} {
        error "ring: still locked [lindex $ladder end] MHz from 500 MHz on both sides, so the edges are out of reach"
    }

    # EDGES
    set first [lindex $failed 0]
    set other [expr {$first eq "lo" ? "hi" : "lo"}]
    set figure [ring::search_edge sides $first points $free $locked $centre $resolution]
    if {$figure eq ""} {
        return [ring::search_unlocked $sides $centre $points]
    }
    # short of the figure on the interpolation: try just beyond it, twice at most
    set reach [ring::search_reach sides $other points $free]
    for {set tries 0} {$reach < $figure && $tries < 2} {incr tries} {
        if {[ring::search_try sides $other [expr {$figure + $resolution}] points $free $locked] ne "1"} {
            break
        }
        set reach [ring::search_reach sides $other points $free]
    }
    if {$reach < $figure} {
        if {[dict get $sides $other outside] eq ""} {
            error "ring: the $other side locks as far as the ring was run, yet short of the $first side"
        }
        set edge [ring::search_edge sides $other points $free $locked $centre $resolution]
        if {$edge eq ""} {
            return [ring::search_unlocked $sides $centre $points]
        }
        set figure [expr {min($figure, $edge)}]
    }

    set result [dict create lock_mhz $figure centre $centre points [lsort -real -index 0 $points]]
    foreach side {lo hi} {
        dict set result $side [dict create edge [dict get $sides $side inside] \
            mhz [dict get $sides $side mhz] bisected [dict get $sides $side bisected]]
    }
    return $result
}

# Result of a search whose 500 MHz current does not lock: a lock range of 0, as long
# as some other current locked, which shows that the injection works.
proc ring::search_unlocked {sides centre points} {
    if {[dict get $sides lo inside] == $centre && [dict get $sides hi inside] == $centre} {
        error "ring: no lock at the 500 MHz tune current [format %.3g $centre] A, nor at any current tried"
    }
    set result [dict create lock_mhz 0.0 centre $centre points [lsort -real -index 0 $points]]
    foreach side {lo hi} {
        dict set result $side [dict create edge "" mhz "" bisected 0]
    }
    return $result
}

# Free-running MHz at current, run once and kept in points.
proc ring::search_free {points_name free current} {
    upvar 1 $points_name points
    foreach point $points {
        if {[lindex $point 0] == $current} {
            return [lindex $point 1]
        }
    }
    set mhz [{*}$free $current]
    lappend points [list $current $mhz]
    return $mhz
}

# Current for mhz, with free runs added by factors of 2.5 beyond the points, at most
# six; "" where the ring does not run or does not reach that far.
proc ring::search_current {points_name free mhz} {
    upvar 1 $points_name points
    for {set added 0} {$added <= 6} {incr added} {
        if {[catch {ring::current_for $points $mhz} current]} {
            return ""
        }
        if {$current ne "" || $added == 6} {
            return $current
        }
        set sorted [lsort -real -index 0 $points]
        if {$mhz < [lindex $sorted 0 1]} {
            set next [expr {[lindex $sorted 0 0] / 2.5}]
        } else {
            set next [expr {[lindex $sorted end 0] * 2.5}]
        }
        if {[catch {ring::search_free points $free $next}]} {
            return ""
        }
    }
    return ""
}

# One lock run at distance MHz on side; returns 1, 0, or "" where out of reach.
proc ring::search_try {sides_name side distance points_name free locked} {
    upvar 1 $sides_name sides $points_name points
    set mhz [expr {$side eq "lo" ? 500.0 - $distance : 500.0 + $distance}]
    if {$mhz <= 0} {
        return ""
    }
    set current [ring::search_current points $free $mhz]
    if {$current eq ""} {
        return ""
    }
    set outcome [expr {[{*}$locked $current] ? 1 : 0}]
    dict set sides $side [expr {$outcome ? "inside" : "outside"}] $current
    return $outcome
}

# Bisection of a side on log current between its locked and unlocked ends, then its
# figure from a free run at the locked end. The centre is run only where nothing
# else locked on that side, and "" is returned where it does not lock either.
proc ring::search_edge {sides_name side points_name free locked centre resolution} {
    upvar 1 $sides_name sides $points_name points
    for {set step 0} {$step < 16} {incr step} {
        set inside [dict get $sides $side inside]
        set outside [dict get $sides $side outside]
        if {abs([ring::mhz_for $points $outside] - [ring::mhz_for $points $inside]) <= $resolution} {
            break
        }
        set middle [expr {sqrt($inside * $outside)}]
        dict set sides $side [expr {[{*}$locked $middle] ? "inside" : "outside"}] $middle
    }
    if {[dict get $sides $side inside] == $centre && ![{*}$locked $centre]} {
        return ""
    }
    dict set sides $side bisected 1
    return [ring::search_reach sides $side points $free]
}

# Distance from 500 MHz of the free run at a side's furthest locked current.
proc ring::search_reach {sides_name side points_name free} {
    upvar 1 $sides_name sides $points_name points
    set mhz [ring::search_free points $free [dict get $sides $side inside]]
    dict set sides $side mhz $mhz
    return [expr {$side eq "lo" ? 500.0 - $mhz : $mhz - 500.0}]
}

# Deck of the ring alone on a tune current (A) for benches ilo_alone and lane_lock,
# with its four phases loaded as in the lane. events are injection times in ns. With
# front bench each starts a pulse of 120 ps at half swing (40 ps edges) on p0 through
# 50 ohm. With front real the pad clock changes at each, rising first, through 50 ohm
# with 60 ps edges, and reaches p0 to p3 through rx_term, pad_esd, clk_amp and
# pulse_inj at phase_sel 0. With watch_ns the run stops at a slip after that time,
# or at a swing of swing_ps before step_ns (ring::slip_control); without it, it saves
# the ring's supply current averaged over the last average_ns.
proc ring::alone_deck {current events stop_ns front {watch_ns ""} {step_ns ""} {swing_ps 5.0} {average_ns 20.0}} {
    set lines [list "* ring alone, tune [format %.4g $current] A, $front injection" \
        ".include \"[ring::setting SIGNOFF_HEADER]\"" ".include \"[ring::setting SIGNOFF_NETLIST]\"" ""]
    lappend lines "* SUPPLIES" "Vring vring 0 {vdd}" "Vload vload 0 {vdd}"
    set points [list 0 0]
    if {$front eq "bench"} {
        foreach start $events {
            foreach {offset level} [list 0 0 0.04 "{vdd}" 0.12 "{vdd}" 0.16 0] {
                lappend points [format %.4fn [expr {$start + $offset}]] $level
            }
        }
        lappend lines "" "* BENCH PULSES" "Vpulse drive0 0 PWL([join $points { }])" "Rpulse drive0 p0 50"
        foreach k {1 2 3} {
            lappend lines "Rquiet$k p$k 0 50"
        }
    } elseif {$front eq "real"} {
        set level 0
        foreach time $events {
            set next [expr {$level eq "0" ? "{vdd}" : "0"}]
            lappend points [format %.4fn $time] $level [format %.4fn [expr {$time + 0.06}]] $next
            set level $next
        }
        lappend lines "Vdd vdd 0 {vdd}" "Vtt vtt 0 {vtt}" "" "* PAD CLOCK AND FRONT" \
            "Vclock source 0 PWL([join $points { }])" "Rsource source pad 50" \
            "Xterm pad vtt 0 rx_term" "Xesd pad vdd 0 pad_esd" "Xwire pad 0 cparasitic C=5f" \
            "Xamp pad clock vdd 0 clk_amp" "Xinject clock 0 0 vdd p0 p1 p2 p3 vdd 0 pulse_inj"
    } else {
        error "ring: front is bench or real, not $front"
    }
    lappend lines "" "* RING" "Itune tune 0 $current" "Xring p0 p1 p2 p3 tune ph0 ph90 ph180 ph270 vring 0 ilo"
    foreach phase {0 90 180 270} {
        lappend lines {*}[ring::route ph$phase] {*}[ring::load ph$phase]
    }
    lappend lines "" "* RUN"
    if {$watch_ns eq ""} {
        lappend lines ".control" "save v(ph0) i(vring)" "tran 2p ${stop_ns}n 0 10p" \
            "set wr_singlescale" "set wr_vecnames" "wrdata waves.txt v(ph0)" \
            "meas tran ring_current avg i(vring) from=[expr {$stop_ns - $average_ns}]n to=${stop_ns}n" ".endc"
    } else {
        lappend lines {*}[ring::slip_control [ring::corner_value vdd] $watch_ns $stop_ns $step_ns $swing_ps]
    }
    lappend lines ".end"
    return [join $lines \n]
}

# Control lines that run to stop_ns and, from watch_ns on, read the first two rising
# edges of ph0 in the last 4 ns of every 4 ns. The shift of the first against the first
# of the window before is summed, and the run stops with a line "slip: T" once the sum
# passes 400 ps, the window holds no edge, or its two edges are not 1.5 to 2.5 ns
# apart (a ring that an injection pulse restarts gives a second edge in 2 ns). Up to
# step_ns it also stops, with "swing: T", where the two edges are swing_ps or more
# off 2 ns.
proc ring::slip_control {vdd watch_ns stop_ns {step_ns ""} {swing_ps 5.0}} {
    if {$step_ns eq ""} {
        set step_ns $stop_ns
    }
    set half [format %.4g [expr {$vdd / 2}]]
    set lines [list ".control" "save v(ph0)" "let check = [expr {$watch_ns + 4.0}]e-9" \
        "let previous = -1" "let drift = 0" "let running = 1" \
        "stop when time > \$&check" "tran 2p ${stop_ns}n 0 10p"]
    lappend lines "while running > 0.5" \
        "let from = check - 4e-9" "let edge = -1" "let second = -1" \
        "meas tran edge when v(ph0)=$half rise=1 td=\$&from" \
        "meas tran second when v(ph0)=$half rise=2 td=\$&from" \
        "let apart = 2e-9" "if second > edge" "let apart = second - edge" "end" \
        "if edge < from | abs(apart - 2e-9) > 0.5e-9" "echo \"slip: \$&check\"" "let running = 0" "else" \
        "if check < ${step_ns}e-9 & abs(apart - 2e-9) >= ${swing_ps}e-12" "echo \"swing: \$&check\"" \
        "let running = 0" "end" \
        "if previous > 0" "let shift = edge - previous - 4e-9" {*}[ring::wrap shift] \
        "let drift = drift + shift" \
        "if abs(drift) > 400e-12" "echo \"slip: \$&check\"" "let running = 0" "end" \
        "end" "let previous = edge" "end"
    lappend lines "if running > 0.5" "let check = check + 4e-9" "delete all" \
        "if check < [expr {$stop_ns - 0.5}]e-9" "stop when time > \$&check" "else" "let running = 0" "end" \
        "resume" "end" "end"
    lappend lines "set wr_singlescale" "set wr_vecnames" "wrdata waves.txt v(ph0)" ".endc"
    return $lines
}

# Runs deck text in dir as name.sp. Returns a dict: edges (rising crossings of ph0 at
# half supply, s), ring_current (A, "" without), slip and swing (time of the
# controller's stop for either, "" without) and cpu_s. A failed edge measure of the
# slip controller is expected.
proc ring::alone_run {dir name text} {
    file mkdir $dir
    ring::write_spiceinit $dir
    set log [file join $dir $name.log]
    set text [ring::ngspice $dir $name $text]
    set slip ""
    set swing ""
    foreach line [split $text \n] {
        if {[regexp {^Error: measure\s+(edge|second)\s} $line]} {
            continue
        }
        if {[regexp {^\s*(Error|ERROR|Fatal|error:)|Timestep too small|simulation\(s\) aborted|Unable to open} $line]} {
            error "ring: $line (see $log)"
        }
        if {[regexp {^(slip|swing): (\S+)$} $line -> kind time]} {
            if {![string is double -strict $time]} {
                error "ring: garbled line \"$line\" in $log"
            }
            set $kind $time
        }
    }
    set current ""
    if {[regexp -line {^ring_current\s*=\s*(\S+)} $text -> current] && ![string is double -strict $current]} {
        error "ring: garbled supply current in $log"
    }
    set handle [open [file join $dir $name.cpu]]
    set cpu [ring::child_cpu [read $handle]]
    close $handle
    set waves [ring::read_waves [file join $dir waves.txt]]
    set edges [ring::rising [dict get $waves time] [dict get $waves v(ph0)] [expr {[ring::corner_value vdd] / 2}]]
    return [dict create edges $edges ring_current $current slip $slip swing $swing cpu_s $cpu \
        simulated_ns [expr {1e9 * [lindex [dict get $waves time] end]}]]
}

# A ring that has not settled in time fails the watch's drift rule, so a short settling
# can only narrow the lock range. The rings so far settle in two pulses, but clk_amp's
# bias takes up to 17.4 ns after the pad clock starts, so the real front settles longer.
namespace eval ring {
    variable lock_settle_ns {bench 20.0 real 40.0}
    variable lock_watch_ns 100.0
    variable lock_recover_ns 20.0
}

# One lock run at a tune current (A): settling, the watch, then the 50 ps step and the
# recovery. Returns the dict of ring::lock_verdict with cpu_s and simulated_ns.
proc ring::lock_test {dir current front {swing_limit 5.0}} {
    variable lock_watch_ns
    variable lock_recover_ns
    set lock_settle_ns [dict get $ring::lock_settle_ns $front]
    set step_ns [expr {1.0 + $lock_settle_ns + $lock_watch_ns}]
    set stop_ns [expr {$step_ns + $lock_recover_ns}]
    set events [ring::event_times $stop_ns $step_ns]
    set run [ring::alone_run $dir lock \
        [ring::alone_deck $current $events $stop_ns $front [expr {1.0 + $lock_settle_ns}] $step_ns $swing_limit]]
    set references [lmap time $events {expr {($time + 0.08) * 1e-9}}]
    set verdict [ring::lock_verdict [ring::phases [dict get $run edges] $references] \
        [expr {(1.0 + $lock_settle_ns) * 1e-9}] [expr {$step_ns * 1e-9}] [expr {$stop_ns * 1e-9}] $swing_limit]
    if {[dict get $run slip] ne "" && ![ring::slip_seen [dict get $run edges] [expr {(1.0 + $lock_settle_ns) * 1e-9}] \
            [dict get $run slip] [dict get $verdict travel_ps]]} {
        error "ring: the run in $dir stopped for a slip that its edges do not show"
    }
    dict set verdict swing_stop [dict get $run swing]
    if {[dict get $run swing] ne ""} {
        set swing [ring::edge_swing [dict get $run edges] [expr {(1.0 + $lock_settle_ns) * 1e-9}]]
        if {[dict get $verdict locked] || $swing < $swing_limit - 0.5} {
            error "ring: the run in $dir stopped for a swing that its edges do not show"
        }
        dict set verdict swing_ps $swing
    }
    return [dict merge $verdict [dict filter $run key cpu_s simulated_ns slip]]
}

# Largest difference in ps between 2 ns and the spacing of neighbouring edges (s)
# after settle.
proc ring::edge_swing {edges settle} {
    set edges [ring::after $edges $settle]
    if {[llength $edges] < 2} {
        error "ring: [llength $edges] edges after [expr {$settle * 1e9}] ns have no spacing"
    }
    set swing 0.0
    foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
        set swing [expr {max($swing, abs(($later - $earlier) * 1e12 - 2000.0))}]
    }
    return $swing
}

# Whether edges (s) after settle show what stops the slip controller at stop (s): a
# phase travel of 300 ps or more, two edges less than 1.5 or more than 2.5 ns apart,
# or no edge in the last 4 ns.
proc ring::slip_seen {edges settle stop travel_ps} {
    if {$travel_ps >= 300.0} {
        return 1
    }
    set edges [ring::after $edges $settle]
    if {[llength $edges] == 0 || [lindex $edges end] < $stop - 4e-9} {
        return 1
    }
    foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
        if {abs($later - $earlier - 2e-9) > 0.5e-9} {
            return 1
        }
    }
    return 0
}

# Free run of the ring alone at a tune current (A), started by one bench pulse: MHz
# from the edges of the last 15 ns of 20, and the supply current over them. A ring
# too slow for three edges there is run again for 40 ns and read after 10 ns.
proc ring::alone_free {dir current} {
    set run [ring::alone_run $dir free [ring::alone_deck $current {1.0} 20.0 bench "" "" 5.0 15.0]]
    set start 5e-9
    if {[llength [ring::after [dict get $run edges] $start]] < 3} {
        set again [ring::alone_run $dir free [ring::alone_deck $current {1.0} 40.0 bench "" "" 5.0 30.0]]
        dict set again cpu_s [expr {[dict get $run cpu_s] + [dict get $again cpu_s]}]
        dict set again simulated_ns [expr {[dict get $run simulated_ns] + [dict get $again simulated_ns]}]
        set run $again
        set start 10e-9
    }
    if {[dict get $run ring_current] eq ""} {
        error "ring: no supply current in $dir"
    }
    dict set run mhz [ring::edge_mhz [dict get $run edges] $start]
    dict set run ring_current [expr {-[dict get $run ring_current]}]
    return $run
}

# Swing limit in ps of a lock bench's command line: --swing-limit PS, 5 unless
# given; fails on a value that is not a positive number.
proc ring::swing_option {arguments} {
    set index [lsearch -exact $arguments --swing-limit]
    if {$index < 0} {
        return 5.0
    }
    set limit [lindex $arguments $index+1]
    if {![string is double -strict $limit] || $limit <= 0} {
        error "--swing-limit needs a positive number of ps"
    }
    return $limit
}

# WIRING SCALE

namespace eval ring {
    variable ring_nodes {ring0 ring90 ring180 ring270}
}

# Factor of a bench's --wiring option, from 0.5 to 2.
proc ring::wiring_factor {word} {
    if {![string is double -strict $word] || $word < 0.5 || $word > 2.0} {
        error "--wiring needs a factor from 0.5 to 2, not \"$word\""
    }
    return [expr {double($word)}]
}

# A SPICE value with an optional scale suffix, in base units.
proc ring::spice_value {word} {
    set scales {"" 1.0 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)$} $word -> number suffix]
            || ![dict exists $scales [string tolower $suffix]]} {
        error "ring: \"$word\" is not a capacitance"
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# Capacitance (F) on each of nodes inside the ilo subcircuit of netlist text, summed
# over every capacitor with one end on the node, to the supplies and to other nets.
# Fails where the ilo holds no capacitor on a node, as the schematic does.
proc ring::node_capacitance {text nodes} {
    regsub -all {\n[ \t]*\+} $text { } text
    set inside 0
    set found 0
    set sums [dict create]
    foreach node $nodes {
        dict set sums $node 0.0
    }
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq "ilo"}]
            incr found $inside
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
        } elseif {[string match c* $first]} {
            if {[llength $words] < 4} {
                error "ring: capacitor card \"$line\" has no value"
            }
            lassign $words name plus minus value
            set farads [ring::spice_value $value]
            foreach node $nodes {
                if {[string equal -nocase $plus $node] != [string equal -nocase $minus $node]} {
                    dict set sums $node [expr {[dict get $sums $node] + $farads}]
                }
            }
        }
    }
    if {$found != 1} {
        error "ring: the netlist holds $found ilo subcircuits, not one"
    }
    dict for {node farads} $sums {
        if {$farads <= 0.0} {
            error "ring: the ilo puts no capacitance on $node; --wiring needs the extracted ring"
        }
    }
    return $sums
}

# Capacitors to ground that bring the ring nodes of the ilo instance at path (for
# example xring) to factor times their wiring; below 1 they are negative.
proc ring::wiring_lines {path capacitances factor} {
    set lines {}
    dict for {node farads} $capacitances {
        set added [expr {($factor - 1.0) * $farads}]
        if {$added != 0.0} {
            lappend lines [format "Cwiring_%s %s.%s 0 %.4e" $node $path $node $added]
        }
    }
    return $lines
}

# Bench ilo_alone (front bench) or lane_lock (front real) in folder: the search with
# a comment line for every run, then "name = value" lines. swing_limit (ps) is the
# pulse-to-pulse limit of lock; a larger one is only for runs by hand. A side that the search
# did not bisect gives only reach_lo_mhz or reach_hi_mhz, the distance from 500 MHz
# that it was seen to lock. swing_rejects counts runs rejected for a pulse-to-pulse
# swing of swing_limit or more, with those stopped for it in the watch (some of which
# would fail without the limit too).
proc ring::lock_bench {folder front {swing_limit 5.0}} {
    variable lock_state [dict create folder $folder front $front swing $swing_limit cpu 0.0 ns 0.0 runs 0 \
        rejects 0 supply {}]
    set result [ring::lock_search ring::bench_free ring::bench_locked]
    set supply [lsort -real -index 0 [dict get $lock_state supply]]
    set centre [dict get $result centre]

    # ring supply at 500 MHz, linear in the tune current between free runs
    set ring_current ""
    foreach earlier [lrange $supply 0 end-1] later [lrange $supply 1 end] {
        lassign $earlier current_a supply_a
        lassign $later current_b supply_b
        if {$centre >= $current_a && $centre <= $current_b && $current_b > $current_a} {
            set ring_current [expr {$supply_a + ($centre - $current_a) * ($supply_b - $supply_a) / ($current_b - $current_a)}]
        }
    }
    if {$ring_current eq ""} {
        error "ring: no free run on either side of the 500 MHz tune current"
    }

    set figures [list centre_ua [expr {$centre * 1e6}]]
    foreach side {lo hi} {
        set edge [dict get $result $side]
        if {[dict get $edge mhz] eq ""} {
            continue
        }
        set distance [expr {abs([dict get $edge mhz] - 500.0)}]
        if {[dict get $edge bisected]} {
            lappend figures edge_${side}_ua [expr {[dict get $edge edge] * 1e6}] \
                free_${side}_mhz [dict get $edge mhz] lock_${side}_mhz $distance
        } else {
            lappend figures reach_${side}_mhz $distance
        }
    }
    lappend figures lock_mhz [dict get $result lock_mhz] ring_ua [expr {$ring_current * 1e6}] \
        swing_rejects [dict get $lock_state rejects] runs [dict get $lock_state runs] \
        simulated_ns [dict get $lock_state ns] cpu_s [dict get $lock_state cpu]
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

proc ring::bench_tally {run} {
    variable lock_state
    dict set lock_state cpu [expr {[dict get $lock_state cpu] + [dict get $run cpu_s]}]
    dict set lock_state ns [expr {[dict get $lock_state ns] + [dict get $run simulated_ns]}]
    dict incr lock_state runs
}

proc ring::bench_free {current} {
    variable lock_state
    set run [ring::alone_free [file join [dict get $lock_state folder] free_[dict get $lock_state runs]] $current]
    ring::bench_tally $run
    dict lappend lock_state supply [list $current [dict get $run ring_current]]
    puts [format "* free %.4g uA: %.2f MHz" [expr {$current * 1e6}] [dict get $run mhz]]
    return [dict get $run mhz]
}

proc ring::bench_locked {current} {
    variable lock_state
    set dir [file join [dict get $lock_state folder] lock_[dict get $lock_state runs]]
    set run [ring::lock_test $dir $current [dict get $lock_state front] [dict get $lock_state swing]]
    ring::bench_tally $run
    if {([dict get $run steady] && ![dict get $run locked]) || [dict get $run swing_stop] ne ""} {
        dict incr lock_state rejects
    }
    if {[dict get $run locked]} {
        set verdict locked
    } elseif {[dict get $run steady]} {
        set verdict "steady, swing too large"
    } elseif {[dict get $run swing_stop] ne ""} {
        set verdict "swing too large, stopped in the watch"
    } else {
        set verdict "not locked"
    }
    set swing [dict get $run swing_ps]
    puts [format "* lock %.4g uA: %s, swing %s ps%s" [expr {$current * 1e6}] $verdict \
        [expr {$swing eq "" ? "-" : [format %.1f $swing]}] \
        [expr {[dict get $run slip] eq "" ? "" : ", stopped at a slip"}]]
    return [dict get $run locked]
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
# Returns the pairs of code and pause, the way the sweep ended (slip, unsettled or
# last) and the code that confirmed the end of the band, empty where none held. A log
# without its end line fails.
proc ring::dwell_lines {text} {
    set dwells {}
    set ending ""
    set confirmed ""
    foreach line [split $text \n] {
        if {![string match "dwell:*" $line]} {
            continue
        }
        if {$ending ne ""} {
            error "ring: controller line after the sweep ended: $line"
        }
        if {$confirmed ne "" && ![regexp {^dwell: (slip|unsettled|last) } $line]} {
            error "ring: controller line after the band end was confirmed: $line"
        }
        if {[regexp {^dwell: code (\S+) end (\S+)$} $line -> code end]} {
            if {![string is double -strict $code] || ![string is double -strict $end]} {
                error "ring: garbled controller line: $line"
            }
            lappend dwells [expr {round($code)}] $end
        } elseif {[regexp {^dwell: confirm (\S+) end (\S+)$} $line -> code end]} {
            if {![string is double -strict $code] || ![string is double -strict $end]} {
                error "ring: garbled controller line: $line"
            }
            set confirmed [expr {round($code)}]
        } elseif {[regexp {^dwell: reject (\S+)$} $line -> code]} {
            if {![string is double -strict $code]} {
                error "ring: garbled controller line: $line"
            }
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
    return [list $dwells $ending $confirmed]
}

# Points of a sweep (pairs of code and phase, from its start code outward) up to the
# code that confirmed the band end; none where no code was confirmed.
proc ring::confirmed_points {points confirmed} {
    if {$confirmed eq ""} {
        return {}
    }
    if {![string is integer -strict $confirmed]} {
        error "ring: confirmed code $confirmed is not a code"
    }
    if {[llength $points] == 0} {
        return {}
    }
    set start [lindex $points 0]
    set kept {}
    foreach {code phase} $points {
        if {($confirmed - $start) * ($code - $confirmed) > 0 || ($confirmed == $start && $code != $start)} {
            break
        }
        lappend kept $code $phase
    }
    return $kept
}

# SWEEP CONTROLLER

# Nutmeg lines that bring a time into -1 to 1 ns, modulo the 2 ns of the ring.
proc ring::wrap {name} {
    return [list "if $name > 1e-9" "let $name = $name - 2e-9" "end" "if $name < -1e-9" "let $name = $name + 2e-9" "end"]
}

# Control lines of one ilo_phase sweep, which steps the DC sources vcode0 to vcode6
# through codes one at a time (times in ns, the step cap in ps). The run pauses every
# 2 ns and reads the last three rising edges of node, the newest within edge_age of
# the pause. The first and third follow like pad edges, so a code has settled once they
# agree within 1 ps, with the first edge 2 ns or more after the change; the first edge
# after a change still carries the DAC's kick. The phase is the mean of the second and
# third edges, and its move since the change is summed from pause to pause. After the
# start code a move beyond 500 ps is a slip, and a code not settled limit_ns after its
# change ends the sweep.
#
# Only the end of the band is watched: the last accepted code is taken again, and once
# settled it must hold within 5 ps for watch_ns, or it is rejected and the code before
# it is tried. Lines printed: "dwell: code C end T" for each accepted code, "dwell:
# reject C", "dwell: confirm C end T", and the end "dwell: slip C", "dwell: unsettled
# C" or "dwell: last C".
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
    set stop [expr {$start_ns + 2 * ($limit_ns + $watch_ns) * [llength $codes] + 100.0}]
    set vectors [list v(pad) v($node)]
    set lines [list ".control" "save [join $vectors]"]
    for {set index 0} {$index < 7} {incr index} {
        lappend lines "compose bits$index values [lmap code $codes {expr {($code >> $index) & 1 ? $vdd : 0}}]"
    }
    lappend lines "compose codes values $codes" \
        "let count = [llength $codes]" "let index = 0" "let code = codes\[0\]" \
        "let pause = 2e-9" "let least = [expr {$start_ns - 0.05}]e-9" "let limit = [expr {$start_ns + $limit_ns - 0.05}]e-9" \
        "let begin = -1" "let last = -1" "let move = 0" "let hold = 0" "let running = 1" \
        "let base = -1" "let exempt = 1" "let confirming = 0" "let watch = 0" \
        "let watch_from = 0" "let ending = 0" "let end_code = -1" \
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
        "else" "let last = -1" "end"

    # SWEEP
    # outcome 1 accepts the code, 2 ends the sweep on a slip and 3 on an unsettled code;
    # ending 1 and 2 are the same, and 3 is the last code
    lappend lines "let outcome = 0" "let target = -1" \
        "if confirming < 0.5" \
        "if settled > 0.5 & pause >= least" \
        "let outcome = 1" \
        "else" \
        "if exempt < 0.5 & abs(move) > 500e-12" "let outcome = 2" "end" \
        "if outcome < 0.5 & pause >= limit" "let outcome = 3" "end" \
        "end" \
        "if outcome > 0.5 & outcome < 1.5" \
        "echo \"dwell: code \$&code end \$&pause\"" \
        "let base = index" \
        "if index >= count - 1" \
        "let ending = 3" "let end_code = code" "let confirming = 1" "let watch = 1" "let hold = move" "let watch_from = pause" \
        "else" \
        "let target = base + 1" "let exempt = 0" \
        "end" \
        "end" \
        "if outcome > 1.5" \
        "let ending = outcome - 1" "let end_code = code" \
        "if base < 0" "let running = 0" "else" "let confirming = 1" "let watch = 0" "let target = base" "end" \
        "end" \
        "else"

    # BAND END
    lappend lines "if watch > 0.5" \
        "if abs(move - hold) > 5e-12" \
        "echo \"dwell: reject \$&code\"" "let target = index - 1" "let watch = 0" \
        "if target < 0" "let running = 0" "end" \
        "else" \
        "if pause >= watch_from + [expr {$watch_ns - 0.05}]e-9" "echo \"dwell: confirm \$&code end \$&pause\"" "let running = 0" "end" \
        "end" \
        "else" \
        "if settled > 0.5 & pause >= least" "let watch = 1" "let hold = move" "let watch_from = pause" \
        "else" \
        "if pause >= limit" "echo \"dwell: reject \$&code\"" "let target = index - 1" "if target < 0" "let running = 0" "end" "end" \
        "end" \
        "end" \
        "end"

    # END LINE AND NEXT CODE
    lappend lines "if running < 0.5" \
        "if ending > 2.5" "echo \"dwell: last \$&end_code\"" "end" \
        "if ending > 0.5 & ending < 1.5" "echo \"dwell: slip \$&end_code\"" "end" \
        "if ending > 1.5 & ending < 2.5" "echo \"dwell: unsettled \$&end_code\"" "end" \
        "end" \
        "if running > 0.5 & target >= 0" "let index = target" "let code = codes\[index\]"
    for {set index 0} {$index < 7} {incr index} {
        lappend lines "let level = bits$index\[index\]" "alter vcode$index dc = level"
    }
    lappend lines "let begin = pause" "let least = pause" "let limit = pause + [expr {$limit_ns - 0.05}]e-9" \
        "let move = 0" "end" \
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
