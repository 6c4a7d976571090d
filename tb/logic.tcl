#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set tables_root [file join $root tests cases]
set table_files {offset.txt phase.txt trim.txt eye.txt params.txt coarse.txt}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "logic: $tool not found"
        exit 1
    }
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir $env(SIGNOFF_DIR)
} else {
    set dir [file join $root build logic]
}
file mkdir $dir

# CASES: name, tables, bench arguments
# The corner cases train on the model's tables of the signoff run. The drift
# of the requests is 15 C of the ring at that run's MHz/C and DAC MHz a code
# (runs/lane_typ.txt, runs/lane_fast.txt), because a locked code of the phase
# table holds the locked frequency, not the free-running one.
# The clock-to-data shifts are multiples of 312.5 ps around the 2 ns circle,
# so that no two of them fall on the same place in the UI.
set cases [list \
    [list typ          model_typ          {+followup=yes +ring_mhz_per_c=0.9283 +dac_mhz_per_code=2.048 +coarse_override}] \
    [list slow         model_slow         {}] \
    [list fast         model_fast         {+followup=retrain +ring_mhz_per_c=1.184 +dac_mhz_per_code=2.493}] \
    [list two_lanes    model_typ          {+two_lanes +shift=0 +shift1=1250 +name0=delay_0000 +name1=delay_1250}] \
    [list delay_0188   model_typ          {+shift=187.5}] \
    [list delay_0313   model_typ          {+shift=312.5}] \
    [list delay_0625   model_typ          {+shift=625}] \
    [list delay_0938   model_typ          {+shift=937.5}] \
    [list delay_1563   model_typ          {+shift=1562.5}] \
    [list delay_1875   model_typ          {+shift=1875}] \
    [list offset_range logic/offset_range {+expect_flags=1 +bound=3300}] \
    [list stopped      logic/stopped      {}] \
    [list lock21       logic/lock21       {+clean_ratio}] \
    [list no_eye       logic/no_eye       {+expect_flags=2}] \
    [list no_edges     logic/no_edges     {+expect_flags=4 +expect_status=2}] \
    [list watchdog     model_typ          {+expect_flags=8 +watchdog=16 +bound=4200}] \
    [list fifo_slip    model_typ          {+slip}] \
    [list stuck_zero   model_typ          {+stuck_zero +expect_flags=2}] \
    [list settle_fail  model_typ          {+settle_fail +expect_flags=2}] \
    [list settle_burst model_typ          {+settle_burst +expect_flags=2}] \
    [list trim_fail    model_typ          {+trim_fail +expect_flags=2}] \
    [list coarse_low   logic/coarse_low   {}] \
    [list coarse_high  logic/coarse_high  {}] \
    [list coarse_none  logic/coarse_none  {+expect_flags=32 +bound=6600}] \
    [list coarse_stop  logic/coarse_stop  {+expect_flags=8 +bound=3000}] \
]

foreach case $cases {
    set folder [file join $tables_root [lindex $case 1]]
    foreach name $table_files {
        if {![file readable [file join $folder $name]]} {
            puts stderr "logic: missing table [file join $folder $name]"
            exit 1
        }
    }
}

set clock_ticks [exec getconf CLK_TCK]
proc children_cpu {} {
    set fh [open /proc/self/stat]
    set fields [split [lindex [split [read $fh] )] 1]]
    close $fh
    # cutime and cstime of the finished children, after the state field
    return [expr {([lindex $fields 14] + [lindex $fields 15]) / double($::clock_ticks)}]
}

proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        puts stderr "logic: [lindex $args 0] failed, see $log"
        if {[file exists $log]} {
            set fh [open $log]
            puts stderr [string trim [read $fh]]
            close $fh
        }
        exit 1
    }
    set fh [open $log]
    set text [read $fh]
    close $fh
    if {[regexp {(?m)^(VVP ERROR|FATAL|ERROR)} $text]} {
        puts stderr "logic: errors in $log"
        puts stderr [string trim $text]
        exit 1
    }
    return $text
}

# BUILD
# The training bench holds two lanes, the most that it models, to keep the
# bench near its CPU target; the reset test holds all sixteen.
set rtl [lsort [glob [file join $root rtl *.sv]]]
run [file join $dir build_train.log] iverilog -g2012 -Pbecil_tb.LANES=2 -o [file join $dir train.vvp] \
    {*}$rtl [file join $root tb becil_lane_model.sv] [file join $root tb becil_tb.sv]
run [file join $dir build_fifo.log] iverilog -g2012 -o [file join $dir fifo.vvp] {*}$rtl [file join $root tb fifo_tb.sv]
run [file join $dir build_reset.log] iverilog -g2012 -o [file join $dir reset.vvp] {*}$rtl [file join $root tb reset_tb.sv]

# CASES
set results {}
set failures 0

proc collect {name text cpu} {
    global results failures
    set found 0
    foreach {line status} [regexp -all -inline -line {^case \S+ (pass|MISS).*$} $text] {
        lappend results "$line run_cpu_s=[format %.1f $cpu]"
        if {$status ne "pass"} {incr failures}
        incr found
    }
    if {$found == 0} {
        puts stderr "logic: case $name printed no result"
        exit 1
    }
}

foreach case $cases {
    lassign $case name folder arguments
    set start [children_cpu]
    set text [run [file join $dir $name.log] vvp -n [file join $dir train.vvp] +case=$name \
                  +tables=[file join $tables_root $folder] {*}$arguments]
    collect $name $text [expr {[children_cpu] - $start}]
}

set start [children_cpu]
set text [run [file join $dir fifo.log] vvp -n [file join $dir fifo.vvp] +words=10000]
collect fifo_phase_walk $text [expr {[children_cpu] - $start}]

set text [run [file join $dir reset.log] vvp -n [file join $dir reset.vvp]]
if {![regexp -line {^x_outputs = (\d+)$} $text -> x_outputs]} {
    puts stderr "logic: reset test printed no x_outputs"
    exit 1
}
foreach line [regexp -all -inline -line {^unknown .*$} $text] {lappend results $line}

# REPORT
foreach line $results {puts $line}
puts "cases = [llength [lsearch -all -regexp $results {^case }]]"
puts "failures = $failures"
puts "x_outputs = $x_outputs"
puts "cpu_s = [format %.1f [children_cpu]]"
