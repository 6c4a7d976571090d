#!/usr/bin/env tclsh

set bench_dir [file dirname [file normalize [info script]]]
source [file join $bench_dir measure.tcl]
source [file join $bench_dir spice_run.tcl]
source [file join $bench_dir lane_codes.tcl]

foreach name {HEADER NETLIST DIR VDD} {
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
        puts stderr "ring_free: SIGNOFF_$name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
file mkdir $dir
spice::write_init $dir

# zero detune and the lane's code at typ, both at coarse code 1
foreach code {69 86} {
    set run [lane_codes::free_mhz $dir $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_VDD) $code 1]
    puts [format "free_mhz_%d = %.2f" $code [dict get $run mhz]]
}
