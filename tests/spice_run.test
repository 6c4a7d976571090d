package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] bench spice_run.tcl]

set scratch [makeDirectory spice_run_scratch]

proc write_file {name text} {
    set path [file join $::scratch $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

proc read_file {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

proc subckt_names {text} {
    regexp -all -inline -nocase -line {^[ \t]*\.subckt[ \t]+\S+} $text
}

set cells_text {** cells
.subckt tx_drv in pad VDD VSS
XM1 pad in VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt sr_latch sb rb q qb VDD VSS
XM1 q sb VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt slicer in ref clk t0 t1 t2 t3 t4 t5 outp outn VDD VSS
XM1 tail clk VSS VSS sg13_lv_nmos w=14u l=0.13u
.ends
}

# CELLS FILE
test cells-no-swap {with no swap the netlist is copied unchanged} -body {
    set out [spice::cells_file [write_file cells.spice $cells_text] {} [file join $scratch plain.spice]]
    expr {[string trimright [read_file $out]] eq [string trimright $cells_text]}
} -result 1

test cells-swap {a swapped cell is replaced by its stand-in and the others stay} -body {
    set out [spice::cells_file [write_file cells.spice $cells_text] {sr_latch} [file join $scratch swapped.spice]]
    set text [read_file $out]
    list [subckt_names $text] [regexp {XM1 q sb VSS} $text] [regexp -line {^\.model bh_srl d_srlatch} $text]
} -result {{{.subckt tx_drv} {.subckt slicer} {.subckt sr_latch}} 0 1}

test cells-swap-two {two swapped cells each come from the stand-ins} -body {
    set out [spice::cells_file [write_file cells.spice $cells_text] {slicer tx_drv} [file join $scratch two.spice]]
    set text [read_file $out]
    list [subckt_names $text] [regexp {XM1 tail clk} $text]
} -result {{{.subckt sr_latch} {.subckt tx_drv} {.subckt slicer}} 0}

test cells-swap-unknown {a swap name that is no cell of the netlist fails} -body {
    spice::cells_file [write_file cells.spice $cells_text] {clk_amp} [file join $scratch unknown.spice]
} -returnCodes error -match glob -result {*clk_amp is not a subcircuit*}

test cells-no-stand-in {a cell without a stand-in fails} -body {
    spice::cells_file [write_file extra.spice "$cells_text.subckt mystery a b\nR1 a b 1k\n.ends\n"] \
        {mystery} [file join $scratch none.spice]
} -returnCodes error -match glob -result {*no stand-in for mystery*}

test cells-missing {a missing netlist fails} -body {
    spice::cells_file [file join $scratch absent.spice] {} [file join $scratch out.spice]
} -returnCodes error -match glob -result {*no netlist*}

test cells-unterminated {a subcircuit without .ends fails} -body {
    spice::cells_file [write_file cut.spice ".subckt slicer a b\nR1 a b 1k\n"] {} [file join $scratch cut_out.spice]
} -returnCodes error -match glob -result {*slicer has no .ends*}

# LOG SCAN OF A RUN
# A stub ngspice on PATH copies the deck to the log, so the deck's text is the
# log's; a deck holding "status 1" ends with that status, "no log" writes none
# and "hang" keeps running for 60 s after writing the log.
set stub_dir [makeDirectory stub_bin]
set stub [file join $stub_dir ngspice]
set fh [open $stub w]
puts $fh {#!/bin/sh
deck=$2
log=$4
grep -q "no log" "$deck" || cp "$deck" "$log"
grep -q "status 1" "$deck" && exit 1
grep -q "hang" "$deck" && exec sleep 60
exit 0}
close $fh
file attributes $stub -permissions 0755

proc stub_run {text} {
    set deck [write_file deck.sp $text]
    set path $::env(PATH)
    set ::env(PATH) "$::stub_dir:$path"
    set status [catch {spice::run $::scratch deck.sp} result]
    set ::env(PATH) $path
    return -code [expr {$status ? "error" : "ok"}] $result
}

test run-clean {a clean log returns the CPU seconds} -body {
    string is double -strict [stub_run "title\nNo. of Data Rows : 201\n"]
} -result 1

test run-error-line {an error line in the log fails} -body {
    stub_run "title\nError: no such vector v(q9)\n"
} -returnCodes error -match glob -result {*failed*no such vector*}

test run-failed-measure {a failed measure fails} -body {
    stub_run "title\n meas tran t_in when v(in)=0.6 rise=2 failed!\n"
} -returnCodes error -match glob -result {*meas tran t_in*failed*}

test run-timestep {a transient that stopped fails} -body {
    stub_run "title\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\n"
} -returnCodes error -match glob -result {*Timestep too small*}

test run-exit-status {a clean log with a non-zero exit fails} -body {
    stub_run "title\nstatus 1\n"
} -returnCodes error -match glob -result {*ended with an error*}

test run-no-log {a run that writes no log fails} -body {
    stub_run "title\nno log\n"
} -returnCodes error -match glob -result {*wrote no log*}

test run-stale-log {a log left by an earlier run is not read as this run's} -body {
    write_file deck.log "title\nNo. of Data Rows : 201\n"
    stub_run "title\nno log\n"
} -returnCodes error -match glob -result {*wrote no log*}

test run-op-failed-at-once {a failed operating point stops the run at once} -body {
    set start [clock milliseconds]
    set status [catch {stub_run "title\nWarning: source stepping failed\nError: Transient op failed, timestep too small\nhang\n"} message]
    list $status [string match {*found no operating point*Transient op failed*} $message] \
        [expr {[clock milliseconds] - $start < 10000}]
} -result {1 1 1}

test run-aborted-at-once {an aborted analysis stops the run at once} -body {
    set start [clock milliseconds]
    set status [catch {stub_run "title\ntran simulation(s) aborted\nhang\n"} message]
    list $status [string match {*found no operating point*aborted*} $message] \
        [expr {[clock milliseconds] - $start < 10000}]
} -result {1 1 1}

test run-nan-node {a node at nan fails as a missing operating point} -body {
    stub_run "title\nv(vdd_rx) = nan\n"
} -returnCodes error -match glob -result {*found no operating point*nan*}

test log-failure-rescued {a failed source stepping that the transient search rescues is no failure} -body {
    spice::log_failure "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\nNo. of Data Rows : 2\n"
} -result {}

test log-failure-words {nan inside a word or a number is no failure} -body {
    spice::log_failure "Circuit: nanosecond ramp\ntime = 1.0e-9 v = 0.6\n"
} -result {}

test log-failure-clean {ordinary ngspice output is no failure} -body {
    spice::log_failure "Circuit: x\nWarning: gmin stepping failed\nNote: source stepping succeeded\nNo. of Data Rows : 2\n"
} -result {}

# CPU TIME
test children-cpu-counts {a child that spins for CPU adds its seconds} -body {
    set before [spice::children_cpu]
    exec sh -c {i=0; while [ $i -lt 300000 ]; do i=$((i + 1)); done}
    set spent [expr {[spice::children_cpu] - $before}]
    expr {$spent > 0.05 && $spent < 30}
} -result 1

# PWL STREAMS
test pwl-known {edges start at the bit boundaries and rise to the new level} -body {
    spice::pwl_bits {0 1 1 0} 1e-9 5e-10 5e-11 1.2
} -result {PWL(0 0 1.5000e-09 0 1.5500e-09 1.2 2.5000e-09 1.2 2.5500e-09 0)}

test pwl-first-high {a stream that starts high holds high from 0} -body {
    spice::pwl_bits {1 0} 0 1e-9 1e-10 {{vdd}}
} -result {PWL(0 {vdd} 1.0000e-09 {vdd} 1.1000e-09 0)}

test pwl-ramp {a ramped stream starts at 0 and reaches its first level at the ramp} -body {
    list [spice::pwl_bits {1 0} 4e-9 1e-9 1e-10 1.2 2e-9] [spice::pwl_bits {0 1} 4e-9 1e-9 1e-10 1.2 2e-9]
} -result {{PWL(0 0 2.0000e-09 1.2 5.0000e-09 1.2 5.1000e-09 0)} {PWL(0 0 2.0000e-09 0 5.0000e-09 0 5.1000e-09 1.2)}}

test pwl-ramp-too-long {a ramp that ends after the first bit fails} -body {
    spice::pwl_bits {1 0} 1e-9 1e-9 1e-10 1.2 3e-9
} -returnCodes error -match glob -result {*ramp must end before*}

test pwl-empty {no bits fail} -body {
    spice::pwl_bits {} 0 1e-9 1e-10 1.2
} -returnCodes error -match glob -result {*no bits*}

test pwl-garbled-bit {a bit that is neither 0 nor 1 fails} -body {
    spice::pwl_bits {0 1 x} 0 1e-9 1e-10 1.2
} -returnCodes error -match glob -result {*neither 0 nor 1*}

test pwl-edge-too-slow {an edge as long as the bit fails} -body {
    spice::pwl_bits {0 1} 0 1e-9 1e-9 1.2
} -returnCodes error -match glob -result {*rise < period*}

# CODE BITS
test code-bits-order {bits come least significant first} -body {
    list [spice::code_bits 5 6] [spice::code_bits 96 7] [spice::code_bits 255 8]
} -result {{1 0 1 0 0 0} {0 0 0 0 0 1 1} {1 1 1 1 1 1 1 1}}

test code-bits-too-wide {a code that does not fit fails} -body {
    spice::code_bits 64 6
} -returnCodes error -match glob -result {*does not fit in 6 bits*}

test code-bits-negative {a negative code fails} -body {
    spice::code_bits -1 6
} -returnCodes error -match glob -result {*does not fit*}

test code-bits-garbled {a code that is no integer fails} -body {
    spice::code_bits 3.5 6
} -returnCodes error -match glob -result {*does not fit*}

cleanupTests
