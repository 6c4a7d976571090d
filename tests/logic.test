package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set generator [file join $root tests cases logic make_tables.tcl]
set model_typ [file join $root tests cases model_typ]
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
    file copy $::model_typ $folder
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

proc state_count {path state} {
    llength [lsearch -all -index 2 -exact [read_lines $path] $state]
}

# line of the model's typ tables
proc source_line {name index} {
    lindex [read_lines [file join $::model_typ $name]] $index
}

exec tclsh $generator $model_typ $scratch

# SPECIAL CASES FROM THE MODEL'S TYP TABLES
test tables-lines {every derived file keeps its contract's line count} -body {
    lmap name {offset phase trim eye} {llength [read_lines [file join $scratch stopped $name.txt]]}
} -result {256 512 256 500}

test tables-offset {slicer 2 moves by 70 mV and slicer 0 stays} -body {
    set lines [read_lines [file join $scratch offset_range offset.txt]]
    list [expr {[lindex $lines 0] eq [source_line offset.txt 0]}] \
        [expr {[lindex $lines 128 2] - [lindex [source_line offset.txt 128] 2]}] \
        [expr {[lindex $lines 191 2] - [lindex [source_line offset.txt 191] 2]}]
} -result {1 70000 70000}

test tables-stopped {four settings stop, two of them around the typ best} -body {
    set lines [read_lines [file join $scratch stopped phase.txt]]
    list [expr {[state_count [file join $scratch stopped phase.txt] 3] - [state_count [file join $model_typ phase.txt] 3]}] \
        [lindex $lines [expr {128 + 77}]] [lindex $lines 511]
} -result {4 {1 77 3 0.00 0 0 0 0} {3 127 3 0.00 0 0 0 0}}

test tables-lock21 {every free-running code locks 2:1 and no code stays free} -body {
    set path [file join $scratch lock21 phase.txt]
    set source [file join $model_typ phase.txt]
    list [expr {[state_count $path 0] - [state_count $source 0]}] [state_count $path 1] \
        [expr {[state_count $path 2] - [state_count $source 1] - [state_count $source 2]}] \
        [lsort -unique [lmap line [lsearch -all -inline -index 2 -exact [read_lines $path] 2] {lindex $line 3}]]
} -result {0 0 0 250.00}

test tables-eye {the eye is lowered to -10 mV at its peak, every instant alike} -body {
    set lines [read_lines [file join $scratch no_eye eye.txt]]
    set peak [lindex [lsort -real -decreasing -index 1 [read_lines [file join $model_typ eye.txt]]] 0 1]
    list [lindex [lsort -real -decreasing -index 1 $lines] 0 1] \
        [format %.3f [expr {[lindex $lines 382 1] - [lindex [source_line eye.txt 382] 1] + $peak}]]
} -result {-10.000 -10.000}

test tables-trim {clock trim scaled to a twentieth} -body {
    set lines [read_lines [file join $scratch no_edges trim.txt]]
    lmap index {0 128 255} {
        format %.3f [expr {[lindex $lines $index 1] - 0.05 * [lindex [source_line trim.txt $index] 1]}]
    }
} -result {0.000 0.000 0.000}

test tables-coarse {coarse rows and pick replaced, or every row scaled by 0.6} -body {
    list [lindex [read_lines [file join $scratch coarse_low coarse.txt]] 0] \
        [lsearch -inline [read_lines [file join $scratch coarse_low params.txt]] coarse*] \
        [lindex [read_lines [file join $scratch coarse_high coarse.txt]] 7] \
        [lsearch -inline [read_lines [file join $scratch coarse_high params.txt]] coarse*] \
        [lindex [read_lines [file join $scratch coarse_none coarse.txt]] 7] \
        [expr {[read_lines [file join $scratch coarse_none params.txt]] eq [read_lines [file join $model_typ params.txt]]}]
} -result {{0 32 453.37} {coarse 0} {3 96 535.46} {coarse 3} {3 96 444.80} 1}

test tables-coarse-stop {coarse code 0 stopped, the other rows kept} -body {
    set lines [read_lines [file join $scratch coarse_stop coarse.txt]]
    list [lrange $lines 0 1] [expr {[lrange $lines 2 end] eq [lrange [read_lines [file join $model_typ coarse.txt]] 2 end]}]
} -result {{{0 32 0.00} {0 96 0.00}} 1}

test tables-unknown {an unknown case fails} -body {
    catch {exec tclsh $generator $model_typ $scratch nocase 2>@1} output
} -result 1

test tables-no-source {a source folder without tables fails} -body {
    catch {exec tclsh $generator [file join $scratch nothing] $scratch stopped 2>@1} output
} -result 1

# TRAINING ON THE MODEL'S TYP TABLES
# trim k must be the highest code whose threshold in offset.txt is below zero.
# The phase and clock trims are checked against the tables by the logic bench.
test train-typ {typ tables give the offset table's trims and a lane in DONE} -body {
    lassign [train $model_typ [file join $scratch codes.txt] [file join $scratch trace.csv]] status
    set codes [join [read_lines [file join $scratch codes.txt]]]
    set expected {}
    foreach k {0 1 2 3} {
        set highest -1
        foreach line [read_lines [file join $model_typ offset.txt]] {
            lassign $line slicer code uv
            if {$slicer == $k && $uv < 0} {set highest $code}
        }
        lappend expected $highest
    }
    list $status [expr {[lmap k {0 1 2 3} {dict get $codes trim$k}] eq $expected}] \
        [dict get $codes status] [dict get $codes flags]
} -result {0 1 DONE none}

test train-coarse {codes.txt gives the coarse code of the count right after detune} -body {
    set lines [read_lines [file join $scratch codes.txt]]
    set at [lsearch $lines detune*]
    lindex $lines [expr {$at + 1}]
} -result {coarse 1}

test train-coarse-none {no coarse code holds 500 MHz: FAIL coarse_range} -body {
    lassign [train --allow-fail [file join $scratch coarse_none] [file join $scratch none.txt]] status
    set codes [join [read_lines [file join $scratch none.txt]]]
    list $status [dict get $codes status] [dict get $codes flags]
} -result {0 FAIL coarse_range}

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

test train-coarse-missing {tables without coarse.txt fail} -body {
    set folder [copy_tables coarse_missing]
    file delete [file join $folder coarse.txt]
    lindex [train $folder [file join $scratch codes_coarse_missing.txt]] 0
} -result 1

test train-coarse-order {coarse rows with fine 96 before fine 32 fail} -body {
    set folder [copy_tables coarse_order]
    set path [file join $folder coarse.txt]
    set lines [read_lines $path]
    write_lines $path [lreplace $lines 2 3 [lindex $lines 3] [lindex $lines 2]]
    lassign [train $folder [file join $scratch codes_coarse_order.txt]] status output
    list $status [string match *garbled* $output]
} -result {1 1}

test train-coarse-short {seven coarse rows fail} -body {
    set folder [copy_tables coarse_short]
    set path [file join $folder coarse.txt]
    write_lines $path [lrange [read_lines $path] 0 end-1]
    lassign [train $folder [file join $scratch codes_coarse_short.txt]] status output
    list $status [string match *garbled* $output]
} -result {1 1}

test train-coarse-params {params without coarse fail} -body {
    set folder [copy_tables coarse_params]
    set path [file join $folder params.txt]
    write_lines $path [lsearch -all -inline -not [read_lines $path] coarse*]
    lindex [train $folder [file join $scratch codes_coarse_params.txt]] 0
} -result 1

test train-coarse-disagree {params coarse other than the pick of coarse.txt fails} -body {
    set folder [copy_tables coarse_disagree]
    set path [file join $folder params.txt]
    write_lines $path [lmap line [read_lines $path] {
        expr {[lindex $line 0] eq "coarse" ? "coarse 2" : $line}
    }]
    lassign [train $folder [file join $scratch codes_coarse_disagree.txt]] status output
    list $status [string match {*coarse 2 where coarse.txt picks 1*} $output]
} -result {1 1}

# LANE MODEL'S EYE FUNCTIONS ON SYNTHETIC TABLES
# An eye open from 100 to 399 ps and a clock trim of 2 ps a code. At
# phase_sel 0, detune 64 the slicers sit +40, -30, 0 and 0 ps from their
# centres, and at detune 65 +10, +10, +10 and +10 ps.
set lane_model_vvp [file join $scratch lane_model.vvp]
exec iverilog -g2012 -o $lane_model_vvp [file join $root tb becil_lane_model.sv] \
    [file join $root tb lane_model_tb.sv] 2>@1

proc synthetic_tables {name {trim_ps 2.0} {swap 0}} {
    set folder [copy_tables $name]
    set lines {}
    for {set i 0} {$i < 500} {incr i} {
        lappend lines [format "%d %.3f" $i [expr {$i >= 100 && $i < 400 ? 100.0 : -10.0}]]
    }
    write_lines [file join $folder eye.txt] $lines
    set lines {}
    for {set i 0} {$i < 256} {incr i} {lappend lines [format "%d %.3f" $i [expr {$trim_ps * ($i - 128)}]]}
    write_lines [file join $folder trim.txt] $lines
    set path [file join $folder phase.txt]
    set lines [read_lines $path]
    set wide {500.00 289.5 719.5 1249.5 1749.5}
    set narrow {500.00 259.5 759.5 1259.5 1759.5}
    if {$swap} {lassign [list $narrow $wide] wide narrow}
    lset lines 64 "0 64 0 $wide"
    lset lines 65 "0 65 0 $narrow"
    write_lines $path $lines
    return $folder
}

proc lane_model {folder args} {
    exec vvp -n $::lane_model_vvp +tables=$folder {*}$args 2>@1
}

proc field {text name} {
    regexp -line "^$name (.*)$" $text -> value
    return $value
}

set synthetic [synthetic_tables synthetic]

test model-eye {eye centre, half eye and HALF_EYE in codes} -body {
    field [lane_model $synthetic] eye
} -result {middle=249.5 half=150.0 half_eye_codes=75}

test model-distance {signed distance of each slicer from its eye centre} -body {
    field [lane_model $synthetic] distance
} -result {40.0 -30.0 0.0 0.0}

test model-nearest {clock trim nearest each centre} -body {
    field [lane_model $synthetic] nearest
} -result {108 143 128 128}

test model-widest {widest opening at trim 128, both orders} -body {
    list [field [lane_model $synthetic] widest] \
        [field [lane_model [synthetic_tables synthetic_swapped 2.0 1]] widest]
} -result {{65 10.0} {64 10.0}}

test model-judge {25 ps limit on the worst slicer, at slicer 0 and at slicer 3} -body {
    set text [lane_model $synthetic "+trims=108,143,128,128;128,143,128,128;118,143,128,128;108,143,128,115"]
    lmap line [regexp -all -inline -line {^judge .*$} $text] {
        regexp {pass=(\d) .*worst_centre_error_ps=(\S+)} $line -> pass worst
        list $pass $worst
    }
} -result {{1 0.0} {0 40.0} {1 20.0} {0 26.0}}

test model-reach {a trim of 0.25 ps a code: no edges in reach, HALF_EYE at 127} -body {
    set text [lane_model [synthetic_tables synthetic_short 0.25] +trims=128,128,128,128]
    regexp {edges_missing=(\d) .*unreachable_ps=(\S+)} [field $text judge] -> missing unreachable
    list [field $text eye] $missing $unreachable
} -result {{middle=249.5 half=150.0 half_eye_codes=127} 1 8.0}

test model-garbled-trims {a garbled list of clock trims fails} -body {
    catch {lane_model $synthetic +trims=108,143}
} -result 1

test model-no-eye {tables without eye.txt fail} -body {
    set folder [synthetic_tables synthetic_missing]
    file delete [file join $folder eye.txt]
    catch {lane_model $folder}
} -result 1

# PHASE PICK ON SYNTHETIC RUNS
# Every setting is stopped except two good runs: detune 40 to 59 at one
# phase_sel and 10 to 14 at another. A pick needs 7.5 codes from either end
# of the 20-code run.
proc pick_tables {name long short} {
    set folder [synthetic_tables $name]
    set lines {}
    for {set i 0} {$i < 512} {incr i} {
        set sel [expr {$i / 128}]
        set code [expr {$i % 128}]
        if {($sel == $long && $code >= 40 && $code <= 59) || ($sel == $short && $code >= 10 && $code <= 14)} {
            lappend lines "$sel $code 0 500.00 289.5 719.5 1249.5 1749.5"
        } else {
            lappend lines "$sel $code 3 0 0 0 0 0"
        }
    }
    write_lines [file join $folder phase.txt] $lines
    return $folder
}

proc picks {folder args} {
    lmap line [regexp -all -inline -line {^pick .*$} [lane_model $folder {*}$args]] {
        regexp {^pick (\S+) pass=(\d) middle=(\S+) .*pick_margin_codes=(\S+)} $line -> pick pass middle margin
        list $pick $pass $middle $margin
    }
}

test pick-margin {middle and the last codes inside the band pass, quarter point and start fail} -body {
    picks [pick_tables pick_0_1 0 1] "+picks=0,49;0,52;0,53;0,47;0,44;0,40;0,59;1,12"
} -result {{0,49 1 0/49 9.5} {0,52 1 0/49 7.5} {0,53 0 0/49 6.5} {0,47 1 0/49 7.5} {0,44 0 0/49 4.5} {0,40 0 0/49 0.5} {0,59 0 0/49 0.5} {1,12 0 1/12 2.5}}

test pick-longest {the longer run wins in both orders of phase_sel} -body {
    picks [pick_tables pick_2_1 2 1] "+picks=2,49;1,12"
} -result {{2,49 1 2/49 9.5} {1,12 0 1/12 2.5}}

test pick-span {a recentre span cuts the run to 45 to 59} -body {
    picks [pick_tables pick_span 0 1] "+picks=0,52;0,49;1,12" +pick_codes=45,127
} -result {{0,52 1 0/52 7.5} {0,49 0 0/52 4.5} {1,12 0 none 0.0}}

test pick-bad-setting {a pick on a stopped setting fails} -body {
    picks [pick_tables pick_stopped 0 1] "+picks=3,64"
} -result {{3,64 0 none 0.0}}

test pick-garbled {a garbled pick fails} -body {
    catch {lane_model $synthetic +picks=0}
} -result 1

test bench-no-icarus {the logic bench fails without Icarus} -body {
    set status [catch {exec env PATH=/usr/bin:/bin tclsh [file join $root tb logic.tcl] 2>@1} output]
    list $status [string match *iverilog* $output]
} -result {1 1}

cleanupTests
