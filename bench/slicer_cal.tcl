namespace eval slicer_cal {
    variable slicers 4
    variable period 2.0           ;# ns
    variable quarter 0.5          ;# ns between the four slicer clocks
    variable first_edge 1.0       ;# ns, slicer 0's first rising clock edge at the source
    variable driver_delay 0.1     ;# ns, source to slicer clock
    variable read_after 0.9       ;# ns after a rising edge, before the clock falls
    variable clock_edge 100p      ;# source edge ahead of the clock driver
    variable pad_edge 60p
    variable tran_step 40p
    variable density_cycles 2     ;# decisions per trial code in the code search
    variable max_cycles 7
    variable marker "@@slicer_cal@@"
    variable unresolved 0         ;# reads still regenerating, since the session opened

    # Bisection brackets either side of vref, in volts, and their steps: 0.25 mV
    # at the trimmed code, 1 mV at code 32. A trimmed offset outside its
    # bracket is bisected again over the wide one.
    variable residual_bracket {0.016 7}
    variable raw_bracket {0.064 7}
    variable wide_bracket {0.128 10}
    variable sweep_codes {0 31 32 33 62 63}
}

# DECK

proc slicer_cal::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "slicer_cal: $name is not set"
    }
    return $::env($name)
}

proc slicer_cal::write_spiceinit {dir} {
    set osdi [file join [environment PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        set path [file join $osdi $model.osdi]
        if {![file exists $path]} {
            close $fh
            error "slicer_cal: no $path"
        }
        puts $fh "osdi $path"
    }
    close $fh
}

# Rising edge of slicer s in cycle j at the slicer, in ns.
proc slicer_cal::edge_time {s j} {
    variable period
    variable quarter
    variable first_edge
    variable driver_delay
    return [expr {$first_edge + $driver_delay + $j * $period + $s * $quarter}]
}

# The four slicers share one pad, one reference network and the lane's
# quadrature clocks, as in the receiver. Slicer s reads the pad in its own
# quarter of each cycle, so the pad level of every slicer and cycle and every
# code bit is a parameter, and a search only calls alterparam and reset.
proc slicer_cal::write_deck {dir} {
    variable slicers
    variable period
    variable quarter
    variable clock_edge
    variable driver_delay
    variable max_cycles

    set deck [file join $dir slicer_cal.sp]
    set fh [open $deck w]
    puts $fh "Becil slicer offset and trim search, four slicers on one pad and one reference"
    puts $fh ".include [environment SIGNOFF_HEADER]"
    puts $fh ".include [environment SIGNOFF_NETLIST]"
    puts $fh ""

    puts $fh "* SUPPLIES"
    puts $fh "Vdd vdd 0 {vdd}"
    puts $fh "Vbench vdd_bench 0 {vdd}"
    puts $fh "Vtt vtt 0 {vtt}"
    puts $fh ".param cal_level=0"
    puts $fh "Vcal cal 0 {cal_level}"
    puts $fh ""

    puts $fh "* REFERENCE, as in the receiver"
    puts $fh "Vref vref_source 0 {vref}"
    puts $fh "Rref vref_source vref 50"
    puts $fh "Xw_ref vref 0 cparasitic C=20f"
    puts $fh "Xc_ref vref 0 cap_cmim w=36u l=36u"
    puts $fh ""

    puts $fh "* PARAMETERS, one code and one pad step for each slicer and cycle"
    for {set s 0} {$s < $slicers} {incr s} {
        set line ".param"
        for {set j 0} {$j < $max_cycles} {incr j} {
            append line " code_${s}_$j=32 step_${s}_$j=0"
        }
        puts $fh $line
    }
    puts $fh ""

    # The source swings twice the wanted pad step, since rx_term halves it.
    puts $fh "* PAD, 50 ohm source into rx_term, ESD and the route to the four muxes"
    puts $fh "Vpad pad_source 0 pwl([pad_points])"
    puts $fh "Rpad pad_source pad 50"
    puts $fh "Xesd pad vdd 0 pad_esd"
    puts $fh "Xterm pad vtt 0 rx_term"
    puts $fh "Xw_pad pad 0 cparasitic C=15f"
    puts $fh ""

    for {set s 0} {$s < $slicers} {incr s} {
        set edge [expr {[string trimright $clock_edge p] * 1e-3}]
        set delay [format %.4fn [expr {[edge_time $s 0] - $driver_delay - $period / 2 - $edge / 2}]]
        set low [format %.4fn [expr {$period / 2 - $edge}]]
        puts $fh "* SLICER $s"
        # The clock is high at the operating point and falls one half period
        # before the first read edge. Each slicer then starts with its tail near
        # ground, as in steady clocking, and needs no warm-up decision.
        # The driver copies clk_buf's last two stages and its output resistor.
        puts $fh "Vclk$s clk_source$s 0 pulse({vdd} 0 $delay $clock_edge $clock_edge $low [format %.4fn $period])"
        puts $fh "Rclk$s clk_source$s clk_in$s 50"
        puts $fh "Xclk_p1_$s clk_mid$s clk_in$s vdd_bench vdd_bench sg13_lv_pmos w=10u l=0.13u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u"
        puts $fh "Xclk_n1_$s clk_mid$s clk_in$s 0 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u"
        puts $fh "Xclk_p2_$s clk_drive$s clk_mid$s vdd_bench vdd_bench sg13_lv_pmos w=30u l=0.13u ng=1 m=1 as=10.2p ad=10.2p ps=60.68u pd=60.68u"
        puts $fh "Xclk_n2_$s clk_drive$s clk_mid$s 0 0 sg13_lv_nmos w=9u l=0.13u ng=1 m=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u"
        puts $fh "Xclk_r$s clk_drive$s clk$s 0 rppd w=1e-6 l=0.6e-6 m=1 b=0"
        puts $fh "Xw_clk$s clk$s 0 cparasitic C=6f"
        # demux clock input
        puts $fh "Xclk_load_n$s clk_load$s clk$s 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"
        puts $fh "Xclk_load_p$s clk_load$s clk$s vdd_bench vdd_bench sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"
        for {set bit 0} {$bit < 6} {incr bit} {
            set weight [expr {1 << $bit}]
            puts $fh "Vt${s}_$bit t${s}_$bit 0 pwl([code_points $s "{vdd*(floor(" "/$weight)%2)}"])"
        }
        puts $fh "Xmux$s pad vref cal in$s vdd 0 rx_calmux"
        puts $fh "Xslicer$s in$s vref clk$s t${s}_0 t${s}_1 t${s}_2 t${s}_3 t${s}_4 t${s}_5 outp$s outn$s vdd 0 slicer"
        # sr_latch input inverters
        foreach out [list outp$s outn$s] {
            puts $fh "Xload_n_$out ${out}_b $out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"
            puts $fh "Xload_p_$out ${out}_b $out vdd_bench vdd_bench sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"
        }
        puts $fh ""
    }
    puts $fh ".end"
    close $fh
    return $deck
}

# Pad PWL: slicer s's level of cycle j holds for the quarter cycle centred on
# its clock edge, with the source edge centred on the quarter's boundary.
proc slicer_cal::pad_points {} {
    variable slicers
    variable quarter
    variable pad_edge
    variable max_cycles
    set half_edge [expr {[string trimright $pad_edge p] * 1e-3 / 2}]
    set level {{vtt+2*step_0_0}}
    set points [list 0 $level]
    for {set j 0} {$j < $max_cycles} {incr j} {
        for {set s 0} {$s < $slicers} {incr s} {
            if {$j == 0 && $s == 0} {
                continue
            }
            set boundary [expr {[edge_time $s $j] - $quarter / 2}]
            lappend points [format %.4fn [expr {$boundary - $half_edge}]] $level
            set level "{vtt+2*step_${s}_$j}"
            lappend points [format %.4fn [expr {$boundary + $half_edge}]] $level
        }
    }
    return [join $points " "]
}

# Code bit PWL points for slicer s. The code of cycle j steps in 50 ps just
# after the slicer's clock falls, because a trim that changes later in the
# reset phase kicks the integrating nodes, and 250 ps before the edge the
# offset still carried up to 20 mV of the previous code.
proc slicer_cal::code_points {s prefix suffix} {
    variable max_cycles
    variable period
    set points [list 0 "${prefix}code_${s}_0$suffix"]
    for {set j 1} {$j < $max_cycles} {incr j} {
        set change [expr {[edge_time $s $j] - $period / 2 + 0.05}]
        lappend points [format %.4fn [expr {$change - 0.025}]] "${prefix}code_${s}_[expr {$j - 1}]$suffix"
        lappend points [format %.4fn [expr {$change + 0.025}]] "${prefix}code_${s}_$j$suffix"
    }
    return [join $points " "]
}

# NGSPICE SESSION

proc slicer_cal::open_session {dir} {
    variable unresolved 0
    write_spiceinit $dir
    set deck [write_deck $dir]
    set here [pwd]
    cd $dir
    set chan [open [list |ngspice -p [file tail $deck] 2>@1] r+]
    cd $here
    fconfigure $chan -buffering line
    set log [open [file join $dir slicer_cal.log] w]
    set session [dict create chan $chan log $log]
    ask $session "echo start"
    return $session
}

# Returns ngspice's exit as a dict of status and message. The output after
# quit is read to its end first, since ngspice writes on the way out.
proc slicer_cal::close_session {session} {
    set chan [dict get $session chan]
    set log [dict get $session log]
    set status [catch {
        puts $chan quit
        flush $chan
        while {[gets $chan line] >= 0} {
            puts $log $line
        }
        close $chan
    } message]
    if {$status != 0} {
        catch {close $chan}
    }
    close $log
    return [dict create status $status message $message]
}

# Sends commands and returns their output lines. Any simulator error ends the
# search, since a missing decision would silently steer the bisection.
proc slicer_cal::ask {session commands} {
    variable marker
    set chan [dict get $session chan]
    set log [dict get $session log]
    if {[catch {
        foreach command $commands {
            puts $chan $command
        }
        puts $chan "echo $marker"
    } message]} {
        error "slicer_cal: ngspice ended before '[lindex $commands 0]': $message"
    }
    set lines {}
    while {1} {
        if {[gets $chan line] < 0} {
            error "slicer_cal: ngspice ended during '[lindex $commands 0]'"
        }
        puts $log $line
        if {$line eq $marker} {
            break
        }
        if {[is_failure $line]} {
            error "slicer_cal: ngspice failed on '[lindex $commands 0]': $line"
        }
        lappend lines $line
    }
    return $lines
}

proc slicer_cal::is_failure {line} {
    regexp -nocase {error|warning: .*fail|timestep too small|aborted|singular matrix|no such vector|out of interval} $line
}

# Value of the measure name in lines, which must be there exactly once.
proc slicer_cal::measured {lines name} {
    set found {}
    foreach line $lines {
        if {[regexp "^[string map {. \\.} $name]\\s+=\\s+(\\S+)" $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1 || ![string is double -strict [lindex $found 0]]} {
        error "slicer_cal: no single value for $name ([llength $found] found)"
    }
    return [lindex $found 0]
}

# Simulates one cycle for each entry of a slicer's codes and steps. Returns a
# dict with, for each slicer, a list of decisions (1 where the slicer found the
# pad above vref, outp below outn) and a list of pad voltages less the bench
# vref at its clock edges.
proc slicer_cal::decide {session cal codes steps} {
    variable slicers
    variable read_after
    variable tran_step
    variable max_cycles

    set cycles [llength [lindex $codes 0]]
    if {$cycles < 1 || $cycles > $max_cycles} {
        error "slicer_cal: $cycles cycles asked for, the deck holds 1 to $max_cycles"
    }
    set vdd [environment SIGNOFF_VDD]
    set vref [environment SIGNOFF_VREF]
    set commands [list "alterparam cal_level=[expr {$cal ? $vdd : 0}]"]
    for {set s 0} {$s < $slicers} {incr s} {
        for {set j 0} {$j < $cycles} {incr j} {
            lappend commands "alterparam code_${s}_$j=[lindex $codes $s $j]"
            lappend commands [format "alterparam step_%d_%d=%.7f" $s $j [lindex $steps $s $j]]
        }
    }
    lappend commands reset
    set stop [expr {[edge_time [expr {$slicers - 1}] [expr {$cycles - 1}]] + $read_after + 0.05}]
    lappend commands [format "tran %s %.3fn" $tran_step $stop]
    ask $session $commands

    set commands {}
    for {set s 0} {$s < $slicers} {incr s} {
        for {set j 0} {$j < $cycles} {incr j} {
            set read [format %.4fn [expr {[edge_time $s $j] + $read_after}]]
            set edge [format %.4fn [edge_time $s $j]]
            lappend commands "meas tran outp_${s}_$j find v(outp$s) at=$read"
            lappend commands "meas tran outn_${s}_$j find v(outn$s) at=$read"
            lappend commands "meas tran pad_${s}_$j find v(pad) at=$edge"
        }
    }
    set lines [ask $session $commands]

    set decisions {}
    set pads {}
    for {set s 0} {$s < $slicers} {incr s} {
        set decision_row {}
        set pad_row {}
        for {set j 0} {$j < $cycles} {incr j} {
            set outp [measured $lines outp_${s}_$j]
            set outn [measured $lines outn_${s}_$j]
            # Neither output falling is a slicer that did not evaluate. One that
            # is still regenerating at the read (a trial within a fraction of a
            # millivolt of its threshold at slow) is read by its sign and counted.
            if {min($outp, $outn) > 0.5 * $vdd} {
                error "slicer_cal: slicer $s did not evaluate in cycle $j (outp $outp, outn $outn)"
            }
            if {abs($outp - $outn) < 0.5 * $vdd} {
                variable unresolved
                incr unresolved
            }
            lappend decision_row [expr {$outp < $outn ? 1 : 0}]
            lappend pad_row [expr {[measured $lines pad_${s}_$j] - $vref}]
        }
        lappend decisions $decision_row
        lappend pads $pad_row
    }
    return [dict create decisions $decisions pads $pads]
}

# SEARCHES

# Bisection on the pad step, with cal low. Each column has a code for every
# slicer, a bracket either side of vref and a number of steps; a column drops
# out of the simulation once its steps are done. Returns the offsets, in volts
# at the pad against the bench vref, as a list of rows, one for each slicer,
# with an empty entry where the flip lies outside the bracket.
proc slicer_cal::bisect {session codes spans steps {decide slicer_cal::decide}} {
    variable slicers

    set count [llength $spans]
    if {[llength $steps] != $count} {
        error "slicer_cal: [llength $steps] step counts for $count columns"
    }
    foreach row $codes {
        if {[llength $row] != $count} {
            error "slicer_cal: a code row has [llength $row] columns, expected $count"
        }
    }
    set low {}
    set high {}
    set pad_low {}
    set pad_high {}
    for {set s 0} {$s < $slicers} {incr s} {
        lappend low [lmap span $spans {expr {-$span}}]
        lappend high $spans
        lappend pad_low [lrepeat $count {}]
        lappend pad_high [lrepeat $count {}]
    }

    set most [tcl::mathfunc::max {*}$steps]
    for {set k 0} {$k < $most} {incr k} {
        set active {}
        for {set j 0} {$j < $count} {incr j} {
            if {[lindex $steps $j] > $k} {
                lappend active $j
            }
        }
        set trial_codes {}
        set trial_steps {}
        for {set s 0} {$s < $slicers} {incr s} {
            lappend trial_codes [lmap j $active {lindex $codes $s $j}]
            lappend trial_steps [lmap j $active {
                expr {([lindex $low $s $j] + [lindex $high $s $j]) / 2.0}
            }]
        }
        set result [{*}$decide $session 0 $trial_codes $trial_steps]
        for {set s 0} {$s < $slicers} {incr s} {
            foreach j $active decision [lindex [dict get $result decisions] $s] \
                pad [lindex [dict get $result pads] $s] \
                middle [lindex $trial_steps $s] {
                if {$decision} {
                    lset high $s $j $middle
                    lset pad_high $s $j $pad
                } else {
                    lset low $s $j $middle
                    lset pad_low $s $j $pad
                }
            }
        }
    }

    # A flip that never happened in the bracket is an offset outside it, and
    # is left empty.
    set offsets {}
    for {set s 0} {$s < $slicers} {incr s} {
        set row {}
        for {set j 0} {$j < $count} {incr j} {
            set below [lindex $pad_low $s $j]
            set above [lindex $pad_high $s $j]
            if {$below eq "" || $above eq ""} {
                lappend row {}
            } else {
                lappend row [expr {($below + $above) / 2.0}]
            }
        }
        lappend offsets $row
    }
    return $offsets
}

# Successive approximation on the output density with cal high, MSB first, as
# the sequencer does it: a bit stays set while the slicer still reads in above
# ref, so the result is the highest code whose threshold lies below vref.
proc slicer_cal::search {session {decide slicer_cal::decide}} {
    variable slicers
    variable density_cycles

    set codes [lrepeat $slicers 0]
    set steps [lrepeat $slicers [lrepeat $density_cycles 0.0]]
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set trial {}
        foreach code $codes {
            lappend trial [lrepeat $density_cycles [expr {$code | (1 << $bit)}]]
        }
        set decisions [dict get [{*}$decide $session 1 $trial $steps] decisions]
        for {set s 0} {$s < $slicers} {incr s} {
            set ones [tcl::mathop::+ {*}[lindex $decisions $s]]
            if {2 * $ones >= $density_cycles} {
                lset codes $s [lindex $trial $s 0]
            }
        }
    }
    return $codes
}

# ENTRY POINTS
# Each writes .spiceinit, slicer_cal.sp and slicer_cal.log into dir, and read
# SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_VREF and PDK_ROOT. Give
# the lane a folder of its own, since its own .spiceinit would be overwritten.

proc slicer_cal::with_session {dir script} {
    set session [open_session $dir]
    set status [catch {uplevel 1 [list {*}$script $session]} result options]
    set closed [close_session $session]
    if {$status == 0 && [dict get $closed status] != 0} {
        error "slicer_cal: ngspice ended with an error: [dict get $closed message]"
    }
    return -options $options $result
}

# Trim codes of the four slicers at this corner and sample, for the lane bench.
proc slicer_cal::codes {dir} {
    with_session $dir slicer_cal::search
}

# Offsets at the pad at code 32 (raw) and at the searched codes (residual),
# in volts, the codes, and the clock edges and vref swing of the last run, as
# a dict.
proc slicer_cal::characterize {dir} {
    with_session $dir slicer_cal::characterize_probed
}

proc slicer_cal::characterize_probed {session} {
    dict merge [characterize_in $session] [probe $session]
}

# Offsets at the sweep codes over the wide bracket, as one dict of code and
# offset for each slicer.
proc slicer_cal::sweep {dir} {
    with_session $dir slicer_cal::sweep_in
}

proc slicer_cal::sweep_in {session {decide slicer_cal::decide}} {
    variable slicers
    variable sweep_codes
    variable wide_bracket

    lassign $wide_bracket span steps
    set count [llength $sweep_codes]
    set offsets [bisect $session [lrepeat $slicers $sweep_codes] [lrepeat $count $span] \
                     [lrepeat $count $steps] $decide]
    set tables {}
    set s 0
    foreach row $offsets {
        set table [dict create]
        foreach code $sweep_codes offset $row {
            if {$offset eq ""} {
                error "slicer_cal: slicer $s flips outside +-$span V at code $code"
            }
            dict set table $code $offset
        }
        lappend tables $table
        incr s
    }
    return $tables
}

proc slicer_cal::characterize_in {session {decide slicer_cal::decide}} {
    variable slicers
    variable residual_bracket
    variable raw_bracket
    variable wide_bracket

    set codes [search $session $decide]

    set code_rows [lmap code $codes {list $code 32}]
    lassign $residual_bracket residual_span residual_steps
    lassign $raw_bracket raw_span raw_steps
    set offsets [bisect $session $code_rows [list $residual_span $raw_span] \
                     [list $residual_steps $raw_steps] $decide]
    set residual [lmap row $offsets {lindex $row 0}]
    set raw [lmap row $offsets {lindex $row 1}]

    if {"" in $residual} {
        lassign $wide_bracket span steps
        set wide [bisect $session [lmap code $codes {list $code}] [list $span] [list $steps] $decide]
        set residual [lmap row $wide {lindex $row 0}]
    }
    foreach name {residual raw} {
        set s 0
        foreach offset [set $name] code $codes {
            if {$offset eq ""} {
                error "slicer_cal: slicer $s flips outside the bracket ($name, code [expr {$name eq "raw" ? 32 : $code}])"
            }
            incr s
        }
    }
    return [dict create raw $raw codes $codes residual $residual]
}

# Edges of slicer 0's clock (10 to 90 %) and the swing of vref in the last run,
# in seconds and volts, and the count of reads still regenerating.
proc slicer_cal::probe {session} {
    set vdd [environment SIGNOFF_VDD]
    set low [expr {0.1 * $vdd}]
    set high [expr {0.9 * $vdd}]
    set from [format %.4fn [edge_time 0 0]]
    set lines [ask $session [list \
        "meas tran clock_rise trig v(clk0) val=$low rise=1 targ v(clk0) val=$high rise=1" \
        "meas tran clock_fall trig v(clk0) val=$high fall=1 td=$from targ v(clk0) val=$low fall=1 td=$from" \
        "meas tran vref_max max v(vref) from=$from" \
        "meas tran vref_min min v(vref) from=$from"]]
    variable unresolved
    return [dict create clock_rise [measured $lines clock_rise] clock_fall [measured $lines clock_fall] \
                vref_swing [expr {[measured $lines vref_max] - [measured $lines vref_min]}] unresolved $unresolved]
}

# FIGURES

proc slicer_cal::worst_magnitude {values} {
    if {[llength $values] == 0} {
        error "slicer_cal: no values"
    }
    set worst {}
    foreach value $values {
        if {![string is double -strict $value]} {
            error "slicer_cal: offset $value is not a number"
        }
        if {$worst eq "" || abs($value) > $worst} {
            set worst [expr {abs($value)}]
        }
    }
    return $worst
}

# Largest step between neighbouring codes among the measured pairs.
proc slicer_cal::largest_step {tables} {
    set worst {}
    foreach table $tables {
        dict for {code offset} $table {
            set next [expr {$code + 1}]
            if {[dict exists $table $next]} {
                set step [expr {abs([dict get $table $next] - $offset)}]
                if {$worst eq "" || $step > $worst} {
                    set worst $step
                }
            }
        }
    }
    if {$worst eq ""} {
        error "slicer_cal: no pair of neighbouring codes"
    }
    return $worst
}

# Reach of the trim that holds for every slicer: the highest code-0 offset and
# the lowest code-63 offset.
proc slicer_cal::reach {tables} {
    if {[llength $tables] == 0} {
        error "slicer_cal: no offset tables"
    }
    set low {}
    set high {}
    foreach table $tables {
        foreach code {0 63} {
            if {![dict exists $table $code]} {
                error "slicer_cal: no offset at code $code"
            }
        }
        lappend low [dict get $table 0]
        lappend high [dict get $table 63]
    }
    return [list [tcl::mathfunc::max {*}$low] [tcl::mathfunc::min {*}$high]]
}
