package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. bench ring_lib.tcl]

proc check {name condition} {
    uplevel 1 [list test $name {} -body [list expr $condition] -result 1]
}
proc fails {name script} {
    uplevel 1 [list test $name {} -body $script -returnCodes error -match glob -result *]
}

# Cards of one subcircuit of spice/free_ring.sp, comments left out.
proc body {name} {
    set handle [open $ring::free_ring_file]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt $name (.*)\$" $text -> ports]} {
        error "no subcircuit $name"
    }
    set start [string first "\n.subckt $name " $text]
    set stop [string first "\n.ends $name" $text $start]
    set cards [lmap line [lrange [split [string range $text $start $stop] \n] 2 end-1] {
        expr {$line eq "" || [string index $line 0] eq "*" ? [continue] : $line}
    }]
    return [list $ports $cards]
}

# FREE_RING
lassign [body free_ring] ports cards
check "ports in the order the benches connect them" {$ports eq "start d0 d1 d2 d3 d4 d5 d6 c0 c1 ph0 vdd vload"}
check "start pulse through 50 ohm to p0, p1 to p3 to ground through 50 ohm" \
    {[lsearch -exact $cards "Rstart start p0 50"] >= 0 && [lsearch -exact $cards "Rquiet1 p1 0 50"] >= 0
     && [lsearch -exact $cards "Rquiet2 p2 0 50"] >= 0 && [lsearch -exact $cards "Rquiet3 p3 0 50"] >= 0}
check "the ring and its DAC on vdd" \
    {[lsearch -exact $cards "Xring p0 p1 p2 p3 tune ph0 ph90 ph180 ph270 vdd 0 ilo"] >= 0
     && [lsearch -exact $cards "Xdac d0 d1 d2 d3 d4 d5 d6 c0 c1 tune vdd 0 ilo_dac"] >= 0}
check "a load on every phase from vload" \
    {[llength [lsearch -all -regexp $cards {^Xload(0|90|180|270) ph\1 vload ring_load$}]] == 4}
check "a route on every phase" \
    {[llength [lsearch -all -regexp $cards {^Xroute(0|90|180|270) ph\1 ring_route$}]] == 4}
check "nothing else, and no clock path" \
    {[llength $cards] == 14 && ![regexp {clk_amp|pulse_inj|clk_buf|slicer} $cards]}

# RING::LOAD
check "the load on a node, flat" {[ring::load ph90] eq [list \
    "XloadP_ph90 sink_ph90 ph90 vload vload sg13_lv_pmos w=6.5u l=0.13u ng=1 m=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u" \
    "XloadN_ph90 sink_ph90 ph90 0 0 sg13_lv_nmos w=3.5u l=0.13u ng=1 m=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u"]}
check "every device of ring_load" {[llength [ring::load out0]] == [llength [lindex [body ring_load] 1]]}

# RING::ROUTE
check "the route on a node, flat, to ground" {[ring::route ph180] eq [list "Xwire_ph180 ph180 0 cparasitic C=2f"]}
set handle [open [file join [file dirname $ring::free_ring_file] rx.sp]]
set rx_lines [split [read $handle] \n]
close $handle
check "rx carries the same route on each ring output" \
    {[llength [lsearch -all -regexp $rx_lines {^Xw_ph(0|90|180|270) ph\1 VSS cparasitic C=2f$}]] == 4}

set saved $ring::free_ring_file
set ring::free_ring_file [makeFile {* test
.subckt other in vload
Xa in 0 cparasitic C=1f
.ends other
.subckt ring_load in vload
* comment
Xa sink in
+ vload vload pmodel w=1u
.ends ring_load
} free_ring_test.sp]
check "a continued card and a comment, beside another subcircuit" \
    {[ring::load n1] eq [list "Xa_n1 sink_n1 n1 vload vload pmodel w=1u"]}
set ring::free_ring_file [makeFile {.subckt ring_load in vload
Ra in vload 1k
.ends ring_load
} free_ring_test.sp]
fails "a device that is not a subcircuit call" {ring::load n1}
set ring::free_ring_file [makeFile {.subckt other in vload
.ends other
} free_ring_test.sp]
fails "a file without ring_load" {ring::load n1}
set ring::free_ring_file [makeFile {.subckt ring_route in
.ends ring_route
} free_ring_test.sp]
fails "an empty ring_route" {ring::route n1}
set ring::free_ring_file [makeFile {.subckt ring_route in vload extra
Xa in 0 cparasitic C=1f
.ends ring_route
} free_ring_test.sp]
fails "a route with three ports" {ring::route n1}
removeFile free_ring_test.sp
set ring::free_ring_file $saved

cleanupTests
