#!/usr/bin/env tclsh

set bench_dir [file dirname [file normalize [info script]]]
set root [file dirname $bench_dir]
source [file join $bench_dir measure.tcl]
source [file join $bench_dir spice_run.tcl]
source [file join $bench_dir lane_codes.tcl]
source [file join $bench_dir blocks.tcl]

# ENVIRONMENT
foreach name {HEADER NETLIST DIR VDD VTT VREF CORNER TEMP} {
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
        puts stderr "model_blocks: SIGNOFF_$name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
file mkdir $dir
spice::write_init $dir
set cells [spice::cells_file $env(SIGNOFF_NETLIST) {} [file join $dir cells_all.spice]]
set timing [dict merge [blocks::tx_timing $env(SIGNOFF_VDD) $env(SIGNOFF_VTT)] [dict create vref $env(SIGNOFF_VREF)]]

proc model {args} {
    if {[catch {blocks::model {*}$args} output]} {
        puts stderr "model_blocks: $output"
        exit 1
    }
    return $output
}

# BLOCK SIMULATIONS
set inputs [file join $dir inputs]
set tables [file join $dir tables]
if {[catch {blocks::run $dir $env(SIGNOFF_HEADER) $cells $timing $inputs} cpu]} {
    puts stderr "model_blocks: $cpu"
    exit 1
}
puts "blocks_cpu_s = [format %.1f $cpu]"

# TABLES AND CODES
model tables $inputs $tables
set picked [model pick $tables]
set fh [open [file join $dir codes.txt] w]
puts -nonewline $fh $picked
close $fh
if {[catch {blocks::codes $picked {phase_sel detune clk_trim0 clk_trim1 clk_trim2 clk_trim3}} codes]} {
    puts stderr "model_blocks: $codes"
    exit 1
}
foreach name {phase_sel detune clk_trim0 clk_trim1 clk_trim2 clk_trim3} {
    puts "$name = [dict get $codes $name]"
}

# JITTER TRANSFER AND BUDGET
if {[catch {blocks::jitter $dir $env(SIGNOFF_HEADER) $cells $timing $codes $inputs} jitter_cpu]} {
    puts stderr "model_blocks: $jitter_cpu"
    exit 1
}
puts "jitter_cpu_s = [format %.1f $jitter_cpu]"
puts [model budget $inputs [file join $dir codes.txt]]
puts "cpu_s = [format %.1f [expr {$cpu + $jitter_cpu}]]"
