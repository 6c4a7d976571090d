package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] bench drift.tcl]

proc check {name condition} {
    uplevel 1 [list test $name {} -body [list expr $condition] -result 1]
}
proc fails {name script} {
    uplevel 1 [list test $name {} -body $script -returnCodes error -match glob -result *]
}

# Rising edges of a ring at mhz from start to stop, in s.
proc edges {mhz start stop} {
    set period [expr {1e-6 / $mhz}]
    set result {}
    for {set t $start} {$t < $stop} {set t [expr {$t + $period}]} {
        lappend result $t
    }
    return $result
}

# Pairs of edge time and phase for edges every 2 ns from start, phase given by a
# proc of the edge's index.
proc phase_pairs {start count script} {
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {$start + $i * 2e-9}] [apply [list i $script] $i]
    }
    return $result
}

# FREE-RUNNING FREQUENCY OF EACH WINDOW
set mhz [drift::dwell_mhz [concat [edges 400 0 20e-9] [edges 500 20e-9 40e-9]] {{0 20e-9} {20e-9 40e-9}}]
check "400 and 500 MHz in their dwells" {abs([lindex $mhz 0] - 400) < 0.01 && abs([lindex $mhz 1] - 500) < 0.01}
check "a period twice as long reads half the frequency" {abs([drift::dwell_mhz [edges 250 0 20e-9] {{0 20e-9}}] - 250) < 0.01}
fails "a window with one edge" {drift::dwell_mhz [edges 500 0 10e-9] {{0 10e-9} {10e-9 11.9e-9}}}
fails "no edges at all" {drift::dwell_mhz {} {{0 10e-9}}}

# ZERO-DETUNE CODE
check "500 MHz halfway between 480 and 520" {abs([drift::zero_code {32 48 64} {460 480 520} 500] - 56) < 1e-9}
check "500 MHz at a quarter of the way" {abs([drift::zero_code {32 48} {490 530} 500] - 36) < 1e-9}
fails "a DAC that slows the ring" {drift::zero_code {32 48 64} {520 500 480} 500}
fails "500 MHz beyond the span" {drift::zero_code {32 48} {400 450} 500}
fails "codes without frequencies" {drift::zero_code {32 48 64} {400 450} 500}
fails "a garbled frequency" {drift::zero_code {32 48} {400 abc} 500}

# TRAINED CODE, SIN 45 DEGREES OF THE WAY TO THE EDGE
check "54 to 122 gives 102" {[drift::trained_code 54 122 45] == 102}
check "90 degrees reaches the edge" {[drift::trained_code 54 122 90] == 122}
check "a lower edge gives a code below zero detune" {[drift::trained_code 54 0 45] == 16}
fails "a code outside the DAC" {drift::trained_code 120 300 45}

# LOCKED SWEEP
# codes 50 54 58 62 every 8 ns after 30 ns; each dwell's last 8 ns holds four edges
set codes {50 54 58 62}
set steady [phase_pairs 22.5e-9 16 {expr {1000.0 - 20.0 * ($i / 4)}}]
set swept [drift::sweep_phases $steady $codes 30.0 8.0 5.0]
check "four codes at 1000 980 960 940 ps" {[lmap {code phase} $swept {format %d:%.0f $code $phase}] eq {50:1000 54:980 58:960 62:940}}
check "slope of -5 ps a code" {abs([drift::code_slope $swept 56] + 5.0) < 1e-9}
set slipping [phase_pairs 22.5e-9 16 {expr {$i < 8 ? 1000.0 : 1000.0 + 40.0 * ($i - 8)}}]
check "a code whose phase runs on ends the band" {[lmap {code phase} [drift::sweep_phases $slipping $codes 30.0 8.0 5.0] {set code}] eq {50 54}}
set jumping [phase_pairs 22.5e-9 16 {expr {$i < 12 ? 1000.0 : 1500.0}}]
check "a jump of 500 ps ends the band" {[lmap {code phase} [drift::sweep_phases $jumping $codes 30.0 8.0 5.0] {set code}] eq {50 54 58}}
set wrapping [phase_pairs 22.5e-9 16 {expr {fmod(2010.0 - 20.0 * ($i / 4), 2000.0)}}]
check "a sweep through the wrap stays locked" {[llength [drift::sweep_phases $wrapping $codes 30.0 8.0 5.0]] == 8}
fails "a code outside the sweep" {drift::code_slope $swept 70}
set late_edges [phase_pairs 16.09e-9 10 {expr {1055.0}}]
check "clock edges 0.09 ns after each 4 ns boundary, as at fast" \
    {[lmap {code phase} [drift::sweep_phases $late_edges {36 42} 24.0 12.0 5.0] {set code}] eq {36 42}}

# READING OF ONE POINT
set flat [phase_pairs 40.5e-9 8 {expr {$i % 2 ? 306.0 : 300.0}}]
set reading [drift::reading $flat 40e-9 56e-9 1.0]
check "alternate edges 6 ps apart read their mean" {abs([dict get $reading phase_ps] - 303.0) < 1e-9}
check "a flat window is settled and locked" {[dict get $reading settled] && [dict get $reading locked]}
set moving [phase_pairs 40.5e-9 8 {expr {300.0 + 0.5 * $i}}]
set reading [drift::reading $moving 40e-9 56e-9 1.0]
check "a phase still moving 2 ps between halves has not settled" {![dict get $reading settled] && abs([dict get $reading move_ps] - 2.0) < 1e-9}
set wrapped [phase_pairs 40.5e-9 8 {expr {$i % 2 ? 4.0 : 1996.0}}]
check "a window across the wrap reads 0 ps" {abs(fmod([dict get [drift::reading $wrapped 40e-9 56e-9 1.0] phase_ps] + 1000.0, 2000.0) - 1000.0) < 1e-9}
set slipping [phase_pairs 40.5e-9 8 {expr {300.0 + 100.0 * $i}}]
check "a slipping point is not locked" {![dict get [drift::reading $slipping 40e-9 56e-9 1.0] locked]}
set missing [phase_pairs 40.5e-9 7 {expr {300.0}}]
check "an odd count of edges is neither settled nor locked" {[dict get [drift::reading $missing 40e-9 56e-9 1.0] locked] == 0}
fails "an empty window" {drift::reading $flat 60e-9 70e-9 1.0}

# STAGE DELAYS AFTER EITHER PAD EDGE
# pad edges every 1 ns from 0.2 ns, an output 300 ps behind each
set pad [edges 1000 0.2e-9 20e-9]
set output [lmap t $pad {expr {$t + 300e-12}}]
check "300 ps behind every pad edge" {abs([drift::lag $output $pad 5e-9 15e-9] - 300.0) < 1e-6}
set uneven [lmap t $pad {expr {$t + (round($t * 1e9) % 2 ? 340e-12 : 260e-12)}}]
check "alternate lags of 260 and 340 ps read their mean" {abs([drift::lag $uneven $pad 5e-9 15e-9] - 300.0) < 1e-6}
check "an edge is read against the latest pad edge, not the next" {abs([drift::lag [lmap t $pad {expr {$t + 700e-12}}] $pad 5e-9 15e-9] - 700.0) < 1e-6}
fails "fewer than four edges in the window" {drift::lag $output $pad 5e-9 7e-9}
fails "edges before every pad edge" {drift::lag {1e-9 2e-9 3e-9 4e-9} {5e-9 6e-9} 0 10e-9}
set rises [lmap t $pad {expr {$t + 300e-12}}]
set falls [lmap t $pad {expr {$t + 420e-12}}]
check "pulses 120 ps wide" {abs([drift::width $rises $falls 5e-9 15e-9] - 120.0) < 1e-6}
check "pulses 620 ps wide are not read as the fall before" {abs([drift::width $rises [lmap t $pad {expr {$t + 920e-12}}] 5e-9 15e-9] - 620.0) < 1e-6}
fails "a pulse that never falls" {drift::width $rises [lrange $falls 0 10] 5e-9 20e-9}
set wave_times {0 1 2 3 4 5}
check "falling crossings at half swing" {[drift::falling $wave_times {1 1 0 0 1 0} 0.5] eq {1.5 4.5}}

# ONE RING EDGE A PERIOD
# A 0 to 1.2 V wave with 2 ns periods from 0, high over each {rise fall} pair of
# every period but those in skip (ps into the period, fall may run into the next).
# Every crossing of 0.6 V sits midway along a 40 ps ramp. Returns {times values}.
proc ring_wave {count highs {skip {}}} {
    set changes {}
    for {set k 0} {$k < $count} {incr k} {
        if {$k in $skip} {
            continue
        }
        foreach pair $highs {
            lassign $pair rise fall
            lappend changes [list [expr {(2000.0 * $k + $rise) * 1e-12}] 1.2] [list [expr {(2000.0 * $k + $fall) * 1e-12}] 0.0]
        }
    }
    set times {0.0}
    set values {0.0}
    set level 0.0
    foreach change [lsort -real -index 0 $changes] {
        lassign $change time next
        lappend times [expr {$time - 20e-12}] [expr {$time + 20e-12}]
        lappend values $level $next
        set level $next
    }
    lappend times [expr {2000e-12 * ($count + 1)}]
    lappend values $level
    return [list $times $values]
}
proc same_times {a b} {
    if {[llength $a] != [llength $b]} {
        return 0
    }
    foreach x $a y $b {
        if {abs($x - $y) > 1e-15} {
            return 0
        }
    }
    return 1
}
proc every_period {first count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$first + $k * 2e-9}]
    }
    return $result
}

# hot point at fast: the pulse pulls ph0 down from 569 to 610 ps, so a runt
# stays high to 980 ps and the ring's own edge rises at 1695 ps
lassign [ring_wave 10 {{610 980} {1695 2569}}] times values
check "runt first in each period: the ring's edges at 1695 ps, eight of them" \
    {[same_times [drift::period_edges ph0 $times $values 0.6 2e-9 18e-9 2e-9] [every_period 3.695e-9 8]]}
check "runt after the edge in each period: the same edges" \
    {[same_times [drift::period_edges ph0 $times $values 0.6 3e-9 19e-9 2e-9] [every_period 3.695e-9 8]]}
set pad [every_period 0 10]
set reading [drift::reading [ring::phases [drift::period_edges ph0 $times $values 0.6 2e-9 18e-9 2e-9] $pad] 2e-9 18e-9 1.0]
check "the ring reads 1695 ps against the pad, not the runt's 610 ps or a mean of both" \
    {abs([dict get $reading phase_ps] - 1695.0) < 1e-6 && [dict get $reading settled]}

# a runt that outlasts what is left of the edge's high time wins, as it must
lassign [ring_wave 10 {{400 1250} {1300 1670}}] times values
check "edge pulled low 850 ps after it rises, runt 370 ps: the edge" \
    {[same_times [drift::period_edges ph0 $times $values 0.6 1e-9 17e-9 2e-9] [every_period 2.4e-9 8]]}

lassign [ring_wave 10 {{1721 2980}}] times values
set every [lmap t [ring::rising $times $values 0.6] {expr {$t >= 2e-9 && $t < 18e-9 ? $t : [continue]}}]
check "a clean wave gives every rising crossing, as before" \
    {[llength $every] == 8 && [same_times [drift::period_edges ph0 $times $values 0.6 2e-9 18e-9 2e-9] $every]}
check "a clean wave reads the same phase as before, 1721 ps" \
    {abs([dict get [drift::reading [ring::phases [drift::period_edges ph0 $times $values 0.6 2e-9 18e-9 2e-9] $pad] 2e-9 18e-9 1.0] phase_ps]
        - [dict get [drift::reading [ring::phases $every $pad] 2e-9 18e-9 1.0] phase_ps]) < 1e-9
     && abs([dict get [drift::reading [ring::phases $every $pad] 2e-9 18e-9 1.0] phase_ps] - 1721.0) < 1e-6}

proc refuses {name pattern script} {
    uplevel 1 [list test $name {} -body $script -returnCodes error -match glob -result $pattern]
}
lassign [ring_wave 10 {{1721 2980}} {5}] times values
refuses "a period without an edge" {*no rising crossing between 10.000 and 12.000 ns} \
    {drift::period_edges ph0 $times $values 0.6 2e-9 18e-9 2e-9}
refuses "an edge that does not fall before the data end" {*rises at 1.000 ns and does not fall*} \
    {drift::period_edges ph0 {0 0.98e-9 1.02e-9 3e-9} {0 0 1.2 1.2} 0.6 0 2e-9 2e-9}
lassign [ring_wave 10 {{1721 2980}}] times values
refuses "times and values of different lengths" {*times and*values} \
    {drift::period_edges ph0 [lrange $times 1 end] $values 0.6 2e-9 18e-9 2e-9}
refuses "a garbled sample" {*not a number*} \
    {drift::period_edges ph0 $times [lreplace $values 7 7 1.2x] 0.6 2e-9 18e-9 2e-9}
refuses "times that do not rise" {*do not rise*} \
    {drift::period_edges ph0 [lreplace $times 5 5 [lindex $times 4]] $values 0.6 2e-9 18e-9 2e-9}
refuses "a window shorter than a period" {*no whole period*} \
    {drift::period_edges ph0 $times $values 0.6 2e-9 3.5e-9 2e-9}
refuses "no data" {*0 times and 0 values} {drift::period_edges ph0 {} {} 0.6 2e-9 18e-9 2e-9}

# SHIFTS AND SLOPES, BOTH ORDERS
check "shift across the wrap" {abs([drift::shift 1990 10] - 20) < 1e-9 && abs([drift::shift 10 1990] + 20) < 1e-9}
lassign [drift::slopes {10 -30 25 0 40 15} 25] chord worst
check "chord of -30 and 15 ps over 30 C" {abs($chord - 1.5) < 1e-9}
check "worst side is the cold one at +2 ps a C" {abs($worst - 2.0) < 1e-9}
lassign [drift::slopes {40 -30 25 0 10 15} 25] chord worst
check "other order: chord -1.5, worst -2 ps a C on the hot side" {abs($chord + 1.5) < 1e-9 && abs($worst + 2.0) < 1e-9}
lassign [drift::slopes {25 0 40 -12} 25] chord worst
check "one side only" {abs($chord + 0.8) < 1e-9 && abs($worst + 0.8) < 1e-9}
fails "one point only" {drift::slopes {25 0} 25}
fails "no training point" {drift::slopes {10 1 40 2} 25}
fails "no span" {drift::slopes {25 0 25 1} 25}

# STAGE SLOPES
# a point as drift::point returns it; ring, pulse and clk_buf move by their own slopes
proc reading {temperature supply ring_ps inject_ps buffer_ps} {
    dict create temperature $temperature supply $supply clock [expr {fmod($ring_ps + $buffer_ps + 4000.0, 2000.0)}] \
        ring [expr {fmod($ring_ps + 4000.0, 2000.0)}] clk_amp 140.0 inject $inject_ps width 127.0 locked 1 cpu_s 1.0
}
proc stage_readings {order} {
    set points [dict create \
        train [reading 25 1.2 1990.0 672.0 1036.0] \
        cold [reading 10 1.2 2020.0 670.0 1030.0] \
        hot [reading 40 1.2 1960.0 674.0 1042.0] \
        low [reading 25 1.14 2150.0 744.0 1150.0] \
        high [reading 25 1.26 1850.0 614.0 930.0]]
    set result {}
    foreach label $order {
        dict set result $label [dict get $points $label]
    }
    return $result
}
# figures are collected rather than printed
rename drift::figure drift::print_figure
proc drift::figure {name value} {
    lappend ::printed $name
}
foreach order {{train cold hot low high} {high low hot cold train}} {
    set printed {}
    set slope [drift::stage_slopes zero_ [stage_readings $order] 25 1.2]
    check "prefixed figures for every stage ($order)" \
        {"zero_ps_per_v" in $printed && "zero_locked_ps_per_c" in $printed && "zero_shift_ps_low" in $printed}
    check "clock -1.6 ps a C and -4333 ps a V, across the wrap ($order)" \
        {abs([dict get $slope clock,c] + 1.6) < 1e-6 && abs([dict get $slope clock,v] + 4333.333333) < 1e-3}
    check "pulse -1083 ps a V, ring behind it -1417 ps a V ($order)" \
        {abs([dict get $slope inject,v] + 1083.333333) < 1e-3 && abs([dict get $slope locked,v] + 1416.666667) < 1e-3}
    check "clk_buf -1833 ps a V and +0.4 ps a C ($order)" \
        {abs([dict get $slope clk_buf,v] + 1833.333333) < 1e-3 && abs([dict get $slope clk_buf,c] - 0.4) < 1e-6}
    check "worst side of the supply is the low one ($order)" {abs([dict get $slope worst,v] + 4566.666667) < 1e-3}
}
fails "no training point" {drift::stage_slopes "" [dict remove [stage_readings {train cold hot low high}] train] 25 1.2}
set printed {}
set slope [drift::stage_slopes "" [dict remove [stage_readings {train cold hot low high}] low high] 25 1.2]
check "an axis with the training point alone has no slope" \
    {![dict exists $slope clock,v] && "ps_per_v" ni $printed && abs([dict get $slope clock,c] + 1.6) < 1e-6}
rename drift::figure {}
rename drift::print_figure drift::figure

# DAC SLOPE ABOUT A CODE
check "2 MHz a code between 40 and 64" {abs([drift::local_slope {16 40 64} {400 440 488} 50] - 2.0) < 1e-9}
check "above the last code the top pair's slope" {abs([drift::local_slope {16 40 64} {400 440 488} 70] - 2.0) < 1e-9}
check "a lower pair's slope below its top" {abs([drift::local_slope {16 40 64} {400 440 488} 20] - 40.0 / 24) < 1e-9}
fails "below the first code" {drift::local_slope {16 40 64} {400 440 488} 10}

# FREE-RUNNING RING DECK
set ring_dir [makeDirectory ring_deck]
set saved_env [array get env SIGNOFF_*]
set env(SIGNOFF_HEADER) header.spice
set env(SIGNOFF_NETLIST) cells.spice
set drift::coarse 2
drift::ring_deck $ring_dir free_hot 40 1.14 {0 64 10e-9 96} 24n
set fh [open [file join $ring_dir free_hot.sp]]
set ring_text [read $fh]
close $fh
check "free_ring at the point's temperature and supply" \
    {[regexp -line {^\.temp 40$} $ring_text] && [regexp -line {^Vdd vdd 0 1\.14$} $ring_text]
     && [regexp -line {^Vload vload 0 1\.14$} $ring_text]
     && [lsearch -exact [split $ring_text \n] ".include $ring::free_ring_file"] >= 0
     && [regexp -line {^Xfree drive0 dt0 dt1 dt2 dt3 dt4 dt5 dt6 ct0 ct1 ph0 vdd vload free_ring$} $ring_text]}
check "start pulse at the point's supply" \
    {[regexp -line {^Vstart drive0 0 PWL\(0 0 1n 0 1\.04n 1\.14 1\.12n 1\.14 1\.16n 0\)$} $ring_text]}
check "coarse code 2 on ct1 at the point's supply, ct0 low" \
    {[regexp -line {^Vct0 ct0 0 0$} $ring_text] && [regexp -line {^Vct1 ct1 0 1\.14$} $ring_text]}
check "detune steps from 64 to 96 at 10 ns on dt5" {[regexp -line {^Vdt5 dt5 0 PWL\(0 0 1\.0000e-08 0 1\.0050e-08 1\.14\)$} $ring_text]}
check "free_ring is the only subcircuit call, with no clock path" \
    {[regexp -all -line {^X} $ring_text] == 1 && ![regexp {clk_amp|pulse_inj|clk_buf|slicer} $ring_text]}
fails "a coarse code outside the DAC" {set drift::coarse 4; drift::ring_deck $ring_dir bad 25 1.2 {0 64} 14n}
unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
array set env $saved_env
removeDirectory ring_deck

# POINT ROWS FOR THE MODEL
set rows_file [file join [temporaryDirectory] drift_points.txt]
drift::write_points $rows_file {{110 train 25 1.2 1532.24 61.997 672.01 566.41 1} {67 hot 40 1.2 10 20 30 512.1 0}}
set fh [open $rows_file]
set written [read $fh]
close $fh
check "two rows in the model's order" \
    {$written eq "110 train 25 1.2 1532.240 61.997 672.010 566.4100 1\n67 hot 40 1.2 10.000 20.000 30.000 512.1000 0\n"}
fails "a row short of a field" {drift::write_points $rows_file {{110 train 25 1.2 1532.24 61.997 672.01 1}}}
fails "a phase that is not a number" {drift::write_points $rows_file {{110 train 25 1.2 abc 61.997 672.01 566.41 1}}}

# POINTS AROUND THE TRAINING POINT
check "both sides inside the range" {[drift::around 25 15 {-40 105}] eq {10 40}}
check "hot side clamps onto the corner and is dropped" {[drift::around 105 15 {-40 105}] eq {90}}
check "cold side clamps to the range" {[drift::around -30 15 {-40 105}] eq {-40 -15}}
