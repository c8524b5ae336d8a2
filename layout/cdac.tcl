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
set ring_y 41.0
set rail_vss 9.25
set middle 32
set service 36
set slots {-0.6 -0.2 0.2 -1.0 1.0}

proc column_x {j} { global x0 px; expr {$x0 + $j * $px} }
proc row_y {i} { global ring_y py; expr {$ring_y + ($i + 1) * $py} }
set tie_y 0.865

# unit cells, centred on the capacitor
# the bottom plate carries a tab for its via to the tie below; the tie spans the cell but for 0.07 um at each end,
# so that neighbours of one net are joined by a bridge and neighbours of two nets stay apart
# the row strap of the top plates runs in the gap above the row, over a VSS line of second metal that shields the
# spines below it; a strap over the units themselves couples to every spine that passes under them
proc plate {} {
    global px
    rect m3 -0.765 -0.765 0.765 1.07
    rect capm -0.625 -0.625 0.625 0.625
    rect mimcc -0.36 -0.36 0.36 0.36
    rect m4 -0.38 -0.38 0.38 0.38
    rect m2 [expr {-0.5 * $px}] 1.155 [expr {0.5 * $px}] 2.275
}

proc tie {} {
    global tie_y
    via2 0.55 $tie_y
    rect m2 -1.3 [expr {$tie_y - 0.15}] 1.3 [expr {$tie_y + 0.15}]
}

proc strap {} {
    global px
    rect m4 -0.2 0 0.2 1.87
    rect m4 [expr {-0.5 * $px}] 1.47 [expr {0.5 * $px}] 1.87
}

# the comment layer, which is not written to the GDS, gives each cell the pitch that its arrays take
proc make_cell {name body} {
    global top px py
    cellname create $name
    load $name
    rect comment [expr {-0.5 * $px}] -0.765 [expr {0.5 * $px}] [expr {$py - 0.765}]
    uplevel #0 $body
    load $top
}

# sampling and switched units
make_cell unit {
    plate
    strap
    tie
}

# dummy: top plate tied to the bottom plate, and that to the tie
make_cell dummy {
    plate
    via3 -0.45 $tie_y
    rect m4 -0.615 0 -0.285 1.03
    tie
}

# half unit: the lower unit's bottom plate on the tie, the upper unit's on the strap of column 31
make_cell half_low {
    plate
    tie
}

make_cell half_high {
    plate
    via3 -0.45 $tie_y
    rect m4 -0.615 0.7 -0.285 1.87
    rect m4 -1.37 1.47 -0.285 1.87
}

# floorplan, in the n side's segment names
# unary groups of 16 are tiles of 4 x 4: tile rows 0 to 15, tile columns 0 to 7 left of the middle column and
# 8 to 15 right of it; each segment holds one orbit of four tiles under a quarter turn about the centre
proc tile_column {tc} { expr {$tc <= 7 ? 4 * $tc : 4 * $tc + 1} }

set orbits {
    U1 {6 6} U2 {6 7} U3 {6 8} U4 {5 6} U5 {5 7} U6 {5 8} U7 {5 9}
}
array set net {}
for {set i 0} {$i < 64} {incr i} {
    for {set j 0} {$j <= 64} {incr j} {
        if {$j != $middle} { set net($i,$j) S }
    }
}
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

# routing pieces: each gets one spine, a vertical first-metal line from its top row down to its bus track
# with a via onto the tie of each of its rows
set pieces {}
foreach {segment i0 i1 j0 j1} $centre {
    set rows {}
    for {set i $i0} {$i <= $i1} {incr i} { lappend rows $i }
    set columns {}
    for {set j $j0} {$j <= $j1} {incr j} { lappend columns $j }
    lappend pieces $segment $rows $columns
}
foreach {segment tr tc} $tiles {
    set rows {}
    for {set i [expr {4 * $tr}]} {$i < 4 * $tr + 4} {incr i} { lappend rows $i }
    set columns {}
    for {set j [tile_column $tc]} {$j < [tile_column $tc] + 4} {incr j} { lappend columns $j }
    lappend pieces $segment $rows $columns
}

# sampling units: one spine in each tile column, with a via in every row where its column samples only
for {set tc 0} {$tc < 16} {incr tc} {
    set columns {}
    for {set j [tile_column $tc]} {$j < [tile_column $tc] + 4} {incr j} { lappend columns $j }
    lappend pieces S sampling $columns
}

# bus tracks below the array, one a net, and the crossing tracks below the drivers, one a switched pair
set bus_order {S U1 U2 U3 U4 U5 U6 U7 B5 B4 B3 B2 B1 B0 L H VDD SAMPB VSS}
proc bus_y {name} { global bus_order; expr {27.8 + 0.6 * [lsearch $bus_order $name]} }
set pairs {U1 U2 U3 U4 U5 U6 U7 B5 B4 B3 B2 B1 B0}
proc cross_y {name} { global pairs; expr {1.0 + 0.6 * [lsearch $pairs $name]} }

array set bus_x {}
array set cross_x {}

proc bus_point {name x} {
    global bus_x mirror
    lappend bus_x($name,$mirror) $x
    via1 $x [bus_y $name] v h
}

# spines
proc spine {name x bottom top vias} {
    global tie_y
    rect m1 [expr {$x - 0.08}] $bottom [expr {$x + 0.08}] $top
    foreach i $vias {
        via1 $x [expr {[row_y $i] + $tie_y}] v h
    }
}

proc spine_down {name j slot vias} {
    global tie_y
    set x [expr {[column_x $j] + $slot}]
    set top [expr {[row_y [tcl::mathfunc::max {*}$vias]] + $tie_y + 0.16}]
    set bottom [expr {[bus_y $name] - 0.16}]
    spine $name $x $bottom $top $vias
    bus_point $name $x
}

# one array of a unit cell over columns j0 to j1 and rows i0 to i1
proc place {name j0 j1 i0 i1} {
    global mirror px py
    if {$mirror > 0} {
        set x [column_x $j0]
        set orient 0
    } else {
        set x [expr {-[column_x $j1]}]
        set orient h
    }
    box values 0 0 0 0
    getcell $name $orient child 0 0 parent [grid $x] [grid [row_y $i0]]
    set id [format "%s_%d_%d_%d" $name [expr {$mirror > 0}] $j0 $i0]
    identify $id
    if {$j1 > $j0 || $i1 > $i0} {
        select cell $id
        array [expr {$j1 - $j0 + 1}] [expr {$i1 - $i0 + 1}]
        select clear
    }
}

proc bridge {i j} {
    global tie_y
    set x [expr {[column_x $j] + 1.37}]
    set y [expr {[row_y $i] + $tie_y}]
    rect m2 [expr {$x - 0.12}] [expr {$y - 0.15}] [expr {$x + 0.12}] [expr {$y + 0.15}]
}

proc array_side {side} {
    global mirror net pieces slots middle service tie_y px py
    set mirror [expr {$side eq "p" ? -1 : 1}]

    # units, dummies and the half unit
    place unit 0 31 0 63
    place unit 33 64 0 63
    place dummy -1 65 -1 -1
    place dummy -1 65 64 64
    place dummy -1 -1 0 63
    place dummy 65 65 0 63
    place dummy $middle $middle 0 [expr {$service - 1}]
    place dummy $middle $middle [expr {$service + 3}] 63
    place half_low $middle $middle [expr {$service + 1}] [expr {$service + 1}]
    place half_high $middle $middle [expr {$service + 2}] [expr {$service + 2}]

    # ties of one net joined along each row
    for {set i 0} {$i < 64} {incr i} {
        for {set j 0} {$j < 64} {incr j} {
            if {[info exists net($i,$j)] && [info exists net($i,[expr {$j + 1}])] &&
                $net($i,$j) eq $net($i,[expr {$j + 1}])} {
                bridge $i $j
            }
        }
    }
    foreach i {-1 64} {
        for {set j -1} {$j < 65} {incr j} { bridge $i $j }
    }

    # dummy spines: the ring columns and the lower middle column down to the bus, the upper middle column up
    # to the ring
    set ring {}
    for {set i -1} {$i <= 64} {incr i} { lappend ring $i }
    spine_down VSS -1 -0.2 $ring
    spine_down VSS 65 -0.2 $ring

    # the VSS lines in the gaps between rows end on the ring spines
    foreach j {-1 65} {
        set x [expr {[column_x $j] - 0.2}]
        rect m1 [expr {$x - 0.08}] [row_y 64] [expr {$x + 0.08}] [expr {[row_y 64] + 1.875}]
    }
    for {set i -1} {$i <= 64} {incr i} {
        set y [expr {[row_y $i] + 1.715}]
        via1 [expr {[column_x -1] - 0.2}] $y v h
        via1 [expr {[column_x 65] - 0.2}] $y v h
    }
    set lower {}
    for {set i 0} {$i < $service} {incr i} { lappend lower $i }
    spine_down VSS $middle -1.0 $lower
    set upper {}
    for {set i [expr {$service + 3}]} {$i <= 64} {incr i} { lappend upper $i }
    set x [expr {[column_x $middle] - 1.0}]
    spine VSS $x [expr {[row_y [lindex $upper 0]] + $tie_y - 0.16}] [expr {[row_y 64] + $tie_y + 0.16}] $upper

    # half unit above the centre block, so that the upper unit's bottom plate, which is the top plate, is beside
    # unary tiles and not beside small binary segments; its lower bottom plate on NH (n side) or VDD (p side),
    # its reset switch in the free place below it
    set xm [column_x $middle]
    set low [expr {$service + 1}]
    set ys [row_y $service]
    if {$side eq "n"} {
        spine_down H $middle 1.0 [list $low]
        set x [expr {$xm - 0.6}]
        rect m1 [expr {$x - 0.08}] [expr {[bus_y VDD] - 0.16}] [expr {$x + 0.08}] [expr {$ys - 0.1}]
        bus_point VDD $x
    } else {
        spine_down VDD $middle -0.6 [list $low]
    }
    set x [expr {$xm - 0.2}]
    rect m1 [expr {$x - 0.08}] [expr {[bus_y SAMPB] - 0.16}] [expr {$x + 0.08}] [expr {$ys - 1.0}]
    bus_point SAMPB $x
    reset_switch $xm $ys

    # middle node: both top plates, down to the switch
    rect m4 [expr {$xm - 0.2}] [expr {[row_y $low] + 0.3}] [expr {$xm + 0.2}] [expr {[row_y $low] + $py - 0.3}]
    rect m4 [expr {$xm + 0.02}] [expr {$ys + 0.65}] [expr {$xm + 0.38}] [expr {[row_y $low] - 0.2}]

    # spines of the switched and sampling units; each takes a slot that no other spine of its column holds
    array set used {}
    foreach {segment rows columns} $pieces {
        set order [expr {$segment eq "S" ? [lreverse $slots] : $slots}]
        set done 0
        foreach slot $order {
            foreach j $columns {
                if {[info exists used($j,$slot)]} { continue }
                if {$rows eq "sampling"} {
                    set vias {}
                    for {set i 0} {$i < 64} {incr i} {
                        if {$net($i,$j) eq "S"} { lappend vias $i }
                    }
                } else {
                    set vias $rows
                }
                set used($j,$slot) 1
                spine_down $segment $j $slot $vias
                set done 1
                break
            }
            if {$done} { break }
        }
        if {!$done} { error "no free slot for $segment in columns $columns" }
    }

    # top plate: row straps end on a bus at the inner and at the outer edge, joined above the last row, where
    # only dummy spines pass; the inner bus runs straight down to the port over a VSS shield of third metal, and
    # the drivers keep 8 um away from it, because Magic couples edges up to 8 um apart
    set xi [expr {[column_x 0] - 0.5 * $px}]
    set xo [expr {[column_x 64] + 0.5 * $px}]
    set yj [expr {[row_y 63] + 1.67}]
    rect m4 [expr {$xi - 0.25}] 0 [expr {$xi + 0.25}] [expr {$yj + 0.2}]
    rect m4 [expr {$xo - 0.25}] [expr {[row_y 0] + 1.47}] [expr {$xo + 0.25}] [expr {$yj + 0.2}]
    rect m4 $xi [expr {$yj - 0.2}] $xo [expr {$yj + 0.2}]
    pin TOP[string toupper $side] m4 [expr {$xi - 0.25}] 0 [expr {$xi + 0.25}] 0.5
    global rail_vss ring_y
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
        if {$side eq "n"} {
            set columns [concat [list [inverter in d]] [tristate d bot $wn $wp]]
            set extra [list in port d [list [list cross $segment]] bot [list [list up $segment] port]]
            set labels [list in DAC_$segment bot $s$segment]
        } else {
            set columns [concat [list [inverter in d]] [tristate d bot $wn $wp]]
            set extra [list in [list [list cross $segment]] bot [list [list up $segment] port]]
            set labels [list bot $s$segment]
        }
        set x [slice $name $x $columns $extra $labels]
    }

    # sampling units: a 12 um pull-down in eight fingers
    lassign [fingers 12 1.5] n w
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
    rect m2 [expr {[tcl::mathfunc::min {*}$bus_x($key)] - 0.2}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$bus_x($key)] + 0.2}] [expr {$y + 0.15}]
}
set mirror 1
foreach name [array names shared] {
    set y [bus_y $name]
    rect m2 [expr {[tcl::mathfunc::min {*}$shared($name)] - 0.2}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$shared($name)] + 0.2}] [expr {$y + 0.15}]
}

# crossing tracks: each switched pair's d_n from its n-side inverter to the p-side inverter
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
