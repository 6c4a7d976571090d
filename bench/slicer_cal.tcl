namespace eval slicer_cal {
    variable slicers 4
    variable period 2.0           ;# ns
    variable first_edge 0.2       ;# ns, first rising clock edge
    variable read_after 0.9       ;# ns after a rising edge, before the clock falls
    variable tran_step 40p
    variable span 0.16            ;# V, bisection bracket either side of vref
    variable steps 11             ;# bisection steps, 0.16 mV final bracket
    variable density_cycles 2     ;# decisions per trial code in the code search
    variable sweep_codes {0 31 32 33 62 63}
    variable max_cycles 7         ;# one warm-up cycle and the sweep
    variable marker "@@slicer_cal@@"
}

# DECK

proc slicer_cal::write_spiceinit {dir} {
    set osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $fh "osdi [file join $osdi $model.osdi]"
    }
    close $fh
}

# Each slicer has its own pad source, calibration mux and clock. The code bits
# and the pad level are stepwise in time, one value per clock cycle, and every
# value is a parameter so that a search only calls alterparam and reset.
proc slicer_cal::write_deck {dir} {
    variable slicers
    variable period
    variable first_edge
    variable max_cycles

    set vdd $::env(SIGNOFF_VDD)
    set deck [file join $dir slicer_cal.sp]
    set fh [open $deck w]
    puts $fh "Becil slicer offset and trim search, four slicers behind their calibration muxes"
    puts $fh ".include $::env(SIGNOFF_HEADER)"
    puts $fh ".include $::env(SIGNOFF_NETLIST)"
    puts $fh ""

    puts $fh "* SUPPLIES"
    puts $fh "Vdd vdd 0 {vdd}"
    puts $fh "Vref vref 0 {vref}"
    puts $fh ".param cal_level=0"
    puts $fh "Vcal cal 0 {cal_level}"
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

    for {set s 0} {$s < $slicers} {incr s} {
        puts $fh "* SLICER $s"
        puts $fh "Vclk$s clk_src$s 0 pulse(0 {vdd} [format %.4fn [expr {$first_edge - 0.025}]] 50p 50p [format %.4fn [expr {$period / 2 - 0.05}]] [format %.4fn $period])"
        puts $fh "Rclk$s clk_src$s clk$s 50"
        puts $fh "Vpad$s pad_src$s 0 pwl([pwl_points $s step "{vref+" "}"])"
        puts $fh "Rpad$s pad_src$s pad$s 50"
        for {set bit 0} {$bit < 6} {incr bit} {
            set weight [expr {1 << $bit}]
            puts $fh "Vt${s}_$bit t${s}_$bit 0 pwl([pwl_points $s code "{vdd*(floor(" "/$weight)%2)}"])"
        }
        puts $fh "Xmux$s pad$s vref cal in$s vdd 0 rx_calmux"
        puts $fh "Xslicer$s in$s vref clk$s t${s}_0 t${s}_1 t${s}_2 t${s}_3 t${s}_4 t${s}_5 outp$s outn$s vdd 0 slicer"

        # sr_latch input buffers as the load
        foreach out [list outp$s outn$s] {
            puts $fh "Xload_n_$out ${out}_b $out 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"
            puts $fh "Xload_p_$out ${out}_b $out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"
        }
        puts $fh ""
    }
    puts $fh ".end"
    close $fh
    return $deck
}

# PWL points for one slicer: the value of cycle j holds from the falling clock
# edge before its rising edge, with a 50 ps step.
proc slicer_cal::pwl_points {s name prefix suffix} {
    variable period
    variable first_edge
    variable max_cycles
    set points [list 0 "$prefix${name}_${s}_0$suffix"]
    for {set j 1} {$j < $max_cycles} {incr j} {
        set fall [expr {$first_edge + ($j - 0.5) * $period}]
        lappend points [format %.4fn [expr {$fall - 0.025}]] "$prefix${name}_${s}_[expr {$j - 1}]$suffix"
        lappend points [format %.4fn [expr {$fall + 0.025}]] "$prefix${name}_${s}_$j$suffix"
    }
    return [join $points " "]
}

# NGSPICE SESSION

proc slicer_cal::open_session {dir} {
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

proc slicer_cal::close_session {session} {
    set chan [dict get $session chan]
    catch {puts $chan quit; flush $chan}
    catch {close $chan}
    close [dict get $session log]
}

# Sends one command and returns its output lines. Any simulator error ends the
# search, since a missing decision would silently steer the bisection.
proc slicer_cal::ask {session command} {
    variable marker
    set chan [dict get $session chan]
    set log [dict get $session log]
    puts $chan $command
    puts $chan "echo $marker"
    set lines {}
    while {1} {
        if {[gets $chan line] < 0} {
            error "slicer_cal: ngspice ended during '$command'"
        }
        puts $log $line
        if {$line eq $marker} {
            break
        }
        if {[regexp -nocase {error|timestep too small|aborted|singular matrix} $line]} {
            error "slicer_cal: ngspice failed on '$command': $line"
        }
        lappend lines $line
    }
    return $lines
}

# Simulates a warm-up cycle and then one cycle for each entry of a slicer's
# codes and steps, and returns for each slicer a list of decisions: 1 where
# the slicer found in above ref (outp below outn). The warm-up repeats the
# first entry and is not read, because the first decision after the operating
# point starts from a different tail voltage and reads about 5 mV off.
proc slicer_cal::decide {session cal codes steps} {
    variable slicers
    variable period
    variable first_edge
    variable read_after
    variable tran_step

    set cycles [expr {[llength [lindex $codes 0]] + 1}]
    set vdd $::env(SIGNOFF_VDD)
    set level [expr {$cal ? $vdd : 0}]
    set commands [list "alterparam cal_level=$level"]
    for {set s 0} {$s < $slicers} {incr s} {
        set code_row [linsert [lindex $codes $s] 0 [lindex $codes $s 0]]
        set step_row [linsert [lindex $steps $s] 0 [lindex $steps $s 0]]
        for {set j 0} {$j < $cycles} {incr j} {
            lappend commands "alterparam code_${s}_$j=[lindex $code_row $j]"
            lappend commands [format "alterparam step_%d_%d=%.7f" $s $j [lindex $step_row $j]]
        }
    }
    foreach command $commands {
        ask $session $command
    }
    ask $session reset

    set stop [expr {$first_edge + ($cycles - 1) * $period + $read_after + 0.05}]
    ask $session [format "tran %s %.3fn" $tran_step $stop]

    set values [dict create]
    for {set s 0} {$s < $slicers} {incr s} {
        for {set j 1} {$j < $cycles} {incr j} {
            set at [format %.3fn [expr {$first_edge + $j * $period + $read_after}]]
            foreach side {p n} {
                set name out${side}_${s}_$j
                foreach line [ask $session "meas tran $name find v(out$side$s) at=$at"] {
                    if {[regexp "^$name\\s+=\\s+(\\S+)" $line -> value]} {
                        dict set values $name $value
                    }
                }
                if {![dict exists $values $name]} {
                    error "slicer_cal: no value for $name"
                }
            }
        }
    }

    set decisions {}
    for {set s 0} {$s < $slicers} {incr s} {
        set row {}
        for {set j 1} {$j < $cycles} {incr j} {
            lappend row [expr {[dict get $values outp_${s}_$j] < [dict get $values outn_${s}_$j] ? 1 : 0}]
        }
        lappend decisions $row
    }
    return $decisions
}

# SEARCHES

# Input-referred offset of every slicer at every cycle's code, in volts: the
# pad step at which the decision flips, bisected over a fixed bracket.
proc slicer_cal::bisect {session codes} {
    variable slicers
    variable span
    variable steps

    set cycles [llength [lindex $codes 0]]
    set low {}
    set high {}
    for {set s 0} {$s < $slicers} {incr s} {
        lappend low [lrepeat $cycles [expr {-$span}]]
        lappend high [lrepeat $cycles $span]
    }

    for {set k 0} {$k < $steps} {incr k} {
        set middle {}
        for {set s 0} {$s < $slicers} {incr s} {
            set row {}
            for {set j 0} {$j < $cycles} {incr j} {
                lappend row [expr {([lindex $low $s $j] + [lindex $high $s $j]) / 2.0}]
            }
            lappend middle $row
        }
        set decisions [decide $session 0 $codes $middle]
        for {set s 0} {$s < $slicers} {incr s} {
            for {set j 0} {$j < $cycles} {incr j} {
                if {[lindex $decisions $s $j]} {
                    lset high $s $j [lindex $middle $s $j]
                } else {
                    lset low $s $j [lindex $middle $s $j]
                }
            }
        }
    }

    set offsets {}
    for {set s 0} {$s < $slicers} {incr s} {
        set row {}
        for {set j 0} {$j < $cycles} {incr j} {
            lappend row [expr {([lindex $low $s $j] + [lindex $high $s $j]) / 2.0}]
        }
        lappend offsets $row
    }
    return $offsets
}

# Successive approximation on the output density with cal high, MSB first, as
# the sequencer does it: a bit stays set while the slicer still reads in above
# ref, so the result is the highest code whose threshold lies below vref.
proc slicer_cal::search {session} {
    variable slicers
    variable density_cycles

    set codes [lrepeat $slicers 0]
    set steps [lrepeat $slicers [lrepeat $density_cycles 0.0]]
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        set trial {}
        foreach code $codes {
            lappend trial [lrepeat $density_cycles [expr {$code | (1 << $bit)}]]
        }
        set decisions [decide $session 1 $trial $steps]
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
# Both write .spiceinit, slicer_cal.sp and slicer_cal.log into dir, and read
# SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and PDK_ROOT. Give the lane a
# folder of its own, since its own .spiceinit would be overwritten.

# Trim codes of the four slicers at this corner and sample, for the lane bench.
proc slicer_cal::codes {dir} {
    set session [open_session $dir]
    catch {search $session} result options
    close_session $session
    return -options $options $result
}

# Offsets at code 32, at the sweep codes, the searched codes and the residual
# offsets there, all in volts, as a dict.
proc slicer_cal::characterize {dir} {
    set session [open_session $dir]
    catch {characterize_in $session} result options
    close_session $session
    return -options $options $result
}

proc slicer_cal::characterize_in {session} {
    variable slicers
    variable sweep_codes

    set sweep [bisect $session [lrepeat $slicers $sweep_codes]]

    set codes [search $session]
    set found {}
    foreach code $codes {
        lappend found [list $code]
    }
    set residual {}
    foreach row [bisect $session $found] {
        lappend residual [lindex $row 0]
    }

    set raw {}
    set by_code {}
    foreach row $sweep {
        set table [dict create]
        foreach code $sweep_codes offset $row {
            dict set table $code $offset
        }
        lappend by_code $table
        lappend raw [dict get $table 32]
    }
    return [dict create raw $raw sweep $by_code codes $codes residual $residual]
}

# FIGURES

proc slicer_cal::worst_magnitude {values} {
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# Largest step between neighbouring codes among the measured pairs.
proc slicer_cal::largest_step {tables} {
    set worst 0.0
    foreach table $tables {
        dict for {code offset} $table {
            set next [expr {$code + 1}]
            if {[dict exists $table $next]} {
                set worst [expr {max($worst, abs([dict get $table $next] - $offset))}]
            }
        }
    }
    return $worst
}

# Reach of the trim that holds for every slicer: the highest code-0 offset and
# the lowest code-63 offset.
proc slicer_cal::reach {tables} {
    set low {}
    set high {}
    foreach table $tables {
        lappend low [dict get $table 0]
        lappend high [dict get $table 63]
    }
    return [list [tcl::mathfunc::max {*}$low] [tcl::mathfunc::min {*}$high]]
}
