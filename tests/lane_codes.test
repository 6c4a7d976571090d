package require tcltest 2
namespace import ::tcltest::*

set bench [file join [file dirname [file dirname [file normalize [info script]]]] bench]
source [file join $bench measure.tcl]
source [file join $bench spice_run.tcl]
source [file join $bench lane_codes.tcl]

# PHASE ARITHMETIC
test circular-mean-wrap {times either side of the wrap average to the wrap} -body {
    expr {abs([lane_codes::wrap [lane_codes::circular_mean {1990 10 1995 5} 2000] 2000]) < 1e-6}
} -result 1

test circular-mean-plain {times away from the wrap give their mean} -body {
    format %.1f [lane_codes::circular_mean {400 500 600} 2000]
} -result 500.0

test circular-mean-empty {no edges fail} -body {
    lane_codes::circular_mean {} 2000
} -returnCodes error -match glob -result {*no edges*}

test wrap-sign {early and late errors keep their sign} -body {
    list [lane_codes::wrap 480 500] [lane_codes::wrap 20 500] [lane_codes::wrap -30 500] [lane_codes::wrap 250 500]
} -result {-20.0 20.0 -30.0 250.0}

test phases-latest-reference {each edge is timed from the latest reference before it} -body {
    lane_codes::phases {5 13 21 2} {0 4 8 12 16 20}
} -result {1 1 1 2}

# DECK TEXT
test pwl-bits {a stream of bits becomes edges at the bit boundaries} -body {
    spice::pwl_bits {0 1 1 0} 1e-9 1e-9 1e-10 1.2
} -result {PWL(0 0 2.0000e-09 0 2.1000e-09 1.2 4.0000e-09 1.2 4.1000e-09 0)}

test code-bits {codes come out LSB first} -body {
    list [spice::code_bits 6 4] [spice::code_bits 128 8]
} -result {{0 1 1 0} {0 0 0 0 0 0 0 1}}

cleanupTests
