package require tcltest 2
namespace import ::tcltest::*

set bench [file join [file dirname [file dirname [file normalize [info script]]]] bench]
source [file join $bench measure.tcl]
source [file join $bench spice_run.tcl]
source [file join $bench lane_codes.tcl]
source [file join $bench blocks.tcl]

# PHASE ARITHMETIC
test circular-mean-wrap {times either side of the wrap average to the wrap} -body {
    expr {abs([lane_codes::wrap [lane_codes::circular_mean {1990 10 1995 5} 2000] 2000]) < 1e-6}
} -result 1

test circular-mean-plain {times away from the wrap give their mean} -body {
    format %.1f [lane_codes::circular_mean {400 500 600} 2000]
} -result 500.0

test circular-mean-empty {no edges fail} -body {
    lane_codes::circular_mean {} 2000
} -returnCodes error -match glob -result {*no edges*}

test wrap-sign {early and late errors keep their sign} -body {
    list [lane_codes::wrap 480 500] [lane_codes::wrap 20 500] [lane_codes::wrap -30 500] [lane_codes::wrap 250 500]
} -result {-20.0 20.0 -30.0 250.0}

test phases-latest-reference {each edge is timed from the latest reference before it} -body {
    lane_codes::phases {5 13 21 2} {0 4 8 12 16 20}
} -result {1 1 1 2}

# DECK TEXT
test pwl-bits {a stream of bits becomes edges at the bit boundaries} -body {
    spice::pwl_bits {0 1 1 0} 1e-9 1e-9 1e-10 1.2
} -result {PWL(0 0 2.0000e-09 0 2.1000e-09 1.2 4.0000e-09 1.2 4.1000e-09 0)}

test code-bits {codes come out LSB first} -body {
    list [spice::code_bits 6 4] [spice::code_bits 128 8]
} -result {{0 1 1 0} {0 0 0 0 0 0 0 1}}

# BLOCK SIMULATION HELPERS
test code-pwl-schedule {a code bit follows its schedule with 50 ps edges} -body {
    list [blocks::code_pwl {0 0 1e-8 3 2e-8 129} 0] [blocks::code_pwl {0 0 1e-8 3 2e-8 129} 7] \
        [blocks::code_pwl {0 5 1e-8 5} 2]
} -result {{PWL(0 0 1.0000e-08 0 1.0050e-08 {vdd})} {PWL(0 0 2.0000e-08 0 2.0050e-08 {vdd})} {PWL(0 {vdd})}}

test code-pwl-falling {a bit that clears falls at its step} -body {
    blocks::code_pwl {0 1 1e-9 0} 0
} -result {PWL(0 {vdd} 1.0000e-09 {vdd} 1.0500e-09 0)}

test manifest-lines {a manifest holds one name and value a line} -setup {
    set path [makeFile {} manifest.txt]
} -body {
    blocks::write_manifest $path [dict create ui_ps 500.0 corner typ]
    set fh [open $path]
    set text [read $fh]
    close $fh
    set text
} -cleanup {
    removeFile manifest.txt
} -result "ui_ps 500.0\ncorner typ\n"

proc write_delay_table {path shift} {
    # 1 V square wave on in, out the same wave shift later, 10 ps rows
    set fh [open $path w]
    puts $fh " time v(in) v(out128)"
    for {set i 0} {$i <= 1200} {incr i} {
        set t [expr {$i * 10e-12}]
        set in [expr {fmod($t, 2e-9) < 1e-9 ? 1.0 : 0.0}]
        set out [expr {$t >= $shift && fmod($t - $shift, 2e-9) < 1e-9 ? 1.0 : 0.0}]
        puts $fh "$t $in $out"
    }
    close $fh
}

test mean-delay-known {delay of a shifted square wave, tight to a few ps} -setup {
    set path [makeFile {} delay.txt]
    write_delay_table $path 1.47e-9
} -body {
    expr {abs([blocks::mean_delay $path out128 1.0] - 1.47e-9) < 6e-12}
} -cleanup {
    removeFile delay.txt
} -result 1

test mean-delay-short {a shift under a period is not taken for the next edge} -setup {
    set path [makeFile {} delay.txt]
    write_delay_table $path 0.3e-9
} -body {
    expr {abs([blocks::mean_delay $path out128 1.0] - 0.3e-9) < 6e-12}
} -cleanup {
    removeFile delay.txt
} -result 1

test mean-delay-missing {a missing table fails} -body {
    blocks::mean_delay /nonexistent/trims.txt out128 1.2
} -returnCodes error -match glob -result {*no table*}

test mean-delay-no-column {a table without the buffer's column fails} -setup {
    set path [makeFile {} delay.txt]
    write_delay_table $path 1e-9
} -body {
    blocks::mean_delay $path out64 1.0
} -cleanup {
    removeFile delay.txt
} -returnCodes error -match glob -result {*no column v(out64)*}

test clock-receiver-loads {slicer 0's clock carries its wire, slicer and latch, the other phases a first buffer stage each} -setup {
    set path [makeFile {} receiver.sp]
} -body {
    set fh [open $path w]
    blocks::clock_receiver $fh 1
    close $fh
    set fh [open $path]
    set text [read $fh]
    close $fh
    list [regexp -all -line {^Xslice0 vref vref ck0 } $text] [regexp -all -line {^Xw_ck0 ck0 0 cparasitic C=6f$} $text] \
        [regexp -all -line {^Xlatch0 op0 on0 } $text] [regexp -all -line {^Xslice[123] } $text] \
        [lsort [regexp -all -inline -line {^Xfirst_[pn]\d+ first\d+ ph\d+} $text]]
} -cleanup {
    removeFile receiver.sp
} -result {1 1 1 0 {{Xfirst_n180 first180 ph180} {Xfirst_n270 first270 ph270} {Xfirst_n90 first90 ph90} {Xfirst_p180 first180 ph180} {Xfirst_p270 first270 ph270} {Xfirst_p90 first90 ph90}}}

test clock-receiver-codes {coarse code 2 ties ct1 high and ct0 low; injection on by default, off on request} -setup {
    set path [makeFile {} receiver.sp]
} -body {
    set result {}
    foreach inject {1 0} {
        set fh [open $path w]
        blocks::clock_receiver $fh 2 $inject 1.1
        close $fh
        set fh [open $path]
        set text [read $fh]
        close $fh
        lappend result [regexp -all -inline -line {^V(?:ct\d|inj_en) .*$} $text]
    }
    lappend result [regexp -all -line {^Xpulse clk sel0 sel1 inj_en p0 p1 p2 p3 } $text] \
        [regexp -all -line {^Xdac dt0 dt1 dt2 dt3 dt4 dt5 dt6 ct0 ct1 tune } $text]
} -cleanup {
    removeFile receiver.sp
} -result {{{Vct0 ct0 0 0} {Vct1 ct1 0 1.1} {Vinj_en inj_en 0 1.1}} {{Vct0 ct0 0 0} {Vct1 ct1 0 1.1} {Vinj_en inj_en 0 0}} 1 1}

test clock-receiver-bad-coarse {a coarse code outside 0 to 3 fails} -setup {
    set path [makeFile {} receiver.sp]
} -body {
    set fh [open $path w]
    catch {blocks::clock_receiver $fh 4} message
    close $fh
    set message
} -cleanup {
    removeFile receiver.sp
} -match glob -result {*does not fit in 2 bits*}

test free-mhz-edges {ten periods of 2 ns read 500 MHz, 2.5 ns 400 MHz} -body {
    set edges {}
    set slow {}
    for {set n 0} {$n <= 10} {incr n} {
        lappend edges [expr {20e-9 + $n * 2e-9}]
        lappend slow [expr {20e-9 + $n * 2.5e-9}]
    }
    list [format %.2f [blocks::free_mhz $edges]] [format %.2f [blocks::free_mhz $slow]]
} -result {500.00 400.00}

test free-mhz-stopped {two edges are no running ring} -body {
    blocks::free_mhz {20e-9 22e-9}
} -returnCodes error -match glob -result {*does not run*}

test write-bits {streams become strings of digits and times picoseconds} -setup {
    set path [makeFile {} bits.txt]
} -body {
    blocks::write_bits $path {1 0 1} {0 0 1} {1 1 0} 100e-9 182e-9
    set fh [open $path]
    set text [read $fh]
    close $fh
    set text
} -cleanup {
    removeFile bits.txt
} -result "victim 101\nneighbour_a 001\nneighbour_b 110\nwindow_start_ps 100000.0\nwindow_stop_ps 182000.0\n"

test write-bits-garbled {a stream with another value fails} -body {
    blocks::write_bits /tmp/unused.txt {1 0 2} {0} {1} 0 1
} -returnCodes error -match glob -result {*neither 0 nor 1*}

# CODES
test codes-known {name value lines become a dict, blank lines skipped} -body {
    blocks::codes "phase_sel 2\n\ndetune 68\nstatus DONE\n" {phase_sel detune}
} -result {phase_sel 2 detune 68 status DONE}

test codes-missing {a code the caller needs must be there} -body {
    blocks::codes "phase_sel 2\n" {phase_sel detune}
} -returnCodes error -match glob -result {*no code detune*}

test codes-garbled {a line of three words fails} -body {
    blocks::codes "phase_sel 2\ndetune 68 1\n" {phase_sel detune}
} -returnCodes error -match glob -result {*unreadable code line: detune 68 1*}

test codes-unbalanced {a line that is no Tcl list fails} -body {
    blocks::codes "phase_sel \{2\n" {phase_sel}
} -returnCodes error -match glob -result {*unreadable code line*}

test model-garbled {a model command on a missing input folder fails} -body {
    blocks::model budget /nonexistent/inputs /nonexistent/codes.txt
} -returnCodes error -match glob -result {*python3 -m model budget*failed*}

# LOG PARSING OF THE CODE PICK
# spice::run is replaced by one that writes a given log, so no simulator runs.
proc fake_run {text} {
    set ::fake_log $text
    rename ::spice::run ::spice::run_real
    proc ::spice::run {dir deck} {
        set fh [open [file join $dir [file rootname $deck].log] w]
        puts $fh $::fake_log
        close $fh
        return 1.5
    }
}
proc real_run {} {
    rename ::spice::run {}
    rename ::spice::run_real ::spice::run
}

test free-mhz-known {ten periods over 20 ns read 500 MHz} -setup {
    set dir [makeDirectory free]
    fake_run "free_result 1.0e-8 3.0e-8"
} -body {
    set result [lane_codes::free_mhz $dir header.spice cells.spice 1.2 44 1]
    list [format %.1f [dict get $result mhz]] [dict get $result cpu]
} -cleanup {
    real_run
    removeDirectory free
} -result {500.0 1.5}

test free-mhz-dead {a ring with no edges fails} -setup {
    set dir [makeDirectory free]
    fake_run "no measure"
} -body {
    lane_codes::free_mhz $dir header.spice cells.spice 1.2 44 1
} -cleanup {
    real_run
    removeDirectory free
} -returnCodes error -match glob -result {*does not oscillate*}

test trim-step-known {delay per code from codes 64 and 192} -setup {
    set dir [makeDirectory trim]
    fake_run "trim_step_result 1.25e-9 1.634e-9"
} -body {
    format %.3e [dict get [lane_codes::trim_step $dir header.spice cells.spice {vdd 1.2}] step]
} -cleanup {
    real_run
    removeDirectory trim
} -result 3.000e-12

test trim-step-falling {a delay that falls with code fails} -setup {
    set dir [makeDirectory trim]
    fake_run "trim_step_result 1.69e-9 1.25e-9"
} -body {
    lane_codes::trim_step $dir header.spice cells.spice {vdd 1.2}
} -cleanup {
    real_run
    removeDirectory trim
} -returnCodes error -match glob -result {*does not rise*}

test trim-step-garbled {a log without the result line fails} -setup {
    set dir [makeDirectory trim]
    fake_run "trim_step_result 1.2e-9"
} -body {
    lane_codes::trim_step $dir header.spice cells.spice {vdd 1.2}
} -cleanup {
    real_run
    removeDirectory trim
} -returnCodes error -match glob -result {*printed no delays*}

# FREE-RUNNING COUNT
# spice::run is replaced by one that writes ph0 of a ring whose period follows
# the deck's coarse and fine code, or a stopped ring for the code in ::dead.
proc fake_ring {} {
    rename ::spice::run ::spice::run_real
    proc ::spice::run {dir deck} {
        regexp {free_c(\d)_(\d+)} $deck -> coarse fine
        set fh [open [file join $dir $deck]]
        set ::free_deck [read $fh]
        close $fh
        set mhz [expr {400.0 + 50.0 * $coarse + $fine}]
        set period [expr {1e-6 / $mhz}]
        set fh [open [file join $dir [file rootname $deck].txt] w]
        puts $fh " time v(ph0)"
        for {set t 18e-9} {$t < 40e-9} {set t [expr {$t + 10e-12}]} {
            set high [expr {fmod($t, $period) < $period / 2}]
            if {"$coarse $fine" eq $::dead} {
                set high 0
            }
            puts $fh [format "%.6e %.3f" $t [expr {$high ? 1.2 : 0.0}]]
        }
        close $fh
        return 2.0
    }
}
proc real_ring {} {
    rename ::spice::run {}
    rename ::spice::run_real ::spice::run
}

test free-counts-known {each deck reads its own MHz, in the table's order} -setup {
    set dir [makeDirectory counts]
    set ::dead {}
    fake_ring
} -body {
    lassign [blocks::free_counts $dir header.spice cells.spice {vdd 1.2} $dir] cpu table
    set fh [open [file join $dir free_counts.txt]]
    set text [read $fh]
    close $fh
    list $cpu [lmap row $table {format "%d %d %.0f" {*}$row}] [llength [split [string trim $text] \n]]
} -cleanup {
    real_ring
    removeDirectory counts
} -result {16.0 {{0 32 432} {0 96 496} {1 32 482} {1 96 546} {2 32 532} {2 96 596} {3 32 582} {3 96 646}} 8}

test free-counts-ring-alone {the deck holds free_ring, its start pulse and its codes only} -setup {
    set dir [makeDirectory counts]
    set ::dead {}
    fake_ring
} -body {
    blocks::free_counts $dir header.spice cells.spice {vdd 1.2} $dir
    set cards [lsearch -all -inline -regexp [split $::free_deck \n] {^[VRCX]}]
    list [lsearch -exact [split $::free_deck \n] ".include $ring::free_ring_file"] \
        [lsearch -all -inline -regexp $cards {^X}] [regexp {clk_amp|pulse_inj|clk_buf|slicer} $::free_deck] \
        [regexp -line {^Vstart drive0 0 PWL\(0 0 1n 0 1\.04n \{vdd\} 1\.12n \{vdd\} 1\.16n 0\)$} $::free_deck] \
        [regexp -line {^Vct0 ct0 0 \{vdd\}$} $::free_deck] [regexp -line {^Vct1 ct1 0 \{vdd\}$} $::free_deck] \
        [regexp -line {^Vdt4 dt4 0 0$} $::free_deck] [regexp -line {^Vdt5 dt5 0 \{vdd\}$} $::free_deck] [llength $cards]
} -cleanup {
    real_ring
    removeDirectory counts
} -result {3 {{Xfree drive0 dt0 dt1 dt2 dt3 dt4 dt5 dt6 ct0 ct1 ph0 vdd vload free_ring}} 0 1 1 1 1 1 13}

test free-counts-stopped {a ring that stops at one code fails} -setup {
    set dir [makeDirectory counts]
    set ::dead {2 96}
    fake_ring
} -body {
    blocks::free_counts $dir header.spice cells.spice {vdd 1.2} $dir
} -cleanup {
    real_ring
    removeDirectory counts
} -returnCodes error -match glob -result {*does not run*}

cleanupTests
