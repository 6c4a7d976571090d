#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]

proc usage {} {
    puts stderr "usage: tclsh tb/train.tcl \[--allow-fail\] TABLES_DIR CODES_FILE \[TRACE_FILE\]"
    exit 2
}

set allow_fail 0
if {[lindex $argv 0] eq "--allow-fail"} {
    set allow_fail 1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] < 2 || [llength $argv] > 3} usage
lassign $argv tables codes trace

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "train: $tool not found"
        exit 1
    }
}
foreach name {offset.txt phase.txt trim.txt eye.txt params.txt coarse.txt} {
    if {![file readable [file join $tables $name]]} {
        puts stderr "train: missing table [file join $tables $name]"
        exit 1
    }
}

# BUILD AND RUN, in a scratch folder of its own
set work [file join [file dirname [file normalize $codes]] .train[pid]]
file mkdir $work
set rtl [lsort [glob [file join $root rtl *.sv]]]
set plusargs [list +case=train +tables=[file normalize $tables] +codes=[file normalize $codes]]
if {$trace ne ""} {lappend plusargs +trace=[file normalize $trace]}
file delete $codes
set status [catch {
    exec iverilog -g2012 -Pbecil_tb.LANES=2 -o [file join $work train.vvp] {*}$rtl \
        [file join $root tb becil_lane_model.sv] [file join $root tb becil_tb.sv] 2>@ stderr
    exec vvp -n [file join $work train.vvp] {*}$plusargs
} output]
file delete -force $work
if {$status || [regexp -line {^(VVP ERROR|FATAL)} $output] || ![file exists $codes]} {
    puts stderr "train: simulation failed"
    puts stderr $output
    exit 1
}
puts [lindex [regexp -inline -line {^trained .*$} $output] 0]

# RESULT
set fh [open $codes]
set result [dict create]
foreach line [split [string trim [read $fh]] \n] {
    if {[llength $line] != 2} {
        puts stderr "train: garbled line in $codes: $line"
        exit 1
    }
    dict set result {*}$line
}
close $fh
foreach name {phase_sel detune coarse trim0 trim1 trim2 trim3 clk_trim0 clk_trim1 clk_trim2 clk_trim3 status flags} {
    if {![dict exists $result $name]} {
        puts stderr "train: $codes has no $name"
        exit 1
    }
}
if {[dict get $result status] ne "DONE" && !$allow_fail} {
    puts stderr "train: lane 0 ended in [dict get $result status] ([dict get $result flags])"
    exit 1
}
