package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. bench ring_lib.tcl]

proc check {name condition} {
    uplevel 1 [list test $name {} -body [list expr $condition] -result 1]
}
proc fails {name script} {
    uplevel 1 [list test $name {} -body $script -returnCodes error -match glob -result *]
}

set env(SIGNOFF_VDD) 1.2
set env(SIGNOFF_VTT) 0.6
# Synthetic waves: pad at 250 MHz crossing vtt upwards at 1 ns + k 4 ns, outputs
# at 500 MHz (or as given) rising through vdd/2 at the given delays after that.
proc waves {delays {period 2e-9} {stop 40e-9}} {
    set pi 3.141592653589793
    set columns [dict create time {} v(pad) {} v(p0) {}]
    foreach phase {0 90 180 270} {
        dict set columns v(out$phase) {}
    }
    for {set i 0} {$i <= round($stop / 1e-12)} {incr i} {
        set t [expr {$i * 1e-12}]
        dict lappend columns time $t
        dict lappend columns v(pad) [expr {0.6 + 0.3 * sin(2 * $pi * ($t - 1e-9) / 4e-9)}]
        set cycle [expr {fmod($t - 1e-9 + 4e-9, 2e-9)}]
        dict lappend columns v(p0) [expr {$cycle < 110e-12 ? 1.2 : 0.0}]
        foreach phase {0 90 180 270} delay $delays {
            dict lappend columns v(out$phase) [expr {0.6 + 0.6 * sin(2 * $pi * ($t - 1e-9 - $delay) / $period)}]
        }
    }
    return $columns
}
set options [ring::options {-window 10 -settle 5}]

# KNOWN EDGES
set result [ring::measure [waves {100e-12 600e-12 1100e-12 1600e-12}] $options]
check "locked at 500 MHz" {[dict get $result locked] == 1 && abs([dict get $result mhz] - 500) < 0.01}
lassign [dict get $result edges] e0 e90 e180 e270
check "edges at 100 600 1100 1600 ps" {abs($e0 - 100) < 0.5 && abs($e90 - 600) < 0.5 && abs($e180 - 1100) < 0.5 && abs($e270 - 1600) < 0.5}
check "pulse width 110 ps" {abs([dict get $result pulse_ps] - 110) < 1.5}

# SWAPPED PHASES AND WRAP
set result [ring::measure [waves {600e-12 100e-12 1900e-12 1600e-12}] $options]
lassign [dict get $result edges] e0 e90 e180 e270
check "swapped edges keep their order" {abs($e0 - 600) < 0.5 && abs($e90 - 100) < 0.5 && abs($e180 - 1900) < 0.5}

# FACTOR OF TWO
set result [ring::measure [waves {100e-12 350e-12 600e-12 850e-12} 1e-9] $options]
check "1 GHz is read as 1000 MHz and not locked" {abs([dict get $result mhz] - 1000) < 0.1 && [dict get $result locked] == 0}
set result [ring::measure [waves {100e-12 600e-12 1100e-12 1600e-12} 2.004e-9] $options]
check "498 MHz drifts and is not locked" {[dict get $result locked] == 0 && abs([dict get $result mhz] - 499.0) < 0.1}

# ALTERNATE PERIODS FROM PAD DUTY CYCLE
set alternate [waves {100e-12 600e-12 1100e-12 1600e-12}]
set times [dict get $alternate time]
set values {}
foreach t $times {
    set cycle [expr {fmod($t - 1.1e-9 + 4e-9, 4e-9)}]
    lappend values [expr {($cycle < 1e-9 || ($cycle >= 2.02e-9 && $cycle < 3.02e-9)) ? 1.2 : 0.0}]
}
dict set alternate v(out0) $values
set result [ring::measure $alternate $options]
check "periods of 2020 and 1980 ps are still locked" {[dict get $result locked] == 1}

# GRID DEVIATIONS, BOTH ORDERS
check "even grid" {[ring::worst [ring::deviations {100 600 1100 1600}]] < 1e-9}
check "one phase 20 ps late" {abs([ring::worst [ring::deviations {100 620 1100 1600}]] - 10) < 1e-9}
check "one phase 20 ps early" {abs([ring::worst [ring::deviations {100 580 1100 1600}]] - 10) < 1e-9}
check "grid across the wrap" {[ring::worst [ring::deviations {1900 400 900 1400}]] < 1e-9}
check "worst of unequal values, both orders" {[ring::worst {-7 3}] == 7 && [ring::worst {3 -7}] == 7}
check "signs of the deviations" {[lindex [ring::deviations {100 620 1100 1600}] 1] > 0}

# MISSING OR GARBLED INPUT
set empty [file join [file dirname [file normalize [info script]]] empty_waves.txt]
set handle [open $empty w]; puts $handle "time v(pad)"; close $handle
fails "waves with a header only" {ring::read_waves $empty}
fails "missing waves file" {ring::read_waves /nonexistent/waves.txt}
fails "three edges" {ring::deviations {1 2 3}}
fails "code too wide" {ring::bits 128 7}
fails "unknown option" {ring::options {-speed 3}}
fails "settle not a count" {ring::options {-settle 1.5}}
fails "coarse code too wide" {ring::options {-coarse 4}}
set env(SIGNOFF_HEADER) header.spice
set env(SIGNOFF_NETLIST) netlist.spice
set deck [ring::deck_text [ring::options {-code 5 -coarse 2}]]
check "coarse code 2 ties c1 high and c0 low" {[string match "*\nVcoarse0 c0 0 0\nVcoarse1 c1 0 {vdd}\n*" $deck]}
check "DAC placed with its coarse inputs" {[string match "*\nXdac d0 d1 d2 d3 d4 d5 d6 c0 c1 tune vring 0 ilo_dac\n*" $deck]}
check "coarse code 1 at reset" {[string match "*\nVcoarse0 c0 0 {vdd}\nVcoarse1 c1 0 0\n*" [ring::deck_text [ring::options {}]]]}
unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
set scratch [makeDirectory ring_netlist]
set env(SIGNOFF_NETLIST) [makeFile ".subckt ilo_dac d0 d1 d2 d3 d4 d5 d6 c0 c1 tune VDD VSS\n.ends\n.subckt old d0 d1 tune VDD VSS\n.ends" ports.spice $scratch]
set dac_ports {d0 d1 d2 d3 d4 d5 d6 c0 c1 tune vdd vss}
check "cell with its ports in order" {[ring::has_cell ilo_dac $dac_ports]}
check "cell by name alone" {[ring::has_cell old]}
check "ports out of order" {![ring::has_cell ilo_dac {d0 d1 d2 d3 d4 d5 d6 c1 c0 tune vdd vss}]}
check "a port missing" {![ring::has_cell old {d0 tune vdd vss}]}
check "a cell not there" {![ring::has_cell ilo $dac_ports]}
set env(SIGNOFF_NETLIST) [file join $scratch missing.spice]
fails "missing netlist" {ring::has_cell ilo_dac $dac_ports}
unset env(SIGNOFF_NETLIST)
set quiet [waves {100e-12 600e-12 1100e-12 1600e-12}]
dict set quiet v(out90) [lrepeat [llength [dict get $quiet time]] 0.0]
fails "an output that never rises" {ring::measure $quiet $options}
file delete $empty
set dead [waves {100e-12 600e-12 1100e-12 1600e-12}]
dict set dead v(out0) [lrepeat [llength [dict get $dead time]] 0.6]
fails "a ring that does not run" {ring::measure $dead $options}
fails "a free run of a ring that does not run" {ring::measure $dead [ring::options {-window 10 -settle 5 -inject 0}]}

# CPU TIMES
check "CPU from bash times" {abs([ring::child_cpu "0m0.010s 0m0.000s\n1m2.500s 0m0.250s"] - 62.75) < 1e-9}
fails "CPU times missing" {ring::child_cpu ""}
fails "CPU times garbled" {ring::child_cpu "0m0.01s 0m0.00s\n62.5 0.25"}
fails "CPU times with one field" {ring::child_cpu "0m0.01s 0m0.00s\n1m2.5s"}

# PHASES AGAINST A REFERENCE
set phases [ring::phases {1.1e-9 3.3e-9 5.25e-9 7.9e-9} {1e-9 5e-9}]
check "phase of each edge after the latest reference" {[lmap {time phase} $phases {format %.1f $phase}] eq {100.0 300.0 250.0 900.0}}
check "edges before the first reference are dropped" {[llength [ring::phases {0.5e-9 1.2e-9} {1e-9}]] == 2}
fails "no reference edges" {ring::phases {1e-9} {}}
check "unwrap across the period, rising" {[ring::unwrap {1990 10 30}] eq {1990 2010.0 2030.0}}
check "unwrap across the period, falling" {[ring::unwrap {10 1990 1970}] eq {10 -10.0 -30.0}}

# LOCK OVER A WINDOW
check "steady phases are locked" {[ring::steady {500 501 499 500 500 501 499 500}] == 1}
check "a slow drift is not locked" {[ring::steady {500 502 504 506 508 510 512 514}] == 0}
check "a slip through the wrap is not locked" {[ring::steady {100 400 700 1000 1300 1600 1900 200}] == 0}
check "alternating 2 ps pairs are locked" {[ring::steady {500 502 500 502 500 502 500 502}] == 1}
fails "too few phases to judge" {ring::steady {1 2 3}}

# GAPS AND STEPS, BOTH ORDERS
check "largest gap inside the circle" {abs([ring::largest_gap {0 100 1500}] - 1400) < 1e-9}
check "largest gap, other order" {abs([ring::largest_gap {1500 100 0}] - 1400) < 1e-9}
check "largest gap across the wrap" {abs([ring::largest_gap {1600 400 1000}] - 800) < 1e-9}
check "largest gap of an even grid" {abs([ring::largest_gap {0 500 1000 1500 2000}] - 500) < 1e-9}
check "phases outside the period are folded" {abs([ring::largest_gap {-100 2100}] - 1800) < 1e-9}
fails "one phase has no gap" {ring::largest_gap {5}}
check "largest step rising" {abs([ring::largest_step {0 10 45 50}] - 35) < 1e-9}
check "largest step falling, other order" {abs([ring::largest_step {50 45 10 0}] - 35) < 1e-9}
fails "one value has no step" {ring::largest_step {5}}
check "overlap of arcs" {abs([ring::overlap {0 600} {500 1100}] - 100) < 1e-9}
check "gap between arcs is negative" {abs([ring::overlap {0 400} {500 1100}] + 100) < 1e-9}
check "overlap across the wrap" {abs([ring::overlap {1500 2100} {0 600}] - 100) < 1e-9}
check "overlap of long arcs" {abs([ring::overlap {0 1600} {500 2100}] - 1100) < 1e-9}
check "overlap of unwrapped arcs" {abs([ring::overlap {-300 300} {2200 2800}] - 100) < 1e-9}
# CODE PHASES OF A SWEEP
# Ring edges every 2 ns from 1.5 ns, four a code, with its pause 1 ns after its last
# edge. Edges after a falling pad edge (odd) are 10 ps later. From the second edge of a
# code on the phase is 5 ps a code later, and codes in kicked take a kick of 6 ps on
# that edge.
proc sweep_edges {count {kicked {}} {slip_at -1}} {
    set phases {}
    set value 100.0
    for {set index 0} {$index < $count} {incr index} {
        foreach edge {0 1 2 3} {
            set time [expr {(8.0 * $index + 2.0 * $edge + 1.5) * 1e-9}]
            set phase [expr {$edge >= 1 && $index > 0 ? $value + 5.0 : $value}]
            if {$edge % 2} {
                set phase [expr {$phase + 10.0}]
            }
            if {$edge == 1 && $index in $kicked} {
                set phase [expr {$phase + 6.0}]
            }
            if {$index == $slip_at && $edge >= 1} {
                set phase [expr {$phase + 700.0}]
            }
            lappend phases $time [ring::modulo $phase]
        }
        if {$index > 0} {
            set value [expr {$value + 5.0}]
        }
    }
    return $phases
}
proc sweep_dwells {codes} {
    set dwells {}
    set index 0
    foreach code $codes {
        lappend dwells $code [expr {(8.0 * $index + 8.5) * 1e-9}]
        incr index
    }
    return $dwells
}
proc point_list {points} {
    return [lmap {code value} $points {format %d:%.0f $code $value}]
}
lassign [ring::dwell_phases [sweep_edges 6] [sweep_dwells {10 11 12 13 14 15}]] points count
check "five ps a code, mean of unlike edges" {[point_list $points] eq {10:105 11:110 12:115 13:120 14:125 15:130} && $count == 0}
lassign [ring::dwell_phases [sweep_edges 6 {1 3 5}] [sweep_dwells {10 11 12 13 14 15}]] points count
check "kicked codes are unsettled and read the same" {[point_list $points] eq {10:105 11:110 12:115 13:120 14:125 15:130} && $count == 3}
lassign [ring::dwell_phases [sweep_edges 6] [sweep_dwells {15 14 13 12 11 10}]] points count
check "codes in the order of the dwells, downwards too" {[point_list $points] eq {15:105 14:110 13:115 12:120 11:125 10:130}}
lassign [ring::dwell_phases [sweep_edges 6 {} 3] [sweep_dwells {10 11 12 13 14 15}]] points count
check "a slip ends the sweep" {[point_list $points] eq {10:105 11:110 12:115}}
lassign [ring::dwell_phases [lrange [sweep_edges 6] 0 end-4] [sweep_dwells {10 11 12 13 14 15}]] points count
check "a code with two edges in its window ends the sweep" {[llength $points] == 10}
set window {2.46e-9 10.0 4.5e-9 20.0 6.5e-9 30.0 8.51e-9 40.0}
check "the last three edges, one up to a time step after the pause" {[ring::window_phases $window 8.5e-9 20e-12] eq {20.0 30.0 40.0}}
check "an edge beyond the time step is not read" {[ring::window_phases $window 8.5e-9 5e-12] eq {10.0 20.0 30.0}}
check "two edges are not a window" {[ring::window_phases [lrange $window 4 end] 8.5e-9] eq {30.0 40.0}}
check "no window from a stopped ring" {[ring::window_phases $window 11.5e-9] eq {}}
set dwells [sweep_dwells {10 11 12}]
lset dwells 3 x
fails "a garbled pause" {ring::dwell_phases [sweep_edges 3] $dwells}
check "no dwells, no points" {[lindex [ring::dwell_phases [sweep_edges 3] {}] 0] eq {}}

# CONTROLLER LINES
set log "Circuit: x\ndwell: code 16 end 1.2E-08\nnote\ndwell: code 17 end 2E-08\ndwell: confirm 17 end 4E-08\ndwell: slip 18\n"
check "dwells, band end and the end of a sweep" {[ring::dwell_lines $log] eq {{16 1.2E-08 17 2E-08} slip 17}}
check "a sweep that ends on its last code" {[lindex [ring::dwell_lines "dwell: code 5 end 4E-08\ndwell: confirm 5 end 6E-08\ndwell: last 5"] 1] eq "last"}
set log "dwell: code 16 end 1.2E-08\ndwell: code 17 end 2E-08\ndwell: reject 17\ndwell: reject 16\ndwell: unsettled 18"
check "a band end that never held" {[ring::dwell_lines $log] eq {{16 1.2E-08 17 2E-08} unsettled {}}}
fails "a garbled code line" {ring::dwell_lines "dwell: code 16 end x\ndwell: last 16"}
fails "a garbled end line" {ring::dwell_lines "dwell: code 16 end 1.2E-08\ndwell: unsettled"}
fails "a garbled confirm line" {ring::dwell_lines "dwell: code 16 end 1.2E-08\ndwell: confirm 16\ndwell: last 16"}
fails "an unknown controller line" {ring::dwell_lines "dwell: code 16 end 1.2E-08\ndwell: paused 17\ndwell: last 16"}
fails "a sweep without its end line" {ring::dwell_lines "dwell: code 16 end 1.2E-08"}
fails "a code after the end line" {ring::dwell_lines "dwell: slip 16\ndwell: code 17 end 2E-08"}
fails "a code after the band end" {ring::dwell_lines "dwell: code 16 end 1E-08\ndwell: confirm 16 end 3E-08\ndwell: code 17 end 4E-08\ndwell: last 17"}

# BAND END
set up {20 1.0 21 2.0 23 3.0 24 4.0}
check "points up to the band end" {[ring::confirmed_points $up 23] eq {20 1.0 21 2.0 23 3.0}}
check "a band end between read codes" {[ring::confirmed_points $up 22] eq {20 1.0 21 2.0}}
check "points down to the band end" {[ring::confirmed_points {20 1.0 19 2.0 17 3.0} 18] eq {20 1.0 19 2.0}}
check "a band end at the start code" {[ring::confirmed_points $up 20] eq {20 1.0}}
check "no band end, no points" {[ring::confirmed_points $up ""] eq {}}
fails "a band end that is not a code" {ring::confirmed_points $up 2x}

# SWEEP CONTROLLER
# A behavioural clock 5 ps later a code and 40 ps more from code 20 on, stepped through
# codes 16 to 23 with a start of 12 ns and a band-end watch of 20 ns. extra is added to
# the delay in s (code and time in it).
proc controller_run {{offset 100e-12} {extra 0} {limit 16.0}} {
    set dir [file join [::tcltest::temporaryDirectory] controller]
    file mkdir $dir
    set handle [open [file join $dir .spiceinit] w]; puts $handle "set num_threads=1"; close $handle
    set lines [list "* controller" "Vpad pad 0 PULSE(0 1.2 1n 60p 60p 1.94n 4n)" "Rpad pad 0 1k"]
    set code {}
    foreach bit [ring::bits 16 7] index {0 1 2 3 4 5 6} {
        lappend lines "Vcode$index level$index 0 DC [expr {$bit ? 1.2 : 0}]" "Rcode$index level$index d$index 10k" \
            "Cload$index d$index 0 1f"
        lappend code "(v(d$index) > 0.6 ? [expr {1 << $index}] : 0)"
    }
    set extra [string map [list code "([join $code +])"] $extra]
    set code "([join $code +])"
    set delay "($offset + 5e-12 * $code + ($code >= 20 ? 40e-12 : 0) + $extra)"
    lappend lines "Bclock ck0 0 V = 0.6 + 0.6 * sin(2 * pi * (time - $delay) / 2e-9)" "Rclock ck0 0 1k"
    lappend lines {*}[ring::sweep_control {16 17 18 19 20 21 22 23} 1.2 ck0 12.0 $limit 20.0 20.0]
    set handle [open [file join $dir controller.sp] w]; puts $handle [join $lines \n]; close $handle
    exec bash -c "cd '$dir' && ngspice -b -o controller.log controller.sp >/dev/null 2>&1"
    set handle [open [file join $dir controller.log]]; set log [read $handle]; close $handle
    file delete -force $dir
    return [lmap line [split $log \n] {expr {[string match "dwell: *" $line] ? [string range $line 7 end] : [continue]}}]
}
proc dwell_end {lines code} {
    foreach line $lines {
        if {[regexp "^code $code end (\\S+)\$" $line -> end]} {
            return [expr {round($end * 1e9)}]
        }
    }
    return ""
}
proc dwell_ends {lines} {
    return [lmap code {16 17 18 19 20 21 22 23} {dwell_end $lines $code}]
}
proc band_end {lines} {
    foreach line $lines {
        if {[regexp {^confirm (\d+) end} $line -> code]} {
            return $code
        }
    }
    return ""
}

# drifting by 5 ps a ns from code 22 on
set drift {(code >= 22 ? 5e-3 * (time - 64e-9) : 0)}
set dwell_lines [controller_run 100e-12 $drift]
check "start code accepted at the end of the start" {[dwell_end $dwell_lines 16] == 12}
check "a settled code is accepted 8 ns after its change" {[dwell_end $dwell_lines 17] == 20 && [dwell_end $dwell_lines 19] == 36}
check "a step of 45 ps is accepted once settled" {[dwell_end $dwell_lines 20] == 44}
check "a drifting code ends the sweep unaccepted" {[lindex $dwell_lines end] eq "unsettled 22" && [dwell_end $dwell_lines 22] eq ""}
check "the code before it holds the band end" {[band_end $dwell_lines] == 21}
set accepted [dwell_ends $dwell_lines]
# Pause times fall on multiples of 2 ns, and a clock 40 ps later sits just after them.
set dwell_lines [controller_run -40e-12 $drift]
check "a clock just after the pause is read" {[dwell_ends $dwell_lines] eq $accepted}
check "a drifting code still ends the sweep" {[lindex $dwell_lines end] eq "unsettled 22" && [band_end $dwell_lines] == 21}
# a ring that stops at 30 ns
set dwell_lines [controller_run 100e-12 "(time > 30e-9 ? time - 30e-9 : 0)"]
check "a stopped ring ends the sweep" {[dwell_end $dwell_lines 18] == 28 && [lindex $dwell_lines end] eq "unsettled 19"}
check "and no code holds the band end" {[band_end $dwell_lines] eq "" && [lsearch $dwell_lines "reject 16"] >= 0}
# edges after a rising and a falling pad edge 10 ps apart
set dwell_lines [controller_run 100e-12 "(v(pad) > 0.6 ? 10e-12 : 0) + $drift"]
check "like edges are compared with like" {[dwell_ends $dwell_lines] eq $accepted}
set dwell_lines [controller_run]
check "every code accepted ends on the last" {[dwell_end $dwell_lines 23] == 68 && [lindex $dwell_lines end] eq "last 23"}
check "and the last code holds the band end" {[band_end $dwell_lines] == 23 && [lsearch -glob $dwell_lines "confirm 23 end 8.8E-08"] >= 0}
# the last code drifts by 2 ps a ns after it is accepted
set dwell_lines [controller_run 100e-12 {(code >= 23 && time > 70e-9 ? 2e-3 * (time - 70e-9) : 0)}]
check "a last code that drifts in its watch is rejected" {[lsearch $dwell_lines "reject 23"] >= 0 && [band_end $dwell_lines] == 22}
# code 21 and above move by 10 ps at 75 ns, in the watch of code 23
set dwell_lines [controller_run 100e-12 {(code >= 21 && time > 75e-9 ? 10e-12 : 0)}]
check "a move of 10 ps in the watch rejects the code" {[lsearch $dwell_lines "reject 23"] >= 0 && [band_end $dwell_lines] == 22 && [lindex $dwell_lines end] eq "last 23"}
# the start code pulled in from 1120 ps away over its first 28 ns
set dwell_lines [controller_run 100e-12 "(time < 28e-9 ? 0.04 * time - 1.12e-9 : 0)" 40.0]
check "a start code that pulls in from far is accepted" {[string match "code 16 end *" [lindex $dwell_lines 0]] && [lindex $dwell_lines end] eq "last 23"}
# a beat: 100 ps a ns from code 22 on
set dwell_lines [controller_run 100e-12 {(code >= 22 ? 0.1 * (time - 52e-9) : 0)}]
check "a beat ends the sweep on a slip" {[lindex $dwell_lines end] eq "slip 22" && [dwell_end $dwell_lines 21] == 52 && [band_end $dwell_lines] == 21}
# code 21 settles with a 20 ps tail of 8 ns, which takes longer than 16 ns
set tail {(code >= 21 ? 20e-12 * exp(-(time - 56e-9) / 8e-9) : 0)}
set dwell_lines [controller_run 100e-12 $tail 16.0]
check "a slow code ends a sweep with a short limit" {[lindex $dwell_lines end] eq "unsettled 21" && [band_end $dwell_lines] == 20}
set dwell_lines [controller_run 100e-12 $tail 40.0]
check "and is accepted with a longer dwell" {[dwell_end $dwell_lines 21] > 60 && [dwell_end $dwell_lines 21] < 84 && [lindex $dwell_lines end] eq "last 23"}

fails "a sweep without codes" {ring::sweep_control {} 1.2 ph0 40.0 100.0 40.0 20.0}
fails "a code beyond seven bits" {ring::sweep_control {127 128} 1.2 ph0 40.0 100.0 40.0 20.0}
fails "a step cap that is not a number" {ring::sweep_control {1 2} 1.2 ph0 40.0 100.0 40.0 20p}

# SUMMARY OF EIGHT SWEEPS
# four points 500 ps apart, each 5 ps a code over codes 40 to 60
proc point {offset from to step} {
    set points {}
    for {set code $from} {$step * ($to - $code) >= 0} {incr code $step} {
        lappend points $code [expr {$offset + 5.0 * ($code - 50)}]
    }
    return $points
}
foreach sel {0 1 2 3} {
    dict set sweeps $sel [list [point [expr {500.0 * $sel}] 50 60 1] [point [expr {500.0 * $sel}] 50 40 -1]]
}
set summary [join [ring::phase_summary $sweeps] \n]
proc summary_value {summary name} {
    regexp -line "^$name = (\\S+)\$" $summary -> value
    return $value
}
check "largest gap of four points 100 ps long" {abs([summary_value $summary max_step_ps] - 400) < 1e-6}
check "band of a point" {[summary_value $summary lock_code_lo_2] == 40 && [summary_value $summary lock_code_hi_2] == 60}
check "coverage of a point, 100 ps" {abs([summary_value $summary cover_deg_1] - 18) < 1e-6}
check "overlap is the gap, negative" {abs([summary_value $summary overlap_deg] + 72) < 1e-6}
check "opposite settings 1000 ps apart" {abs([summary_value $summary opposite_error_ps]) < 1e-6}
dict set sweeps 2 [list [point 1030.0 50 60 1] [point 1000.0 50 40 -1]]
set summary [join [ring::phase_summary $sweeps] \n]
check "start states 30 ps apart" {abs([summary_value $summary start_state_ps] - 30) < 1e-6}
check "opposite setting 30 ps off" {abs([summary_value $summary opposite_error_ps] - 30) < 1e-6}
dict unset sweeps 3
fails "a missing phase_sel" {ring::phase_summary $sweeps}
dict set sweeps 3 [list {50 1500.0} {}]
fails "a phase_sel not locked at the start" {ring::phase_summary $sweeps}

# COARSE PICK
# zero detune at fine codes 112, 64, 16 and none for coarse codes 0 to 3
set table {0 {350.0 430.0} 1 {450.0 550.0} 2 {490.0 610.0} 3 {560.0 680.0}}
check "pick of zero detune at 64" {[ring::coarse_pick $table] eq {1 64.0}}
check "pick independent of key order" {[ring::coarse_pick [dict create 3 {560.0 680.0} 2 {490.0 610.0} 1 {450.0 550.0} 0 {350.0 430.0}]] eq {1 64.0}}
check "nearest 64 from above" {[lindex [ring::coarse_pick {0 {420.0 480.0} 1 {450.0 510.0} 2 {600.0 700.0} 3 {700.0 800.0}}] 0] == 1}
check "nearest 64, the other way" {[lindex [ring::coarse_pick {0 {450.0 510.0} 1 {420.0 480.0} 2 {600.0 700.0} 3 {700.0 800.0}}] 0] == 0}
check "tie goes to the lower coarse code" {[ring::coarse_pick {0 {300.0 400.0} 1 {472.0 536.0} 2 {464.0 528.0} 3 {700.0 800.0}}] eq {1 60.0}}
check "tie, the other way" {[ring::coarse_pick {0 {300.0 400.0} 1 {464.0 528.0} 2 {472.0 536.0} 3 {700.0 800.0}}] eq {1 68.0}}
check "zero detune at fine code 0 counts" {[ring::coarse_pick {0 {200.0 300.0} 1 {520.0 560.0} 2 {600.0 700.0} 3 {700.0 800.0}}] eq {1 0.0}}
check "just below fine code 0 does not" {[lindex [ring::coarse_pick {0 {200.0 300.0} 1 {520.1 560.1} 2 {600.0 700.0} 3 {700.0 800.0}}] 0] == -1}
check "zero detune at fine code 127 counts" {[lindex [ring::coarse_pick {0 {405.0 469.0} 1 {600.0 700.0} 2 {600.0 700.0} 3 {700.0 800.0}}] 0] == 0}
check "a ring no faster at fine code 96 is passed over" {[lindex [ring::coarse_pick {0 {480.0 470.0} 1 {300.0 400.0} 2 {460.0 540.0} 3 {700.0 800.0}}] 0] == 2}
check "no coarse code in range" {[ring::coarse_pick {0 {200.0 300.0} 1 {250.0 350.0} 2 {300.0 400.0} 3 {350.0 450.0}}] eq {-1 {}}}
fails "a missing coarse code" {ring::coarse_pick {0 {350.0 430.0} 1 {450.0 550.0} 2 {490.0 610.0}}}
fails "a fifth coarse code" {ring::coarse_pick [dict set table 4 {500.0 600.0}]}
fails "a garbled frequency" {ring::coarse_pick {0 {350.0 x} 1 {450.0 550.0} 2 {490.0 610.0} 3 {560.0 680.0}}}
fails "one frequency for a coarse code" {ring::coarse_pick {0 {350.0} 1 {450.0 550.0} 2 {490.0 610.0} 3 {560.0 680.0}}}
fails "a ring that does not run" {ring::coarse_pick {0 {0.0 430.0} 1 {450.0 550.0} 2 {490.0 610.0} 3 {560.0 680.0}}}

fails "an arc that ends before it starts" {ring::overlap {600 0} {500 1100}}


unset env(SIGNOFF_VDD) env(SIGNOFF_VTT)
cleanupTests
