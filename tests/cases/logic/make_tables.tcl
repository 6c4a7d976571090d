#!/usr/bin/env tclsh

set pi [expr {acos(-1.0)}]

# CORNERS
# ring_lo_mhz and mhz_per_code give the free-running ring against detune.
set corners {
    typ  {ring_lo_mhz 390 mhz_per_code 2.5 lock_mhz 55 span_deg 55 delay_ps 1600
          offsets_mv {12.0 -18.0 6.5 -9.0} lsb_mv 1.30 trim_ps 3.40 eye_mv 300 eye_ui 0.55
          eye_floor_mv 0 centre_ps 180 noise_uv 1500 sensitivity_uv 2000 relock_ns 120}
    slow {ring_lo_mhz 330 mhz_per_code 2.2 lock_mhz 50 span_deg 52 delay_ps 1900
          offsets_mv {14.5 -21.0 8.0 -11.0} lsb_mv 1.50 trim_ps 3.90 eye_mv 230 eye_ui 0.50
          eye_floor_mv 0 centre_ps 215 noise_uv 1800 sensitivity_uv 2600 relock_ns 160}
    fast {ring_lo_mhz 445 mhz_per_code 2.8 lock_mhz 60 span_deg 58 delay_ps 1350
          offsets_mv {10.5 -16.0 5.5 -8.0} lsb_mv 1.10 trim_ps 3.00 eye_mv 340 eye_ui 0.60
          eye_floor_mv 0 centre_ps 150 noise_uv 1300 sensitivity_uv 1600 relock_ns 90}
}

# Special cases start from a corner and change one thing.
set cases {
    typ          {corner typ}
    slow         {corner slow}
    fast         {corner fast}
    offset_range {corner typ offset_slicer 2 offset_mv 58.0}
    stopped      {corner typ stopped {{0 37} {0 38} {2 5} {3 127}}}
    lock21       {corner typ ring_lo_mhz 252}
    no_eye       {corner typ eye_mv 20 eye_floor_mv -30}
    no_edges     {corner typ trim_ps 0.3}
}

proc wrap {t period} {
    set t [expr {fmod($t, $period)}]
    if {$t < 0} {set t [expr {$t + $period}]}
    return $t
}

proc write_lines {path lines} {
    set fh [open $path w]
    puts -nonewline $fh [join $lines \n]\n
    close $fh
}

proc make_case {dir name setup} {
    global corners pi
    set p [dict get $corners [dict get $setup corner]]
    set p [dict merge $p [dict remove $setup corner]]
    dict with p {}
    file mkdir $dir

    # OFFSET, with a little integral nonlinearity
    set lines {}
    for {set k 0} {$k < 4} {incr k} {
        set offset [lindex $offsets_mv $k]
        if {[dict exists $p offset_slicer] && $offset_slicer == $k} {set offset $offset_mv}
        for {set code 0} {$code < 64} {incr code} {
            set mv [expr {$offset + ($code - 32) * $lsb_mv + 0.08 * sin($code / 5.0)}]
            lappend lines "$k $code [expr {round($mv * 1000)}]"
        }
    }
    write_lines [file join $dir offset.txt] $lines

    # PHASE
    # Locked phase follows the Adler arcsine, scaled to the span of one
    # injection point. Slicers 1 and 3 sit on the stage that is not pulled
    # onto the grid, so they move against slicers 0 and 2.
    set stopped_list [expr {[dict exists $p stopped] ? $stopped : {}}]
    set mismatch_ps {0 6 -4 9}
    set lines {}
    for {set sel 0} {$sel < 4} {incr sel} {
        for {set code 0} {$code < 128} {incr code} {
            set mhz [expr {$ring_lo_mhz + $code * $mhz_per_code}]
            set offset [expr {($mhz - 500.0) / $lock_mhz}]
            if {[lsearch -exact $stopped_list [list $sel $code]] >= 0} {
                lappend lines "$sel $code 3 0.0 0 0 0 0"
            } elseif {$mhz < 300} {
                lappend lines "$sel $code 2 250.0 0 0 0 0"
            } elseif {abs($offset) > 1.0} {
                lappend lines [format "%d %d 1 %.2f 0 0 0 0" $sel $code $mhz]
            } else {
                set degrees [expr {$span_deg * 2.0 / $pi * asin($offset)}]
                set t0 [expr {$sel * 500.0 + $delay_ps - $degrees / 360.0 * 2000.0}]
                set line [format "%d %d 0 %.2f" $sel $code $mhz]
                for {set k 0} {$k < 4} {incr k} {
                    set skew [expr {($k % 2 ? -45.0 : 0.0) * $degrees / $span_deg + [lindex $mismatch_ps $k]}]
                    append line [format " %.2f" [wrap [expr {$t0 + $k * 500.0 + $skew}] 2000.0]]
                }
                lappend lines $line
            }
        }
    }
    write_lines [file join $dir phase.txt] $lines

    # CLOCK TRIM, slightly bowed
    set lines {}
    for {set code 0} {$code < 256} {incr code} {
        set ps [expr {($code - 128) * $trim_ps + 0.001 * ($code - 128) * abs($code - 128)}]
        lappend lines [format "%d %.3f" $code $ps]
    }
    write_lines [file join $dir trim.txt] $lines

    # EYE
    set width [expr {$eye_ui * 500.0}]
    set lines {}
    for {set t 0} {$t < 500} {incr t} {
        set distance [expr {[wrap [expr {$t - $centre_ps + 250.0}] 500.0] - 250.0}]
        lappend lines [format "%d %.3f" $t [expr {$eye_mv * cos($pi * $distance / $width) + $eye_floor_mv}]]
    }
    write_lines [file join $dir eye.txt] $lines

    write_lines [file join $dir params.txt] [list \
        "noise_uv $noise_uv" "sensitivity_uv $sensitivity_uv" "relock_ns $relock_ns" "corner $name"]
}

if {$argc < 1} {
    puts stderr "usage: make_tables.tcl OUTPUT_DIR \[CASE ...\]"
    exit 1
}
set names [lrange $argv 1 end]
if {$names eq ""} {set names [dict keys $cases]}
foreach name $names {
    if {![dict exists $cases $name]} {
        puts stderr "make_tables: no case $name"
        exit 1
    }
    make_case [file join [lindex $argv 0] $name] $name [dict get $cases $name]
}
