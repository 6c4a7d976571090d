package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. bench ring_lib.tcl]

proc check {name condition} {
    uplevel 1 [list test $name {} -body [list expr $condition] -result 1]
}
proc fails {name script} {
    uplevel 1 [list test $name {} -body $script -returnCodes error -match glob -result *]
}

set env(SIGNOFF_VDD) 1.2
set env(SIGNOFF_VTT) 0.6
# Synthetic waves: pad at 250 MHz crossing vtt upwards at 1 ns + k 4 ns, outputs
# at 500 MHz (or as given) rising through vdd/2 at the given delays after that.
proc waves {delays {period 2e-9} {stop 40e-9}} {
    set pi 3.141592653589793
    set columns [dict create time {} v(pad) {} v(p0) {}]
    foreach phase {0 90 180 270} {
        dict set columns v(out$phase) {}
    }
    for {set i 0} {$i <= round($stop / 1e-12)} {incr i} {
        set t [expr {$i * 1e-12}]
        dict lappend columns time $t
        dict lappend columns v(pad) [expr {0.6 + 0.3 * sin(2 * $pi * ($t - 1e-9) / 4e-9)}]
        set cycle [expr {fmod($t - 1e-9 + 4e-9, 2e-9)}]
        dict lappend columns v(p0) [expr {$cycle < 110e-12 ? 1.2 : 0.0}]
        foreach phase {0 90 180 270} delay $delays {
            dict lappend columns v(out$phase) [expr {0.6 + 0.6 * sin(2 * $pi * ($t - 1e-9 - $delay) / $period)}]
        }
    }
    return $columns
}
set options [ring::options {-window 10 -settle 5}]

# KNOWN EDGES
set result [ring::measure [waves {100e-12 600e-12 1100e-12 1600e-12}] $options]
check "locked at 500 MHz" {[dict get $result locked] == 1 && abs([dict get $result mhz] - 500) < 0.01}
lassign [dict get $result edges] e0 e90 e180 e270
check "edges at 100 600 1100 1600 ps" {abs($e0 - 100) < 0.5 && abs($e90 - 600) < 0.5 && abs($e180 - 1100) < 0.5 && abs($e270 - 1600) < 0.5}
check "pulse width 110 ps" {abs([dict get $result pulse_ps] - 110) < 1.5}

# SWAPPED PHASES AND WRAP
set result [ring::measure [waves {600e-12 100e-12 1900e-12 1600e-12}] $options]
lassign [dict get $result edges] e0 e90 e180 e270
check "swapped edges keep their order" {abs($e0 - 600) < 0.5 && abs($e90 - 100) < 0.5 && abs($e180 - 1900) < 0.5}

# FACTOR OF TWO
set result [ring::measure [waves {100e-12 350e-12 600e-12 850e-12} 1e-9] $options]
check "1 GHz is read as 1000 MHz and not locked" {abs([dict get $result mhz] - 1000) < 0.1 && [dict get $result locked] == 0}
set result [ring::measure [waves {100e-12 600e-12 1100e-12 1600e-12} 2.004e-9] $options]
check "498 MHz drifts and is not locked" {[dict get $result locked] == 0 && abs([dict get $result mhz] - 499.0) < 0.1}

# ALTERNATE PERIODS FROM PAD DUTY CYCLE
set alternate [waves {100e-12 600e-12 1100e-12 1600e-12}]
set times [dict get $alternate time]
set values {}
foreach t $times {
    set cycle [expr {fmod($t - 1.1e-9 + 4e-9, 4e-9)}]
    lappend values [expr {($cycle < 1e-9 || ($cycle >= 2.02e-9 && $cycle < 3.02e-9)) ? 1.2 : 0.0}]
}
dict set alternate v(out0) $values
set result [ring::measure $alternate $options]
check "periods of 2020 and 1980 ps are still locked" {[dict get $result locked] == 1}

# GRID DEVIATIONS, BOTH ORDERS
check "even grid" {[ring::worst [ring::deviations {100 600 1100 1600}]] < 1e-9}
check "one phase 20 ps late" {abs([ring::worst [ring::deviations {100 620 1100 1600}]] - 10) < 1e-9}
check "one phase 20 ps early" {abs([ring::worst [ring::deviations {100 580 1100 1600}]] - 10) < 1e-9}
check "grid across the wrap" {[ring::worst [ring::deviations {1900 400 900 1400}]] < 1e-9}
check "worst of unequal values, both orders" {[ring::worst {-7 3}] == 7 && [ring::worst {3 -7}] == 7}
check "signs of the deviations" {[lindex [ring::deviations {100 620 1100 1600}] 1] > 0}

# MISSING OR GARBLED INPUT
set empty [file join [file dirname [file normalize [info script]]] empty_waves.txt]
set handle [open $empty w]; puts $handle "time v(pad)"; close $handle
fails "waves with a header only" {ring::read_waves $empty}
fails "missing waves file" {ring::read_waves /nonexistent/waves.txt}
fails "three edges" {ring::deviations {1 2 3}}
fails "code too wide" {ring::bits 128 7}
fails "unknown option" {ring::options {-speed 3}}
fails "settle not a count" {ring::options {-settle 1.5}}
set quiet [waves {100e-12 600e-12 1100e-12 1600e-12}]
dict set quiet v(out90) [lrepeat [llength [dict get $quiet time]] 0.0]
fails "an output that never rises" {ring::measure $quiet $options}
file delete $empty


unset env(SIGNOFF_VDD) env(SIGNOFF_VTT)
cleanupTests
