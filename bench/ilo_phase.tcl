#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] ring_lib.tcl]

set folder [file normalize [ring::setting SIGNOFF_DIR]]
file mkdir $folder
foreach cell {pad_esd rx_term clk_amp pulse_inj ilo ilo_dac clk_buf} {
    if {![ring::has_cell $cell]} {
        puts stderr "ilo_phase: the netlist holds no $cell"
        exit 1
    }
}
if {![ring::has_cell ilo_dac {d0 d1 d2 d3 d4 d5 d6 c0 c1 tune vdd vss}]} {
    puts stderr "ilo_phase: ilo_dac has no coarse inputs c0 c1 in the expected order"
    exit 1
}
set vdd [ring::corner_value vdd]
set vtt [ring::corner_value vtt]

# OPTIONS
set span 0
set jobs 1
set wiring 1.0
set wiring_caps {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set option [lindex $argv $index]
    switch -- $option {
        --span {set span 1}
        --jobs {
            incr index
            set jobs [lindex $argv $index]
            if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 8} {
                puts stderr "ilo_phase: --jobs takes a count of decks from 1 to 8, not \"$jobs\""
                exit 1
            }
        }
        --wiring {
            incr index
            if {[catch {ring::wiring_factor [lindex $argv $index]} wiring]} {
                puts stderr "ilo_phase: $wiring"
                exit 1
            }
        }
        default {
            puts stderr "ilo_phase: unknown option \"$option\"; options are --span, --jobs N and --wiring FACTOR"
            exit 1
        }
    }
}

# With --wiring every deck adds a capacitor to ground on each ring node, so that the
# node's extracted wiring counts factor times. The ilo itself is left as extracted.
if {$wiring != 1.0} {
    if {[catch {
        set handle [open [ring::setting SIGNOFF_NETLIST]]
        set wiring_caps [ring::node_capacitance [read $handle] $ring::ring_nodes]
        close $handle
    } message]} {
        puts stderr "ilo_phase: $message"
        exit 1
    }
    dict for {node farads} $wiring_caps {
        puts [format "* %s wiring %.2f fF, %.2f fF added" $node [expr {$farads * 1e15}] \
            [expr {($wiring - 1.0) * $farads * 1e15}]]
    }
}

# Each deck starts at the zero-detune code and steps outward one code at a time once
# the ring has settled (ring::sweep_control). A 20 ps step cap made ck0 wander by up
# to 10 ps between like edges at fast, so that codes near 100 never settled, and 15 ps
# did the same. Codes are never skipped and taken later, because near a jump to the
# ring's second lock state a code taken again from beyond the jump reads that state.
set start_ns 40.0
set limit_ns 100.0
set watch_ns 40.0
set step_ps 10.0
set cpu 0.0

proc write_deck {dir name lines} {
    file mkdir $dir
    ring::write_spiceinit $dir
    set handle [open [file join $dir $name.sp] w]
    puts $handle [join $lines \n]
    close $handle
}

# Log check, CPU and waves of a deck that has run.
proc finished {dir name} {
    global cpu
    set handle [open [file join $dir $name.log]]
    set log [read $handle]
    close $handle
    foreach line [split $log \n] {
        # The controller's search for an edge not yet simulated is an expected miss.
        if {[regexp {^Error: measure\s+next\s} $line]} {
            continue
        }
        if {[regexp {^\s*(Error|ERROR|Fatal|error:)|Timestep too small|simulation\(s\) aborted} $line]} {
            error "ilo_phase: $line (see $dir)"
        }
    }
    set handle [open [file join $dir $name.cpu]]
    set cpu [expr {$cpu + [ring::child_cpu [read $handle]]}]
    close $handle
    return [ring::read_waves [file join $dir waves.txt]]
}

proc header {} {
    return [list "* ilo_phase" ".include \"[ring::setting SIGNOFF_HEADER]\"" \
        ".include \"[ring::setting SIGNOFF_NETLIST]\"" "" "Vdd vdd 0 {vdd}" "Vtt vtt 0 {vtt}" \
        "Vref vref 0 {vref}" "Vload vload 0 {vdd}"]
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc table_figures {} {
    global table
    foreach coarse {0 1 2 3} {
        lassign [dict get $table $coarse] low high
        figure free_mhz_c${coarse}_32 $low
        figure free_mhz_c${coarse}_96 $high
    }
}

# ZERO DETUNE: ring and DAC alone, started by one pulse on p0

proc free_deck {coarse code} {
    global folder wiring wiring_caps
    set name free_c${coarse}_$code
    set dir [file join $folder $name]
    set lines [header]
    lappend lines ".include \"$ring::free_ring_file\"" \
        "Vstart drive0 0 PWL(0 0 1n 0 1.04n {vdd} 1.12n {vdd} 1.16n 0)"
    foreach bit [ring::bits $code 7] index {0 1 2 3 4 5 6} {
        lappend lines "Vcode$index d$index 0 [expr {$bit ? "{vdd}" : 0}]"
    }
    lappend lines {*}[coarse_sources $coarse]
    lappend lines "Xfree drive0 d0 d1 d2 d3 d4 d5 d6 c0 c1 ph0 vdd vload free_ring" \
        {*}[ring::wiring_lines xfree.xring $wiring_caps $wiring]
    lappend lines ".control" "save v(ph0)" "tran 2p 40n 0 10p" "set wr_singlescale" "set wr_vecnames" \
        "wrdata waves.txt v(ph0)" ".endc" ".end"
    write_deck $dir $name $lines
    return $dir
}

proc coarse_sources {coarse} {
    lassign [ring::bits $coarse 2] c0 c1
    return [list "Vcoarse0 c0 0 [expr {$c0 ? "{vdd}" : 0}]" "Vcoarse1 c1 0 [expr {$c1 ? "{vdd}" : 0}]"]
}

proc free_read {dir} {
    global vdd
    set name [file tail $dir]
    set waves [finished $dir $name]
    set edges [ring::rising [dict get $waves time] [dict get $waves v(ph0)] [expr {$vdd / 2}]]
    if {[catch {ring::edge_mhz $edges 20e-9} mhz]} {
        error "ilo_phase: $name: $mhz"
    }
    return $mhz
}

# Decks in their own folders, jobs at a time, each deck named as its folder.
proc run_decks {dirs} {
    global jobs
    set script {cd "$1" && name=$(basename "$1") && ngspice -b -o "$name.log" "$name.sp" >/dev/null 2>&1; status=$?; times > "$name.cpu"; exit $status}
    if {[catch {exec bash -c "printf '%s\\n' \"\$@\" | xargs -P $jobs -I DIR bash -c '$script' _ DIR" _ {*}$dirs} message]} {
        error "ilo_phase: a deck failed: $message"
    }
}

# Coarse code by the rule that the sequencer applies to its counts, then the start
# code from one more run at the interpolated code.
set table [dict create]
set dirs {}
foreach coarse {0 1 2 3} {
    lappend dirs [free_deck $coarse 32] [free_deck $coarse 96]
}
if {[catch {
    run_decks $dirs
    foreach coarse {0 1 2 3} {
        dict set table $coarse [list [free_read [file join $folder free_c${coarse}_32]] \
            [free_read [file join $folder free_c${coarse}_96]]]
    }
    lassign [ring::coarse_pick $table] coarse interpolated
} message]} {
    puts stderr $message
    exit 1
}
if {$coarse < 0} {
    table_figures
    puts stderr "ilo_phase: no coarse code puts zero detune between fine codes 0 and 127 (coarse_range)"
    exit 1
}
lassign [dict get $table $coarse] low high
set slope [expr {($high - $low) / 64.0}]
set zero [expr {max(0, min(127, round($interpolated)))}]
set ends [expr {$span ? {0 127} : {0}}]
if {[catch {
    run_decks [lsort -unique [lmap code [list $zero {*}$ends] {free_deck $coarse $code}]]
    set mhz [free_read [file join $folder free_c${coarse}_$zero]]
    set bottom [free_read [file join $folder free_c${coarse}_0]]
    if {$span} {
        set top [free_read [file join $folder free_c${coarse}_127]]
    }
} message]} {
    puts stderr $message
    exit 1
}
set zero [expr {max(0, min(127, round($zero + (500.0 - $mhz) / $slope)))}]

# With --span the bench stops after the free-running span of the DAC (R13).
if {$span} {
    table_figures
    foreach {name value} [list coarse_code $coarse interpolated_zero_code $interpolated free_mhz_0 $bottom \
            free_mhz_32 $low free_mhz_96 $high free_mhz_127 $top zero_code $zero mhz_per_code $slope cpu_s $cpu] {
        figure $name $value
    }
    exit 0
}

# DECKS: one phase_sel, codes from the start code outward one at a time

proc sweep {sel direction state coarse codes} {
    global folder vdd start_ns limit_ns watch_ns step_ps wiring wiring_caps
    set name sel${sel}_$direction
    set dir [file join $folder $name]
    lassign [ring::bits $sel 2] sel0 sel1
    set lines [header]
    lappend lines "* PAD CLOCK, 50 ohm and 60 ps edges" \
        "Vclock source 0 PULSE(0 {vdd} 1n 60p 60p 1.94n 4n)" "Rsource source pad 50" \
        "Xterm pad vtt 0 rx_term" "Xesd pad vdd 0 pad_esd" "Xwire pad 0 cparasitic C=5f"
    lappend lines "Xamp pad clock vdd 0 clk_amp" \
        "Vsel0 sel0 0 [expr {$sel0 ? "{vdd}" : 0}]" "Vsel1 sel1 0 [expr {$sel1 ? "{vdd}" : 0}]" \
        "Xinject clock sel0 sel1 vdd p0 p1 p2 p3 vdd 0 pulse_inj"

    # Code bits are stepped by the controller, through 10 kohm for edges of a few tens of ps.
    lappend lines "* RING AND DAC"
    foreach bit [ring::bits [lindex $codes 0] 7] index {0 1 2 3 4 5 6} {
        lappend lines "Vcode$index level$index 0 DC [expr {$bit ? $vdd : 0}]" "Rcode$index level$index d$index 10k"
    }
    lappend lines {*}[coarse_sources $coarse]
    lappend lines "Xring p0 p1 p2 p3 tune ph0 ph90 ph180 ph270 vdd 0 ilo" \
        "Xdac d0 d1 d2 d3 d4 d5 d6 c0 c1 tune vdd 0 ilo_dac" \
        {*}[ring::wiring_lines xring $wiring_caps $wiring]
    if {$state == 0} {
        lappend lines ".ic v(xring.ring0)={vdd} v(xring.ring180)=0"
    } else {
        lappend lines ".ic v(xring.ring0)=0 v(xring.ring180)={vdd}"
    }
    # Slicer 0's buffer whole at mid-code with the slicer's clock input as kit gates;
    # the other phases see the first stage of their buffers. The ring's own output ph0
    # is no substitute for ck0, since the injection pulse dips it through vdd/2.
    lappend lines "* ROUTES AND BUFFERS"
    foreach phase {0 90 180 270} {
        lappend lines {*}[ring::route ph$phase]
    }
    lappend lines "Xbuffer0 ph0 0 0 0 0 0 0 0 vdd ck0 vdd 0 clk_buf" "Xwire0 ck0 0 cparasitic C=6f" \
        {*}[ring::load ck0]
    foreach phase {90 180 270} {
        lappend lines \
            "XfirstP$phase first$phase ph$phase vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u" \
            "XfirstN$phase first$phase ph$phase 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u" \
            "Xwire$phase first$phase 0 cparasitic C=4f"
    }
    lappend lines {*}[ring::sweep_control $codes $vdd ck0 $start_ns $limit_ns $watch_ns $step_ps]
    write_deck $dir $name $lines
    return $dir
}

# Accepted codes of a deck and their phases. The way the sweep ended goes to endings.
proc sweep_read {sel direction} {
    global folder vdd vtt unsettled simulated_ns endings step_ps codes_read
    set name sel${sel}_$direction
    set dir [file join $folder $name]
    set waves [finished $dir $name]
    set times [dict get $waves time]
    set simulated_ns [expr {$simulated_ns + 1e9 * [lindex $times end]}]
    set pad [ring::rising $times [dict get $waves v(pad)] $vtt]
    set clock [ring::rising $times [dict get $waves v(ck0)] [expr {$vdd / 2}]]

    set handle [open [file join $dir $name.log]]
    set log [read $handle]
    close $handle
    if {[catch {ring::dwell_lines $log} parsed]} {
        error "ilo_phase: $name: $parsed"
    }
    lassign $parsed dwells ending confirmed
    if {$confirmed eq ""} {
        dict set endings $name "$ending after code [lindex $dwells end-1], no code held at the band end"
    } else {
        dict set endings $name "$ending after code [lindex $dwells end-1], band end $confirmed"
    }
    incr codes_read [expr {[llength $dwells] / 2}]
    lassign [ring::dwell_phases [ring::phases $clock $pad] $dwells [expr {$step_ps * 1e-12}]] points count
    incr unsettled $count
    return [ring::confirmed_points $points $confirmed]
}

proc codes_from {start last} {
    set step [expr {$last >= $start ? 1 : -1}]
    set codes {}
    for {set code $start} {$step * ($last - $code) >= 0} {incr code $step} {
        lappend codes $code
    }
    return $codes
}

set dirs {}
foreach sel {0 1 2 3} {
    lappend dirs [sweep $sel up 0 $coarse [codes_from $zero 127]] [sweep $sel down 1 $coarse [codes_from $zero 0]]
}
if {[catch {run_decks $dirs} message]} {
    puts stderr $message
    exit 1
}
set unsettled 0
set codes_read 0
set endings [dict create]
set simulated_ns 0.0
foreach sel {0 1 2 3} {
    if {[catch {dict set sweeps $sel [list [sweep_read $sel up] [sweep_read $sel down]]} message]} {
        puts stderr $message
        exit 1
    }
}
if {[catch {ring::phase_summary $sweeps} lines]} {
    puts stderr "ilo_phase: $lines"
    exit 1
}

table_figures
figure coarse_code $coarse
figure interpolated_zero_code $interpolated
figure free_mhz_0 $bottom
figure zero_code $zero
figure mhz_per_code $slope
puts [join $lines \n]
figure unsettled_codes $unsettled
dict for {name ending} $endings {
    puts "* $name ended: $ending"
}
figure codes_read $codes_read
figure sweeps_ended_unsettled [llength [lsearch -all [dict values $endings] unsettled*]]
figure simulated_ns $simulated_ns
figure cpu_s $cpu
foreach line $lines {
    if {[regexp {^(start_state_ps|opposite_error_ps) = (\S+)$} $line -> name value]} {
        set $name $value
    }
}
if {$start_state_ps > 5.0 || $opposite_error_ps > 20.0} {
    puts stderr "ilo_phase: start states or opposite settings disagree"
    exit 1
}
