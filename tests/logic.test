package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set generator [file join $root tests cases logic make_tables.tcl]
set train [file join $root tb train.tcl]
set scratch [makeDirectory logic_scratch]

proc read_lines {path} {
    set fh [open $path]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    return $lines
}

proc write_lines {path lines} {
    set fh [open $path w]
    puts -nonewline $fh [join $lines \n]\n
    close $fh
}

proc copy_tables {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file copy [file join $::scratch typ] $folder
    return $folder
}

# runs train.tcl and returns its exit code and output
proc train {args} {
    set status [catch {exec tclsh $::train {*}$args 2>@1} output options]
    if {$status} {
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    return [list 0 $output]
}

exec tclsh $generator $scratch typ offset_range

# SYNTHETIC TABLES
test tables-lines {every file has its contract's line count} -body {
    lmap name {offset phase trim eye} {llength [read_lines [file join $scratch typ $name.txt]]}
} -result {256 512 256 500}

test tables-offset {slicer 0 at typ: 12 mV raw, 1.3 mV a code, zero crossing between codes 22 and 23} -body {
    set lines [read_lines [file join $scratch typ offset.txt]]
    list [lindex $lines 22] [lindex $lines 23] [lindex $lines 32]
} -result {{0 22 -1076} {0 23 221} {0 32 12009}}

test tables-lock {typ locks from code 22 to 66 at every phase_sel, +-55 MHz about code 44} -body {
    set locked {}
    foreach line [read_lines [file join $scratch typ phase.txt]] {
        if {[lindex $line 2] == 0} {dict lappend locked [lindex $line 0] [lindex $line 1]}
    }
    lmap sel {0 1 2 3} {list [lindex [dict get $locked $sel] 0] [lindex [dict get $locked $sel] end]}
} -result {{22 66} {22 66} {22 66} {22 66}}

test tables-phase-order {phase_sel 1 sits 500 ps after phase_sel 0 at the same code} -body {
    set lines [read_lines [file join $scratch typ phase.txt]]
    set t0 [lindex [lindex $lines 44] 4]
    set t1 [lindex [lindex $lines [expr {128 + 44}]] 4]
    format %.2f [expr {fmod($t1 - $t0 + 2000.0, 2000.0)}]
} -result 500.00

test tables-eye {eye centre at 180 ps with 300 mV, closed 137.5 ps after it} -body {
    set lines [read_lines [file join $scratch typ eye.txt]]
    set best [lindex [lsort -real -decreasing -index 1 $lines] 0]
    list $best [format %.0f [lindex [lindex $lines [expr {180 + 138}]] 1]]
} -result {{180 300.000} -2}

test tables-trim {clock trim is 0 at code 128 and 3.4 ps a code} -body {
    set lines [read_lines [file join $scratch typ trim.txt]]
    list [lindex $lines 128] [lindex $lines 129] [lindex $lines 127]
} -result {{128 0.000} {129 3.401} {127 -3.401}}

test tables-unknown {an unknown case fails} -body {
    catch {exec tclsh $generator $scratch nocase 2>@1} output
} -result 1

# TRAINING, known answers from the typ tables
# trim k is the highest code whose threshold is below zero: offsets 12.0,
# -18.0, 6.5 and -9.0 mV at 1.3 mV a code from 32 give 22, 45, 27 and 38.
# At detune 38 the ring runs 15 MHz slow, so slicer 0's edge sits 53.7 ps
# late at 1653.7 ps, 26.3 ps before the eye centre at 180 ps (mod 500), which
# is 7.7 trim codes: clock trim 136.
test train-typ {typ tables give the hand-derived codes} -body {
    lassign [train [file join $scratch typ] [file join $scratch codes.txt] [file join $scratch trace.csv]] status
    set codes [join [read_lines [file join $scratch codes.txt]]]
    list $status [dict get $codes phase_sel] [dict get $codes detune] \
        [lmap k {0 1 2 3} {dict get $codes trim$k}] [dict get $codes clk_trim0] \
        [dict get $codes status] [dict get $codes flags]
} -result {0 0 38 {22 45 27 38} 136 DONE none}

test train-trace {the trace has a header and a line for every sweep setting} -body {
    set lines [read_lines [file join $scratch trace.csv]]
    list [lindex $lines 0] [llength [lsearch -all $lines *,sweep,*]]
} -result {cycle,step,phase_sel,detune,slicer,trim,clk_trim,words,ones,slip,error,result 512}

test train-fail {a lane in FAIL exits non-zero unless allowed} -body {
    set folder [file join $scratch offset_range]
    lassign [train $folder [file join $scratch fail.txt]] refused
    lassign [train --allow-fail $folder [file join $scratch fail.txt]] allowed
    set codes [join [read_lines [file join $scratch fail.txt]]]
    list $refused $allowed [dict get $codes status] [dict get $codes flags]
} -result {1 0 FAIL offset_range}

# BROKEN INPUTS
test train-missing {a missing table fails} -body {
    set folder [copy_tables missing]
    file delete [file join $folder trim.txt]
    lindex [train $folder [file join $scratch codes_missing.txt]] 0
} -result 1

test train-short {a phase table one line short fails} -body {
    set folder [copy_tables short]
    set path [file join $folder phase.txt]
    write_lines $path [lrange [read_lines $path] 0 end-1]
    lassign [train $folder [file join $scratch codes_short.txt]] status output
    list $status [string match *garbled* $output]
} -result {1 1}

test train-text {a word in place of a number fails} -body {
    set folder [copy_tables text]
    set path [file join $folder offset.txt]
    set lines [read_lines $path]
    write_lines $path [lreplace $lines 10 10 "0 10 high"]
    lassign [train $folder [file join $scratch codes_text.txt]] status output
    list $status [string match *garbled* $output]
} -result {1 1}

test train-order {lines out of order fail} -body {
    set folder [copy_tables order]
    set path [file join $folder eye.txt]
    set lines [read_lines $path]
    write_lines $path [lreplace $lines 3 4 [lindex $lines 4] [lindex $lines 3]]
    lindex [train $folder [file join $scratch codes_order.txt]] 0
} -result 1

test train-params {params without relock_ns fail} -body {
    set folder [copy_tables params]
    set path [file join $folder params.txt]
    write_lines $path [lsearch -all -inline -not [read_lines $path] relock_ns*]
    lindex [train $folder [file join $scratch codes_params.txt]] 0
} -result 1

test bench-no-icarus {the logic bench fails without Icarus} -body {
    set status [catch {exec env PATH=/usr/bin:/bin tclsh [file join $root tb logic.tcl] 2>@1} output]
    list $status [string match *iverilog* $output]
} -result {1 1}

cleanupTests
