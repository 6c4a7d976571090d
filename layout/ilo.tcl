# make layout runs this in Magic with the kit's magicrc and keeps build/layout/ilo.gds.

# DEVICES, read from the schematic's netlist so that every size is written once
# The tails (M4, M5) and the tune mirror (M1, M2) are drawn as fingers of
# 2 um, so that every row is at most 2.3 um tall and the runs to the tracks
# stay short.
set fingers {XM1 2 XM2 2 XM4 4 XM5 4}
set handle [open build/netlist/ilo.spice]
foreach line [split [read $handle] \n] {
    if {![string match X* $line]} {
        continue
    }
    if {![regexp {^(XM\d+) (\S+) (\S+) (\S+) \S+ sg13_lv_([np])mos w=([0-9.]+)u l=([0-9.]+)u ng=1 m=1 } \
            $line -> name drain gate source type w l]} {
        error "ilo: no drawing for this device: $line"
    }
    set count [expr {[dict exists $fingers $name] ? [dict get $fingers $name] : 1}]
    foreach suffix [lrange {"" a b c d} [expr {$count > 1}] [expr {$count > 1 ? $count : 0}]] {
        set device($name$suffix) [dict create type $type w [expr {$w / $count}] l $l d $drain g $gate s $source]
    }
}
close $handle

# COLUMNS, left to right: nMOS below, pMOS above
# The ring inverters sit in two halves about the injection devices, mirrored so
# that ring0 and ring180 (ring90 and ring270) see the same wiring. Each pK line
# and its inverted copy reach only the injection devices in the middle, since
# their wiring weakens the pulse at slow; each node's capacitor and buffer sit
# beside the inverters that it drives.
set columns {
    XM3 XM1a   XM4a XM1b   XM4b XM2a   XM4c XM2b   XM4d -   XM5a -   XM5b -   XM5c -   XM5d -
    XM39 XM38   XM31 XM30   XM37 XM36   XM29 XM28
    XM46 XM47   XM44 XM45
    XM7 XM6   XM15 XM14   XM13 XM12   XM21 XM20
    XM24 XM62   XM58 XM54   XM51 -   XM25 XM63   XM59 XM55   XM52 -
    XM50 -   XM61 XM57   XM23 XM65   XM53 -   XM60 XM56   XM22 XM64
    XM19 XM18   XM11 XM10   XM17 XM16   XM9 XM8
    XM48 XM49   XM42 XM43
    XM33 XM32   XM41 XM40   XM27 XM26   XM35 XM34
}
set placed [lsearch -all -inline -not -exact $columns -]
if {[llength $placed] != [llength [lsort -unique $placed]]} {
    error "ilo: a device is placed twice"
}
foreach name [lsort [concat [array names device] $placed]] {
    if {![info exists device($name)] || $name ni $placed} {
        error "ilo: $name is in the netlist or the columns, not both"
    }
}

# RULES, um
set gap 0.45          ;# active to active between columns
set pitch 0.45        ;# track pitch in a channel
set track 0.2         ;# signal track width, metal3
set ring_pitch 0.7    ;# ring nodes: wider pitch, less coupling from phase to phase
set rail 0.6          ;# VDD and VSS track width
set link_pitch 0.8    ;# metal4 links

proc field {name key} {
    global device
    return [dict get $device($name) $key]
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# COLUMN PLACES
set x 2.0
set column_x {}
foreach {n p} $columns {
    set width 0
    foreach name [list $n $p] {
        if {$name ne "-"} {
            set width [expr {max($width, [field $name l] + 0.68)}]
        }
    }
    lappend column_x [expr {$x + $width / 2.0}]
    set x [expr {$x + $width + $gap}]
}
set row_end [expr {$x - $gap}]
set width_all [expr {$row_end + 2.0}]

# CHANNEL TRACKS, bottom to top; nets in braces share a track's height at
# places that do not overlap
set channel(C0) {VSS ph0 ph90 ph180 ph270 buffer0 buffer90 buffer180 buffer270 p0_n p1_n p2_n p3_n
    bias tail_a ring90 ring0 ring180 ring270 tail_b}
set channel(C1) {{buffer180 buffer0} {bias p1} p0 p2 p3 ring90 ring0 ring180 ring270
    {tune buffer90 p0_n p1_n p2_n p3_n buffer270}}
set channel(C2) {ring90 ring0 ring180 ring270 buffer0 buffer90 buffer180 buffer270 p0_n p1_n p2_n p3_n
    ph0 ph90 ph180 ph270 bias tune VDD}

proc stack_tracks {name y0} {
    global channel track_y pitch ring_pitch
    set y $y0
    set last {}
    foreach slot $channel($name) {
        if {$last ne {}} {
            set step $pitch
            if {[lsearch -glob [concat $slot $last] ring*] >= 0} {
                set step $ring_pitch
            }
            if {[lsearch -regexp [concat $slot $last] {^V(DD|SS)$}] >= 0} {
                set step [expr {$pitch + 0.3}]
            }
            set y [expr {$y + $step}]
        }
        foreach net $slot {
            set track_y($name,$net) $y
        }
        set last $slot
    }
    return $y
}

# VERTICAL PLAN
# The taps run along the outer edges, so that the drains reach their tracks
# without crossing them; every device is within 12 um of its tap.
set ptap_y 0.6
set c0_top [stack_tracks C0 1.6]
set n_top [expr {$c0_top + 0.8 + 2.3}]           ;# active top of the nMOS row, 2.3 um at most
set c1_top [stack_tracks C1 [expr {$n_top + 1.1}]]
set p_bottom [expr {$c1_top + 1.1}]              ;# active bottom of the pMOS row, 2 um at most
set c2_top [stack_tracks C2 [expr {$p_bottom + 2.0 + 0.8}]]
set ntap_y [expr {$c2_top + 1.0}]
set height [expr {$ntap_y + 0.9}]

# PLACE DEVICES AND COLLECT TERMINALS
# Each terminal is a metal2 run from a via at the device to its net's track:
# {net channel x y_device}. An nMOS has its active top at edge and its gate
# above; a pMOS is flipped, with its active bottom at edge and its gate below.
proc place {name cx edge} {
    global terminals
    set w [field $name w]
    set l [field $name l]
    if {[field $name type] eq "n"} {
        lassign {1 {} C0} side orientation channel
    } else {
        lassign {-1 v C2} side orientation channel
    }
    set cell [magic::gencell_makecell sg13g2::sg13_lv_[field $name type]mos w $w l $l nf 1 guard 0 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0]
    set oy [expr {$edge + $side * (0.095 - $w / 2.0)}]
    box ${cx}um ${oy}um ${cx}um ${oy}um
    getcell $cell {*}$orientation child 0 0
    identify $name
    set dx [expr {$l / 2.0 + 0.19}]
    set mid [expr {$edge - $side * $w / 2.0}]
    via via1 [expr {$cx - $dx}] $mid
    via via1 [expr {$cx + $dx}] $mid
    lappend terminals [list [field $name d] $channel [expr {$cx - $dx}] $mid]
    lappend terminals [list [field $name s] $channel [expr {$cx + $dx}] $mid]
    rect metal1 [expr {$cx - 0.13}] [expr {$edge + $side * 0.2}] [expr {$cx + 0.13}] [expr {$edge + $side * 0.77}]
    via via1 $cx [expr {$edge + $side * 0.62}]
    lappend terminals [list [field $name g] C1 $cx [expr {$edge + $side * 0.62}]]
}

load ilo -silent
set terminals {}
foreach {n p} $columns cx $column_x {
    if {$n ne "-"} {
        place $n $cx $n_top
    }
    if {$p ne "-"} {
        place $p $cx $p_bottom
    }
}

# TIES AND WELL
# Substrate and well taps run the length of each row and meet the rails at
# both ends, outside the columns.
set tie_x [list 1.0 [expr {$row_end + 1.0}]]
rect psd 0.6 [expr {$ptap_y - 0.25}] [expr {$row_end + 1.4}] [expr {$ptap_y + 0.25}]
rect psc 0.7 [expr {$ptap_y - 0.1}] [expr {$row_end + 1.3}] [expr {$ptap_y + 0.1}]
rect metal1 0.6 [expr {$ptap_y - 0.15}] [expr {$row_end + 1.4}] [expr {$ptap_y + 0.15}]
rect nwell 0.0 [expr {$p_bottom - 0.6}] $width_all [expr {$ntap_y + 0.75}]
rect nsd 0.6 [expr {$ntap_y - 0.25}] [expr {$row_end + 1.4}] [expr {$ntap_y + 0.25}]
rect nsc 0.7 [expr {$ntap_y - 0.1}] [expr {$row_end + 1.3}] [expr {$ntap_y + 0.1}]
rect metal1 0.6 [expr {$ntap_y - 0.15}] [expr {$row_end + 1.4}] [expr {$ntap_y + 0.15}]
foreach tx $tie_x {
    via via1 $tx $ptap_y
    lappend terminals [list VSS C0 $tx $ptap_y]
    via via1 $tx $ntap_y
    lappend terminals [list VDD C2 $tx $ntap_y]
}

# LINKS between channels, one metal4 line a net
set terminal_x {}
set used {}
foreach term $terminals {
    lassign $term net ch x
    dict lappend terminal_x $net $x
    dict set used $net $ch 1
}
set wanted {}
foreach net [dict keys $used] {
    if {[dict size [dict get $used $net]] > 1} {
        set xs [lsort -real [dict get $terminal_x $net]]
        lappend wanted [list $net [lindex $xs [expr {[llength $xs] / 2}]]]
    }
}
set link_x {}
set last -1e9
foreach item [lsort -real -index 1 $wanted] {
    lassign $item net x
    set x [expr {max($x, $last + $link_pitch)}]
    dict set link_x $net $x
    set last $x
}

# TRACKS AND RUNS
proc track_width {net} {
    global track rail
    expr {$net in {VDD VSS} ? $rail : $track}
}
set extent {}
foreach term $terminals {
    lassign $term net ch x y
    set ty $track_y($ch,$net)
    set lo [expr {min($y, $ty) - 0.15}]
    set hi [expr {max($y, $ty) + 0.15}]
    rect metal2 [expr {$x - 0.1}] $lo [expr {$x + 0.1}] $hi
    via via2 $x $ty
    dict lappend extent $ch,$net $x
}
dict for {net x} $link_x {
    set ys {}
    foreach ch {C0 C1 C2} {
        if {[dict exists $extent $ch,$net]} {
            dict lappend extent $ch,$net $x
            via via3 $x $track_y($ch,$net)
            lappend ys $track_y($ch,$net)
        }
    }
    set ys [lsort -real $ys]
    rect metal4 [expr {$x - 0.1}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.1}] [expr {[lindex $ys end] + 0.15}]
}
foreach ch {C0 C1 C2} {
    foreach slot $channel($ch) {
        set spans {}
        foreach net $slot {
            if {[dict exists $extent $ch,$net]} {
                set xs [lsort -real [dict get $extent $ch,$net]]
                lappend spans [list $net [lindex $xs 0] [lindex $xs end]]
            }
        }
        set spans [lsort -real -index 1 $spans]
        foreach left [lrange $spans 0 end-1] right [lrange $spans 1 end] {
            if {[lindex $left 2] + 1.6 > [lindex $right 1]} {
                error "ilo: tracks [lindex $left 0] and [lindex $right 0] overlap in $ch"
            }
        }
    }
}
dict for {key xs} $extent {
    lassign [split $key ,] ch net
    set xs [lsort -real $xs]
    set half [expr {[track_width $net] / 2.0}]
    set ty $track_y($ch,$net)
    set x1 [expr {[lindex $xs 0] - 0.3}]
    set x2 [expr {max([lindex $xs end] + 0.3, $x1 + 1.0)}]
    rect metal3 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
}

# PORTS, on the metal3 tracks at their left ends
set index 1
dict for {port ch} {p0 C1 p1 C1 p2 C1 p3 C1 tune C1 ph0 C0 ph90 C0 ph180 C0 ph270 C0 VDD C2 VSS C0} {
    set x [lindex [lsort -real [dict get $extent $ch,$port]] 0]
    set ty $track_y($ch,$port)
    box [expr {$x - 0.3}]um [expr {$ty - 0.1}]um [expr {$x - 0.1}]um [expr {$ty + 0.1}]um
    label $port c metal3
    port make $index
    incr index
}

# WRITE
puts "ilo: [format %.2f $width_all] x [format %.2f $height] um"
file mkdir build/layout
select top cell
gds write build/layout/ilo.gds
quit -noprompt
