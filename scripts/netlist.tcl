#!/usr/bin/env tclsh
# Netlists cells/*.sch (or the cells named on the command line) into build/netlist.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build netlist]
file mkdir $out

if {![info exists env(PDK_ROOT)]} {
    puts stderr "netlist: PDK_ROOT is not set"
    exit 1
}
set env(PDK) ihp-sg13g2
set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]

# xschem exits 1 with no netlist when HOME has no .xschem
if {![info exists env(HOME)] || $env(HOME) eq ""} {
    set env(HOME) [file join $root build home]
}
file mkdir [file join $env(HOME) .xschem]

if {$argc > 0} {
    set cells $argv
} else {
    set cells [lsort [lmap f [glob -nocomplain -directory [file join $root cells] *.sch] {file rootname [file tail $f]}]]
}
if {[llength $cells] == 0} {
    puts stderr "netlist: no schematics in cells/"
    exit 1
}

# Each netlist is written in a folder of its own and renamed into place, so a bench
# running beside this script never reads a half-written or deleted netlist.
set scratch [file join $root build netlist.[pid]]
file delete -force $scratch
file mkdir $scratch

set failed {}
foreach cell $cells {
    set sch [file join $root cells $cell.sch]
    set spice [file join $scratch $cell.spice]
    if {[catch {exec xschem -n -s -q -x --rcfile $rcfile \
            --tcl {set top_is_subckt 1; set undo_type memory} \
            -o $scratch $sch 2>@1} log]} {
        puts stderr "netlist: xschem failed on $cell: $log"
    }
    # a netlist must exist, hold its subcircuit, and leave no pin or net unresolved
    if {![file exists $spice]} {
        lappend failed $cell
        continue
    }
    set fh [open $spice]
    set text [read $fh]
    close $fh
    if {![regexp -line "^\\.subckt $cell " $text] || [regexp {\?\d} $text]} {
        puts stderr "netlist: $cell.spice has no .subckt $cell or has unresolved pins"
        lappend failed $cell
        continue
    }
    file rename -force $spice [file join $out $cell.spice]
    puts "netlist: $cell"
}
file delete -force $scratch

if {[llength $failed] > 0} {
    puts stderr "netlist: failed: $failed"
    exit 1
}
