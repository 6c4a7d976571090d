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
# clk_amp's replica bias settles within 20 ns, the ring locks within the next 20
set settle 40e-9
set words_run 30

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
set total_bits [expr {$words_run * 8}]
set sent [measure::prbs7 $total_bits]
set neighbour_a [measure::prbs7 $total_bits 0x35]
set neighbour_b [lreverse [measure::prbs7 $total_bits 0x4b]]
set tstop [expr {$words_run * $word + 2e-9}]

set deck [open [file join $dir lane.sp] w]
puts $deck "Becil lane, corner $env(SIGNOFF_CORNER)"
puts $deck ".include $env(SIGNOFF_HEADER)"
puts $deck ".include $cells"
puts $deck ".include [file join $root spice tx.sp]"
puts $deck ".include [file join $root spice rx.sp]"
puts $deck ".include [file join $root spice lane.sp]"
puts $deck ".include [file join $root bench line3.sp]"
puts $deck ""
puts $deck "* SUPPLIES"
puts $deck "Vdd_tx vdd_tx 0 {vdd}"
puts $deck "Vdd_clk vdd_clk 0 {vdd}"
puts $deck "Vdd_rx vdd_rx 0 {vdd}"
puts $deck "Vdd_bench vdd_bench 0 {vdd}"
puts $deck "Vtt_d vtt_d 0 {vtt}"
puts $deck "Vtt_c vtt_c 0 {vtt}"
puts $deck "Vtt_n vtt_n 0 {vtt}"
puts $deck "Vref_s vref_s 0 {vref}"
puts $deck "Rref vref_s vref 50"
puts $deck ""
puts $deck "* TX CLOCKS AND DATA, PRBS7"
lane_codes::tx_sources $deck $sent $timing
puts $deck ""
puts $deck "* CHANNELS, data and forwarded clock, each with two neighbours"
puts $deck "Xline_d near_a tx_pad_d near_b far_a rx_pad_d far_b 0 line3"
puts $deck "Xline_c near_c tx_pad_c near_e far_c rx_pad_c far_e 0 line3"
set launch [expr {[dict get $timing tx_clk_delay] + [dict get $timing tx_data_delay]}]
foreach {net bits} [list near_a $neighbour_a near_b $neighbour_b near_c [lrange $neighbour_b 7 end] near_e [lrange $neighbour_a 11 end]] {
    puts $deck "V$net ${net}_s 0 [spice::pwl_bits $bits $launch $ui $neighbour_edge "{vdd}"]"
    puts $deck "R$net ${net}_s $net 50"
    puts $deck "Xesd_$net $net vdd_bench 0 pad_esd"
}
foreach net {far_a far_b far_c far_e} {
    puts $deck "Xterm_$net $net vtt_n 0 rx_term"
    puts $deck "Xesd_$net $net vdd_bench 0 pad_esd"
}
puts $deck ""
puts $deck "* CODES"
puts $deck "Vcal cal 0 0"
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
    puts $deck "V$net $net 0 [expr {$bit ? {{vdd}} : 0}]"
}
puts $deck ""
puts $deck "* LANE"
# in the lane's port order, which groups the slicer trims before the clock trims
set code_nets {sel0 sel1 inj_en dt0 dt1 dt2 dt3 dt4 dt5 dt6 ct0 ct1}
foreach prefix {s c} width {6 8} {
    for {set k 0} {$k < 4} {incr k} {
        for {set i 0} {$i < $width} {incr i} {
            lappend code_nets $prefix${k}t$i
        }
    }
}
puts $deck "Xlane d0 d1 d2 d3 d4 d5 d6 d7 clk250_tx ck0 ck90 ck180 ck270"
puts $deck "+ tx_pad_d tx_pad_c rx_pad_d rx_pad_c vtt_d vtt_c vref cal [join $code_nets { }]"
puts $deck "+ q0 q1 q2 q3 q4 q5 q6 q7 rx_clk250 vdd_tx vdd_clk vdd_rx 0 lane"
puts $deck "* about 5 fF of logic input on each output"
foreach net {q0 q1 q2 q3 q4 q5 q6 q7 rx_clk250} {
    puts $deck "Xload_$net $net 0 cparasitic C=5f"
}
puts $deck ""
puts $deck ".control"
puts $deck "set wr_singlescale"
puts $deck "set wr_vecnames"
puts $deck "option numdgt=7"
puts $deck "save v(rx_pad_d) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(rx_clk250) i(vdd_tx) i(vdd_clk) i(vdd_rx) i(vtt_d) i(vtt_c)"
puts $deck "tran 5p $tstop 0 20p"
puts $deck "linearize"
puts $deck "wrdata lane.txt v(rx_pad_d) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(rx_clk250) i(vdd_tx) i(vdd_clk) i(vdd_rx) i(vtt_d) i(vtt_c)"
puts $deck ".endc"
puts $deck ".end"
close $deck

set cpu [spice::run $dir lane.sp]
puts [format "lane_cpu_s = %.1f" $cpu]
puts "cpu_s_per_ns = [format %.3f [expr {$cpu / ($tstop * 1e9)}]]"

# MEASUREMENTS
set table [measure::read_table [file join $dir lane.txt]]
set times [measure::column $table time]

set received [measure::sample_words $table v(rx_clk250) {v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)} [expr {$vdd / 2}] $settle]
# the last word may be cut by the end of the run
set received [lrange $received 0 end-8]
set result [measure::compare_bits $sent $received]
puts "errors = [dict get $result errors]"
puts "bits = [dict get $result bits]"
puts "latency_bits = [dict get $result offset]"

set eye [measure::eye_height $times [measure::column $table v(rx_pad_d)] $ui $vtt $settle [lindex $times end]]
puts "eye_mv = [format %.1f [expr {$eye * 1e3}]]"

# MODEL AGAINST TRANSISTORS
# the model's pad eye of the very streams that the lane ran, over the same window
set bits_file [file join $dir lane_bits.txt]
blocks::write_bits $bits_file $sent $neighbour_a $neighbour_b $settle [lindex $times end]
if {![regexp {eye_mv = ([-0-9.eE+]+)} [step lane_eye {blocks::model lane_eye $inputs $bits_file}] -> model_eye]} {
    puts stderr "lane: the model printed no lane eye"
    exit 1
}
puts "model_eye_mv = $model_eye"
puts "model_error_pct = [format %.2f [expr {100.0 * abs($model_eye - $eye * 1e3) / ($eye * 1e3)}]]"

# ENERGY
# Supply currents flow into the + node, so a source that delivers power reads negative.
set t_start $settle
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
