package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench ring_lib.tcl]

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-6 * abs($expected)}
}
proc fails {name script} {
    uplevel 1 [list test $name {} -body $script -returnCodes error -match glob -result *]
}

set handle [open [file join $root tests cases wiring ilo_known.spice]]
set known [read $handle]
close $handle

# NODE CAPACITANCE
set sums [ring::node_capacitance $known $ring::ring_nodes]
test wiring-sums "every capacitor on a node, inside ilo only, a self-loop left out" -body {
    list [near [dict get $sums ring0] 12.5e-15] [near [dict get $sums ring90] 4e-15] \
        [near [dict get $sums ring180] 12e-15] [near [dict get $sums ring270] 8e-15]
} -result {1 1 1 1}

# LINES
test wiring-up "10 % more wiring as capacitors to ground at the instance's nodes" -body {
    ring::wiring_lines xfree.xring $sums 1.1
} -result [list "Cwiring_ring0 xfree.xring.ring0 0 1.2500e-15" "Cwiring_ring90 xfree.xring.ring90 0 4.0000e-16" \
    "Cwiring_ring180 xfree.xring.ring180 0 1.2000e-15" "Cwiring_ring270 xfree.xring.ring270 0 8.0000e-16"]
test wiring-down "a factor below 1 takes capacitance off" -body {
    lindex [ring::wiring_lines xring $sums 0.9] 0
} -result "Cwiring_ring0 xring.ring0 0 -1.2500e-15"
test wiring-unity "no capacitor at a factor of 1" -body {
    ring::wiring_lines xring $sums 1.0
} -result {}

# FACTOR
test wiring-factor "a factor in range" -body {ring::wiring_factor 1.1} -result 1.1
fails "factor with a unit" {ring::wiring_factor 1.1x}
fails "factor missing" {ring::wiring_factor ""}
fails "factor below range" {ring::wiring_factor 0.3}
fails "factor above range" {ring::wiring_factor 3}
fails "negative factor" {ring::wiring_factor -1.1}

# GARBLED NETLISTS
fails "no ilo subcircuit" {ring::node_capacitance [string map {".subckt ilo " ".subckt ring "} $known] $ring::ring_nodes}
fails "two ilo subcircuits" {ring::node_capacitance "$known\n$known" $ring::ring_nodes}
fails "a value that is not a capacitance" {ring::node_capacitance [string map {"6f" "6x"} $known] $ring::ring_nodes}
fails "a capacitor card without a value" {ring::node_capacitance [string map {"Cw1 ring0 VSS 6f" "Cw1 ring0 VSS"} $known] $ring::ring_nodes}
fails "a ring node with no wiring, as on the schematic" {ring::node_capacitance [string map {"Cw5 ring270 VDD 8000a" ""} $known] $ring::ring_nodes}

cleanupTests
