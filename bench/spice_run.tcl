namespace eval spice {
    variable bench_dir [file dirname [file normalize [info script]]]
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
# the CPU seconds of the run.
proc spice::run {dir deck {log ""}} {
    if {$log eq ""} {
        set log [file rootname $deck].log
    }
    set path [file join $dir $log]
    file delete $path
    set here [pwd]
    cd $dir
    set before [children_cpu]
    set status [catch {exec ngspice -b $deck -o $log 2>@1} message]
    set cpu [expr {[children_cpu] - $before}]
    cd $here
    if {![file readable $path]} {
        error "spice: $deck wrote no log: $message"
    }
    set line [log_failure [read_text $path]]
    if {$line ne ""} {
        error "spice: $deck failed ($dir/$log): $line"
    }
    if {$status != 0} {
        error "spice: ngspice ended with an error on $deck: $message"
    }
    return $cpu
}

# First line of an ngspice log that shows a failed run, or nothing.
proc spice::log_failure {text} {
    foreach pattern {{(?i)^\s*error} {(?i)fatal} {(?i)timestep too small} {(?i)simulation interrupted}
                     {(?i)could not find} {(?i)unknown subckt} {(?i)no such vector}
                     {(?i)^\s*meas\S*\s.*failed} {(?i)singular matrix}} {
        if {[regexp -line "$pattern.*\$" $text line]} {
            return $line
        }
    }
    return {}
}

# DECK HELPERS

# PWL source text for an NRZ stream; each bit lasts period from start.
proc spice::pwl_bits {bits start period rise high} {
    if {[llength $bits] == 0} {
        error "spice: no bits for a PWL source"
    }
    foreach bit $bits {
        if {$bit ni {0 1}} {
            error "spice: bit $bit is neither 0 nor 1"
        }
    }
    foreach {name value} [list start $start period $period rise $rise] {
        if {![string is double -strict $value]} {
            error "spice: $name $value is not a number"
        }
    }
    if {$start < 0 || $period <= 0 || $rise <= 0 || $rise >= $period} {
        error "spice: a PWL stream needs start >= 0 and 0 < rise < period"
    }
    set points [list 0 [expr {[lindex $bits 0] ? $high : 0}]]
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
