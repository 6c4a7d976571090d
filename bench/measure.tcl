package require Tcl 8.6
package provide becil::measure 1.0

namespace eval measure {
    namespace export *
}

# WAVEFORM TABLES

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.
# Returns a dict of column name -> list of values.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no table $path"
    }
    set fh [open $path]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    if {[llength $lines] < 3} {
        error "measure: table $path has fewer than two rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {$width < 2} {
        error "measure: table $path has no column names"
    }
    set columns [lrepeat $width {}]
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "measure: $path line $row has [llength $fields] fields, expected $width"
        }
        set index 0
        foreach field $fields {
            # ngspice writes nan where a vector could not be evaluated
            if {![string is double -strict $field] || [string match -nocase *nan* $field]
                || [string match -nocase *inf* $field]} {
                error "measure: $path line $row has a field that is not a number: $field"
            }
            lset columns $index end+1 $field
            incr index
        }
    }
    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column $name in table (has [dict keys $table])"
    }
    return [dict get $table $name]
}

proc measure::check_waveform {times values} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "measure: waveform needs two or more points and as many values as times"
    }
}

# Linear interpolation of v(t) at time x; t must rise.
proc measure::value_at {times values x} {
    check_waveform $times $values
    set count [llength $times]
    if {$x < [lindex $times 0] || $x > [lindex $times end]} {
        error "measure: time $x outside the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($x - $t0) / ($t1 - $t0)}]
}

# Times at which v crosses level, interpolated; direction rise, fall or both.
proc measure::crossings {times values level {direction rise}} {
    if {$direction ni {rise fall both}} {
        error "measure: direction must be rise, fall or both"
    }
    check_waveform $times $values
    set result {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set up [expr {$previous_v < $level && $v >= $level}]
        set down [expr {$previous_v >= $level && $v < $level}]
        if {($up && $direction ne "fall") || ($down && $direction ne "rise")} {
            lappend result [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $result
}

# BITS

# PRBS7, x^7 + x^6 + 1, from a non-zero 7-bit seed.
proc measure::prbs7 {count {seed 0x7f}} {
    set state [expr {$seed & 0x7f}]
    if {$state == 0} {
        error "measure: PRBS7 seed must not be zero"
    }
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# Samples each data column at the rising crossings of the clock column,
# after skipping the edges before t_start. Word bits come out in the order given.
proc measure::sample_words {table clock data_columns threshold t_start} {
    set times [column $table time]
    set edges [crossings $times [column $table $clock] $threshold rise]
    set bits {}
    set words 0
    foreach edge $edges {
        if {$edge < $t_start} {
            continue
        }
        foreach name $data_columns {
            set v [value_at $times [column $table $name] $edge]
            lappend bits [expr {$v > $threshold ? 1 : 0}]
        }
        incr words
    }
    if {$words == 0} {
        error "measure: no rising edge of $clock after $t_start"
    }
    return $bits
}

# LOCK

# Start-up time of a clock that should lock to a reference of the given
# period, from its rising edges. The final phase is the circular mean of the
# last four edges modulo the period. The clock is locked from the earliest
# edge after which every edge lies within tolerance of that phase and every
# interval within twice the tolerance of the period, so a slip, a skipped or
# an extra edge restarts the count. The locked stretch must hold min_edges
# edges and its last edge must come within 1.5 periods of t_end, the end of the
# run. Returns a dict of time (the first locked edge), edges (in the stretch)
# and wander (largest distance from the final phase in the stretch).
proc measure::lock_time {edges period tolerance t_end {min_edges 8}} {
    foreach {name value} [list period $period tolerance $tolerance t_end $t_end] {
        if {![string is double -strict $value]} {
            error "measure: lock $name $value is not a number"
        }
    }
    if {$period <= 0 || $tolerance <= 0 || $tolerance >= $period / 4} {
        error "measure: lock needs a positive period and a tolerance below a quarter of it"
    }
    if {![string is integer -strict $min_edges] || $min_edges < 4} {
        error "measure: lock needs min_edges of 4 or more"
    }
    set previous ""
    foreach t $edges {
        if {![string is double -strict $t]} {
            error "measure: edge time $t is not a number"
        }
        if {$previous ne "" && $t <= $previous} {
            error "measure: edge times do not rise"
        }
        set previous $t
    }
    if {[llength $edges] < $min_edges} {
        error "measure: clock never locks, [llength $edges] edges"
    }
    if {$t_end - [lindex $edges end] > 1.5 * $period} {
        error "measure: clock stops before the end of the run, last edge at [lindex $edges end]"
    }

    # final phase
    set pi [expr {acos(-1)}]
    set x 0.0
    set y 0.0
    foreach t [lrange $edges end-3 end] {
        set angle [expr {2 * $pi * fmod($t, $period) / $period}]
        set x [expr {$x + cos($angle)}]
        set y [expr {$y + sin($angle)}]
    }
    set final [expr {atan2($y, $x) / (2 * $pi) * $period}]

    # walk back from the last edge
    set first [expr {[llength $edges] - 1}]
    set wander 0.0
    for {set i $first} {$i >= 0} {incr i -1} {
        set t [lindex $edges $i]
        set offset [expr {fmod($t - $final, $period)}]
        if {$offset < 0} {
            set offset [expr {$offset + $period}]
        }
        if {$offset > $period / 2} {
            set offset [expr {$offset - $period}]
        }
        if {abs($offset) > $tolerance} {
            break
        }
        if {$i < [llength $edges] - 1} {
            set interval [expr {[lindex $edges [expr {$i + 1}]] - $t}]
            if {abs($interval - $period) > 2 * $tolerance} {
                break
            }
        }
        set first $i
        set wander [expr {max($wander, abs($offset))}]
    }
    set count [expr {[llength $edges] - $first}]
    if {$count < $min_edges} {
        error "measure: clock never locks, $count edges within [expr {$tolerance * 1e12}] ps at the end"
    }
    return [dict create time [lindex $edges $first] edges $count wander $wander]
}

# Lock of several clocks that must all hold: clocks is a list of {name edges
# period}. The latest lock is the start-up; returns its time and clock, the
# worst wander and each clock's lock time.
proc measure::lock_all {clocks tolerance t_end} {
    if {[llength $clocks] == 0} {
        error "measure: lock of no clocks"
    }
    set latest ""
    set wander 0.0
    set times {}
    foreach clock $clocks {
        if {[llength $clock] != 3} {
            error "measure: lock clock $clock is not {name edges period}"
        }
        lassign $clock name edges period
        if {[catch {lock_time $edges $period $tolerance $t_end} lock]} {
            error "$name: $lock"
        }
        dict set times $name [dict get $lock time]
        set wander [expr {max($wander, [dict get $lock wander])}]
        if {$latest eq "" || [dict get $lock time] > [dict get $latest time]} {
            set latest [dict merge $lock [dict create clock $name]]
        }
    }
    return [dict merge $latest [dict create wander $wander times $times]]
}

# Finds the offset of received within sent with the fewest disagreements.
# Every offset that keeps the whole received stream inside sent is tried.
proc measure::compare_bits {sent received} {
    set sent_count [llength $sent]
    set received_count [llength $received]
    if {$received_count == 0} {
        error "measure: no received bits"
    }
    if {$received_count > $sent_count} {
        error "measure: more bits received ($received_count) than sent ($sent_count)"
    }
    foreach bit [concat $sent $received] {
        if {$bit ni {0 1}} {
            error "measure: bit value $bit is neither 0 nor 1"
        }
    }
    set best_errors -1
    set best_offset -1
    for {set offset 0} {$offset + $received_count <= $sent_count} {incr offset} {
        set errors 0
        for {set i 0} {$i < $received_count} {incr i} {
            if {[lindex $received $i] != [lindex $sent [expr {$offset + $i}]]} {
                incr errors
            }
        }
        if {$best_errors < 0 || $errors < $best_errors} {
            set best_errors $errors
            set best_offset $offset
        }
    }
    return [dict create errors $best_errors bits $received_count offset $best_offset]
}

# PAD EYE

# Vertical eye of an NRZ waveform: samples in [t_start, t_stop] are folded on
# the unit interval into bins; in each bin the eye is the lowest sample above
# the midline less the highest below it. Returns the largest over the bins.
proc measure::eye_height {times values ui midline t_start t_stop {bins 50}} {
    if {$ui <= 0 || $bins < 1 || $t_stop <= $t_start} {
        error "measure: eye needs a positive unit interval, bins and window"
    }
    check_waveform $times $values
    set upper [lrepeat $bins {}]
    set lower [lrepeat $bins {}]
    foreach t $times v $values {
        if {$t < $t_start || $t > $t_stop} {
            continue
        }
        set phase [expr {fmod($t - $t_start, $ui) / $ui}]
        set bin [expr {min($bins - 1, int($phase * $bins))}]
        if {$v >= $midline} {
            set current [lindex $upper $bin]
            if {$current eq "" || $v < $current} {
                lset upper $bin $v
            }
        } else {
            set current [lindex $lower $bin]
            if {$current eq "" || $v > $current} {
                lset lower $bin $v
            }
        }
    }
    set best {}
    foreach high $upper low $lower {
        if {$high eq "" || $low eq ""} {
            continue
        }
        set height [expr {$high - $low}]
        if {$best eq "" || $height > $best} {
            set best $height
        }
    }
    if {$best eq ""} {
        error "measure: no bin holds samples on both sides of the midline"
    }
    return $best
}

# ENERGY

# Trapezoidal integral of y(t) over [t_start, t_stop]. With mode "positive"
# only the positive part of y counts (a regulator that sources but never sinks).
proc measure::integrate {times values t_start t_stop {mode all}} {
    if {$mode ni {all positive}} {
        error "measure: integration mode must be all or positive"
    }
    if {$t_stop <= $t_start} {
        error "measure: integration window is empty"
    }
    check_waveform $times $values
    if {$t_start < [lindex $times 0] || $t_stop > [lindex $times end]} {
        error "measure: integration window outside the waveform"
    }
    set total 0.0
    set previous_t {}
    set previous_v {}
    foreach t $times v $values {
        if {$mode eq "positive"} {
            set v [expr {max(0.0, $v)}]
        }
        if {$previous_t ne "" && $t > $t_start && $previous_t < $t_stop} {
            set a [expr {max($previous_t, $t_start)}]
            set b [expr {min($t, $t_stop)}]
            set va [expr {$previous_v + ($v - $previous_v) * ($a - $previous_t) / ($t - $previous_t)}]
            set vb [expr {$previous_v + ($v - $previous_v) * ($b - $previous_t) / ($t - $previous_t)}]
            set total [expr {$total + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $total
}
