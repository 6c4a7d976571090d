#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] ring_lib.tcl]

set folder [file normalize [ring::setting SIGNOFF_DIR]]
file mkdir $folder
if {![ring::has_cell ilo]} {
    puts stderr "ilo_alone: the netlist holds no ilo"
    exit 1
}
if {[catch {ring::swing_option $argv} swing_limit]} {
    puts stderr "ilo_alone: $swing_limit"
    exit 1
}
if {[catch {ring::lock_bench $folder bench $swing_limit} message]} {
    puts stderr "ilo_alone: $message"
    exit 1
}
