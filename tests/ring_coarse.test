package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. bench ring_coarse.tcl]

proc check {name condition} {
    uplevel 1 [list test $name {} -body [list expr $condition] -result 1]
}
proc fails {name script {pattern *}} {
    uplevel 1 [list test coarse-$name {} -body $script -returnCodes error -match glob -result $pattern]
}

# FREQUENCY
proc edges {period count {first 1e-9}} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$first + $k * $period}]
    }
    return $result
}
check "coarse-500 MHz" {abs([ring::edge_mhz [edges 2e-9 20] 0] - 500.0) < 1e-6}
check "coarse-250 MHz" {abs([ring::edge_mhz [edges 4e-9 10] 0] - 250.0) < 1e-6}
check "coarse-edges before start are dropped" {abs([ring::edge_mhz [concat 0.1e-9 0.3e-9 [edges 2e-9 10 20e-9]] 10e-9] - 500.0) < 1e-6}
fails "two edges" {ring::edge_mhz [edges 2e-9 5] 7e-9}

# ZERO DETUNE
set rising {0 400.0 32 450.0 96 550.0 127 600.0}
check "coarse-zero at 64" {abs([coarse::zero_code $rising] - 64.0) < 1e-9}
check "coarse-zero in the first segment" {abs([coarse::zero_code {0 480.0 32 520.0 96 600.0 127 650.0}] - 16.0) < 1e-9}
check "coarse-zero in the last segment" {abs([coarse::zero_code {0 300.0 32 350.0 96 480.0 127 520.0}] - 111.5) < 1e-9}
check "coarse-zero from unsorted keys" {abs([coarse::zero_code {127 600.0 0 400.0 96 550.0 32 450.0}] - 64.0) < 1e-9}
check "coarse-too fast" {[coarse::zero_code {0 510.0 32 560.0 96 650.0 127 700.0}] eq "below"}
check "coarse-too slow" {[coarse::zero_code {0 300.0 32 350.0 96 440.0 127 490.0}] eq "above"}
fails "falling frequency" {coarse::zero_code {0 600.0 32 550.0 96 450.0 127 400.0}}
fails "garbled frequency" {coarse::zero_code {0 400.0 32 nan 96 550.0 127 600.0}}
fails "one code" {coarse::zero_code {0 400.0}}

# SLOPE
check "coarse-slope in the middle" {abs([coarse::slope $rising 64] - 100.0 / 64) < 1e-9}
check "coarse-slope at the bottom" {abs([coarse::slope $rising 0] - 50.0 / 32) < 1e-9}
check "coarse-slope at the top" {abs([coarse::slope $rising 127] - 50.0 / 31) < 1e-9}

# PICK
check "coarse-pick the lower" {[coarse::pick {0 below 1 70.0 2 40.0 3 above}] == 1}
check "coarse-pick the higher" {[coarse::pick {0 below 1 40.0 2 70.0 3 above}] == 2}
check "coarse-pick none" {[coarse::pick {0 below 1 below 2 above 3 above}] == -1}
fails "garbled zero" {coarse::pick {0 below 1 x 2 40.0 3 above}}

# LOG
set log "tune_a              =  7.491581e-06 from=  2.000000e-08 to=  4.000000e-08\nring_a = -1.5e-04 from= 2e-08 to= 4e-08\n"
check "coarse-measure read" {[coarse::measured $log tune_a] == 7.491581e-06}
check "coarse-negative measure read" {[coarse::measured $log ring_a] == -1.5e-04}
fails "missing measure" {coarse::measured $log dac_a}
fails "repeated measure" {coarse::measured "$log$log" tune_a}
fails "garbled measure" {coarse::measured "dac_a = failed\n" dac_a}

# NETLIST
set scratch [makeDirectory coarse_netlist]
set env(SIGNOFF_DIR) $scratch
set old [makeFile ".subckt ilo p0 p1 p2 p3 tune ph0 ph90 ph180 ph270 VDD VSS\n.ends\n.subckt ilo_dac d0 d1 d2 d3 d4 d5 d6 tune VDD VSS\n.ends" old.spice $scratch]
set env(SIGNOFF_NETLIST) $old
fails "DAC without coarse inputs" {coarse::main} {*no coarse inputs*}
set env(SIGNOFF_NETLIST) [makeFile ".subckt ilo_dac d0 d1 d2 d3 d4 d5 d6 c0 c1 tune VDD VSS\n.ends" dac.spice $scratch]
fails "no ring" {coarse::main} {*holds no ilo}
set env(SIGNOFF_NETLIST) [file join $scratch missing.spice]
fails "missing netlist" {coarse::main} {*missing.spice*}
unset env(SIGNOFF_NETLIST)
fails "netlist not set" {coarse::main} {*SIGNOFF_NETLIST is not set*}

cleanupTests
