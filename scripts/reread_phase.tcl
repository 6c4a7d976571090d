#!/usr/bin/env tclsh
# Reads the eight sweeps of an ilo_phase run folder again and prints its figures.

source [file join [file dirname [file dirname [file normalize [info script]]]] bench ring_lib.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: reread_phase.tcl RUN_FOLDER VDD VTT"
    exit 1
}
lassign $argv folder vdd vtt

set unsettled 0
foreach sel {0 1 2 3} {
    set pair {}
    foreach direction {up down} {
        set name sel${sel}_$direction
        set handle [open [file join $folder $name $name.log]]
        lassign [ring::dwell_lines [read $handle]] dwells ending
        close $handle
        set waves [ring::read_waves [file join $folder $name waves.txt]]
        set times [dict get $waves time]
        set pad [ring::rising $times [dict get $waves v(pad)] $vtt]
        set clock [ring::rising $times [dict get $waves v(ck0)] [expr {$vdd / 2}]]
        lassign [ring::dwell_phases [ring::phases $clock $pad] $dwells 10e-12] points count
        lappend pair $points
        incr unsettled $count
        puts "* $name ended: $ending"
    }
    dict set sweeps $sel $pair
}
puts [join [ring::phase_summary $sweeps] \n]
puts "unsettled_codes = $unsettled"
