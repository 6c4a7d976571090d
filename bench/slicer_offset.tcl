set bench_dir [file dirname [file normalize [info script]]]
source [file join $bench_dir spice_run.tcl]
source [file join $bench_dir slicer_cal.tcl]

proc millivolts {value} {
    format %.3f [expr {1e3 * $value}]
}

set before [spice::children_cpu]
set dir [slicer_cal::environment SIGNOFF_DIR]

# With --sweep the bench gives the trim's reach and its largest step instead,
# from offsets at codes 0, 31, 32, 33, 62 and 63.
if {$argv eq "--sweep"} {
    if {[catch {slicer_cal::sweep $dir} tables]} {
        puts stderr $tables
        exit 1
    }
    lassign [slicer_cal::reach $tables] low high
    puts "range_lo_mv = [millivolts $low]"
    puts "range_hi_mv = [millivolts $high]"
    puts "lsb_mv = [millivolts [slicer_cal::largest_step $tables]]"
    foreach table $tables index {0 1 2 3} {
        dict for {code offset} $table {
            puts "offset${index}_code${code}_mv = [millivolts $offset]"
        }
    }
} elseif {$argv eq ""} {
    if {[catch {slicer_cal::characterize $dir} result]} {
        puts stderr $result
        exit 1
    }
    puts "raw_mv = [millivolts [slicer_cal::worst_magnitude [dict get $result raw]]]"
    puts "residual_mv = [millivolts [slicer_cal::worst_magnitude [dict get $result residual]]]"
    foreach code [dict get $result codes] raw [dict get $result raw] residual [dict get $result residual] \
        index {0 1 2 3} {
        puts "code$index = $code"
        puts "raw${index}_mv = [millivolts $raw]"
        puts "residual${index}_mv = [millivolts $residual]"
    }
    puts [format "clock_rise_ps = %.1f" [expr {1e12 * [dict get $result clock_rise]}]]
    puts [format "clock_fall_ps = %.1f" [expr {1e12 * [dict get $result clock_fall]}]]
    puts "vref_swing_mv = [millivolts [dict get $result vref_swing]]"
    puts "unresolved_reads = [dict get $result unresolved]"
} else {
    puts stderr "slicer_offset: unknown arguments $argv"
    exit 1
}

puts [format "cpu_s = %.1f" [expr {[spice::children_cpu] - $before}]]
