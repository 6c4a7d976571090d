#!/usr/bin/env tclsh
# Reads the eight sweeps of an ilo_phase run folder again and prints its figures.

source [file join [file dirname [file dirname [file normalize [info script]]]] bench ring_lib.tcl]

if {[llength $argv] != 6} {
    puts stderr "usage: reread_phase.tcl RUN_FOLDER ZERO_CODE VDD VTT START_NS DWELL_NS"
    exit 1
}
lassign $argv folder zero vdd vtt start_ns dwell_ns

foreach sel {0 1 2 3} {
    set pair {}
    foreach direction {up down} last {127 0} {
        set step [expr {$last >= $zero ? 1 : -1}]
        set codes {}
        for {set code $zero} {$step * ($last - $code) >= 0} {incr code $step} {
            lappend codes $code
        }
        set waves [ring::read_waves [file join $folder sel${sel}_$direction waves.txt]]
        set times [dict get $waves time]
        set pad [ring::rising $times [dict get $waves v(pad)] $vtt]
        set clock [ring::rising $times [dict get $waves v(ck0)] [expr {$vdd / 2}]]
        lassign [ring::code_phases [ring::phases $clock $pad] $codes $start_ns $dwell_ns] points count
        lappend pair $points
        incr unsettled $count
    }
    dict set sweeps $sel $pair
}
puts "zero_code = $zero"
puts [join [ring::phase_summary $sweeps] \n]
puts "unsettled_codes = $unsettled"
