tech unlock *
drc off
units internal
snap internal
set top cdac
cellname create $top
load $top

source [file join [file dirname [info script]] draw.tcl]

# x = 0 is the comparator's axis: the n side is drawn at x > 0 and mirrored into the p side
# the array holds rows 0 to 63 and columns 0 to 64 of units; column 32 is the middle column, which holds the
# half unit, its reset switch and dummies, and row -1, row 64, column -1 and column 65 are the dummy ring

set px 2.74
set py 3.04
set x0 6.37
set ring_y 39.0
set rail_vss 9.25
set middle 32
set service 36

proc column_x {j} { global x0 px; expr {$x0 + $j * $px} }
proc row_y {i} { global ring_y py; expr {$ring_y + ($i + 1) * $py} }

# top-plate straps run down every other gap between columns, so each unit has a strap on one side and a free gap
# on the other: the gaps left of even columns in the left half and left of odd columns in the right half
proc strap_left {j} {
    global middle
    expr {$j < $middle ? $j % 2 == 0 : $j % 2 == 1}
}

# the side away from a column's strap, +1 or -1, where ladders, tabs and joins are placed
proc far {j} { expr {[strap_left $j] ? 1 : -1} }

# unit cells, centred on the capacitor, with the strap on the left
# the top-plate contact is one minimum cut at the strap side of the capacitor, because the kit's extraction
# counts every fourth-metal edge over the bottom plate, MIM or not, as coupling to the bottom plate
proc plate {} {
    rect m3 -0.765 -0.765 0.765 0.765
    rect capm -0.625 -0.625 0.625 0.625
}

proc contact {} {
    rect mimcc -0.485 0.14 -0.165 0.46
    rect m4 -0.55 0.075 -0.1 0.525
}

# the comment layer, which is not written to the GDS, gives each cell the pitch that its arrays take
proc make_cell {name body} {
    global top px py
    cellname create $name
    load $name
    rect comment [expr {-0.5 * $px}] [expr {-0.5 * $py}] [expr {0.5 * $px}] [expr {0.5 * $py}]
    uplevel #0 $body
    load $top
}

make_cell unit {
    plate
    contact
    rect m4 -1.37 0.15 -0.55 0.45
}

# dummy: top plate tied to the bottom plate through a tab above it
make_cell dummy {
    plate
    contact
    rect m3 -0.515 0.7 -0.135 1.025
    via3 -0.325 0.865
    rect m4 -0.49 0.3 -0.16 0.865
}

# half unit: centred contacts, so that the middle node joins the two units straight up the column
make_cell half_low {
    plate
    rect mimcc -0.36 -0.36 0.36 0.36
    rect m4 -0.38 -0.38 0.38 0.38
}

# the upper unit's bottom plate is the top plate, through a tab to the strap on its left
make_cell half_high {
    plate
    rect mimcc -0.36 -0.36 0.36 0.36
    rect m4 -0.38 -0.38 0.38 0.38
    rect m3 -0.64 0.7 -0.26 1.025
    via3 -0.45 0.865
    rect m4 -1.37 0.715 -0.285 1.015
}

# floorplan, in the n side's segment names
# unary groups of 16 are tiles of 4 x 4: tile rows 0 to 15, tile columns 0 to 7 left of the middle column and
# 8 to 15 right of it; each segment holds one orbit of four tiles under a quarter turn about the centre
proc tile_column {tc} { expr {$tc <= 7 ? 4 * $tc : 4 * $tc + 1} }

set orbits {
    U1 {6 6} U2 {6 7} U3 {6 8} U4 {5 6} U5 {5 7} U6 {5 8} U7 {5 9}
}
array set net {}
for {set i -1} {$i <= 64} {incr i} {
    for {set j -1} {$j <= 65} {incr j} {
        set net($i,$j) [expr {$i < 0 || $i > 63 || $j < 0 || $j > 64 || $j == $middle ? "VSS" : "S"}]
    }
}
foreach i [list $service [expr {$service + 1}] [expr {$service + 2}]] { unset net($i,$middle) }
set tiles {}
foreach {segment start} $orbits {
    lassign $start tr tc
    for {set turn 0} {$turn < 4} {incr turn} {
        lappend tiles $segment $tr $tc
        set next [expr {15 - $tr}]
        set tr $tc
        set tc $next
    }
}
foreach {segment tr tc} $tiles {
    for {set i [expr {4 * $tr}]} {$i < 4 * $tr + 4} {incr i} {
        for {set j [tile_column $tc]} {$j < [tile_column $tc] + 4} {incr j} {
            set net($i,$j) $segment
        }
    }
}

# centre block, rows 28 to 35 and columns 28 to 31 and 33 to 36, point-symmetric about the centre
set centre {
    B5 28 31 28 31   B5 32 35 33 36
    B4 28 29 33 36   B4 34 35 28 31
    B3 30 30 33 36   B3 33 33 28 31
    B2 31 31 33 34   B2 32 32 30 31
    B1 31 31 35 35   B1 32 32 29 29
    B0 31 31 36 36   L 32 32 28 28
}
foreach {segment i0 i1 j0 j1} $centre {
    for {set i $i0} {$i <= $i1} {incr i} {
        for {set j $j0} {$j <= $j1} {incr j} {
            set net($i,$j) $segment
        }
    }
}

# bus tracks below the array, one a net, and the crossing tracks below the drivers, one a switched pair
set bus_order {S U1 U2 U3 U4 U5 U6 U7 B5 B4 B3 B2 B1 B0 L H VDD SAMPB VSS}
proc bus_y {name} { global bus_order; expr {27.8 + 0.5 * [lsearch $bus_order $name]} }
set pairs {U1 U2 U3 U4 U5 U6 U7 B5 B4 B3 B2 B1 B0}
proc cross_y {name} { global pairs; expr {1.0 + 0.6 * [lsearch $pairs $name]} }

array set bus_x {}
array set cross_x {}

proc bus_point {name x} {
    global bus_x mirror
    lappend bus_x($name,$mirror) $x
    via1 $x [bus_y $name] v h
}

# one column of a unit cell over rows i0 to i1, flipped where its strap is on the right
proc place {name j i0 i1 flip} {
    global mirror
    set x [expr {$mirror * [column_x $j]}]
    set orient [expr {($mirror < 0) != $flip ? "h" : 0}]
    box values 0 0 0 0
    getcell $name $orient child 0 0 parent [grid $x] [grid [row_y $i0]]
    set id [format "%s_%d_%d_%d" $name [expr {$mirror > 0}] $j $i0]
    identify $id
    if {$i1 > $i0} {
        select cell $id
        array 1 [expr {$i1 - $i0 + 1}]
        select clear
    }
}

# bottom-plate wiring in third metal: ladders between units of one net in a column, and joins across a free gap
# a ladder is wide enough to cover the two spine slots on its side, because a spine in an open gap couples to the
# strap beside it; the dummies' ladders are narrow, clear of their tabs, but for those of the middle column, which
# span it to cover the lines of the half unit
proc ladder {i j {inner 0.105}} {
    set x [column_x $j]
    set f [far $j]
    rect m3 [expr {$x + $inner * $f}] [expr {[row_y $i] + 0.7}] [expr {$x + 0.6 * $f}] [expr {[row_y [expr {$i + 1}]] - 0.7}]
}

proc join_free {i j} {
    set y [row_y $i]
    rect m3 [expr {[column_x $j] + 0.7}] [expr {$y - 0.6}] [expr {[column_x [expr {$j + 1}]] - 0.7}] [expr {$y - 0.3}]
}

# a tab below the plate at its far side, with a cut to second metal
proc tab {i j name} {
    global tabs lines
    if {[info exists tabs($i,$j)]} { return }
    set tabs($i,$j) 1
    set x [expr {[column_x $j] + 0.45 * [far $j]}]
    set y [expr {[row_y $i] - 0.865}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {[row_y $i] - 0.7}]
    via2 $x $y
    lappend lines($i,0) [list [expr {$x - 0.185}] [expr {$x + 0.185}] $name]
}

# second metal in the gap below row i from x0 to x1, on the track by the tabs (0) or the one below it (1)
proc track_y {i track} { expr {[row_y $i] - 0.865 - 0.7 * $track} }

proc gap_line {i x0 x1 name {track 0}} {
    global lines
    set y [track_y $i $track]
    set a [expr {min($x0, $x1) - 0.185}]
    set b [expr {max($x0, $x1) + 0.185}]
    rect m2 $a [expr {$y - 0.14}] $b [expr {$y + 0.14}]
    lappend lines($i,$track) [list $a $b $name]
}

# whether a line in the gap below row i from x0 to x1 keeps its spacing to the lines of other nets there
proc gap_free {i x0 x1 name track} {
    global lines
    if {![info exists lines($i,$track)]} { return 1 }
    set a [expr {min($x0, $x1) - 0.185 - 0.14}]
    set b [expr {max($x0, $x1) + 0.185 + 0.14}]
    foreach line $lines($i,$track) {
        lassign $line c d other
        if {$other ne $name && $a < $d && $c < $b} { return 0 }
    }
    return 1
}

# a join across a strap gap: second metal between the two tabs, below the units' row, where it crosses the strap
# and no spine
proc join_strap {i j name} {
    tab $i $j $name
    tab $i [expr {$j + 1}] $name
    gap_line $i [expr {[column_x $j] + 0.45 * [far $j]}] [expr {[column_x [expr {$j + 1}]] + 0.45 * [far [expr {$j + 1}]]}] $name
}

# spines: first-metal lines under the plates, from a unit's tab down to the bus track, in one of two slots of
# the column under its ladders; the two spines of a column lie side by side, which keeps one edge of each off the
# substrate
set slots {0.525 0.175}

# a spine from the tab of unit i j to the slot at x, along the gap on the given track
proc spine {name i j x {track 0}} {
    set xt [expr {[column_x $j] + 0.45 * [far $j]}]
    tab $i $j $name
    if {$track > 0} {
        rect m2 [expr {$xt - 0.14}] [expr {[track_y $i $track] - 0.14}] [expr {$xt + 0.14}] [expr {[track_y $i 0] + 0.14}]
    }
    gap_line $i $xt $x $name $track
    set y [track_y $i $track]
    via1 $x $y v h
    rect m1 [expr {$x - 0.07}] [expr {[bus_y $name] - 0.16}] [expr {$x + 0.07}] [expr {$y + 0.16}]
    bus_point $name $x
}

# connected groups of one net, joined at the lowest row that two neighbouring column runs share
proc find {cell} {
    global parent
    while {$parent($cell) ne $cell} { set cell $parent($cell) }
    return $cell
}

proc array_side {side} {
    global mirror net middle service px py slots tabs lines parent ring_y rail_vss
    set mirror [expr {$side eq "p" ? -1 : 1}]
    array unset tabs
    array unset lines

    # units, dummies and the half unit
    for {set j 0} {$j <= 64} {incr j} {
        if {$j != $middle} { place unit $j 0 63 [expr {![strap_left $j]}] }
    }
    for {set j -1} {$j <= 65} {incr j} {
        place dummy $j -1 -1 0
        place dummy $j 64 64 0
    }
    place dummy -1 0 63 0
    place dummy 65 0 63 0
    place dummy $middle 0 [expr {$service - 1}] 0
    place dummy $middle [expr {$service + 3}] 63 0
    place half_low $middle [expr {$service + 1}] [expr {$service + 1}] 0
    place half_high $middle [expr {$service + 2}] [expr {$service + 2}] 0

    # ladders, and the groups that they make
    array unset parent
    foreach cell [array names net] { set parent($cell) $cell }
    foreach cell [array names net] {
        lassign [split $cell ,] i j
        set above "[expr {$i + 1}],$j"
        if {[info exists net($above)] && $net($above) eq $net($cell)} {
            if {$j == $middle} {
                ladder $i $j -0.6
            } else {
                ladder $i $j [expr {$net($cell) eq "VSS" ? 0.3 : 0.105}]
            }
            set parent([find $above]) [find $cell]
        }
    }

    # joins, lowest rows first; the dummy rows are joined across every gap, since no strap reaches them
    for {set i -1} {$i <= 64} {incr i} {
        for {set j -1} {$j < 65} {incr j} {
            set a "$i,$j"
            set b "$i,[expr {$j + 1}]"
            if {![info exists net($a)] || ![info exists net($b)] || $net($a) ne $net($b)} { continue }
            if {[find $a] eq [find $b]} { continue }
            if {$i < 0 || $i > 63 || ![strap_left [expr {$j + 1}]]} {
                join_free $i $j
            } else {
                join_strap $i $j $net($a)
            }
            set parent([find $b]) [find $a]
        }
    }

    # one spine for each group, from its lowest row, the narrowest groups first and the sampling units last; a group whose own columns are full
    # reaches a slot up to six columns away along the gap below it
    array set used {}
    set roots {}
    foreach cell [array names net] {
        if {$net($cell) eq "VSS"} { continue }
        set root [find $cell]
        lassign [split $cell ,] i j
        if {![info exists lowest($root)] || $i < $lowest($root)} {
            set lowest($root) $i
            set cells($root) {}
        }
        if {$i == $lowest($root)} { lappend cells($root) $j }
        if {[lsearch $roots $root] < 0} { lappend roots $root }
    }
    set order {}
    foreach root $roots {
        lappend order [list [expr {($net($root) eq "S") * 10000 + [llength $cells($root)] * 100 + $lowest($root)}] $root]
    }
    foreach item [lsort -integer -index 0 $order] {
        set root [lindex $item 1]
        set i $lowest($root)
        set best ""
        foreach j [lsort -integer $cells($root)] {
            for {set k [expr {$j - 6}]} {$k <= $j + 6} {incr k} {
                if {$k < 0 || $k > 64 || $k == $middle || ($k < $middle) != ($j < $middle)} { continue }
                if {[column_x $k] < 13.0} { continue }
                set count [llength [array names used $k,*]]
                if {$count >= [llength $slots]} { continue }
                set slot [lindex $slots $count]
                set x [expr {[column_x $k] + $slot * [far $k]}]
                foreach track {0 1} {
                    if {![gap_free $i [expr {[column_x $j] + 0.45 * [far $j]}] $x $net($root) $track]} { continue }
                    set cost [expr {abs($k - $j) * 10 + $track * 5 - $count}]
                    if {$best eq "" || $cost < [lindex $best 0]} { set best [list $cost $j $k $slot $x $track] }
                }
            }
        }
        if {$best eq ""} { error "no free slot for the group of $root" }
        lassign $best cost j k slot x track
        set used($k,$slot) 1
        spine $net($root) $i $j $x $track
        puts "SPINE $side $net($root) row $i unit $j column $k slot $slot track $track"
    }

    # the ring to VSS at both lower corners
    spine VSS -1 -1 [expr {[column_x -1] - 0.175 * [far -1]}]
    spine VSS -1 65 [expr {[column_x 65] - 0.175 * [far 65]}]

    # half unit above the centre block, so that the upper unit's bottom plate, which is the top plate, is beside
    # unary tiles and not beside small binary segments; its lower bottom plate on NH (n side) or VDD (p side),
    # its reset switch in the free place below it
    # the lower plate's line runs in second metal past the reset switch, then in first metal down the middle of the
    # column, where the straps on both sides are farthest and the dummies' ladders cover it
    set xm [column_x $middle]
    set low [expr {$service + 1}]
    set ys [row_y $service]
    set bottom [expr {$side eq "n" ? "H" : "VDD"}]
    set x [expr {$xm - 0.4}]
    set yt [expr {[row_y $low] - 0.865}]
    rect m3 [expr {$x - 0.165}] [expr {$yt - 0.165}] [expr {$x + 0.165}] [expr {[row_y $low] - 0.7}]
    via2 $x $yt
    set yd [expr {$ys - 1.75}]
    rect m2 [expr {$x - 0.07}] [expr {$yd - 0.14}] [expr {$x + 0.07}] [expr {$yt + 0.14}]
    set xd [expr {$xm + 0.2}]
    rect m2 [expr {$x - 0.07}] [expr {$yd - 0.14}] [expr {$xd + 0.16}] [expr {$yd + 0.14}]
    via1 $xd $yd v h
    rect m1 [expr {$xd - 0.07}] [expr {[bus_y $bottom] - 0.16}] [expr {$xd + 0.07}] [expr {$yd + 0.16}]
    bus_point $bottom $xd
    set x [expr {$xm - 0.6}]
    rect m1 [expr {$x - 0.08}] [expr {[bus_y VDD] - 0.16}] [expr {$x + 0.08}] [expr {$ys - 0.1}]
    bus_point VDD $x
    set x [expr {$xm - 0.2}]
    rect m1 [expr {$x - 0.08}] [expr {[bus_y SAMPB] - 0.16}] [expr {$x + 0.08}] [expr {$ys - 1.0}]
    bus_point SAMPB $x
    reset_switch $xm $ys

    # middle node: both top plates, down to the switch
    rect m4 [expr {$xm - 0.2}] [expr {[row_y $low] + 0.3}] [expr {$xm + 0.2}] [expr {[row_y $low] + $py - 0.3}]
    rect m4 [expr {$xm + 0.02}] [expr {$ys + 0.65}] [expr {$xm + 0.38}] [expr {[row_y $low] - 0.2}]

    # top plate: the straps join above the last row and leave down the gap left of column 0, which runs straight
    # to the port over a VSS shield of third metal; the drivers keep 8 um away from it, because Magic couples edges
    # up to 8 um apart
    set yj [expr {[row_y 63] + 0.5 * $py}]
    set y0 [expr {[row_y 0] + 0.15}]
    for {set j 0} {$j <= 65} {incr j} {
        set left [expr {$j - 1}]
        if {($j != $middle && $j <= 64 && [strap_left $j]) || ($left != $middle && $left >= 0 && ![strap_left $left])} {
            set x [expr {[column_x $j] - 0.5 * $px}]
            rect m4 [expr {$x - 0.15}] [expr {$j == 0 ? 0 : $y0}] [expr {$x + 0.15}] [expr {$yj + 0.15}]
        }
    }
    set xi [expr {[column_x 0] - 0.5 * $px}]
    set xo [expr {[column_x 64] + 0.5 * $px}]
    rect m4 [expr {$xi - 0.15}] [expr {$yj - 0.15}] [expr {$xo + 0.15}] [expr {$yj + 0.15}]
    pin TOP[string toupper $side] m4 [expr {$xi - 0.15}] 0 [expr {$xi + 0.15}] 0.5
    rect m3 2.9 0 12.5 [expr {$ring_y - 2.0}]
    via1 $xi $rail_vss v h
    via2 $xi $rail_vss
}

# reset switch of the middle node in the free place of the middle column; its drain reaches the node through an
# island of third metal, far enough from every capacitor
proc reset_switch {xm y} {
    device xreset pfet_01v8 [expr {$xm + 0.3}] [expr {$y - 0.78}] 0 w 0.42 l 0.18 nf 1 guard 0 topc 0 botc 1
    rect nwell [expr {$xm - 1.0}] [expr {$y - 1.55}] [expr {$xm + 1.2}] [expr {$y + 0.15}]

    # source and well to VDD at slot -0.6
    rect m1 [expr {$xm - 0.68}] [expr {$y - 0.7}] $xm [expr {$y - 0.5}]
    rect nsubdiff [expr {$xm - 0.685}] [expr {$y - 0.68}] [expr {$xm - 0.515}] [expr {$y - 0.22}]
    tap nsubdiff [expr {$xm - 0.6}] [expr {$y - 0.45}]

    # gate to SAMPB at slot -0.2
    rect m1 [expr {$xm - 0.28}] [expr {$y - 1.245}] [expr {$xm + 0.445}] [expr {$y - 1.015}]

    # drain up to the island
    rect m1 [expr {$xm + 0.41}] [expr {$y - 0.5}] [expr {$xm + 0.67}] [expr {$y - 0.04}]
    via1 [expr {$xm + 0.54}] [expr {$y - 0.2}] v v
    rect m2 [expr {$xm + 0.015}] [expr {$y - 0.36}] [expr {$xm + 0.67}] [expr {$y + 0.6}]
    rect m3 [expr {$xm - 0.1}] [expr {$y + 0.29}] [expr {$xm + 0.5}] [expr {$y + 1.0}]
    via2 [expr {$xm + 0.2}] [expr {$y + 0.46}]
    via3 [expr {$xm + 0.2}] [expr {$y + 0.82}]
}

# drivers: one row of slices along the bottom edge, each a list of columns of devices
# a column holds a pmos above the channel, an nmos below it, or both with one gate
# each device is {w gate left right}: the nets of its gate and of its left and right strip
# strips of the pmos rise to the tracks above it or to VDD, those of the nmos fall to the tracks below it or
# to VSS, gates reach the channel tracks, and a net on more than one level is joined by a third-metal jumper
set rail_vdd 26.85
set n_top 15.2
set p_bottom 20.45
proc n_track {k} { expr {10.1 + 0.6 * $k} }
proc c_track {k} { expr {16.05 + 0.6 * $k} }
proc p_track {k} { expr {23.05 + 0.6 * $k} }
set pitch 1.1
set global_tracks {convp 0 convb 1}
proc c_level {net c_nets} {
    global global_tracks
    if {[dict exists $global_tracks $net]} { return [c_track [dict get $global_tracks $net]] }
    return [c_track [expr {2 + [lsearch $c_nets $net]}]]
}
set driver_left 0
set driver_right 0

# the kit's generator places a finger off its diffusion centre: the offsets put the diffusion edge on the row
proc finger {name kind x w} {
    global n_top p_bottom
    if {$kind eq "p"} {
        device $name pfet_01v8 $x [expr {$p_bottom + $w / 2.0 - 0.18}] 0 w $w l 0.18 nf 1 guard 0 topc 0 botc 1
    } else {
        device $name nfet_01v8 $x [expr {$n_top - $w / 2.0 + 0.155}] 0 w $w l 0.15 nf 1 guard 0 topc 1 botc 0
    }
}

# columns: list of {p n}; jumpers: net -> list of extra ends (up: its bus track, port: a pin at the bottom
# edge, cross: its crossing track, vdd or vss: the rail); labels: net -> port name
proc slice {name left columns extra labels} {
    global pitch n_top p_bottom rail_vss rail_vdd global_tracks driver_left driver_right mirror cross_x
    set levels [dict create]
    set n_nets {}
    set c_nets {}
    set p_nets {}
    foreach column $columns {
        lassign $column p n
        if {$p ne ""} {
            lassign $p w gate l r
            foreach net [list $l $r] {
                if {$net ne "VDD" && [lsearch $p_nets $net] < 0} { lappend p_nets $net }
            }
            if {![dict exists $global_tracks $gate] && [lsearch $c_nets $gate] < 0} { lappend c_nets $gate }
        }
        if {$n ne ""} {
            lassign $n w gate l r
            foreach net [list $l $r] {
                if {$net ne "VSS" && [lsearch $n_nets $net] < 0} { lappend n_nets $net }
            }
            if {![dict exists $global_tracks $gate] && [lsearch $c_nets $gate] < 0} { lappend c_nets $gate }
        }
    }
    if {[llength $p_nets] > 6 || [llength $n_nets] > 6 || [llength $c_nets] > 5} {
        error "slice $name needs more tracks"
    }

    # jumpers: every net on more than one level, or with an end outside the slice
    set jumpers {}
    foreach net [lsort -unique [concat $p_nets $n_nets $c_nets [dict keys $extra]]] {
        set count [expr {([lsearch $p_nets $net] >= 0) + ([lsearch $n_nets $net] >= 0) + ([lsearch $c_nets $net] >= 0)}]
        if {$count > 1 || [dict exists $extra $net]} { lappend jumpers $net }
    }
    set width [expr {max([llength $columns] * $pitch, [llength $jumpers] * 0.7 + 0.4)}]
    set right [expr {$left + $width}]

    array set points {}
    set c 0
    foreach column $columns {
        lassign $column p n
        set x [expr {$left + ($c + 0.5) * $pitch}]
        if {$p ne ""} {
            lassign $p w gate l r
            finger ${name}_p$c p $x $w
            set top [expr {$p_bottom + $w - 0.05}]
            foreach net [list $l $r] dx {-0.24 0.24} {
                set xs [expr {$x + $dx}]
                if {$net eq "VDD"} {
                    rect m1 [expr {$xs - 0.115}] $top [expr {$xs + 0.115}] $rail_vdd
                } else {
                    set y [p_track [lsearch $p_nets $net]]
                    rect m1 [expr {$xs - 0.115}] $top [expr {$xs + 0.115}] [expr {$y + 0.16}]
                    via1 $xs $y v h
                    lappend points(p,$net) $xs
                }
            }
        }
        if {$n ne ""} {
            lassign $n w gate l r
            finger ${name}_n$c n $x $w
            set bottom [expr {$n_top - $w + 0.05}]
            foreach net [list $l $r] dx {-0.22 0.22} {
                set xs [expr {$x + $dx}]
                if {$net eq "VSS"} {
                    rect m1 [expr {$xs - 0.115}] $rail_vss [expr {$xs + 0.115}] $bottom
                } else {
                    set y [n_track [lsearch $n_nets $net]]
                    rect m1 [expr {$xs - 0.115}] [expr {$y - 0.16}] [expr {$xs + 0.115}] $bottom
                    via1 $xs $y v h
                    lappend points(n,$net) $xs
                }
            }
        }

        # gates: one line from pad to pad, or from one pad to its track
        set pad_p [expr {$p_bottom - 0.205}]
        set pad_n [expr {$n_top + 0.16}]
        if {$p ne "" && $n ne ""} {
            set gate [lindex $p 1]
            rect m1 [expr {$x - 0.115}] $pad_n [expr {$x + 0.115}] $pad_p
        } elseif {$p ne ""} {
            set gate [lindex $p 1]
            rect m1 [expr {$x - 0.115}] [expr {[c_level $gate $c_nets] - 0.16}] [expr {$x + 0.115}] $pad_p
        } else {
            set gate [lindex $n 1]
            rect m1 [expr {$x - 0.115}] $pad_n [expr {$x + 0.115}] [expr {[c_level $gate $c_nets] + 0.16}]
        }
        via1 $x [c_level $gate $c_nets] v h
        if {![dict exists $global_tracks $gate]} { lappend points(c,$gate) $x }
        incr c
    }

    # jumpers, spread over the slice
    set k 0
    set step [expr {[llength $jumpers] > 1 ? ($width - 0.7) / ([llength $jumpers] - 1) : 0}]
    foreach net $jumpers {
        set x [expr {$left + 0.35 + $k * $step}]
        set ends {}
        if {[lsearch $p_nets $net] >= 0} {
            set y [p_track [lsearch $p_nets $net]]
            lappend ends $y
            via2 $x $y
            lappend points(p,$net) $x
        }
        if {[lsearch $n_nets $net] >= 0} {
            set y [n_track [lsearch $n_nets $net]]
            lappend ends $y
            via2 $x $y
            lappend points(n,$net) $x
        }
        if {[lsearch $c_nets $net] >= 0 || [dict exists $global_tracks $net]} {
            set y [c_level $net $c_nets]
            lappend ends $y
            via2 $x $y
            if {[lsearch $c_nets $net] >= 0} { lappend points(c,$net) $x }
        }
        if {[dict exists $extra $net]} {
            foreach end [dict get $extra $net] {
                switch -- [lindex $end 0] {
                    up {
                        set bus [lindex $end 1]
                        set y [bus_y $bus]
                        lappend ends $y
                        via2 $x $y
                        global bus_x
                        lappend bus_x($bus,$mirror) $x
                    }
                    port {
                        lappend ends 0
                        pin [dict get $labels $net] m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.4
                    }
                    cross {
                        set y [cross_y [lindex $end 1]]
                        lappend ends $y
                        via2 $x $y
                        lappend cross_x([lindex $end 1]) [expr {$mirror * $x}]
                    }
                    vdd {
                        lappend ends $rail_vdd
                        via1 $x $rail_vdd v h
                        via2 $x $rail_vdd
                    }
                    vss {
                        lappend ends $rail_vss
                        via1 $x $rail_vss v h
                        via2 $x $rail_vss
                    }
                }
            }
        }
        set low [tcl::mathfunc::min {*}$ends]
        set high [tcl::mathfunc::max {*}$ends]
        set low [expr {$low == 0 ? 0 : $low - 0.165}]
        rect m3 [expr {$x - 0.15}] $low [expr {$x + 0.15}] [expr {$high + 0.165}]
        incr k
    }

    # tracks of the slice
    foreach key [array names points] {
        lassign [split $key ,] level net
        switch $level {
            p { set y [p_track [lsearch $p_nets $net]] }
            n { set y [n_track [lsearch $n_nets $net]] }
            c { set y [c_level $net $c_nets] }
        }
        set xs $points($key)
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.15}]
    }

    set edge [expr {$mirror * $right}]
    set driver_left [expr {min($driver_left, $edge, $mirror * $left)}]
    set driver_right [expr {max($driver_right, $edge, $mirror * $left)}]
    return [expr {$right + 0.8}]
}

# a device of width w split into equal fingers of at most wmax
proc fingers {w wmax} {
    set n [expr {int(ceil($w / $wmax - 1e-9))}]
    list $n [expr {double($w) / $n}]
}

# columns of one tristate driver: nand to the pmos gate, nor to the nmos gate
proc tristate {d out wn wp} {
    set columns [list \
        [list [list 0.84 $d VDD gp] [list 0.84 $d gp mid]] \
        [list [list 0.84 convp gp VDD] [list 0.84 convp mid VSS]] \
        [list [list 1.68 $d VDD mid2] [list 0.42 $d gn VSS]] \
        [list [list 1.68 convb mid2 gn] [list 0.42 convb VSS gn]]]
    lassign [fingers $wp 2.0] n w
    for {set k 0} {$k < $n} {incr k} { lappend columns [list [list $w gp VDD $out] {}] }
    lassign [fingers $wn 1.5] n w
    for {set k 0} {$k < $n} {incr k} { lappend columns [list {} [list $w gn $out VSS]] }
    return $columns
}

proc inverter {in out} {
    list [list 0.84 $in VDD $out] [list 0.42 $in VSS $out]
}

# one side's drivers, in the sampler's order from the axis outward
proc drivers {side} {
    global mirror
    set mirror [expr {$side eq "p" ? -1 : 1}]
    set s [string toupper $side]
    set x 13.0

    # last unit: switched on the p side, pulled down on the n side
    if {$side eq "p"} {
        set columns [list [inverter lsb dn] [inverter dn dp]]
        set columns [concat $columns [tristate dp bot 0.42 0.84]]
        set x [slice pl $x $columns {lsb port bot {{up L} port}} {lsb DAC_LSB bot PL}]
    } else {
        set x [slice nl $x [list [list {} [list 0.42 convp bot VSS]]] {bot {{up L} port}} {bot NL}]
    }

    set sizes {B0 0.42 0.84 B1 0.42 1.25 B2 0.42 1.5 B3 0.42 1.75 B4 0.6 2.5 B5 1 4
        U7 2 7 U6 2 7 U5 2 7 U4 2 7 U3 2 7 U2 2 7 U1 2 7}
    foreach {segment wn wp} $sizes {
        set name [string tolower $s$segment]
        # the control crosses to the p side, whose tristate takes it directly; the n side inverts it first
        if {$side eq "n"} {
            set columns [concat [list [inverter in d]] [tristate d bot $wn $wp]]
            set extra [list in [list port [list cross $segment]] bot [list [list up $segment] port]]
            set labels [list in DAC_$segment bot $s$segment]
        } else {
            set columns [tristate in bot $wn $wp]
            set extra [list in [list [list cross $segment]] bot [list [list up $segment] port]]
            set labels [list bot $s$segment]
        }
        set x [slice $name $x $columns $extra $labels]
    }

    # sampling units: a 36 um pull-down in nine fingers, as tall as the slice's one lower track allows
    lassign [fingers 36 4.0] n w
    set columns {}
    for {set k 0} {$k < $n} {incr k} { lappend columns [list {} [list $w convp bot VSS]] }
    set x [slice [string tolower $s]s $x $columns {bot {{up S} port}} [list bot ${s}S]]

    # half unit driver on the n side
    if {$side eq "n"} {
        set x [slice nh $x [list [inverter in bot]] {in port bot {{up H}}} {in DAC_HALF}]
    }
}

array_side n
array_side p
drivers n
drivers p

# enable buffers on the axis
set mirror 1
set columns [list \
    [list {2.0 conv VDD convb} {1.0 conv VSS convb}] \
    [list {2.0 convb VDD convp} {1.0 convb VSS convp}] \
    [list {2.0 convb convp VDD} {1.0 convb convp VSS}] \
    [list {0.84 samp VDD sampb} {0.42 samp VSS sampb}]]
set extra {conv port samp port sampb {{up SAMPB}} VDD {vdd {up VDD}} VSS {vss {up VSS}}}
slice enable -2.65 $columns $extra {conv CONV samp SAMP}

# bus tracks; the supplies and SAMPB run across the axis
set mirror 1
array set shared {}
foreach key [array names bus_x] {
    lassign [split $key ,] name side
    if {$name in {VDD VSS SAMPB}} {
        foreach x $bus_x($key) { lappend shared($name) [expr {$side * $x}] }
        continue
    }
    set mirror $side
    set y [bus_y $name]
    rect m2 [expr {[tcl::mathfunc::min {*}$bus_x($key)] - 0.2}] [expr {$y - 0.07}] \
        [expr {[tcl::mathfunc::max {*}$bus_x($key)] + 0.2}] [expr {$y + 0.07}]
}
set mirror 1
foreach name [array names shared] {
    set y [bus_y $name]
    rect m2 [expr {[tcl::mathfunc::min {*}$shared($name)] - 0.2}] [expr {$y - 0.07}] \
        [expr {[tcl::mathfunc::max {*}$shared($name)] + 0.2}] [expr {$y + 0.07}]
}

# crossing tracks: each switched pair's control from its n-side port to the p-side tristate
foreach name [array names cross_x] {
    set y [cross_y $name]
    rect m2 [expr {[tcl::mathfunc::min {*}$cross_x($name)] - 0.2}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$cross_x($name)] + 0.2}] [expr {$y + 0.15}]
}

# enable tracks, rails, taps and the well of the pmos row
set left [expr {$driver_left - 0.6}]
set right [expr {$driver_right + 0.6}]
foreach {name k} $global_tracks {
    set y [c_track $k]
    rect m2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
}
tap_strip p $left $right $rail_vss
tap_strip n $left $right $rail_vdd
rect nwell [expr {$left - 0.3}] [expr {$p_bottom - 0.35}] [expr {$right + 0.3}] [expr {$rail_vdd + 0.6}]
pin VSS m1 -0.5 [expr {$rail_vss - 0.3}] 0.5 [expr {$rail_vss + 0.3}]
pin VDD m1 -0.5 [expr {$rail_vdd - 0.3}] 0.5 [expr {$rail_vdd + 0.3}]

select top cell
gds write $top.gds
quit -noprompt
