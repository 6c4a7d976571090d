#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] ring_lib.tcl]

set folder [file normalize [ring::setting SIGNOFF_DIR]]
file mkdir $folder
foreach cell {pad_esd rx_term clk_amp pulse_inj ilo} {
    if {![ring::has_cell $cell]} {
        puts stderr "lane_lock: the netlist holds no $cell"
        exit 1
    }
}
if {![ring::has_cell pulse_inj {clk sel0 sel1 en p0 p1 p2 p3 vdd vss}]} {
    puts stderr "lane_lock: pulse_inj does not have the ports clk sel0 sel1 en p0 p1 p2 p3 vdd vss"
    exit 1
}
if {[catch {ring::swing_option $argv} swing_limit]} {
    puts stderr "lane_lock: $swing_limit"
    exit 1
}
if {[catch {ring::lock_bench $folder real $swing_limit} message]} {
    puts stderr "lane_lock: $message"
    exit 1
}
