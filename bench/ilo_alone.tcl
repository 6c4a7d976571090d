#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] ring_lib.tcl]

set folder [file normalize [ring::setting SIGNOFF_DIR]]
file mkdir $folder
if {![ring::has_cell ilo]} {
    puts stderr "ilo_alone: the netlist holds no ilo"
    exit 1
}
set swing_limit 5.0
set index [lsearch -exact $argv --swing-limit]
if {$index >= 0} {
    set swing_limit [lindex $argv $index+1]
    if {![string is double -strict $swing_limit] || $swing_limit <= 0} {
        puts stderr "ilo_alone: --swing-limit needs a positive number of ps"
        exit 1
    }
}
if {[catch {ring::lock_bench $folder bench $swing_limit} message]} {
    puts stderr "ilo_alone: $message"
    exit 1
}
