#!/usr/bin/env tclsh

set bench_dir [file dirname [file normalize [info script]]]
source [file join $bench_dir spice_run.tcl]
source [file join $bench_dir lane_codes.tcl]
source [file join $bench_dir blocks.tcl]

# ENVIRONMENT
foreach name {HEADER NETLIST DIR VDD VTT} {
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
        puts stderr "model_pad: SIGNOFF_$name is not set"
        exit 1
    }
}
if {$argv ne ""} {
    puts stderr "model_pad: unknown arguments $argv"
    exit 1
}
set dir $env(SIGNOFF_DIR)
file mkdir $dir
spice::write_init $dir
set cells [spice::cells_file $env(SIGNOFF_NETLIST) {} [file join $dir cells.spice]]
set inputs [file join $dir inputs]
file mkdir $inputs

# PULSE RUN
set timing [blocks::tx_timing $env(SIGNOFF_VDD) $env(SIGNOFF_VTT)]
if {[catch {blocks::pulses $dir $env(SIGNOFF_HEADER) $cells $timing $inputs} cpu]} {
    puts stderr "model_pad: $cpu"
    exit 1
}

# EYES
if {[catch {blocks::model pulse_eye $inputs} output]} {
    puts stderr "model_pad: $output"
    exit 1
}
set printed 0
foreach line [split $output \n] {
    if {[regexp {^(\w+) = (-?[0-9.]+)$} [string trim $line] -> name value]} {
        puts "$name = $value"
        incr printed
    } elseif {[string trim $line] ne ""} {
        puts stderr "model_pad: unparsed model line: $line"
        exit 1
    }
}
if {$printed != 2} {
    puts stderr "model_pad: the model printed $printed eye heights, not 2"
    exit 1
}
puts [format "cpu_s = %.1f" $cpu]
