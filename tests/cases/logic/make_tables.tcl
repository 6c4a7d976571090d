#!/usr/bin/env tclsh

# Each special case is the model's typ tables with one change. The logic
# bench trains the typ tables to phase_sel 3, detune 86 (runs/logic_typ.txt).
# The stopped settings 1/76 and 1/77 were the typ pick of earlier tables.
# The coarse rows of coarse_low and coarse_high are the free-running ring at
# fine 32 and 96 at ff, 1.14 V, 105 C and ss, 1.14 V, -40 C (bench
# ring_coarse, runs/ring_span_coarse.txt), which pick coarse codes 0 and 3.
set cases {
    offset_range {offset_shift {2 70000}}
    stopped      {stopped {{1 76} {1 77} {2 5} {3 127}}}
    lock21       {lock21 1}
    no_eye       {eye_close 10.0}
    no_edges     {trim_scale 0.05}
    coarse_low   {coarse_rows {453.37 599.51 549.71 707.45 685.40 835.47 734.64 873.39} coarse_pick 0}
    coarse_high  {coarse_rows {232.02 320.22 291.25 394.74 381.79 497.56 417.35 535.46} coarse_pick 3}
    coarse_none  {coarse_scale 0.6}
    coarse_stop  {coarse_stopped 0}
}
set table_names {offset phase trim eye params coarse}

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

proc make_case {source dir change} {
    file delete -force $dir
    file mkdir $dir
    foreach name $::table_names {
        file copy [file join $source $name.txt] [file join $dir $name.txt]
    }
    dict with change {}

    # OFFSET, one slicer's thresholds moved past the trim's reach
    if {[info exists offset_shift]} {
        lassign $offset_shift slicer shift_uv
        set path [file join $dir offset.txt]
        set lines {}
        foreach line [read_lines $path] {
            lassign $line k code uv
            if {$k == $slicer} {set uv [expr {$uv + $shift_uv}]}
            lappend lines "$k $code $uv"
        }
        write_lines $path $lines
    }

    # PHASE, stopped settings or every free-running code locked 2:1
    if {[info exists stopped] || [info exists lock21]} {
        set path [file join $dir phase.txt]
        set lines {}
        foreach line [read_lines $path] {
            lassign $line sel code state
            if {[info exists stopped] && [lsearch -exact $stopped [list $sel $code]] >= 0} {
                set line "$sel $code 3 0.00 0 0 0 0"
            } elseif {[info exists lock21] && $state == 1} {
                set line "$sel $code 2 250.00 0 0 0 0"
            }
            lappend lines $line
        }
        write_lines $path $lines
    }

    # TRIM, every delay scaled down
    if {[info exists trim_scale]} {
        set path [file join $dir trim.txt]
        set lines {}
        foreach line [read_lines $path] {
            lassign $line code ps
            lappend lines [format "%d %.3f" $code [expr {$ps * $trim_scale}]]
        }
        write_lines $path $lines
    }

    # COARSE, other free-running rows with their pick, every row slowed, or
    # the ring stopped at one coarse code
    if {[info exists coarse_rows] || [info exists coarse_scale] || [info exists coarse_stopped]} {
        set path [file join $dir coarse.txt]
        set lines {}
        foreach line [read_lines $path] mhz [expr {[info exists coarse_rows] ? $coarse_rows : {}}] {
            lassign $line coarse fine source_mhz
            if {[info exists coarse_scale]} {set mhz [expr {$source_mhz * $coarse_scale}]}
            if {[info exists coarse_stopped]} {
                set mhz [expr {$coarse == $coarse_stopped ? 0.0 : $source_mhz}]
            }
            lappend lines [format "%d %d %.2f" $coarse $fine $mhz]
        }
        write_lines $path $lines
    }
    if {[info exists coarse_pick]} {
        set path [file join $dir params.txt]
        set lines {}
        foreach line [read_lines $path] {
            if {[lindex $line 0] eq "coarse"} {set line "coarse $coarse_pick"}
            lappend lines $line
        }
        write_lines $path $lines
    }

    # EYE, lowered by its peak and a margin, so closed at every instant
    if {[info exists eye_close]} {
        set path [file join $dir eye.txt]
        set lines [read_lines $path]
        set peak [lindex [lsort -real -decreasing -index 1 $lines] 0 1]
        set lowered {}
        foreach line $lines {
            lassign $line t mv
            lappend lowered [format "%d %.3f" $t [expr {$mv - $peak - $eye_close}]]
        }
        write_lines $path $lowered
    }
}

if {$argc < 2} {
    puts stderr "usage: make_tables.tcl SOURCE_DIR OUTPUT_DIR \[CASE ...\]"
    exit 1
}
lassign $argv source output
foreach name $table_names {
    if {![file readable [file join $source $name.txt]]} {
        puts stderr "make_tables: missing [file join $source $name.txt]"
        exit 1
    }
}
set names [lrange $argv 2 end]
if {$names eq ""} {set names [dict keys $cases]}
foreach name $names {
    if {![dict exists $cases $name]} {
        puts stderr "make_tables: no case $name"
        exit 1
    }
}
foreach name $names {
    make_case $source [file join $output $name] [dict get $cases $name]
}
