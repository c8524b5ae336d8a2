tech unlock *
drc off
units internal
snap internal
set top sampler
cellname create $top
load $top

source [file join [file dirname [info script]] draw.tcl]

# x = 0 is the axis: the n half is drawn at x > 0 and mirrored into the p half

proc via_stack {x y} {
    via1 $x $y v v
    via2 $x $y h
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
}

# an unused gate pad of the kit's device, grown to the minimum area away from its device
proc pad {x y dx dy} {
    set x [expr {$x + $dx}]
    set y [expr {$y + $dy}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# heights shared by every gate column
set height 12.45
set bus_low 0.45
set row4 0.77
set ntap_row 3.47
set vdd_low 3.67
set row3 5.305
set vss_channel 5.655
set sb_track 6.095
set vdd_channel 6.535
set row2 6.835
set ptap_row 7.85
set vss_high 8.05
set row1 9.55
set bus_high 9.825
set well_top 5.9

# centre rows: b driver at the bottom, t driver above the shared ground rail, top switches on top
set bp_row 1.25
set bn_row 2.52
set tn_row 4.19
set tp_row 5.455
set switch_row 9.32

# junction risers and the first gate column
set sb_riser 9.6
set vss_riser 10.3
set vdd_riser 11.0
set column0 11.6
set pitch 2.4
set sampling0 [expr {$column0 + 14 * $pitch}]
set edge [expr {$sampling0 + 18.0}]

# one bottom gate: pass devices in rows 1 and 4, inverter and always-on gate in rows 2 and 3
# big = 1 for the sampling-only segment, whose pass devices stand beside the column
proc gate {name x0 wn wp wi wt big} {
    global row1 row2 row3 row4 bus_low bus_high vss_high vss_channel sb_track vdd_channel vdd_low ptap_row ntap_row height
    set xl [expr {$x0 + 0.6}]
    set xr [expr {$xl + 1.2}]
    set wip [expr {2 * $wi}]

    # inverter and always-on gate
    device ${name}_in nfet_01v8 $xl [expr {$row2 + $wi / 2.0}] 0 w $wi l 0.15 nf 1 guard 0
    device ${name}_ip pfet_01v8 $xl [expr {$row3 - $wip / 2.0}] 0 w $wip l 0.18 nf 1 guard 0
    device ${name}_tn nfet_01v8 $xr [expr {$row2 + $wt / 2.0}] 0 w $wt l 0.15 nf 1 guard 0
    device ${name}_tp pfet_01v8 $xr [expr {$row3 - $wt / 2.0}] 0 w $wt l 0.18 nf 1 guard 0

    pad $xl [expr {$row2 + $wi + 0.275}] 0 0.03
    pad $xr [expr {$row2 + $wt + 0.275}] 0 0.03
    pad $xl [expr {$row3 - $wip - 0.32}] 0 -0.03
    pad $xr [expr {$row3 - $wt - 0.32}] 0 -0.03

    # sb to the inverter gates
    rect m1 [expr {$xl - 0.145}] [expr {$row3 + 0.205}] [expr {$xl + 0.145}] [expr {$row2 - 0.16}]
    via1 $xl $sb_track v

    # sb to the always-on gate drains
    rect m1 [expr {$xr + 0.285}] [expr {$row3 - 0.3}] [expr {$xr + 0.515}] [expr {$row2 + 0.3}]
    rect m1 [expr {$xr + 0.285}] [expr {$sb_track - 0.16}] [expr {$xr + 0.545}] [expr {$sb_track + 0.16}]
    via1 [expr {$xr + 0.415}] $sb_track v

    # always-on gate tied across: nmos gate to vdd, pmos gate to vss
    rect m1 [expr {$xr - 0.145}] [expr {$vdd_channel - 0.16}] [expr {$xr + 0.145}] [expr {$row2 - 0.14}]
    via1 $xr $vdd_channel v
    rect m1 [expr {$xr - 0.145}] [expr {$row3 + 0.19}] [expr {$xr + 0.145}] [expr {$vss_channel + 0.16}]
    via1 $xr $vss_channel v

    # sources of the inverter
    set xs [expr {$xl - 0.415}]
    rect m1 [expr {$xl - 0.515}] [expr {$row2 + 0.05}] [expr {$xl - 0.285}] [expr {$vss_high + 0.16}]
    rect m1 [expr {$xl - 0.545}] [expr {$vss_high - 0.16}] [expr {$xl - 0.285}] [expr {$vss_high + 0.16}]
    via1 $xs $vss_high v
    rect m1 [expr {$xl - 0.515}] [expr {$vdd_low - 0.16}] [expr {$xl - 0.285}] [expr {$row3 - 0.05}]
    rect m1 [expr {$xl - 0.545}] [expr {$vdd_low - 0.16}] [expr {$xl - 0.285}] [expr {$vdd_low + 0.16}]
    via1 $xs $vdd_low v
    if {!$big} {
        tap psubdiff $xs $vss_high
        tap nsubdiff $xs $vdd_low
    }

    # ng: inverter drains, and pg: always-on gate sources
    if {$big} {
        set ngtop 9.69
        set pgbottom 2.335
    } else {
        set ngtop [expr {$row1 - $wn - 0.275}]
        set pgbottom [expr {$row4 + $wp + 0.32}]
    }
    rect m1 [expr {$xl + 0.285}] [expr {$row3 - $wip / 2.0}] [expr {$xl + 0.515}] $ngtop
    rect m1 [expr {$xr - 0.515}] $pgbottom [expr {$xr - 0.285}] [expr {$row2 + $wt}]

    if {$big} {
        return
    }

    # pass devices
    set xp [expr {$xl + 0.4}]
    set xq [expr {$xl + 0.8}]
    set yn [expr {$row1 - $wn / 2.0}]
    set yp [expr {$row4 + $wp / 2.0}]
    device ${name}_sn nfet_01v8_lvt $xp $yn 0 w $wn l 0.15 nf 1 guard 0
    device ${name}_sp pfet_01v8_lvt $xq $yp 0 w $wp l 0.35 nf 1 guard 0
    pad $xp [expr {$row1 + 0.275}] 0 0.03
    rect m1 [expr {$xq - 0.155}] [expr {$row4 - 0.495}] [expr {$xq + 0.155}] [expr {$row4 - 0.205}]

    # a to both input buses
    rect m1 [expr {$xl - 0.115}] [expr {$row1 - $wn + 0.05}] [expr {$xl + 0.115}] [expr {$bus_high + 0.16}]
    rect m1 [expr {$xl - 0.145}] [expr {$bus_high - 0.16}] [expr {$xl + 0.115}] [expr {$bus_high + 0.16}]
    via1 [expr {$xl - 0.015}] $bus_high v
    rect m1 [expr {$xl + 1.095}] [expr {$bus_low - 0.16}] [expr {$xl + 1.325}] [expr {$row4 + $wp - 0.05}]
    rect m1 [expr {$xl + 1.095}] [expr {$bus_low - 0.16}] [expr {$xl + 1.355}] [expr {$bus_low + 0.16}]
    via1 [expr {$xl + 1.225}] $bus_low v

    # b up to the pin
    rect m1 [expr {$xl + 0.505}] [expr {$yn - 0.16}] [expr {$xl + 0.765}] [expr {$yn + 0.16}]
    via_stack [expr {$xl + 0.635}] $yn
    rect m1 [expr {$xl + 0.35}] [expr {$yp - 0.16}] [expr {$xl + 0.61}] [expr {$yp + 0.16}]
    via_stack [expr {$xl + 0.48}] $yp
    rect m3 [expr {$xl + 0.315}] [expr {$yp - 0.165}] [expr {$xl + 0.8}] $height
}

# the sampling-only segment: its gate column, then the pass devices side by side
proc sampling_gate {name x0} {
    global row2 row3 bus_low bus_high vss_high vdd_low height edge
    gate $name $x0 6 6 1 2 1
    set xl [expr {$x0 + 0.6}]
    set xr [expr {$xl + 1.2}]
    set ys 6.3
    set xn [expr {$x0 + 4.1}]
    set xp [expr {$x0 + 11.4}]
    device ${name}_sn nfet_01v8_lvt $xn $ys 0 w 6 l 0.15 nf 5 guard 0
    device ${name}_sp pfet_01v8_lvt $xp $ys 0 w 6 l 0.35 nf 15 guard 0

    # ng over the column to the top of the nmos, one poly bar joins its fingers
    set yg [expr {$ys + 3.275}]
    rect m1 [expr {$xl + 0.285}] [expr {$yg - 0.115}] [expr {$xn + 0.625}] [expr {$yg + 0.115}]
    rect poly [expr {$xn - 1.125}] [expr {$ys + 3.11}] [expr {$xn + 1.125}] [expr {$ys + 3.44}]
    rect m1 [expr {$xn - 1.105}] [expr {$ys - 3.39}] [expr {$xn + 1.105}] [expr {$ys - 3.16}]
    rect m1 [expr {$xp - 4.635}] [expr {$ys + 3.205}] [expr {$xp + 4.635}] [expr {$ys + 3.435}]

    # pg under the nmos to the bottom pads of the pmos
    set yq 2.45
    rect m1 [expr {$xr - 0.515}] [expr {$yq - 0.115}] [expr {$xp - 4.325}] [expr {$yq + 0.115}]
    rect m1 [expr {$xp - 4.635}] [expr {$yq - 0.115}] [expr {$xp - 4.325}] [expr {$ys - 3.205}]
    rect m1 [expr {$xp - 4.635}] [expr {$ys - 3.435}] [expr {$xp + 4.635}] [expr {$ys - 3.205}]

    # substrate tap between the pass devices, well tap beyond the pmos
    set xt [expr {$x0 + 5.915}]
    rect psubdiff [expr {$xt - 0.2}] 3.4 [expr {$xt + 0.2}] 9.1
    rect li [expr {$xt - 0.085}] 3.6 [expr {$xt + 0.085}] 8.9
    foreach y {3.9 4.8 5.8 6.8 8.05 8.6} {
        cut psubdiffcont li li $xt $y 0.17 0 0 0 0
    }
    mcon $xt $vss_high
    via1 $xt $vss_high v
    set xw [expr {$x0 + 16.815}]
    rect nwell [expr {$xp - 5.125}] [expr {$ys - 3.5}] [expr {$x0 + 17.2}] [expr {$ys + 3.5}]
    rect nsubdiff [expr {$xw - 0.2}] 3.4 [expr {$xw + 0.2}] 9.1
    rect li [expr {$xw - 0.085}] 3.45 [expr {$xw + 0.085}] 8.9
    foreach y {3.67 4.8 5.8 6.8 7.8 8.6} {
        cut nsubdiffcont li li $xw $y 0.17 0 0 0 0
    }
    mcon $xw $vdd_low
    via1 $xw $vdd_low v

    # straps: a and b in turn across both devices
    set straps {a 4.3 b 5.2 a 6.1 b 7.0}
    foreach {net y} $straps {
        if {$net eq "a"} {
            rect m2 [expr {$xn - 1.35}] [expr {$y - 0.3}] [expr {$edge - 0.1}] [expr {$y + 0.3}]
            set first 0
        } else {
            rect m2 [expr {$xn - 0.87}] [expr {$y - 0.3}] [expr {$xp + 4.95}] [expr {$y + 0.3}]
            set first 1
        }
        for {set k $first} {$k <= 5} {incr k 2} {
            set x [expr {$xn - 1.2 + 0.48 * $k}]
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            via1 $x $y v
        }
        for {set k $first} {$k <= 15} {incr k 2} {
            set x [expr {$xp - 4.8 + 0.64 * $k}]
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
            via1 $x $y v
        }
    }

    # b up to the pin
    rect m3 [expr {$xp - 0.5}] 4.9 [expr {$xp + 0.5}] $height
    foreach y {5.2 7.0} {
        foreach dx {-0.3 0.3} {
            via2 [expr {$xp + $dx}] $y h
        }
    }
}

# one half: fourteen gate columns from the axis outward in the order of the dac, then the sampling-only gate
proc half {side prefix input first} {
    global mirror column0 pitch sampling0 edge height
    global bus_low bus_high vss_high vss_channel sb_track vdd_channel vdd_low ptap_row ntap_row well_top sb_riser vss_riser vdd_riser
    set mirror [expr {$side ? -1 : 1}]
    set up [string toupper $prefix]
    set sizes {
        l 0.42 0.42 b0 0.42 0.42 b1 0.42 0.42 b2 0.42 0.42 b3 0.42 0.42 b4 0.42 0.6 b5 0.42 1.2
        u7 0.7 2.1 u6 0.7 2.1 u5 0.7 2.1 u4 0.7 2.1 u3 0.7 2.1 u2 0.7 2.1 u1 0.7 2.1
    }
    set order {s u1 u2 u3 u4 u5 u6 u7 b5 b4 b3 b2 b1 b0 l}
    set x0 $column0
    foreach {segment wn wp} $sizes {
        gate $prefix$segment $x0 $wn $wp 0.42 0.42 0
        set xl [expr {$x0 + 0.6}]
        set index [expr {$first + [lsearch $order $segment]}]
        pin $up[string toupper $segment] m3 [expr {$xl + 0.315}] [expr {$height - 0.4}] [expr {$xl + 0.8}] $height $index
        set x0 [expr {$x0 + $pitch}]
    }
    sampling_gate ${prefix}s $sampling0
    set xp [expr {$sampling0 + 11.4}]
    pin ${up}S m3 [expr {$xp - 0.5}] [expr {$height - 0.4}] [expr {$xp + 0.5}] $height $first

    # input buses along both pass rows, joined at the outer edge
    rect m2 [expr {$column0 + 0.4}] [expr {$bus_high - 0.15}] [expr {$edge - 0.1}] [expr {$bus_high + 0.15}]
    rect m2 [expr {$column0 + 1.64}] [expr {$bus_low - 0.15}] [expr {$edge - 0.1}] [expr {$bus_low + 0.15}]
    rect m2 [expr {$edge - 0.6}] [expr {$bus_low - 0.15}] [expr {$edge - 0.1}] [expr {$bus_high + 0.15}]
    pin $input m2 [expr {$edge - 0.6}] 4.5 [expr {$edge - 0.1}] 5.5 [expr {$side ? 1 : 2}]

    # supply and sb tracks
    rect m2 [expr {$vss_riser - 0.185}] [expr {$vss_high - 0.15}] [expr {$sampling0 + 6.1}] [expr {$vss_high + 0.15}]
    rect m2 [expr {$vdd_riser - 0.185}] [expr {$vdd_low - 0.15}] [expr {$sampling0 + 17.0}] [expr {$vdd_low + 0.15}]
    rect m2 [expr {$vss_riser - 0.185}] [expr {$vss_channel - 0.15}] [expr {$sampling0 + 1.96}] [expr {$vss_channel + 0.15}]
    rect m2 [expr {$sb_riser - 0.185}] [expr {$sb_track - 0.15}] [expr {$sampling0 + 2.375}] [expr {$sb_track + 0.15}]
    rect m2 0.5 [expr {$vdd_channel - 0.15}] [expr {$sampling0 + 1.96}] [expr {$vdd_channel + 0.15}]

    # tap rows and the well of rows 3 and 4
    rect psubdiff [expr {$column0 - 0.1}] $ptap_row [expr {$sampling0 - 0.1}] [expr {$ptap_row + 0.4}]
    rect nsubdiff [expr {$column0 - 0.1}] $ntap_row [expr {$sampling0 - 0.1}] [expr {$ntap_row + 0.4}]
    rect nwell 9.2 0.02 [expr {$sampling0 + 2.4}] $well_top

    # risers at the junction with the centre
    rect m3 [expr {$sb_riser - 0.2}] 1.7 [expr {$sb_riser + 0.2}] [expr {$sb_track + 0.165}]
    via2 $sb_riser $sb_track h
    rect m3 [expr {$vss_riser - 0.2}] 3.17 [expr {$vss_riser + 0.2}] [expr {$vss_high + 0.165}]
    via_stack $vss_riser 3.355
    via2 $vss_riser $vss_channel h
    via2 $vss_riser $vss_high h
    rect m3 [expr {$vdd_riser - 0.2}] 0.215 [expr {$vdd_riser + 0.2}] [expr {$vdd_channel + 0.165}]
    via_stack $vdd_riser 0.4
    via2 $vdd_riser $vdd_low h
    via2 $vdd_riser $vdd_channel h
}

# rotated driver devices: fingers along x, strips above and below
# unused: the end whose gate pads are not wired, -1 left or 1 right
proc driver_pair {name xc wn wp yn yp unused} {
    device ${name}n nfet_01v8 $xc $yn 90 w $wn l 0.15 nf 1 guard 0
    device ${name}p pfet_01v8 $xc $yp 90 w $wp l 0.18 nf 1 guard 0
    set half_width [expr {($wn < $wp ? $wn : $wp) / 2.0 - 0.05}]
    set x0 [expr {$xc - $half_width}]
    set x1 [expr {$xc + $half_width}]
    if {$yn < $yp} {
        rect m1 $x0 [expr {$yn + 0.22}] $x1 [expr {$yp - 0.235}]
    } else {
        rect m1 $x0 [expr {$yp + 0.235}] $x1 [expr {$yn - 0.22}]
    }
    pad [expr {$xc + $unused * ($wn / 2.0 + 0.275)}] $yn [expr {$unused * 0.03}] 0
    pad [expr {$xc + $unused * ($wp / 2.0 + 0.32)}] $yp [expr {$unused * 0.03}] 0
}

# top switches on the axis, one poly bar for both gates
set mirror 1
foreach side {0 1} name {topn topp} pin {TOPN TOPP} index {4 3} {
    set mirror [expr {$side ? -1 : 1}]
    device $name pfet_01v8_hvt 4.5 $switch_row 90 w 8 l 0.15 nf 10 guard 0
    foreach x {1.1 3.1 5.1 7.1} {
        rect m2 [expr {$x - 0.25}] [expr {$vdd_channel - 0.15}] [expr {$x + 0.25}] [expr {$switch_row + 2.56}]
        for {set k 0} {$k <= 10} {incr k 2} {
            via1 $x [expr {$switch_row + 2.4 - 0.48 * $k}] h v
        }
    }
    foreach x {2.1 4.1 6.1 8.1} {
        rect m2 [expr {$x - 0.25}] [expr {$switch_row - 2.08}] [expr {$x + 0.25}] [expr {$switch_row + 3.05}]
        for {set k 1} {$k <= 9} {incr k 2} {
            via1 $x [expr {$switch_row + 2.4 - 0.48 * $k}] h v
        }
    }
    rect m1 8.705 [expr {$switch_row - 2.305}] 8.935 [expr {$switch_row + 1.825}]
    pin $pin m2 1.85 [expr {$switch_row + 2.75}] 8.35 [expr {$switch_row + 3.05}] $index
    rect m1 0.5 6.72 8.5 [expr {$switch_row - 2.4}]
}
set mirror 1
rect poly -0.38 [expr {$switch_row - 2.325}] 0.38 [expr {$switch_row + 2.325}]
rect m1 -0.295 7.2 0.295 [expr {$switch_row + 2.305}]

# supply rails of the centre with their taps
rect m1 -11.3 0.25 11.3 0.55
rect nsubdiff -9.0 0.2 9.0 0.6
rect m1 -10.6 3.105 10.6 3.605
rect psubdiff -9.0 3.155 9.0 3.555
rect m1 -9.0 6.055 9.0 6.72
rect nsubdiff -9.0 6.105 9.0 6.505
for {set x -8.5} {$x <= 8.6} {set x [expr {$x + 1.0}]} {
    tap nsubdiff $x 0.4
    tap psubdiff $x 3.355
    tap nsubdiff $x 6.305
}
foreach x {-8.6 -7.1 -5.1 -3.1 -1.1 1.1 3.1 5.1 7.1 8.6} {
    via1 $x $vdd_channel h h
}
rect nwell -9.2 0.02 9.2 1.81
rect nwell -9.2 4.895 9.2 12.1

# sb driver, centred so that both halves see the same wire
driver_pair b3 0 6 12 $bn_row $bp_row -1
rect m1 -5.8 0.55 5.8 [expr {$bp_row - 0.235}]
rect m1 -2.8 [expr {$bn_row + 0.22}] 2.8 3.105
foreach x {-2.0 2.0} {
    via_stack $x 1.9
}
rect m3 [expr {-$sb_riser - 0.2}] 1.7 [expr {$sb_riser + 0.2}] 2.1

# top gate driver, centred under the switch gates
driver_pair t3 0 4 8 $tn_row $tp_row 1
rect m1 -1.8 3.605 1.8 [expr {$tn_row - 0.22}]
rect m1 -3.8 [expr {$tp_row + 0.235}] 3.8 6.055
via1 0 4.815 v v
rect m2 -0.16 4.655 0.16 7.61
via1 0 7.45 v v

# first two stages of each chain, mirrored: t on the left, b on the right
foreach side {1 0} chain {t b} pin {SAMP_TOP SAMP} index {5 6} {
    set mirror [expr {$side ? -1 : 1}]
    driver_pair ${chain}1 7.6 0.42 0.84 $bn_row $bp_row 1
    rect m1 7.38 0.55 7.82 [expr {$bp_row - 0.235}]
    rect m1 7.49 [expr {$bn_row + 0.22}] 7.71 3.105
    rect m1 6.745 [expr {$bp_row - 0.145}] 6.975 [expr {$bn_row + 0.145}]
    rect m1 6.745 [expr {$bn_row - 0.145}] 7.23 [expr {$bn_row + 0.145}]
    via1 6.86 $bp_row v v
    rect m2 6.7 0 7.02 [expr {$bp_row + 0.16}]
    pin $pin m2 6.7 0 7.02 0.3 $index

    driver_pair ${chain}2 6.7 [expr {$chain eq "t" ? 1 : 1.5}] [expr {$chain eq "t" ? 2 : 3}] $tn_row $tp_row -1
    set fill_half [expr {$chain eq "t" ? 0.45 : 0.7}]
    set pmos_half [expr {$chain eq "t" ? 1.0 : 1.5}]
    set nmos_half [expr {$chain eq "t" ? 0.5 : 0.75}]
    rect m1 [expr {6.7 - $fill_half}] 3.605 [expr {6.7 + $fill_half}] [expr {$tn_row - 0.22}]
    rect m1 [expr {6.7 - $pmos_half + 0.2}] [expr {$tp_row + 0.235}] [expr {6.7 + $pmos_half - 0.2}] 6.055
    set gate_x [expr {6.7 + $pmos_half + 0.205}]
    rect m1 $gate_x [expr {$tn_row - 0.145}] [expr {$gate_x + 0.23}] [expr {$tp_row + 0.145}]
    rect m1 [expr {6.7 + $nmos_half + 0.16}] [expr {$tn_row - 0.145}] [expr {$gate_x + 0.23}] [expr {$tn_row + 0.145}]
    via1 7.9 $tn_row h v
    via1 7.6 1.885 v v
    rect m2 7.44 1.725 8.06 [expr {$tn_row + 0.13}]
}

# second stage outputs: top2 along the row to the t3 gates, samp2 down to the b3 gates
set mirror -1
rect m1 [expr {6.7 - 0.45}] 4.5 4.205 4.95
rect m1 4.205 [expr {$tn_row - 0.145}] 4.435 [expr {$tp_row + 0.145}]
rect m1 2.16 [expr {$tn_row - 0.145}] 4.435 [expr {$tn_row + 0.145}]
set mirror 1
rect m1 6.205 [expr {$bp_row - 0.145}] 6.435 [expr {$bn_row + 0.145}]
rect m1 3.16 [expr {$bn_row - 0.145}] 6.435 [expr {$bn_row + 0.145}]
via1 6.2 $bn_row h v
via1 6.2 4.815 v v
rect m2 6.04 [expr {$bn_row - 0.13}] 6.36 4.945

# both halves
half 0 n AN 24
half 1 p AP 7

set mirror 1
pin VDD m3 [expr {$vdd_riser - 0.2}] 0.215 [expr {$vdd_riser + 0.2}] 0.6 37
pin VSS m3 [expr {$vss_riser - 0.2}] 3.17 [expr {$vss_riser + 0.2}] 3.6 38

select top cell
gds write $top.gds
quit -noprompt
