namespace eval blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable ui 500e-12
    variable period 2e-9
    variable settle 40e-9             ;# clk_amp replica bias and ring lock
    variable dwell 10e-9              ;# each detune code of the phase sweep
    variable sel_dwell 10e-9          ;# added after a change of phase_sel
    variable sweep_codes {0 8 16 24 32 40 48 56 64 72 80 88 96 104 112 120 127}
    variable offset_codes {0 8 16 24 31 32 40 48 56 63}
    variable trim_codes {0 32 64 96 127 128 160 192 224 255}
    variable coarse_codes {32 96}     ;# fine codes of the free-running count
    variable aperture_steps {-40 260 10} ;# ps from the slicer's clock edge
    variable pulse_mv 66.7            ;# 5-10-5 ps pulse, 1 mV ns
    variable deficits_mv {2 3 5 8}    ;# one for each slicer
    variable jitter_step 20e-12       ;# small-signal step for the per-pulse correction
    variable jitter_sine_mhz 100      ;# near the tracking target, where a flat ring stands apart
    variable jitter_sine 20e-12       ;# peak
    variable jitter_sine_periods 3
    variable deck_cpu {}              ;# CPU s of each deck of the last run
    variable python /usr/bin/python3
}

# MANIFEST
# name value lines, the model's description of the tables beside it
proc blocks::write_manifest {path values} {
    set fh [open $path w]
    dict for {name value} $values {
        puts $fh "$name $value"
    }
    close $fh
}

# TX bench clocks: clk250 rises at tx_clk_delay and ck0 1.2 ns later (mod 2 ns),
# which keeps the serializer's bit order; the words change on the falling edge
# of clk250
proc blocks::tx_timing {vdd vtt} {
    dict create vdd $vdd vtt $vtt tx_clk_delay 1.0e-9 tx_ck_delay 2.2e-9 tx_data_delay 2.0e-9
}

proc blocks::level {bit {high {{vdd}}}} {
    expr {$bit ? $high : 0}
}

# PWL of a code bit that follows a schedule of {time code} pairs, 50 ps edges,
# between 0 and high.
proc blocks::code_pwl {schedule bit {high {{vdd}}}} {
    set value [expr {([lindex $schedule 1] >> $bit) & 1}]
    set points [list 0 [level $value $high]]
    foreach {start code} [lrange $schedule 2 end] {
        set next [expr {($code >> $bit) & 1}]
        if {$next != $value} {
            lappend points [format %.4e $start] [level $value $high] [format %.4e [expr {$start + 50e-12}]] [level $next $high]
            set value $next
        }
    }
    return "PWL([join $points { }])"
}

# bench/ring_lib.tcl, for the ring's loads and the free-running ring file
proc blocks::ring_lib {} {
    variable root
    if {![namespace exists ::ring]} {
        uplevel #0 [list source [file join $root bench ring_lib.tcl]]
    }
}

# Receiver clock path from the forwarded clock's pad to slicer 0 and its latch;
# the other three phases see only the first stage of their buffers. The coarse
# code and the injection enable are tied here at the level high; sel, detune
# and the clock trims must be driven by the caller. rx_demux and clk_div2 are
# left off, so their clock-pin load is missing here.
proc blocks::clock_receiver {fh coarse {inject 1} {high {{vdd}}}} {
    ring_lib
    foreach bit [spice::code_bits $coarse 2] i {0 1} {
        puts $fh "Vct$i ct$i 0 [level $bit $high]"
    }
    puts $fh "Vinj_en inj_en 0 [level $inject $high]"
    puts $fh "Xw_cin rx_pad_c 0 cparasitic C=5f"
    puts $fh "Xamp rx_pad_c clk vdd_rx 0 clk_amp"
    puts $fh "Xpulse clk sel0 sel1 inj_en p0 p1 p2 p3 vdd_rx 0 pulse_inj"
    puts $fh "Xring p0 p1 p2 p3 tune ph0 ph90 ph180 ph270 vdd_rx 0 ilo"
    puts $fh "Xdac dt0 dt1 dt2 dt3 dt4 dt5 dt6 ct0 ct1 tune vdd_rx 0 ilo_dac"
    foreach phase {0 90 180 270} {
        puts $fh [join [ring::route ph$phase] \n]
    }
    puts $fh "Xbuf0 ph0 c0t0 c0t1 c0t2 c0t3 c0t4 c0t5 c0t6 c0t7 ck0 vdd_rx 0 clk_buf"
    puts $fh "Xw_ck0 ck0 0 cparasitic C=6f"
    puts $fh "Xslice0 vref vref ck0 0 0 0 0 0 vdd_rx op0 on0 vdd_rx 0 slicer"
    puts $fh "Xlatch0 op0 on0 q0 qb0 vdd_rx 0 sr_latch"
    puts $fh "Xw_q0 q0 0 cparasitic C=3f"
    # the other three phases drive the first stage of their buffers only
    foreach phase {90 180 270} {
        puts $fh "Xfirst_p$phase first$phase ph$phase vdd_rx vdd_rx sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u"
        puts $fh "Xfirst_n$phase first$phase ph$phase 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"
        puts $fh "Xw_first$phase first$phase 0 cparasitic C=4f"
    }
}

proc blocks::control {fh tstop tstart table vectors {step_cap 20p}} {
    puts $fh ".control"
    puts $fh "set wr_singlescale"
    puts $fh "set wr_vecnames"
    puts $fh "option numdgt=7"
    puts $fh "save [join $vectors { }]"
    puts $fh "tran 5p $tstop $tstart $step_cap"
    puts $fh "wrdata $table [join $vectors { }]"
    puts $fh ".endc"
    puts $fh ".end"
}

# PULSE RESPONSES
# One victim bit through the whole transmitter, then one bit on each data
# neighbour, 8 ns apart, at the slicer input and the pad. The slicers are
# held in reset (clock low), so their input is the precharged pair's gates.
proc blocks::pulses {dir header cells timing inputs} {
    variable ui
    dict with timing {}
    set launch [expr {$tx_clk_delay + $tx_data_delay}]
    set bits [lrepeat 72 0]
    lset bits 16 1
    set neighbour_bits {a 40 b 56}
    set tstop [expr {$launch + 70 * $ui}]

    set fh [open [file join $dir pulses.sp] w]
    lane_codes::deck_head $fh "Becil model, pulse responses" $header $cells
    puts $fh "Vdd_bench vdd_bench 0 {vdd}"
    puts $fh "Vtt_n vtt_n 0 {vtt}"
    lane_codes::tx_sources $fh $bits $timing
    puts $fh "Xtx d0 d1 d2 d3 d4 d5 d6 d7 clk250_tx ck0 ck90 ck180 ck270 tx_pad_d tx_pad_c vdd_tx vdd_clk 0 tx"
    puts $fh "Xline_d near_a tx_pad_d near_b far_a rx_pad_d far_b 0 line3"
    puts $fh "Xline_c near_c tx_pad_c near_e far_c rx_pad_c far_e 0 line3"
    foreach {name index} $neighbour_bits {
        set start [expr {$launch + $index * $ui}]
        puts $fh "Vnear_$name near_${name}_s 0 PWL(0 0 [format %.4e $start] 0 [format %.4e [expr {$start + 60e-12}]] {vdd} [format %.4e [expr {$start + $ui}]] {vdd} [format %.4e [expr {$start + $ui + 60e-12}]] 0)"
        puts $fh "Rnear_$name near_${name}_s near_$name 50"
        puts $fh "Xesd_near_$name near_$name vdd_bench 0 pad_esd"
        puts $fh "Xterm_far_$name far_$name vtt_n 0 rx_term"
        puts $fh "Xesd_far_$name far_$name vdd_bench 0 pad_esd"
    }
    foreach net {near_c near_e far_c far_e} {
        puts $fh "Rq_$net $net vtt_n 50"
    }

    puts $fh "Xesd_d rx_pad_d vdd_rx 0 pad_esd"
    puts $fh "Xesd_c rx_pad_c vdd_rx 0 pad_esd"
    puts $fh "Xterm_d rx_pad_d vtt_d 0 rx_term"
    puts $fh "Xterm_c rx_pad_c vtt_c 0 rx_term"
    puts $fh "Xw_din rx_pad_d 0 cparasitic C=15f"
    puts $fh "Vcal cal 0 0"
    puts $fh "Vckl ckl 0 0"
    for {set k 0} {$k < 4} {incr k} {
        puts $fh "Xmux$k rx_pad_d vref cal in$k vdd_rx 0 rx_calmux"
        puts $fh "Xslice$k in$k vref ckl 0 0 0 0 0 vdd_rx op$k on$k vdd_rx 0 slicer"
    }
    puts $fh "Xw_ref vref 0 cparasitic C=20f"
    puts $fh "Xc_ref vref 0 cap_cmim w=36u l=36u"
    puts $fh "Xw_cin rx_pad_c 0 cparasitic C=5f"
    puts $fh "Xamp rx_pad_c clk vdd_rx 0 clk_amp"
    control $fh $tstop 0 pulses.txt {v(rx_pad_d) v(in0) v(rx_pad_c)}
    close $fh

    set cpu [spice::run $dir pulses.sp]
    file copy -force [file join $dir pulses.txt] [file join $inputs pulses.txt]
    set manifest [dict create ui_ps [expr {$ui * 1e12}] vtt [dict get $timing vtt] \
        victim_ps [expr {($launch + 16 * $ui) * 1e12}] victim_bit 16]
    foreach {name index} $neighbour_bits {
        dict set manifest neighbour_${name}_ps [expr {($launch + $index * $ui) * 1e12}]
        dict set manifest neighbour_${name}_bit $index
    }
    dict set manifest stop_ps [expr {$tstop * 1e12}]
    write_manifest [file join $inputs pulses.manifest] $manifest
    return $cpu
}

# SLICER OFFSET AGAINST TRIM CODE
# Bisected at every eighth code and either side of the major carry.
proc blocks::offsets {dir inputs} {
    variable root
    variable offset_codes
    if {![namespace exists ::slicer_cal]} {
        uplevel #0 [list source [file join $root bench slicer_cal.tcl]]
    }
    set folder [file join $dir slicer_cal]
    file mkdir $folder
    set before [spice::children_cpu]
    set count [llength $offset_codes]
    set slicer_cal::max_cycles $count
    lassign $slicer_cal::wide_bracket span steps
    set session [slicer_cal::open_session $folder]
    set status [catch {slicer_cal::bisect $session [lrepeat 4 $offset_codes] [lrepeat $count $span] [lrepeat $count $steps]} offsets options]
    slicer_cal::close_session $session
    if {$status} {
        return -options $options $offsets
    }
    foreach row $offsets k {0 1 2 3} {
        foreach code $offset_codes value $row {
            if {$value eq ""} {
                error "blocks: slicer $k flips outside +-$span V at trim code $code"
            }
        }
    }
    set fh [open [file join $inputs offsets.txt] w]
    foreach row $offsets k {0 1 2 3} {
        foreach code $offset_codes value $row {
            puts $fh "$k $code [format %.7f $value]"
        }
    }
    close $fh
    return [dict create cpu [expr {[spice::children_cpu] - $before}] offsets $offsets]
}

# CLOCK TRIM
# One clk_buf at every 32nd code and either side of the major carry, all fed
# from one bench edge and each loaded by a slicer's clock input.
proc blocks::trims {dir header cells timing inputs} {
    variable trim_codes
    variable period
    set fh [open [file join $dir trims.sp] w]
    puts $fh "Becil model, clock trim against code"
    puts $fh ".include $header"
    puts $fh ".include $cells"
    puts $fh "Vdd_rx vdd_rx 0 {vdd}"
    puts $fh "Vref vref 0 {vref}"
    puts $fh "Vin in_s 0 PULSE(0 {vdd} 1n 60p 60p [expr {$period / 2 - 60e-12}] $period)"
    puts $fh "Rin in_s in 50"
    set vectors {v(in)}
    foreach code $trim_codes {
        set nets {}
        foreach bit [spice::code_bits $code 8] i {0 1 2 3 4 5 6 7} {
            if {$bit} {
                lappend nets vdd_rx
            } else {
                lappend nets 0
            }
        }
        puts $fh "Xbuf$code in [join $nets { }] out$code vdd_rx 0 clk_buf"
        puts $fh "Xw_out$code out$code 0 cparasitic C=6f"
        puts $fh "Xload$code vref vref out$code 0 0 0 0 0 vdd_rx op$code on$code vdd_rx 0 slicer"
        lappend vectors v(out$code)
    }
    control $fh 12n 0 trims.txt $vectors
    close $fh
    set cpu [spice::run $dir trims.sp]
    file copy -force [file join $dir trims.txt] [file join $inputs trims.txt]
    write_manifest [file join $inputs trims.manifest] [dict create codes [join $trim_codes ,] vdd [dict get $timing vdd]]
    return $cpu
}

# Mean delay of out against in at the rising vdd/2 crossings after 3 ns, from
# a table of trims.
proc blocks::mean_delay {path out vdd} {
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set inputs [lmap t [measure::crossings $times [measure::column $table v(in)] [expr {$vdd / 2}] rise] {
        expr {$t > 3e-9 ? $t : [continue]}}]
    set outputs [measure::crossings $times [measure::column $table v($out)] [expr {$vdd / 2}] rise]
    set delays {}
    foreach t $inputs {
        foreach u $outputs {
            if {$u > $t} {
                lappend delays [expr {$u - $t}]
                break
            }
        }
    }
    if {[llength $delays] == 0} {
        error "blocks: no edge of $out after its input"
    }
    return [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
}

# SLICER APERTURE AND SENSITIVITY
# Four slicers on quadrature clocks through their own clk_buf at code 128.
# Slicer k's input sits deficit k below its threshold at code 32, and in each
# aperture cycle a 1 mV ns pulse arrives at a stepped time from the clock edge,
# so slicer k flips where its sampling function exceeds deficit / (1 mV ns).
# The last two cycles hold 5 and 20 mV of overdrive. The thresholds come from
# the offset deck, whose pad path differs from this one by up to 3 mV, so the
# smaller overdrive is 5 mV rather than 2.
proc blocks::slicer_timing {dir header cells timing inputs thresholds buffer_delay} {
    variable period
    variable ui
    variable aperture_steps
    variable pulse_mv
    variable deficits_mv
    lassign $aperture_steps first last step
    set arrivals {}
    for {set d $first} {$d <= $last} {incr d $step} {
        lappend arrivals $d
    }
    set warm 2
    set cycles [expr {$warm + [llength $arrivals] + 2}]
    set first_edge 1e-9
    set tstop [expr {$first_edge + $buffer_delay + $cycles * $period + 1e-9}]
    set vref [dict get $timing vref]

    set fh [open [file join $dir slicer_timing.sp] w]
    puts $fh "Becil model, slicer aperture and sensitivity"
    puts $fh ".include $header"
    puts $fh ".include $cells"
    puts $fh "Vdd_rx vdd_rx 0 {vdd}"
    puts $fh "Vref_s vref_s 0 {vref}"
    puts $fh "Rref vref_s vref 50"
    puts $fh "Xw_ref vref 0 cparasitic C=20f"
    puts $fh "Xc_ref vref 0 cap_cmim w=36u l=36u"
    puts $fh "Vcal cal 0 0"
    set schedule {}
    for {set k 0} {$k < 4} {incr k} {
        set edge0 [expr {$first_edge + $k * $ui}]
        puts $fh "Vck$k cks$k 0 PULSE(0 {vdd} [format %.4e $edge0] 60p 60p [expr {$period / 2 - 60e-12}] $period)"
        puts $fh "Rck$k cks$k cki$k 50"
        puts $fh "Xbuf$k cki$k 0 0 0 0 0 0 0 vdd_rx ck$k vdd_rx 0 clk_buf"
        puts $fh "Xw_ck$k ck$k 0 cparasitic C=6f"
        set deficit [lindex $deficits_mv $k]
        set base [expr {$vref + [lindex $thresholds $k 0]}]
        set low [expr {$base - $deficit * 1e-3}]
        set points [list 0 [format %.6f $low]]
        set level $low
        for {set j 0} {$j < $cycles} {incr j} {
            set edge [expr {$edge0 + $buffer_delay + $j * $period}]
            set index [expr {$j - $warm}]
            if {$index >= 0 && $index < [llength $arrivals]} {
                set at [expr {$edge + [lindex $arrivals $index] * 1e-12}]
                set peak [expr {$low + $pulse_mv * 1e-3}]
                foreach dt {-10e-12 -5e-12 5e-12 10e-12} v [list $low $peak $peak $low] {
                    lappend points [format %.5e [expr {$at + $dt}]] [format %.6f $v]
                }
                lappend schedule $k $j aperture [lindex $arrivals $index] $deficit
            } elseif {$index >= [llength $arrivals]} {
                set overdrive [expr {$index == [llength $arrivals] ? 5.0 : 20.0}]
                set next [expr {$base + $overdrive * 1e-3}]
                set change [expr {$edge - $period / 2}]
                lappend points [format %.5e [expr {$change - 25e-12}]] [format %.6f $level] \
                    [format %.5e [expr {$change + 25e-12}]] [format %.6f $next]
                set level $next
                lappend schedule $k $j overdrive $overdrive $deficit
            } else {
                lappend schedule $k $j warm 0 $deficit
            }
        }
        puts $fh "Vpad$k pads$k 0 PWL([join $points { }])"
        puts $fh "Rpad$k pads$k pad$k 50"
        puts $fh "Xmux$k pad$k vref cal in$k vdd_rx 0 rx_calmux"
        set trim [lmap bit [spice::code_bits 32 6] {expr {$bit ? "vdd_rx" : "0"}}]
        puts $fh "Xslice$k in$k vref ck$k [join $trim { }] op$k on$k vdd_rx 0 slicer"
        puts $fh "Xlatch$k op$k on$k q$k qb$k vdd_rx 0 sr_latch"
        puts $fh "Xw_q$k q$k 0 cparasitic C=3f"
    }
    set vectors {}
    for {set k 0} {$k < 4} {incr k} {
        lappend vectors v(ck$k) v(op$k) v(on$k)
    }
    control $fh $tstop 0 slicer_timing.txt $vectors
    close $fh
    set cpu [spice::run $dir slicer_timing.sp]
    file copy -force [file join $dir slicer_timing.txt] [file join $inputs slicer_timing.txt]
    set fh [open [file join $inputs slicer_timing.schedule] w]
    foreach {k j kind value deficit} $schedule {
        puts $fh "$k $j $kind $value $deficit"
    }
    close $fh
    write_manifest [file join $inputs slicer_timing.manifest] [dict create vdd [dict get $timing vdd] \
        period_ps [expr {$period * 1e12}] pulse_mv_ns [expr {$pulse_mv * 15e-3}] ui_ps [expr {$ui * 1e12}]]
    return $cpu
}

# PHASE SWEEP
# The forwarded clock through its driver and line into the receiver's clock
# path at one coarse code. After settling, detune steps through every eighth
# code for each phase_sel in turn, with the clock trims at 128.
proc blocks::phase_sweep {dir header cells timing inputs coarse} {
    variable settle
    variable dwell
    variable sel_dwell
    variable sweep_codes
    set schedule {}
    set t 0.0
    set dwells {}
    for {set sel 0} {$sel < 4} {incr sel} {
        foreach code $sweep_codes {
            set length $dwell
            if {$code == [lindex $sweep_codes 0]} {
                set length [expr {$length + ($sel == 0 ? $settle : $sel_dwell)}]
            }
            lappend schedule $t [expr {$sel << 7 | $code}]
            lappend dwells $sel $code $t [expr {$t + $length}]
            set t [expr {$t + $length}]
        }
    }
    set tstop $t

    set fh [open [file join $dir phase_sweep.sp] w]
    lane_codes::deck_head $fh "Becil model, phase sweep" $header $cells
    lane_codes::deck_tx $fh {} $timing 1
    # sel in bits 7 and 8 of the schedule's code
    puts $fh "Vsel0 sel0 0 [code_pwl $schedule 7]"
    puts $fh "Vsel1 sel1 0 [code_pwl $schedule 8]"
    for {set i 0} {$i < 7} {incr i} {
        puts $fh "Vdt$i dt$i 0 [code_pwl $schedule $i]"
    }
    for {set k 0} {$k < 4} {incr k} {
        foreach bit [spice::code_bits 128 8] i {0 1 2 3 4 5 6 7} {
            puts $fh "Vc${k}t$i c${k}t$i 0 [level $bit]"
        }
    }
    clock_receiver $fh $coarse
    # A 20 ps cap read the extracted ring's phase 7 to 10 ps late at slow and
    # stopped on a time step too small at 141 ns; 10 ps is ilo_phase's cap.
    control $fh $tstop 0 phase_sweep.txt {v(rx_pad_c) v(ph0) v(ph90) v(ph180) v(ph270) v(ck0)} 10p
    close $fh
    set cpu [spice::run $dir phase_sweep.sp]
    file copy -force [file join $dir phase_sweep.txt] [file join $inputs phase_sweep.txt]
    set fh [open [file join $inputs phase_sweep.schedule] w]
    foreach {sel code start stop} $dwells {
        puts $fh "$sel $code [format %.1f [expr {$start * 1e12}]] [format %.1f [expr {$stop * 1e12}]]"
    }
    close $fh
    return $cpu
}

# FREE-RUNNING COUNT
# free_ring of spice/free_ring.sp at each coarse code and the fine codes of the
# count, one deck each, as bench ilo_phase counts them, with its start pulse at
# 1 ns. Returns {cpu table}, table a list of {coarse fine mhz}.
proc blocks::free_counts {dir header cells timing inputs} {
    variable coarse_codes
    ring_lib
    set vdd [dict get $timing vdd]
    set cpu 0.0
    set table {}
    foreach coarse {0 1 2 3} {
        foreach fine $coarse_codes {
            set name free_c${coarse}_$fine
            set fh [open [file join $dir $name.sp] w]
            puts $fh "Becil model, free-running ring at coarse $coarse and fine $fine"
            puts $fh ".include $header"
            puts $fh ".include $cells"
            puts $fh ".include $ring::free_ring_file"
            puts $fh "Vdd vdd 0 {vdd}"
            puts $fh "Vload vload 0 {vdd}"
            puts $fh "Vstart drive0 0 PWL(0 0 1n 0 1.04n {vdd} 1.12n {vdd} 1.16n 0)"
            foreach bit [spice::code_bits $fine 7] i {0 1 2 3 4 5 6} {
                puts $fh "Vdt$i dt$i 0 [level $bit]"
            }
            foreach bit [spice::code_bits $coarse 2] i {0 1} {
                puts $fh "Vct$i ct$i 0 [level $bit]"
            }
            puts $fh "Xfree drive0 dt0 dt1 dt2 dt3 dt4 dt5 dt6 ct0 ct1 ph0 vdd vload free_ring"
            # 2 ps steps as bench ilo_phase; the edges after 20 ns give the MHz
            puts $fh ".control"
            puts $fh "set wr_singlescale"
            puts $fh "set wr_vecnames"
            puts $fh "option numdgt=7"
            puts $fh "save v(ph0)"
            puts $fh "tran 2p 40n 18n 10p"
            puts $fh "wrdata $name.txt v(ph0)"
            puts $fh ".endc"
            puts $fh ".end"
            close $fh
            set cpu [expr {$cpu + [spice::run $dir $name.sp]}]
            set waves [measure::read_table [file join $dir $name.txt]]
            set edges [lmap t [measure::crossings [measure::column $waves time] [measure::column $waves v(ph0)] [expr {$vdd / 2}] rise] {
                expr {$t >= 20e-9 ? $t : [continue]}}]
            lappend table [list $coarse $fine [free_mhz $edges]]
        }
    }
    set fh [open [file join $inputs free_counts.txt] w]
    foreach row $table {
        lassign $row coarse fine mhz
        puts $fh "$coarse $fine [format %.2f $mhz]"
    }
    close $fh
    return [list $cpu $table]
}

# MHz from rising edge times (s), first to last; fails on fewer than three.
proc blocks::free_mhz {edges} {
    if {[llength $edges] < 3} {
        error "blocks: [llength $edges] ring edges, the ring does not run"
    }
    return [expr {1e-6 * ([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# ALL BLOCKS
# Runs every block simulation of one corner in dir and writes the model's
# inputs into the folder inputs. timing is the lane's dict (vdd, vtt,
# tx_clk_delay, tx_ck_delay, tx_data_delay) and may hold vref. The ring decks
# run at the coarse code that the model picks from the free-running count.
# Returns CPU s.
proc blocks::run {dir header cells timing inputs} {
    global env
    variable offset_codes
    file mkdir $inputs
    if {![dict exists $timing vref]} {
        dict set timing vref $env(SIGNOFF_VREF)
    }
    variable deck_cpu
    set deck_cpu {}
    lassign [free_counts $dir $header $cells $timing $inputs] free_cpu
    dict set deck_cpu free_counts $free_cpu
    set picked [model coarse [file join $inputs free_counts.txt]]
    if {![regexp {^coarse (\d)$} [string trim $picked] -> coarse]} {
        error "blocks: the model's coarse pick is unreadable: $picked"
    }
    dict set deck_cpu pulses [pulses $dir $header $cells $timing $inputs]
    set result [offsets $dir $inputs]
    dict set deck_cpu offsets [dict get $result cpu]
    set thresholds {}
    foreach row [dict get $result offsets] {
        lappend thresholds [list [lindex $row [lsearch $offset_codes 32]]]
    }
    dict set deck_cpu trims [trims $dir $header $cells $timing $inputs]
    set delay [mean_delay [file join $dir trims.txt] out128 [dict get $timing vdd]]
    dict set deck_cpu slicer_timing [slicer_timing $dir $header $cells $timing $inputs $thresholds $delay]
    dict set deck_cpu phase_sweep [phase_sweep $dir $header $cells $timing $inputs $coarse]
    set cpu [tcl::mathop::+ {*}[dict values $deck_cpu]]
    write_manifest [file join $inputs corner.manifest] [dict create corner $env(SIGNOFF_CORNER) \
        vdd [dict get $timing vdd] vtt [dict get $timing vtt] vref [dict get $timing vref] temp $env(SIGNOFF_TEMP) \
        coarse $coarse]
    return $cpu
}

# MODEL AND CODES
# Runs python3 -m model from the project root and returns what it printed.
proc blocks::model {args} {
    variable root
    variable python
    set here [pwd]
    cd $root
    set status [catch {exec $python -m model {*}$args 2>@1} output]
    cd $here
    if {$status} {
        error "python3 -m model $args failed: $output"
    }
    return $output
}

# Codes from name value lines (the training's codes.txt or the model's pick)
# as a dict, which must hold every name given.
proc blocks::codes {text names} {
    set codes [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            error "blocks: unreadable code line: $line"
        }
        dict set codes {*}$line
    }
    foreach name $names {
        if {![dict exists $codes $name]} {
            error "blocks: no code $name"
        }
    }
    return $codes
}

# BITS OF A LANE RUN
# The streams of the transistor lane and its eye window, for the model's
# lane_eye command; times in seconds.
proc blocks::write_bits {path victim neighbour_a neighbour_b start stop} {
    foreach bits [list $victim $neighbour_a $neighbour_b] {
        if {[llength $bits] == 0} {
            error "blocks: empty bit stream"
        }
        foreach bit $bits {
            if {$bit ni {0 1}} {
                error "blocks: bit value $bit is neither 0 nor 1"
            }
        }
    }
    write_manifest $path [dict create victim [join $victim {}] neighbour_a [join $neighbour_a {}] \
        neighbour_b [join $neighbour_b {}] window_start_ps [expr {$start * 1e12}] window_stop_ps [expr {$stop * 1e12}]]
}

# JITTER TRANSFER
# Slicer 0's clock at the given codes while the forwarded clock's phase steps
# by jitter_step, then is modulated by a sine. The step comes 20 ns after the
# settling time and the sine follows once the step has settled; the run ends
# jitter_sine_periods sine periods and 10 ns after the sine starts. codes is a
# dict with phase_sel, detune, coarse and clk_trim0..3. Returns CPU s.
proc blocks::jitter {dir header cells timing codes inputs} {
    variable settle
    variable period
    variable jitter_step
    variable jitter_sine_mhz
    variable jitter_sine
    variable jitter_sine_periods
    file mkdir $inputs
    set step_at [expr {$settle + 20e-9}]
    set sine_at [expr {$step_at + 40e-9}]
    set sine_period [expr {1e-6 / $jitter_sine_mhz}]
    set tstop [expr {$sine_at + $jitter_sine_periods * $sine_period + 10e-9}]
    set start [dict get $timing tx_clk_delay]
    set half [expr {$period}]
    set edge 50e-12
    set pi [expr {acos(-1)}]

    # Two runs with the same codes: one whose clk250 edges (every 2 ns) carry the
    # step and the sine, and one without either. The model takes the step
    # response as their difference, because the clock path is still settling by
    # a few hundredths of a ps a ns after the 40 ns settle, which over the step
    # window is about 1 % of the step at slow.
    set cpu 0.0
    foreach name {jitter jitter_base} moves {1 0} {
        set points [list 0 0]
        set level 0
        for {set n 0} {$start + $n * $half < $tstop} {incr n} {
            set t [expr {$start + $n * $half}]
            set shift 0.0
            if {$moves && $t >= $step_at} {
                set shift $jitter_step
            }
            if {$moves && $t >= $sine_at} {
                set shift [expr {$shift + $jitter_sine * sin(2 * $pi * ($t - $sine_at) / $sine_period)}]
            }
            set t [expr {$t + $shift}]
            set next [expr {1 - $level}]
            lappend points [format %.6e $t] [expr {$level ? {{vdd}} : 0}] [format %.6e [expr {$t + $edge}]] [expr {$next ? {{vdd}} : 0}]
            set level $next
        }

        set fh [open [file join $dir $name.sp] w]
        lane_codes::deck_head $fh "Becil model, jitter transfer" $header $cells
        puts $fh "Vclk250 clk250_s 0 PWL([join $points { }])"
        puts $fh "Rclk250 clk250_s clk250_tx 50"
        puts $fh "Xdrv_c clk250_tx tx_pad_c vdd_clk 0 tx_drv"
        puts $fh "Xesd_tx_c tx_pad_c vdd_clk 0 pad_esd"
        puts $fh "Xline_c near_c tx_pad_c near_e far_c rx_pad_c far_e 0 line3"
        foreach net {near_c near_e far_c far_e} {
            puts $fh "Rq_$net $net vtt_n 50"
        }
        puts $fh "Vtt_n vtt_n 0 {vtt}"
        puts $fh "Xesd_c rx_pad_c vdd_rx 0 pad_esd"
        puts $fh "Xterm_c rx_pad_c vtt_c 0 rx_term"
        set sel [dict get $codes phase_sel]
        set detune [dict get $codes detune]
        puts $fh "Vsel0 sel0 0 [level [expr {$sel & 1}]]"
        puts $fh "Vsel1 sel1 0 [level [expr {($sel >> 1) & 1}]]"
        foreach bit [spice::code_bits $detune 7] i {0 1 2 3 4 5 6} {
            puts $fh "Vdt$i dt$i 0 [level $bit]"
        }
        for {set k 0} {$k < 4} {incr k} {
            foreach bit [spice::code_bits [dict get $codes clk_trim$k] 8] i {0 1 2 3 4 5 6 7} {
                puts $fh "Vc${k}t$i c${k}t$i 0 [level $bit]"
            }
        }
        clock_receiver $fh [dict get $codes coarse]
        # A 5 ps step cap, because at 20 ps the pad edge's breakpoints moved the
        # fast corner's ck0 edge 84 ps later by 1.6 ps, 8 % of the step.
        control $fh $tstop [expr {$settle - 4e-9}] $name.txt {v(rx_pad_c) v(ck0)} 5p
        close $fh
        set cpu [expr {$cpu + [spice::run $dir $name.sp]}]
        file copy -force [file join $dir $name.txt] [file join $inputs $name.txt]
    }
    write_manifest [file join $inputs jitter.manifest] [dict create \
        step_ps [expr {$step_at * 1e12}] step_size_ps [expr {$jitter_step * 1e12}] \
        sine_ps [expr {$sine_at * 1e12}] sine_mhz $jitter_sine_mhz sine_peak_ps [expr {$jitter_sine * 1e12}] \
        sine_periods $jitter_sine_periods stop_ps [expr {$tstop * 1e12}] vdd [dict get $timing vdd] vtt [dict get $timing vtt] \
        phase_sel $sel detune $detune coarse [dict get $codes coarse]]
    return $cpu
}
