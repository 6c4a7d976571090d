package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. bench ring_lib.tcl]

proc check {name condition} {
    uplevel 1 [list test $name {} -body [list expr $condition] -result 1]
}
proc fails {name script} {
    uplevel 1 [list test $name {} -body $script -returnCodes error -match glob -result *]
}

# INJECTION TIMES
check "every 2 ns, 50 ps later from the step" {[ring::event_times 10 5] eq {1.0 3.0 5.05 7.05 9.05}}
check "no time within 0.2 ns of the end" {[lindex [ring::event_times 9.1 100] end] == 7.0}

# LOCK VERDICT
# One edge a pulse every 2 ns from 1 ns to 171 ns: settled at 500 ps, with alternate
# edges swing ps apart, the step at 141 ns and a recovery of the 50 ps over a few
# edges unless stuck.
proc run_phases {swing {recovery {-50 -25 -12 -6 -3 -1}} {drift 0.0} {tail_swing ""}} {
    set phases {}
    set after 0
    for {set k 0} {1.0 + 2.0 * $k < 171.0} {incr k} {
        set time [expr {(1.3 + 2.0 * $k) * 1e-9}]
        set phase [expr {500.0 + $drift * $k + ($k % 2 ? $swing / 2.0 : -$swing / 2.0)}]
        if {$time >= 141e-9} {
            set phase [expr {$phase + ($after < [llength $recovery] ? [lindex $recovery $after] : 0.0)}]
            if {$tail_swing ne "" && $time >= 161e-9} {
                set phase [expr {$phase + ($k % 2 ? $tail_swing / 2.0 : -$tail_swing / 2.0)}]
            }
            incr after
        }
        lappend phases $time [ring::modulo $phase]
    }
    return $phases
}
proc verdict {phases} {
    return [ring::lock_verdict $phases 41e-9 141e-9 171e-9]
}
set verdict [verdict [run_phases 0.0]]
check "a settled lock" {[dict get $verdict locked] == 1 && [dict get $verdict steady] == 1}
check "its recovery and swing" {abs([dict get $verdict recovered_ps]) < 0.5 && [dict get $verdict swing_ps] < 0.5}
set verdict [verdict [run_phases 40.0]]
check "a 40 ps alternation is steady but no lock" {[dict get $verdict steady] == 1 && [dict get $verdict locked] == 0}
check "its swing reads 40 ps" {abs([dict get $verdict swing_ps] - 40.0) < 1e-6}
check "a 4 ps alternation is a lock" {[dict get [verdict [run_phases 4.0]] locked] == 1}
check "a 6 ps alternation is not" {[dict get [verdict [run_phases 6.0]] locked] == 0}
check "a 2.5 ps alternation is a lock" {[dict get [verdict [run_phases 2.5]] locked] == 1}
check "a 10 ps alternation is not" {[dict get [verdict [run_phases 10.0]] locked] == 0}
check "a swing in the tail only" {[dict get [verdict [run_phases 0.0 {-50 -25 -12 -6 -3 -1} 0.0 8.0]] locked] == 0}
check "no recovery from the step" {[dict get [verdict [run_phases 0.0 [lrepeat 20 -50.0]]] steady] == 0}
check "a recovery to 8 ps early is not back" {[dict get [verdict [run_phases 0.0 [lrepeat 20 -8.0]]] locked] == 0}
check "a recovery to 8 ps late is not back" {[dict get [verdict [run_phases 0.0 [lrepeat 20 8.0]]] locked] == 0}
check "a recovery to 4 ps late is back" {[dict get [verdict [run_phases 0.0 [lrepeat 20 4.0]]] locked] == 1}
set verdict [verdict [run_phases 0.0 {} 25.0]]
check "a slip is no lock" {[dict get $verdict steady] == 0 && [dict get $verdict travel_ps] > 1000}
check "a slow drift is no lock" {[dict get [verdict [run_phases 0.0 {} 0.2]] steady] == 0}
set truncated [lrange [run_phases 0.0] 0 [expr {2 * 60 - 1}]]
check "a run stopped in the watch is no lock" {[dict get [verdict $truncated] locked] == 0}
set truncated [lrange [run_phases 0.0] 0 [expr {2 * 75 - 1}]]
check "a run stopped before the tail is no lock" {[dict get [verdict $truncated] locked] == 0}
check "no edges, no lock" {[dict get [verdict {}] locked] == 0}

# SLIPS THAT STOP A RUN
set edges {}
for {set k 0} {$k < 30} {incr k} {
    lappend edges [expr {(1.3 + 2.0 * $k) * 1e-9}]
}
check "steady edges show no slip" {![ring::slip_seen $edges 10e-9 59e-9 20.0]}
check "a travel of 400 ps is a slip" {[ring::slip_seen $edges 10e-9 59e-9 400.0]}
check "an extra edge is a slip" {[ring::slip_seen [lsort -real [concat $edges 30.3e-9]] 10e-9 59e-9 20.0]}
check "a missing edge is a slip" {[ring::slip_seen [lsearch -all -inline -not -exact $edges [lindex $edges 20]] 10e-9 59e-9 20.0]}
check "a ring that stopped is a slip" {[ring::slip_seen [lrange $edges 0 20] 10e-9 59e-9 20.0]}

# EDGE SWING
check "swing of steady edges" {[ring::edge_swing $edges 10e-9] < 1e-6}
check "swing of one edge 6 ps late" {abs([ring::edge_swing [lreplace $edges 20 20 [expr {[lindex $edges 20] + 6e-12}]] 10e-9] - 6.0) < 1e-6}
check "swing of one edge 6 ps early" {abs([ring::edge_swing [lreplace $edges 20 20 [expr {[lindex $edges 20] - 6e-12}]] 10e-9] - 6.0) < 1e-6}
check "edges before settling do not count" {[ring::edge_swing [lreplace $edges 2 2 [expr {[lindex $edges 2] + 30e-12}]] 10e-9] < 1e-6}
fails "one edge has no spacing" {ring::edge_swing {5e-9 20e-9} 10e-9}

# FREE-RUNNING INTERPOLATION
# 500 MHz at 20 uA, as the square root of the current
set points {{5e-6 250.0} {20e-6 500.0} {80e-6 1000.0}}
check "current for 250 MHz" {abs([ring::current_for $points 250.0] - 5e-6) < 1e-12}
check "current for 707.1 MHz" {abs([ring::current_for $points [expr {500.0 * sqrt(2.0)}]] - 40e-6) < 1e-11}
check "point order does not matter" {abs([ring::current_for [lreverse $points] 353.553] - 10e-6) < 1e-10}
check "below the points" {[ring::current_for $points 200.0] eq ""}
check "above the points" {[ring::current_for $points 1200.0] eq ""}
check "MHz at 40 uA" {abs([ring::mhz_for $points 40e-6] - 707.107) < 0.01}
check "MHz at 10 uA" {abs([ring::mhz_for $points 10e-6] - 353.553) < 0.01}
fails "one point" {ring::current_for {{5e-6 250.0}} 250.0}
fails "a ring no faster at more current" {ring::current_for {{5e-6 250.0} {20e-6 240.0}} 245.0}
fails "a garbled point" {ring::current_for {{5e-6 x} {20e-6 500.0}} 300.0}
fails "a ring that does not run" {ring::current_for {{5e-6 0.0} {20e-6 500.0}} 300.0}

# LOCK EDGE SEARCH
# The synthetic ring above locks from 500 - low to 500 + high MHz, and stops below 1 uA.
proc synthetic_free {current} {
    global free_runs
    incr free_runs
    if {$current < 1e-6} {
        error "the ring does not run"
    }
    return [expr {500.0 * sqrt($current / 20e-6)}]
}
proc synthetic_locked {low high current} {
    global lock_runs
    incr lock_runs
    set mhz [synthetic_free $current]
    return [expr {$mhz >= 500.0 - $low && $mhz <= 500.0 + $high}]
}
proc search {low high} {
    global lock_runs free_runs
    set lock_runs 0
    set free_runs 0
    return [ring::lock_search synthetic_free [list synthetic_locked $low $high]]
}
set result [search 300.0 130.0]
check "high side sets the figure" {[dict get $result lock_mhz] <= 130.0 && [dict get $result lock_mhz] >= 128.0}
check "high side bisected, low side a bound" {[dict get $result hi bisected] == 1 && [dict get $result lo bisected] == 0}
check "the bound reaches the figure" {500.0 - [dict get $result lo mhz] >= [dict get $result lock_mhz]}
check "centre at 20 uA" {abs([dict get $result centre] - 20e-6) < 1e-10}
check "eleven lock runs or fewer" {$lock_runs <= 11}
set result [search 130.0 300.0]
check "low side sets the figure" {[dict get $result lock_mhz] <= 130.0 && [dict get $result lock_mhz] >= 128.0}
check "low side bisected, high side a bound" {[dict get $result lo bisected] == 1 && [dict get $result hi bisected] == 0}
set result [search 150.0 145.0]
check "close sides, the smaller wins" {[dict get $result lock_mhz] <= 145.0 && [dict get $result lock_mhz] >= 143.0}
set result [search 145.0 150.0]
check "close sides, other order" {[dict get $result lock_mhz] <= 145.0 && [dict get $result lock_mhz] >= 143.0}
set result [search 203.0 205.0]
check "both fail at one distance, the other locks beyond the figure" {[dict get $result lo bisected] == 1 && [dict get $result hi bisected] == 0 && [dict get $result lock_mhz] >= 201.0 && [dict get $result lock_mhz] <= 203.0}
set result [search 205.0 203.0]
check "both fail at one distance, the other side smaller" {[dict get $result lo bisected] == 1 && [dict get $result hi bisected] == 1 && [dict get $result lock_mhz] >= 201.0 && [dict get $result lock_mhz] <= 203.0}
set result [search 300.0 111.0]
check "a side that fails just beyond 110 MHz" {[dict get $result lock_mhz] <= 111.0 && [dict get $result lock_mhz] >= 109.0}
set result [search 60.0 300.0]
check "below the first distance" {[dict get $result lock_mhz] <= 60.0 && [dict get $result lock_mhz] >= 58.0}
set result [search 450.0 112.0]
check "a low side beyond the ring's reach" {[dict get $result lock_mhz] <= 112.0 && [dict get $result lock_mhz] >= 110.0}
fails "no edge in reach" {search 480.0 1000.0}
fails "no lock at all" {search -1.0 -1.0}
set result [search -20.0 300.0]
check "a band that misses 500 MHz reads 0" {[dict get $result lock_mhz] == 0.0 && [dict get $result lo mhz] eq ""}
set result [search 300.0 -20.0]
check "a band that misses 500 MHz on the other side reads 0" {[dict get $result lock_mhz] == 0.0}
fails "a free run that fails" {ring::lock_search {error "no ngspice"} {synthetic_locked 100.0 100.0}}

# DECKS
set env(SIGNOFF_HEADER) header.spice
set env(SIGNOFF_NETLIST) netlist.spice
set env(SIGNOFF_VDD) 1.2
set deck [ring::alone_deck 20e-6 {1.0 3.0} 10.0 bench]
check "bench pulse of 120 ps at half swing on p0" {[string match "*Vpulse drive0 0 PWL(0 0 1.0000n 0 1.0400n {vdd} 1.1200n {vdd} 1.1600n 0 3.0000n 0 *" $deck]}
check "tune current" {[string match "*\nItune tune 0 20e-6\n*" $deck]}
check "free run saves the supply current" {[string match "*meas tran ring_current avg i(vring) from=5.0n to=20.0n*" [ring::alone_deck 20e-6 {1.0} 20.0 bench "" "" 5.0 15.0]]}
check "free run has no slip watch" {![string match "*slip*" [ring::alone_deck 20e-6 {1.0} 20.0 bench "" "" 5.0 15.0]]}
set deck [ring::alone_deck 20e-6 {1.0 3.0 5.05} 8.0 real 5.0]
check "pad clock rises, falls and rises with 60 ps edges" {[string match "*Vclock source 0 PWL(0 0 1.0000n 0 1.0600n {vdd} 3.0000n {vdd} 3.0600n 0 5.0500n 0 5.1100n {vdd})*" $deck]}
check "pulse_inj at phase_sel 0, enabled" {[string match "*\nXinject clock 0 0 vdd p0 p1 p2 p3 vdd 0 pulse_inj\n*" $deck]}
check "no bench pulse with the real front" {![string match "*Vpulse*" $deck]}
check "the slip controller from 9 ns" {[string match "*let check = 9.0e-9*" $deck]}
fails "an unknown front" {ring::alone_deck 20e-6 {1.0} 10.0 ideal}
unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)

# SLIP CONTROLLER
# A behavioural ph0 at 500 MHz, 400 ps after each 2 ns, then as given from 20 ns;
# no swing stop from step_ns on. Returns the kind and time of the stop.
proc slip_run {late {step_ns ""}} {
    set dir [file join [::tcltest::temporaryDirectory] slip]
    file mkdir $dir
    set handle [open [file join $dir .spiceinit] w]; puts $handle "set num_threads=1"; close $handle
    set lines [list "* slip controller" "Bclock ph0 0 V = 0.6 + 0.6 * sin(2 * pi * (time - 0.9e-9 - (time > 20e-9 ? $late : 0)) / 2e-9)" \
        "Rclock ph0 0 1k"]
    lappend lines {*}[ring::slip_control 1.2 10.0 60.0 $step_ns] ".end"
    set handle [open [file join $dir slip.sp] w]; puts $handle [join $lines \n]; close $handle
    exec bash -c "cd '$dir' && ngspice -b -o slip.log slip.sp >/dev/null 2>&1"
    set handle [open [file join $dir slip.log]]; set log [read $handle]; close $handle
    file delete -force $dir
    set stop ""
    regexp -line {^(slip|swing): (\S+)$} $log -> kind time
    return [expr {[info exists kind] ? [list $kind $time] : ""}]
}
proc stops {result kind from to} {
    lassign $result found time
    return [expr {$found eq $kind && $time > $from && $time < $to}]
}
check "a steady clock runs to the end" {[slip_run 0] eq ""}
check "a 50 ps step after step_ns is no stop" {[slip_run 50e-12 20.0] eq ""}
check "a 50 ps step before it is a swing" {[stops [slip_run 50e-12] swing 20e-9 22.5e-9]}
check "a clock 20 ps slower a ns stops after 400 ps" {[stops [slip_run "20e-3 * (time - 20e-9)" 20.0] slip 40e-9 48.5e-9]}
check "a clock 20 ps faster a ns stops too" {[stops [slip_run "-20e-3 * (time - 20e-9)" 20.0] slip 40e-9 48.5e-9]}
check "a clock at 1 GHz stops at the first window" {[stops [slip_run "-(time - 20e-9)" 20.0] slip 20e-9 26.5e-9]}
check "edges alternating by 8 ps stop as a swing" {[stops [slip_run "4e-12 * sin(2 * pi * time / 4e-9)"] swing 20e-9 26.5e-9]}
check "edges alternating by 4 ps run to the end" {[slip_run "2e-12 * sin(2 * pi * time / 4e-9)"] eq ""}

# BENCH FIGURES
# The synthetic ring with stand-ins for its runs: locked from 200 to 630 MHz, steady
# but swinging by 8 ps from 620 MHz up, and drawing 15 times its tune current.
rename ring::alone_free saved_alone_free
rename ring::lock_test saved_lock_test
proc ring::alone_free {dir current} {
    return [dict create mhz [expr {500.0 * sqrt($current / 20e-6)}] ring_current [expr {15.0 * $current}] \
        cpu_s 1.0 simulated_ns 30.0]
}
proc ring::lock_test {dir current front {swing_limit 5.0}} {
    set mhz [expr {500.0 * sqrt($current / 20e-6)}]
    set steady [expr {$mhz >= 200.0 && $mhz <= 630.0}]
    set swing [expr {$mhz >= 620.0 ? 8.0 : 0.5}]
    return [dict create locked [expr {$steady && $swing < $swing_limit}] steady $steady swing_ps $swing \
        recovered_ps 0.0 travel_ps 0.0 slip "" swing_stop "" cpu_s 2.0 simulated_ns 141.0]
}
proc bench_lines {{swing_limit 5.0}} {
    set lines {}
    rename ::puts saved_puts
    proc ::puts {text} {
        upvar #0 bench_output output
        lappend output $text
    }
    set ::bench_output {}
    set status [catch {ring::lock_bench [::tcltest::temporaryDirectory] bench $swing_limit} message]
    rename ::puts {}
    rename saved_puts ::puts
    if {$status} {
        error $message
    }
    return $::bench_output
}
proc bench_value {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            return $value
        }
    }
    return ""
}
set lines [bench_lines]
check "the swing limit sets the figure" {[bench_value $lines lock_mhz] <= 120.0 && [bench_value $lines lock_mhz] >= 118.0}
check "the high side is bisected" {[bench_value $lines lock_hi_mhz] == [bench_value $lines lock_mhz] && [bench_value $lines edge_hi_ua] ne ""}
check "the low side is a bound only" {[bench_value $lines reach_lo_mhz] >= 120.0 && [bench_value $lines edge_lo_ua] eq ""}
check "steady runs rejected for their swing are counted" {[bench_value $lines swing_rejects] >= 1}
check "ring supply at 500 MHz" {abs([bench_value $lines ring_ua] - 300.0) < 3.0}
check "CPU summed over every run" {abs([bench_value $lines cpu_s] - ([bench_value $lines runs] + [llength [lsearch -all $lines "* lock *"]])) < 1e-6}
check "a comment line for every run" {[llength [lsearch -all $lines "\\* *"]] == [bench_value $lines runs]}
set lines [bench_lines 10.0]
check "a limit above the swing leaves the steady band" {[bench_value $lines lock_mhz] <= 130.0 && [bench_value $lines lock_mhz] >= 128.0}
check "and rejects nothing" {[bench_value $lines swing_rejects] == 0}
rename ring::alone_free {}
rename ring::lock_test {}
rename saved_alone_free ring::alone_free
rename saved_lock_test ring::lock_test

# NGSPICE RUN
# An RC divider needs no kit: the log comes back, and a deck that ngspice
# rejects or an unknown command must fail.
set run_dir [file join [::tcltest::temporaryDirectory] ngspice_run]
file mkdir $run_dir
set good [join {"* rc" "V1 a 0 1" "R1 a b 1k" "R2 b 0 3k" ".op" ".control" "run" "print v(b)" ".endc" ".end"} \n]
set log [ring::ngspice $run_dir rc $good]
check "the log holds the divider's 0.75 V" {[regexp {v\(b\) = 7\.5\d*e-01} $log]}
check "the CPU file is written" {[file exists [file join $run_dir rc.cpu]]}
fails "a deck that ngspice cannot read fails" {ring::ngspice $run_dir bad "* bad\nV1 a 0 1\nX1 a b nothing_here\n.op\n.end"}
file delete -force $run_dir

# SWING OPTION
check "swing limit 5 ps unless given" {[ring::swing_option {}] == 5.0}
check "swing limit as given" {[ring::swing_option {--swing-limit 12.5}] == 12.5}
fails "a swing limit that is no number fails" {ring::swing_option {--swing-limit abc}}
fails "a swing limit of zero fails" {ring::swing_option {--swing-limit 0}}
fails "a swing limit with no value fails" {ring::swing_option {--swing-limit}}

unset env(SIGNOFF_VDD)
cleanupTests
