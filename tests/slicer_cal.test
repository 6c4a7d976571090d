package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] bench slicer_cal.tcl]

# STUBBED SLICERS
# Slicer s trips where the pad is above raw_s + (code - 32) * lsb, in volts.
# Through the calibration path the input sits at vref, and through the pad the
# stub's divider reads 0.98 of the step plus 0.2 mV, so that an answer given
# in step units instead of pad volts shows.
namespace eval stub {
    variable raw {0.005 -0.003 0.012 -0.020}
    variable lsb 0.0011
    variable pad_shift 0.0       ;# extra offset of the pad path over the cal path
    variable calls {}
}

proc stub::threshold {s code} {
    variable raw
    variable lsb
    expr {[lindex $raw $s] + ($code - 32) * $lsb}
}

proc stub::decide {session cal codes steps} {
    variable calls
    variable pad_shift
    lappend calls [list $cal [llength [lindex $codes 0]]]
    set decisions {}
    set pads {}
    foreach code_row $codes step_row $steps s {0 1 2 3} {
        set decision_row {}
        set pad_row {}
        foreach code $code_row step $step_row {
            if {$cal} {
                set pad 0.0
                set trip [threshold $s $code]
            } else {
                set pad [expr {0.98 * $step + 0.0002}]
                set trip [expr {[threshold $s $code] + $pad_shift}]
            }
            lappend decision_row [expr {$pad > $trip ? 1 : 0}]
            lappend pad_row $pad
        }
        lappend decisions $decision_row
        lappend pads $pad_row
    }
    return [dict create decisions $decisions pads $pads]
}

proc stub::reset {} {
    variable calls {}
    variable pad_shift 0.0
    variable raw {0.005 -0.003 0.012 -0.020}
}

proc near {values expected tolerance} {
    foreach value $values want $expected {
        if {$value eq "" || abs($value - $want) > $tolerance} {
            return [list $values against $expected]
        }
    }
    return ok
}

# BISECTION
test bisect-known-offsets {offsets come back in pad volts within half the final bracket} -setup stub::reset -body {
    set offsets [slicer_cal::bisect {} [lrepeat 4 {32}] {0.064} {8} stub::decide]
    # 0.128 V over 2^8 is 0.5 mV of step, 0.49 mV at the pad
    near [lmap row $offsets {lindex $row 0}] {0.005 -0.003 0.012 -0.020} 0.0003
} -result ok

test bisect-code-moves-offset {a column at another code reads that code's offset} -setup stub::reset -body {
    set offsets [slicer_cal::bisect {} [lrepeat 4 {32 40}] {0.064 0.064} {8 8} stub::decide]
    near [lmap row $offsets {lindex $row 1}] {0.0138 0.0058 0.0208 -0.0112} 0.0003
} -result ok

test bisect-outside-bracket {an offset beyond the bracket is left empty, not pinned to its edge} -setup stub::reset -body {
    set stub::raw {0.030 -0.030 0.0 0.0}
    set offsets [slicer_cal::bisect {} [lrepeat 4 {32}] {0.016} {6} stub::decide]
    list [lindex $offsets 0 0] [lindex $offsets 1 0] [expr {[lindex $offsets 2 0] ne ""}]
} -result {{} {} 1}

test bisect-columns-drop-out {a column leaves the runs once its steps are done} -setup stub::reset -body {
    slicer_cal::bisect {} [lrepeat 4 {32 32}] {0.064 0.064} {3 5} stub::decide
    set stub::calls
} -result {{0 2} {0 2} {0 2} {0 1} {0 1}}

test bisect-mismatched-columns {step counts and brackets of different length fail} -body {
    slicer_cal::bisect {} [lrepeat 4 {32 32}] {0.064 0.064} {3} stub::decide
} -returnCodes error -match glob -result {*step counts*}

# CODE SEARCH
test search-known-codes {the highest code whose threshold lies below vref} -setup stub::reset -body {
    # thresholds cross zero at codes 27.5, 34.7, 21.1 and 50.2
    slicer_cal::search {} stub::decide
} -result {27 34 21 50}

test search-sign {a positive offset gives a lower code and a negative one a higher code} -setup stub::reset -body {
    set stub::raw {0.006 -0.006 0.006 -0.006}
    slicer_cal::search {} stub::decide
} -result {26 37 26 37}

test search-runs-with-cal {every search run has cal high and the density's cycles} -setup stub::reset -body {
    slicer_cal::search {} stub::decide
    lsort -unique $stub::calls
} -result {{1 2}}

# CHARACTERIZATION
test characterize-known {raw at code 32 and residual at the found code} -setup stub::reset -body {
    set result [slicer_cal::characterize_in {} stub::decide]
    list [dict get $result codes] \
        [near [dict get $result raw] {0.005 -0.003 0.012 -0.020} 0.0006] \
        [near [dict get $result residual] {-0.0005 -0.0008 -0.0001 -0.0002} 0.0003]
} -result {{27 34 21 50} ok ok}

test characterize-wide-retry {a residual beyond the narrow bracket is bisected again over the wide one} -setup stub::reset -body {
    # the pad path trips 20 mV above the calibration path
    set stub::pad_shift 0.020
    set result [slicer_cal::characterize_in {} stub::decide]
    near [dict get $result residual] {0.0195 0.0192 0.0199 0.0198} 0.0003
} -result ok

test characterize-beyond-wide {an offset beyond the wide bracket fails} -setup stub::reset -body {
    set stub::pad_shift 0.200
    slicer_cal::characterize_in {} stub::decide
} -returnCodes error -match glob -result {*outside the bracket*}

test sweep-known {the sweep gives each slicer a table by code} -setup stub::reset -body {
    set tables [slicer_cal::sweep_in {} stub::decide]
    list [dict keys [lindex $tables 0]] [near [dict values [lindex $tables 3]] \
        {-0.0552 -0.0211 -0.020 -0.0189 0.013 0.0141} 0.0002]
} -result {{0 31 32 33 62 63} ok}

# FIGURES
test worst-either-order {the largest magnitude wins whichever comes first} -body {
    list [slicer_cal::worst_magnitude {0.003 -0.007 0.005}] [slicer_cal::worst_magnitude {-0.007 0.005 0.003}] \
        [slicer_cal::worst_magnitude {0.005 0.003 -0.007}]
} -result {0.007 0.007 0.007}

test worst-empty {no offsets fail} -body {
    slicer_cal::worst_magnitude {}
} -returnCodes error -match glob -result {*no values*}

test worst-garbled {an empty or garbled offset fails} -body {
    slicer_cal::worst_magnitude {0.003 {} 0.001}
} -returnCodes error -match glob -result {*not a number*}

test largest-step-either-order {the largest neighbour step wins in either slicer order} -body {
    set a [dict create 31 0.010 32 0.0135 33 0.0145]
    set b [dict create 62 0.040 63 0.0410 0 -0.05]
    list [format %.4f [slicer_cal::largest_step [list $a $b]]] [format %.4f [slicer_cal::largest_step [list $b $a]]]
} -result {0.0035 0.0035}

test largest-step-sign {a falling step counts by its size} -body {
    format %.4f [slicer_cal::largest_step [list [dict create 31 0.010 32 0.006]]]
} -result 0.0040

test largest-step-no-pair {tables without neighbouring codes fail} -body {
    slicer_cal::largest_step [list [dict create 0 -0.05 63 0.05]]
} -returnCodes error -match glob -result {*no pair*}

test reach-either-order {the reach is the narrowest of the slicers in either order} -body {
    set a [dict create 0 -0.050 63 0.045]
    set b [dict create 0 -0.042 63 0.060]
    list [slicer_cal::reach [list $a $b]] [slicer_cal::reach [list $b $a]]
} -result {{-0.042 0.045} {-0.042 0.045}}

test reach-missing-code {a table without code 63 fails} -body {
    slicer_cal::reach [list [dict create 0 -0.05 62 0.04]]
} -returnCodes error -match glob -result {*code 63*}

# NGSPICE OUTPUT
test measured-value {a measure line gives its value} -body {
    slicer_cal::measured {{ngspice 12 -> meas tran outp_0_1 find v(outp0) at=3n} {outp_0_1            =  1.187e+00}} outp_0_1
} -result 1.187e+00

test measured-missing {a measure that printed nothing fails} -body {
    slicer_cal::measured {{outp_0_2 = 1.1}} outp_0_1
} -returnCodes error -match glob -result {*no single value for outp_0_1*}

test measured-twice {a measure printed twice fails} -body {
    slicer_cal::measured {{outp_0_1 = 1.1} {outp_0_1 = 0.1}} outp_0_1
} -returnCodes error -match glob -result {*2 found*}

test measured-garbled {a value that is no number fails} -body {
    slicer_cal::measured {{outp_0_1 = failed}} outp_0_1
} -returnCodes error -match glob -result {*no single value*}

test failure-lines {error lines are told from ordinary output} -body {
    lmap line {{Error: no such vector v(outp9)} {doAnalyses: TRAN:  Timestep too small} {outp_0_1 = 1.1}
               {Warning: singular matrix:  check node x} {No. of Data Rows : 2001}} {
        slicer_cal::is_failure $line
    }
} -result {1 1 0 1 0}

# DECK TIMING
test edge-times {slicer clocks are 500 ps apart and repeat every 2 ns} -body {
    set base [slicer_cal::edge_time 0 0]
    lmap {s j} {1 0 3 0 0 1 2 3} {format %.3f [expr {[slicer_cal::edge_time $s $j] - $base}]}
} -result {0.500 1.500 2.000 7.000}

test pad-slots {each slicer's pad level is centred on its own clock edge} -body {
    # the level of slicer 1 in cycle 0 lies between the edges 250 ps either side of its clock
    set points [slicer_cal::pad_points]
    set index [lsearch -exact $points "vtt+2*step_1_0"]
    set start [string trimright [lindex $points [expr {$index - 1}]] n]
    set end [string trimright [lindex $points [expr {$index + 1}]] n]
    set edge [slicer_cal::edge_time 1 0]
    list [format %.3f [expr {$edge - $start}]] [format %.3f [expr {$end - $edge}]]
} -result {0.220 0.220}

test code-change-after-own-fall {each slicer's code changes 50 ps after its own clock falls} -body {
    lmap s {0 1 2 3} {
        set points [slicer_cal::code_points $s "" ""]
        set index [lsearch -exact $points code_${s}_2]
        set change [string trimright [lindex $points [expr {$index - 1}]] n]
        format %.3f [expr {[slicer_cal::edge_time $s 2] - ($change - 0.025)}]
    }
} -result {0.950 0.950 0.950 0.950}

# DECISIONS FROM A STUB NGSPICE
# The stub answers echo and meas lines as ngspice does in pipe mode. In mode
# "normal" odd slicers read the pad above vref (outp low), in "stuck" no
# output falls, in "slow" both are still regenerating and in "error" and
# "die" the transient fails.
set stub_dir [makeDirectory slicer_stub]
set fh [open [file join $stub_dir ngspice] w]
puts $fh {#!/usr/bin/env tclsh
set mode $env(STUB_MODE)
while {[gets stdin line] >= 0} {
    if {[regexp {^echo (.*)$} $line -> text]} {
        puts $text
    } elseif {$line eq "quit"} {
        puts "ngspice-45 done"
        exit 0
    } elseif {[string match tran* $line] && $mode eq "error"} {
        puts "doAnalyses: TRAN:  Timestep too small"
    } elseif {[string match tran* $line] && $mode eq "die"} {
        exit 3
    } elseif {[regexp {^meas tran (out([pn])_(\d)_\d+) } $line -> name side slicer]} {
        set low [expr {$side eq "p" ? $slicer % 2 : 1 - $slicer % 2}]
        switch $mode {
            stuck {set value 1.15}
            slow {set value [expr {$side eq "p" ? 0.40 : 0.55}]}
            default {set value [expr {$low ? 0.05 : 1.15}]}
        }
        puts [format "%-20s=  %e" $name $value]
    } elseif {[regexp {^meas tran (pad_\d_\d+) } $line -> name]} {
        puts [format "%-20s=  %e" $name 0.605]
    }
    flush stdout
}}
close $fh
file attributes [file join $stub_dir ngspice] -permissions 0755

proc stub_session {mode script} {
    set names {PATH STUB_MODE SIGNOFF_VDD SIGNOFF_VREF SIGNOFF_HEADER SIGNOFF_NETLIST}
    set saved {}
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
    }
    set ::env(PATH) "$::stub_dir:$::env(PATH)"
    set ::env(STUB_MODE) $mode
    foreach {name value} {SIGNOFF_VDD 1.2 SIGNOFF_VREF 0.6 SIGNOFF_HEADER header.spice
                          SIGNOFF_NETLIST cells.spice} {
        set ::env($name) $value
    }
    set status [catch {
        set session [slicer_cal::open_session $::stub_dir]
        set inner [catch {uplevel 1 [list {*}$script $session]} result]
        slicer_cal::close_session $session
        if {$inner} {
            error $result
        }
        set result
    } result]
    foreach name $names {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset -nocomplain ::env($name)
        }
    }
    return -code [expr {$status ? "error" : "ok"}] $result
}

proc one_cycle {session} {
    set result [slicer_cal::decide $session 0 [lrepeat 4 {32}] [lrepeat 4 {0.0}]]
    list [dict get $result decisions] [lmap row [dict get $result pads] {format %.3f [lindex $row 0]}] \
        $slicer_cal::unresolved
}

test decide-sign {outp below outn is a one, and the pad is read against vref} -constraints unix -body {
    stub_session normal one_cycle
} -result {{0 1 0 1} {0.005 0.005 0.005 0.005} 0}

test decide-no-evaluation {a slicer whose outputs both stay high fails} -constraints unix -body {
    stub_session stuck one_cycle
} -returnCodes error -match glob -result {*did not evaluate*}

test decide-regenerating {a read still regenerating goes by its sign and is counted} -constraints unix -body {
    stub_session slow one_cycle
} -result {{1 1 1 1} {0.005 0.005 0.005 0.005} 4}

test decide-simulator-error {a transient that fails ends the search} -constraints unix -body {
    stub_session error one_cycle
} -returnCodes error -match glob -result {*ngspice failed*Timestep too small*}

test decide-simulator-died {ngspice ending mid-run ends the search} -constraints unix -body {
    stub_session die one_cycle
} -returnCodes error -match glob -result {*ngspice ended*}

cleanupTests
