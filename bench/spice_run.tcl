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
    if {![file readable $netlist]} {
        error "spice: no netlist $netlist"
    }
    set fh [open $netlist]
    set lines [split [read $fh] \n]
    close $fh
    set kept {}
    set skipping 0
    set found {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && $name in $swap} {
            set skipping 1
            lappend found $name
            continue
        }
        if {$skipping} {
            if {[regexp -nocase {^\s*\.ends} $line]} {
                set skipping 0
            }
            continue
        }
        lappend kept $line
    }
    set fh [open $out w]
    puts $fh [join $kept \n]
    if {[llength $swap] > 0} {
        set bh [open [file join $bench_dir behavioural.sp]]
        set text [read $bh]
        close $bh
        # only the swapped subcircuits and the shared models
        set keep 1
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
                set keep [expr {$name in $swap}]
            }
            if {$keep} {
                puts $fh $line
            }
            if {[regexp -nocase {^\s*\.ends} $line]} {
                set keep 1
            }
        }
    }
    close $fh
    return $out
}

# CPU seconds of this process's finished children, from /proc; ngspice's own
# rusage gives elapsed time only in this build.
proc spice::children_cpu {} {
    set fh [open /proc/self/stat]
    set stat [read $fh]
    close $fh
    # fields after the command name, which is in parentheses
    set fields [split [string trim [string range $stat [expr {[string last ")" $stat] + 2}] end]]]
    set ticks [expr {[lindex $fields 13] + [lindex $fields 14]}]
    return [expr {$ticks / 100.0}]
}

# Runs a deck in batch mode in dir. Fails on any error in the log, returns
# the CPU seconds of the run.
proc spice::run {dir deck {log ""}} {
    if {$log eq ""} {
        set log [file rootname $deck].log
    }
    set here [pwd]
    cd $dir
    set before [children_cpu]
    set status [catch {exec ngspice -b $deck -o $log 2>@1} message]
    set cpu [expr {[children_cpu] - $before}]
    cd $here
    set path [file join $dir $log]
    if {![file readable $path]} {
        error "spice: $deck wrote no log: $message"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    foreach pattern {{(?i)^\s*error} {(?i)fatal} {(?i)timestep too small} {(?i)simulation interrupted}
                     {(?i)could not find} {(?i)unknown subckt} {(?i)no such vector}} {
        if {[regexp -line "$pattern.*\$" $text line]} {
            error "spice: $deck failed ($dir/$log): $line"
        }
    }
    if {$status != 0} {
        error "spice: ngspice ended with an error on $deck: $message"
    }
    return $cpu
}

# DECK HELPERS

# PWL source text for an NRZ stream; each bit lasts period from start.
proc spice::pwl_bits {bits start period rise high} {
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

proc spice::code_bits {value width} {
    set bits {}
    for {set i 0} {$i < $width} {incr i} {
        lappend bits [expr {($value >> $i) & 1}]
    }
    return $bits
}
