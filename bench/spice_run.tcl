namespace eval spice {
    variable bench_dir [file dirname [file normalize [info script]]]
    variable wake ""
}

# One thread a run, and the kit's compiled device models.
proc spice::write_init {dir} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "spice: PDK_ROOT is not set"
    }
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1"
    puts $fh "set ng_nomodcheck"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $osdi $model.osdi]
        if {![file exists $path]} {
            close $fh
            error "spice: no $path"
        }
        puts $fh "osdi $path"
    }
    close $fh
}

# Copies the cells netlist, leaving out the subcircuits named in swap, and
# appends their stand-ins from bench/behavioural.sp.
proc spice::cells_file {netlist swap out} {
    variable bench_dir
    set kept {}
    set found {}
    foreach line [subckt_filter [read_text $netlist] $swap found] {
        lappend kept $line
    }
    foreach name $swap {
        if {$name ni $found} {
            error "spice: $name is not a subcircuit of $netlist"
        }
    }

    set stand_ins {}
    if {[llength $swap] > 0} {
        set stand_ins [subckt_filter [read_text [file join $bench_dir behavioural.sp]] $swap given 1]
        foreach name $swap {
            if {$name ni $given} {
                error "spice: bench/behavioural.sp has no stand-in for $name"
            }
        }
    }

    set fh [open $out w]
    puts $fh [join $kept \n]
    if {[llength $stand_ins] > 0} {
        puts $fh [join $stand_ins \n]
    }
    close $fh
    return $out
}

proc spice::read_text {path} {
    if {![file readable $path]} {
        error "spice: no netlist $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# Lines of text without the subcircuits named in names, or with keep set, only
# those subcircuits and the lines outside every subcircuit. The names met go
# to the variable seen.
proc spice::subckt_filter {text names seen {keep 0}} {
    upvar 1 $seen met
    set met {}
    set lines {}
    set inside {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            if {$inside ne ""} {
                error "spice: .subckt $name inside $inside"
            }
            set inside $name
            if {$name in $names} {
                lappend met $name
            }
        }
        set chosen [expr {$inside ne "" && $inside in $names}]
        if {$inside eq "" || $chosen != !$keep} {
            lappend lines $line
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            if {$inside eq ""} {
                error "spice: .ends without .subckt"
            }
            set inside {}
        }
    }
    if {$inside ne ""} {
        error "spice: subcircuit $inside has no .ends"
    }
    return $lines
}

# CPU seconds of this process's finished children, from /proc; ngspice's own
# rusage gives elapsed time only in this build.
proc spice::children_cpu {} {
    variable clock_ticks
    if {![info exists clock_ticks]} {
        set clock_ticks [exec getconf CLK_TCK]
        if {![string is integer -strict $clock_ticks] || $clock_ticks <= 0} {
            error "spice: clock ticks a second unread ($clock_ticks)"
        }
    }
    set fh [open /proc/self/stat]
    set stat [read $fh]
    close $fh
    # fields after the command name, which is in parentheses
    set fields [regexp -all -inline {\S+} [string range $stat [expr {[string last ")" $stat] + 1}] end]]
    set children [lrange $fields 13 14]
    if {[llength $children] != 2 || ![string is wideinteger -strict [lindex $children 0]]
        || ![string is wideinteger -strict [lindex $children 1]]} {
        error "spice: children's CPU time unread from /proc/self/stat"
    }
    return [expr {([lindex $children 0] + [lindex $children 1]) / double($clock_ticks)}]
}

# Runs a deck in batch mode in dir. Fails on any error in the log, returns
# the CPU seconds of the run. The log is read every second while ngspice runs,
# and a run whose operating point or transient has failed is stopped at once:
# ngspice would otherwise go on through the rest of its control block.
proc spice::run {dir deck {log ""}} {
    variable wake
    if {$log eq ""} {
        set log [file rootname $deck].log
    }
    set path [file join $dir $log]
    file delete $path
    set here [pwd]
    cd $dir
    set before [children_cpu]
    if {[catch {open |[list ngspice -b $deck -o $log 2>@1] r} chan]} {
        cd $here
        error "spice: ngspice did not start on $deck: $chan"
    }
    cd $here
    fconfigure $chan -blocking 0
    fileevent $chan readable [list set [namespace current]::wake output]
    set output ""
    set line ""
    while {1} {
        append output [read $chan]
        if {[eof $chan]} {
            break
        }
        if {[file readable $path]} {
            set line [log_failure [read_text $path]]
            if {$line ne ""} {
                catch {exec kill [pid $chan]}
                break
            }
        }
        set timer [after 1000 [list set [namespace current]::wake timer]]
        vwait [namespace current]::wake
        after cancel $timer
    }
    fconfigure $chan -blocking 1
    set status [catch {close $chan} message]
    set cpu [expr {[children_cpu] - $before}]
    if {![file readable $path]} {
        error "spice: $deck wrote no log: $output$message"
    }
    if {$line eq ""} {
        set line [log_failure [read_text $path]]
    }
    if {$line ne ""} {
        if {[regexp {(?i)op failed|aborted|\mnan\M} $line]} {
            error "spice: $deck found no operating point ($dir/$log): $line"
        }
        error "spice: $deck failed ($dir/$log): $line"
    }
    if {$status != 0} {
        error "spice: ngspice ended with an error on $deck: $output$message"
    }
    return $cpu
}

# First line of an ngspice log that shows a failed run, or nothing. A failed
# gmin or source stepping alone is no failure, since ngspice goes on to the
# next method; its last word on a failed operating point is "Transient op
# failed" or an aborted simulation, and a node left at nan shows in the log.
proc spice::log_failure {text} {
    foreach pattern {{(?i)^\s*error} {(?i)fatal} {(?i)timestep too small} {(?i)simulation interrupted}
                     {(?i)transient op failed} {(?i)simulation\(s\) aborted}
                     {(?i)could not find} {(?i)unknown subckt} {(?i)no such vector}
                     {(?i)^\s*meas\S*\s.*failed} {(?i)singular matrix} {(?i)^.*[=\s]-?nan\M}} {
        if {[regexp -line "$pattern.*\$" $text line]} {
            return $line
        }
    }
    return {}
}

# DECK HELPERS

# PWL source text for an NRZ stream; each bit lasts period from start. With
# a ramp, the source starts at 0 and reaches its first level at ramp, which
# must come before the first bit ends.
proc spice::pwl_bits {bits start period rise high {ramp 0}} {
    if {[llength $bits] == 0} {
        error "spice: no bits for a PWL source"
    }
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "spice: bit $bit is neither 0 nor 1"
        }
    }
    foreach {name value} [list start $start period $period rise $rise ramp $ramp] {
        if {![string is double -strict $value]} {
            error "spice: $name $value is not a number"
        }
    }
    if {$start < 0 || $period <= 0 || $rise <= 0 || $rise >= $period} {
        error "spice: a PWL stream needs start >= 0 and 0 < rise < period"
    }
    if {$ramp < 0 || ($ramp > 0 && $ramp >= $start + $period)} {
        error "spice: a PWL ramp must end before the first bit does"
    }
    if {$ramp > 0} {
        set points [list 0 0 [format %.4e $ramp] [expr {[lindex $bits 0] ? $high : 0}]]
    } else {
        set points [list 0 [expr {[lindex $bits 0] ? $high : 0}]]
    }
    set level [lindex $bits 0]
    set index 0
    foreach bit $bits {
        if {$bit != $level} {
            set t [expr {$start + $index * $period}]
            lappend points [format %.4e $t] [expr {$level ? $high : 0}] \
                [format %.4e [expr {$t + $rise}]] [expr {$bit ? $high : 0}]
            set level $bit
        }
        incr index
    }
    return "PWL([join $points { }])"
}

# Bits of value, least significant first.
proc spice::code_bits {value width} {
    if {![string is integer -strict $width] || $width < 1} {
        error "spice: width $width is not a positive integer"
    }
    if {![string is wideinteger -strict $value] || $value < 0 || $value >= (1 << $width)} {
        error "spice: code $value does not fit in $width bits"
    }
    set bits {}
    for {set i 0} {$i < $width} {incr i} {
        lappend bits [expr {($value >> $i) & 1}]
    }
    return $bits
}
