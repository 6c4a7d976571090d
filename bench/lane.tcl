#!/usr/bin/env tclsh

set bench_dir [file dirname [file normalize [info script]]]
set root [file dirname $bench_dir]
source [file join $bench_dir measure.tcl]
source [file join $bench_dir spice_run.tcl]

# ENVIRONMENT
foreach name {HEADER NETLIST DIR VDD VTT VREF CORNER} {
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
        puts stderr "lane: SIGNOFF_$name is not set"
        exit 1
    }
}
set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set vtt $env(SIGNOFF_VTT)
file mkdir $dir
spice::write_init $dir

# ARGUMENTS
# The first argument names the bench: model runs the jitter transfer and the
# budget at the trained codes and stops, lane leaves them out and goes on to
# the whole transistor lane on those codes.
# --stand-in CELLS swaps the named cells for the behavioural stand-ins of
# bench/behavioural.sp, to isolate a failing block (make lane-isolate); no
# sign-off configuration passes it.
set stand_ins {}
set arguments [lassign $argv bench]
if {$bench ni {model lane}} {
    puts stderr "lane: the first argument must be model or lane"
    exit 1
}
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments option]
    switch -- $option {
        --stand-in {
            if {[llength $arguments] == 0} {
                puts stderr "lane: --stand-in needs a list of cells"
                exit 1
            }
            set arguments [lassign $arguments stand_ins]
        }
        default {
            puts stderr "lane: unknown argument $option"
            exit 1
        }
    }
}
set cells [spice::cells_file $env(SIGNOFF_NETLIST) $stand_ins [file join $dir lane_cells.spice]]

# TIMING OF THE BENCH
set ui 500e-12
set word 4e-9
set neighbour_edge 60e-12
# At ff, 1.14 V, 105 C the receive clock locks at about 62 ns, where 30 words
# left 120 bits after lock; 36 words keep 127 bits up to a lock at about 80 ns.
set words_run 36

# The lane deck starts from power-on: supplies ramp from 0 over power_ramp, and
# every bench source waits power_on, a whole number of words, before its
# first edge. Bits are compared from the measured lock of rx_clk250 and the
# slicer clocks, whose rising edges must stay within lock_tolerance of their
# final phase.
set power_ramp 3e-9
set power_on 4e-9
set lock_tolerance 25e-12

# CODES FROM THE LOGIC, TRAINED ON THE MODEL
source [file join $bench_dir lane_codes.tcl]
source [file join $bench_dir blocks.tcl]
set timing [blocks::tx_timing $vdd $vtt]
set cpu_start [spice::children_cpu]
set code_names {phase_sel detune coarse trim0 trim1 trim2 trim3 clk_trim0 clk_trim1 clk_trim2 clk_trim3}

# A failed step ends the bench; the CPU seconds of each are printed with the
# model's figures.
set step_cpu {}
proc step {name script} {
    global step_cpu
    set before [spice::children_cpu]
    if {[catch {uplevel 1 $script} message]} {
        puts stderr "lane: $name failed: $message"
        exit 1
    }
    dict set step_cpu $name [expr {[spice::children_cpu] - $before}]
    return $message
}

set inputs [file join $dir model_inputs]
set tables [file join $dir tables]
set codes_file [file join $dir codes.txt]
step blocks {
    blocks::run $dir $env(SIGNOFF_HEADER) $cells $timing $inputs
}
step tables {
    blocks::model tables $inputs $tables
}
# tb/train.tcl refuses a garbled codes file and any status but DONE
step training {
    exec tclsh [file join $root tb train.tcl] $tables $codes_file [file join $dir training.csv] 2>@1
}
if {[catch {
    set fh [open $codes_file]
    set text [read $fh]
    close $fh
    blocks::codes $text $code_names
} codes]} {
    puts stderr "lane: $codes"
    exit 1
}
foreach name $code_names {
    puts "$name = [dict get $codes $name]"
}

# JITTER TRANSFER AND BUDGET AT THE TRAINED CODES
if {$bench eq "model"} {
    step jitter {
        blocks::jitter $dir $env(SIGNOFF_HEADER) $cells $timing $codes $inputs
    }
    set budget [step budget {
        blocks::model budget $inputs $codes_file
    }]
}
dict for {name seconds} [dict merge $step_cpu $blocks::deck_cpu] {
    puts [format "%s_cpu_s = %.1f" $name $seconds]
}
if {$bench eq "model"} {
    foreach line [split $budget \n] {
        if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> name value]} {
            puts "$name = $value"
        } elseif {[string trim $line] ne ""} {
            puts stderr "lane: unparsed model line: $line"
            exit 1
        }
    }
}
puts [format "codes_cpu_s = %.1f" [expr {[spice::children_cpu] - $cpu_start}]]
if {$bench eq "model"} {
    puts [format "cpu_s = %.1f" [expr {[spice::children_cpu] - $cpu_start}]]
    exit 0
}

# LANE DECK
# bench/lane_bench.sp holds the circuit; the sources that the codes and bit
# streams set are written here
set total_bits [expr {$words_run * 8}]
set sent [measure::prbs7 $total_bits]
set neighbour_a [measure::prbs7 $total_bits 0x35]
set neighbour_b [lreverse [measure::prbs7 $total_bits 0x4b]]
set tstop [expr {$power_on + $words_run * $word + 2e-9}]

set sources [open [file join $dir lane_sources.sp] w]
puts $sources "* Written by bench/lane.tcl"
puts $sources ".param power_ramp=$power_ramp"
puts $sources ""
puts $sources "* TX CLOCKS AND DATA, PRBS7"
lane_codes::tx_sources $sources $sent [dict merge $timing [dict create power_on $power_on ramp $power_ramp]]
puts $sources ""
puts $sources "* NEIGHBOURS"
set launch [expr {$power_on + [dict get $timing tx_clk_delay] + [dict get $timing tx_data_delay]}]
foreach {net bits} [list near_a $neighbour_a near_b $neighbour_b near_c [lrange $neighbour_b 7 end] near_e [lrange $neighbour_a 11 end]] {
    puts $sources "V$net ${net}_s 0 [spice::pwl_bits $bits $launch $ui $neighbour_edge "{vdd}" $power_ramp]"
}
puts $sources ""
puts $sources "* CODES"
set levels {}
lappend levels sel0 [expr {[dict get $codes phase_sel] & 1}] sel1 [expr {([dict get $codes phase_sel] >> 1) & 1}]
# injection stays on in every transistor run of the lane
lappend levels inj_en 1
foreach bit [spice::code_bits [dict get $codes detune] 7] i {0 1 2 3 4 5 6} {
    lappend levels dt$i $bit
}
foreach bit [spice::code_bits [dict get $codes coarse] 2] i {0 1} {
    lappend levels ct$i $bit
}
for {set k 0} {$k < 4} {incr k} {
    foreach bit [spice::code_bits [dict get $codes trim$k] 6] i {0 1 2 3 4 5} {
        lappend levels s${k}t$i $bit
    }
    foreach bit [spice::code_bits [dict get $codes clk_trim$k] 8] i {0 1 2 3 4 5 6 7} {
        lappend levels c${k}t$i $bit
    }
}
foreach {net bit} $levels {
    puts $sources "V$net $net 0 [expr {$bit ? {PWL(0 0 {power_ramp} {vdd})} : 0}]"
}
close $sources

# the four slicer clocks inside the receiver, for the start-up
set slicer_clocks {ck0 ck90 ck180 ck270}
set saved "v(rx_pad_d) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(rx_clk250)"
foreach clock $slicer_clocks {
    append saved " v(xlane.xrx.$clock)"
}
append saved " i(vdd_tx) i(vdd_clk) i(vdd_rx) i(vtt_d) i(vtt_c)"
set deck [open [file join $dir lane.sp] w]
puts $deck "Becil lane, corner $env(SIGNOFF_CORNER)"
puts $deck ".include $env(SIGNOFF_HEADER)"
puts $deck ".include $cells"
foreach file {spice/tx.sp spice/rx.sp spice/lane.sp bench/line3.sp} {
    puts $deck ".include [file join $root $file]"
}
puts $deck ".include lane_sources.sp"
puts $deck ".include [file join $root bench lane_bench.sp]"
puts $deck ""
puts $deck ".control"
puts $deck "set wr_singlescale"
puts $deck "set wr_vecnames"
puts $deck "option numdgt=7"
puts $deck "save $saved"
puts $deck "tran 5p $tstop 0 20p uic"
puts $deck "linearize"
puts $deck "wrdata lane.txt $saved"
puts $deck ".endc"
puts $deck ".end"
close $deck

if {[catch {spice::run $dir lane.sp} cpu]} {
    puts stderr "lane: $cpu"
    exit 1
}
puts [format "lane_cpu_s = %.1f" $cpu]
puts "cpu_s_per_ns = [format %.3f [expr {$cpu / ($tstop * 1e9)}]]"

# MEASUREMENTS
set table [measure::read_table [file join $dir lane.txt]]
set times [measure::column $table time]

# start-up: the latest lock of rx_clk250 and the four slicer clocks. At fast
# rx_clk250 alone locked at 25.70 ns and the first word read after it held an
# error, so every clock that decides or retimes a bit must be settled.
set clocks [list [list rx_clk250 [measure::crossings $times [measure::column $table v(rx_clk250)] [expr {$vdd / 2}] rise] $word]]
foreach clock $slicer_clocks {
    lappend clocks [list $clock [measure::crossings $times [measure::column $table v(xlane.xrx.$clock)] [expr {$vdd / 2}] rise] [expr {$word / 2}]]
}
if {[catch {measure::lock_all $clocks $lock_tolerance [lindex $times end]} lock]} {
    puts stderr "lane: [string map {"measure: clock " ""} $lock]"
    exit 1
}
set startup [dict get $lock time]
puts "startup_ns = [format %.2f [expr {$startup * 1e9}]]"
dict for {clock time} [dict get $lock times] {
    puts "lock_${clock}_ns = [format %.2f [expr {$time * 1e9}]]"
}
puts "lock_edges = [dict get $lock edges]"
puts "lock_wander_ps = [format %.1f [expr {[dict get $lock wander] * 1e12}]]"

set received [measure::sample_words $table v(rx_clk250) {v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)} [expr {$vdd / 2}] [expr {$startup + $word / 2}]]
# the last word may be cut by the end of the run
set received [lrange $received 0 end-8]
set result [measure::compare_bits $sent $received]
puts "errors = [dict get $result errors]"
puts "bits = [dict get $result bits]"
puts "latency_bits = [dict get $result offset]"

set eye [measure::eye_height $times [measure::column $table v(rx_pad_d)] $ui $vtt $startup [lindex $times end]]
puts "eye_mv = [format %.1f [expr {$eye * 1e3}]]"

# MODEL AGAINST TRANSISTORS
# the model's pad eye of the very streams that the lane ran, over the same
# window; the model's streams start power_on earlier than the deck's
set bits_file [file join $dir lane_bits.txt]
blocks::write_bits $bits_file $sent $neighbour_a $neighbour_b [expr {$startup - $power_on}] [expr {[lindex $times end] - $power_on}]
if {![regexp {eye_mv = ([-0-9.eE+]+)} [step lane_eye {blocks::model lane_eye $inputs $bits_file}] -> model_eye]} {
    puts stderr "lane: the model printed no lane eye"
    exit 1
}
puts "model_eye_mv = $model_eye"
puts "model_error_pct = [format %.2f [expr {100.0 * abs($model_eye - $eye * 1e3) / ($eye * 1e3)}]]"

# ENERGY
# Supply currents flow into the + node, so a source that delivers power reads negative.
set t_start $startup
set t_stop [lindex $times end]
set seconds [expr {$t_stop - $t_start}]
set bits_window [expr {$seconds / $ui}]
set energy 0.0
foreach {column share} {i(vdd_tx) 1.0 i(vdd_rx) 1.0 i(vdd_clk) 0.0625} {
    set current [lmap i [measure::column $table $column] {expr {-$i}}]
    set part [expr {$share * $vdd * [measure::integrate $times $current $t_start $t_stop]}]
    puts "[string map {i( e_ ) _pj} $column] = [format %.3f [expr {$part / $bits_window * 1e12}]]"
    set energy [expr {$energy + $part}]
}
# vtt as a push-pull regulator on vdd: vdd times the current it sources;
# the clock line's termination is shared like its driver
foreach {column share} {i(vtt_d) 1.0 i(vtt_c) 0.0625} {
    set sourced [lmap i [measure::column $table $column] {expr {-$i}}]
    set part [expr {$share * $vdd * [measure::integrate $times $sourced $t_start $t_stop positive]}]
    puts "[string map {i( e_ ) _pj} $column] = [format %.3f [expr {$part / $bits_window * 1e12}]]"
    set energy [expr {$energy + $part}]
}
puts "energy_pj = [format %.3f [expr {$energy / $bits_window * 1e12}]]"
puts [format "cpu_s = %.1f" [expr {[spice::children_cpu] - $cpu_start}]]
