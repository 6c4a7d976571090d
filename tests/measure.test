package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. bench measure.tcl]

set scratch [makeDirectory measure_scratch]

proc write_file {name text} {
    set path [file join $::scratch $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# Square wave of period 2 ns, high 0.8 V from 1 to 2 ns, sampled every 0.1 ns.
proc square_table {} {
    set text "time clk\n"
    for {set i 0} {$i <= 60} {incr i} {
        set t [expr {$i * 1e-10}]
        set v [expr {fmod($t, 2e-9) >= 1e-9 - 1e-15 ? 0.8 : 0.0}]
        append text "$t $v\n"
    }
    return [write_file square.txt $text]
}

# TABLES
test read-table {columns by name} -body {
    set table [measure::read_table [write_file good.txt "time v(a)\n0 1\n1e-9 2\n2e-9 3\n"]]
    list [measure::column $table time] [measure::column $table v(a)]
} -result {{0 1e-9 2e-9} {1 2 3}}

test read-table-missing {a missing file fails} -body {
    measure::read_table [file join $scratch none.txt]
} -returnCodes error -match glob -result {*no table*}

test read-table-garbled {a field that is no number fails} -body {
    measure::read_table [write_file bad.txt "time v\n0 1\n1e-9 nan?\n2e-9 3\n"]
} -returnCodes error -match glob -result {*not a number*}

test read-table-nan {a nan that ngspice wrote fails} -body {
    list [catch {measure::read_table [write_file nan.txt "time v\n0 1\n1e-9 nan\n2e-9 3\n"]}] \
        [catch {measure::read_table [write_file inf.txt "time v\n0 1\n1e-9 -inf\n2e-9 3\n"]}]
} -result {1 1}

test read-table-short-row {a row with a missing field fails} -body {
    measure::read_table [write_file short.txt "time v\n0 1\n1e-9\n2e-9 3\n"]
} -returnCodes error -match glob -result {*expected 2*}

test column-missing {an absent column fails} -body {
    measure::column [measure::read_table [write_file good2.txt "time v\n0 1\n1 2\n"]] w
} -returnCodes error -match glob -result {*no column w*}

# CROSSINGS
test crossings-rise-fall {rising and falling edges are told apart} -body {
    set times {0 1 2 3 4 5}
    set values {0 1 0 1 1 0}
    list [measure::crossings $times $values 0.5 rise] [measure::crossings $times $values 0.5 fall]
} -result {{0.5 2.5} {1.5 4.5}}

test crossings-unequal-lists {times and values of different length fail} -body {
    measure::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -match glob -result {*as many values as times*}

test crossings-bad-direction {an unknown direction fails} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise, fall or both*}

# PRBS7
test prbs7-period {PRBS7 repeats after 127 bits and not before} -body {
    set bits [measure::prbs7 254]
    set first [lrange $bits 0 126]
    list [expr {$first eq [lrange $bits 127 253]}] [expr {$first eq [lrange $bits 1 127]}] \
        [tcl::mathop::+ {*}$first]
} -result {1 0 64}

test prbs7-zero-seed {a zero seed fails} -body {
    measure::prbs7 10 0
} -returnCodes error -match glob -result {*zero*}

# BIT COMPARISON
test compare-aligned {a delayed copy gives no errors at its offset} -body {
    set sent [measure::prbs7 300]
    set received [lrange $sent 37 [expr {37 + 199}]]
    measure::compare_bits $sent $received
} -result {errors 0 bits 200 offset 37}

test compare-flipped {three flipped bits are three errors} -body {
    set sent [measure::prbs7 300]
    set received [lrange $sent 10 209]
    foreach i {5 80 150} {
        lset received $i [expr {1 - [lindex $received $i]}]
    }
    dict get [measure::compare_bits $sent $received] errors
} -result 3

test compare-inverted {an inverted stream is not taken as good} -body {
    set sent [measure::prbs7 300]
    set received [lmap bit [lrange $sent 10 209] {expr {1 - $bit}}]
    expr {[dict get [measure::compare_bits $sent $received] errors] > 50}
} -result 1

test compare-stuck {a stuck output is not taken as good} -body {
    set sent [measure::prbs7 300]
    expr {[dict get [measure::compare_bits $sent [lrepeat 200 0]] errors] > 50}
} -result 1

test compare-empty {no received bits fails} -body {
    measure::compare_bits [measure::prbs7 10] {}
} -returnCodes error -match glob -result {*no received bits*}

test compare-garbled {a bit that is neither 0 nor 1 fails} -body {
    measure::compare_bits {0 1 1 0} {1 x}
} -returnCodes error -match glob -result {*neither 0 nor 1*}

# WORD SAMPLING
test sample-words {data is read at rising clock edges only} -body {
    set text "time clk d\n"
    # edges at 0.5 and 4.5, data changes only between them
    foreach {t c d} {0 0 1  1 1 1  2 1 1  3 0 0  4 0 0  5 1 0  6 1 1  7 0 1} {
        append text "$t $c $d\n"
    }
    set table [measure::read_table [write_file words.txt $text]]
    measure::sample_words $table clk {d} 0.5 0
} -result {1 0}

# PAD EYE
test eye-known {two-level NRZ with a known opening} -body {
    # levels 0.9 and 0.3 with 0.05 V of extra swing on alternate ones: eye 0.6 V
    set times {}
    set values {}
    set bits {1 0 1 1 0 0 1 0 1 1 0 1}
    for {set i 0} {$i < 12 * 50} {incr i} {
        set bit [lindex $bits [expr {$i / 50}]]
        set level [expr {$bit ? 0.9 + 0.05 * (($i / 50) % 2) : 0.3}]
        lappend times [expr {$i * 10e-12}]
        lappend values $level
    }
    format %.3f [measure::eye_height $times $values 500e-12 0.6 0 [lindex $times end] 10]
} -result 0.600

test eye-best-bin-either-order {the widest bin wins whichever comes first} -body {
    # bin 0 is 0.2 V open and bin 1 is 0.4 V open, then the same with the bins swapped
    set times {0 0.1 0.2 0.3 0.5 0.6 0.7 0.8}
    set first [measure::eye_height $times {0.7 0.5 0.8 0.4 0.75 0.3 0.8 0.35} 1.0 0.55 0 0.99 2]
    set second [measure::eye_height $times {0.75 0.3 0.8 0.35 0.7 0.5 0.8 0.4} 1.0 0.55 0 0.99 2]
    list [format %.2f $first] [format %.2f $second]
} -result {0.40 0.40}

test eye-closed-side {a waveform that never crosses the midline fails} -body {
    measure::eye_height {0 1 2 3} {0.9 0.8 0.9 0.8} 1.0 0.5 0 3
} -returnCodes error -match glob -result {*both sides*}

# ENERGY
test integrate-constant {1 mA for 10 ns is 10 pC} -body {
    format %.3e [measure::integrate {0 5e-9 10e-9 20e-9} {1e-3 1e-3 1e-3 1e-3} 0 10e-9]
} -result 1.000e-11

test integrate-positive {a regulator costs only what it sources} -body {
    set times {0 1 2 3 4}
    set values {2 2 -2 -2 2}
    list [measure::integrate $times $values 0 1 positive] [measure::integrate $times $values 2 3 positive] \
        [measure::integrate $times $values 2 3 all]
} -result {2.0 0.0 -2.0}

test integrate-window {a window outside the waveform fails} -body {
    measure::integrate {0 1 2} {1 1 1} 0 3
} -returnCodes error -match glob -result {*outside*}

# LOCK
# Edges of a clock that runs free at period from start and, from lock on,
# sits on the 4 ns grid at phase; times in ns, returned in seconds.
proc clock_edges {start period lock phase stop} {
    set edges {}
    for {set t $start} {$t < $lock - 1e-6} {set t [expr {$t + $period}]} {
        lappend edges [expr {$t * 1e-9}]
    }
    for {set t [expr {$lock + $phase}]} {$t <= $stop} {set t [expr {$t + 4.0}]} {
        lappend edges [expr {$t * 1e-9}]
    }
    return $edges
}

test lock-known {a clock that runs free at 4.2 ns and locks at 25 ns} -body {
    set result [measure::lock_time [clock_edges 2.0 4.2 24.0 1.0 121.0] 4e-9 25e-12 122e-9]
    list [format %.3f [expr {[dict get $result time] * 1e9}]] [dict get $result edges]
} -result {25.000 25}

test lock-settling {an edge settling onto its phase locks at the first edge within tolerance} -body {
    set edges {}
    foreach offset {300 100 40 24 10 0 0 0 0 0 0 0 0 0} k {0 1 2 3 4 5 6 7 8 9 10 11 12 13} {
        lappend edges [expr {(3e-9 + $k * 4e-9) + $offset * 1e-12}]
    }
    set result [measure::lock_time $edges 4e-9 25e-12 56e-9]
    list [format %.3f [expr {[dict get $result time] * 1e9}]] [format %.1f [expr {[dict get $result wander] * 1e12}]]
} -result {15.024 24.0}

test lock-slip {a slip restarts the count} -body {
    set edges [clock_edges 2.0 4.2 24.0 1.0 57.0]
    foreach t [clock_edges 61.3 4.0 61.3 0 121.3] {
        lappend edges $t
    }
    format %.3f [expr {[dict get [measure::lock_time $edges 4e-9 25e-12 122e-9] time] * 1e9}]
} -result {61.300}

test lock-wander-either-order {the largest distance from the phase is the wander in either order} -body {
    set results {}
    foreach pair {{20 -10} {-10 20}} {
        set edges {}
        for {set k 0} {$k < 20} {incr k} {
            set offset [expr {$k == 4 ? [lindex $pair 0] : $k == 8 ? [lindex $pair 1] : 0}]
            lappend edges [expr {1e-9 + $k * 4e-9 + $offset * 1e-12}]
        }
        lappend results [format %.1f [expr {[dict get [measure::lock_time $edges 4e-9 25e-12 78e-9] wander] * 1e12}]]
    }
    set results
} -result {20.0 20.0}

test lock-never {a clock 1 % off the reference never locks} -body {
    measure::lock_time [clock_edges 2.0 4.04 120.0 0 0] 4e-9 25e-12 122e-9
} -returnCodes error -match glob -result {*never locks*}

test lock-twice-the-rate {a clock at twice the reference rate is not locked} -body {
    measure::lock_time [clock_edges 1.0 2.0 120.0 0 0] 4e-9 25e-12 121e-9
} -returnCodes error -match glob -result {*never locks*}

test lock-skipped-edges {a clock at half the reference rate is not locked} -body {
    measure::lock_time [clock_edges 1.0 8.0 120.0 0 0] 4e-9 25e-12 114e-9
} -returnCodes error -match glob -result {*never locks*}

test lock-stopped {a clock that stops before the end fails} -body {
    measure::lock_time [clock_edges 1.0 4.0 1.0 0 61.0] 4e-9 25e-12 122e-9
} -returnCodes error -match glob -result {*stops before the end*}

test lock-no-edges {no edges fail} -body {
    measure::lock_time {} 4e-9 25e-12 122e-9
} -returnCodes error -match glob -result {*never locks*}

test lock-garbled {an edge that is no number fails} -body {
    measure::lock_time {1e-9 5e-9 x 13e-9} 4e-9 25e-12 14e-9
} -returnCodes error -match glob -result {*not a number*}

test lock-unordered {edges out of order fail} -body {
    measure::lock_time {1e-9 9e-9 5e-9 13e-9} 4e-9 25e-12 14e-9
} -returnCodes error -match glob -result {*do not rise*}

test lock-bad-tolerance {a tolerance as wide as a quarter period fails} -body {
    measure::lock_time [clock_edges 1.0 4.0 1.0 0 61.0] 4e-9 1e-9 62e-9
} -returnCodes error -match glob -result {*tolerance*}

test lock-all-latest {the latest clock to lock sets the start-up in either order} -body {
    set word [list word [clock_edges 2.0 4.2 24.0 1.0 121.0] 4e-9]
    set edges {}
    for {set t 0.5} {$t < 40.0} {set t [expr {$t + 2.1}]} {
        lappend edges [expr {$t * 1e-9}]
    }
    for {set t 40.5} {$t <= 121.0} {set t [expr {$t + 2.0}]} {
        lappend edges [expr {$t * 1e-9}]
    }
    set slicer [list slicer $edges 2e-9]
    set results {}
    foreach clocks [list [list $word $slicer] [list $slicer $word]] {
        set result [measure::lock_all $clocks 25e-12 122e-9]
        lappend results [dict get $result clock] [format %.3f [expr {[dict get $result time] * 1e9}]]
    }
    set results
} -result {slicer 40.500 slicer 40.500}

test lock-all-wander {the worst wander of any clock is kept in either order} -body {
    set results {}
    foreach pair {{20 0} {0 20}} {
        set clocks {}
        foreach name {a b} offset $pair {
            set edges {}
            for {set k 0} {$k < 20} {incr k} {
                lappend edges [expr {1e-9 + $k * 4e-9 + ($k == 6 ? $offset : 0) * 1e-12}]
            }
            lappend clocks [list $name $edges 4e-9]
        }
        lappend results [format %.1f [expr {[dict get [measure::lock_all $clocks 25e-12 78e-9] wander] * 1e12}]]
    }
    set results
} -result {20.0 20.0}

test lock-all-one-unlocked {one clock that never locks fails and is named} -body {
    measure::lock_all [list [list word [clock_edges 2.0 4.0 2.0 0 121.0] 4e-9] \
        [list ck90 [clock_edges 2.0 4.04 120.0 0 0] 4e-9]] 25e-12 122e-9
} -returnCodes error -match glob -result {ck90: *never locks*}

test lock-all-garbled {a clock that is no triple fails} -body {
    measure::lock_all {{word {1e-9 5e-9}}} 25e-12 14e-9
} -returnCodes error -match glob -result {*not {name edges period}*}

cleanupTests
