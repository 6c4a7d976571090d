package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root bench]
source [file join $bench spice_run.tcl]
source [file join $bench lane_codes.tcl]
source [file join $bench blocks.tcl]

# TX TIMING
test tx-timing {the bench clocks keep the serializer's bit order} -body {
    set timing [blocks::tx_timing 1.2 0.6]
    format "%g %g %.3g %.3g" [dict get $timing vdd] [dict get $timing vtt] \
        [expr {[dict get $timing tx_ck_delay] - [dict get $timing tx_clk_delay]}] \
        [dict get $timing tx_data_delay]
} -result {1.2 0.6 1.2e-09 2e-09}

# BENCH ARGUMENTS AND ENVIRONMENT
proc run_bench {environment args} {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $environment
    set status [catch {exec tclsh [file join $::bench model_pad.tcl] {*}$args 2>@1} output]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    array set ::env $saved
    return [list $status $output]
}

test bench-needs-environment {a bench started outside signoff fails} -body {
    run_bench {}
} -match glob -result {1 {model_pad: SIGNOFF_HEADER is not set*}}

test bench-refuses-arguments {an unknown argument fails} -body {
    run_bench [list SIGNOFF_HEADER h SIGNOFF_NETLIST n SIGNOFF_DIR [makeDirectory model_pad] SIGNOFF_VDD 1.2 SIGNOFF_VTT 0.6] --corner
} -match glob -result {1 {model_pad: unknown arguments --corner*}}

test bench-missing-netlist {a missing netlist fails before any simulation} -body {
    run_bench [list SIGNOFF_HEADER h SIGNOFF_NETLIST [file join [temporaryDirectory] none.spice] \
        SIGNOFF_DIR [makeDirectory model_pad] SIGNOFF_VDD 1.2 SIGNOFF_VTT 0.6]
} -match glob -result {1 *none.spice*}

cleanupTests
