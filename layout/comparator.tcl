set top comparator
load $top -force
snap internal
source [file join [file dirname [info script]] draw.tcl]

# the left half is drawn once and repeated with mirror set to -1
set mirror 1
array set dev {}

proc track {y x1 x2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect m2 [expr {$x1 - 0.16}] [expr {$y - 0.14}] [expr {$x2 + 0.16}] [expr {$y + 0.14}]
}

proc vline {x y1 y2 {width 0.2}} {
    rect m1 [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# one finger from the kit's generator; pad t takes the diffusion bottom, pad b its top
# the generator centres a device off its diffusion, so the offsets below place the diffusion and the
# gate pad exactly (nfet pad 0.16 to 0.39 um beyond the diffusion, pfet 0.045 um further)
proc fet {name kind w xc yref pad} {
    global dev mirror
    set generator [dict get {n nfet_01v8 p pfet_01v8 l nfet_01v8_lvt} $kind]
    set offset [expr {$kind eq "p" ? 0.18 : 0.155}]
    if {$pad eq "t"} {
        set bottom $yref
        set origin [expr {$yref + $w / 2.0 + $offset}]
    } else {
        set bottom [expr {$yref - $w}]
        set origin [expr {$yref - $w / 2.0 - $offset}]
    }
    device $name[expr {$mirror > 0 ? "" : "_r"}] $generator $xc $origin 0 w $w l 0.15 nf 1 guard 0 \
        topc [expr {$pad eq "t"}] botc [expr {$pad eq "b"}]
    set top [expr {$bottom + $w}]
    set rise [expr {$kind eq "p" ? 0.045 : 0}]
    if {$pad eq "t"} {
        set dev($name) [list $xc $bottom $top [expr {$top + 0.16 + $rise}] [expr {$top + 0.39 + $rise}]]
    } else {
        set dev($name) [list $xc $bottom $top [expr {$bottom - 0.39 - $rise}] [expr {$bottom - 0.16 - $rise}]]
    }
}

proc field {name index} {
    global dev
    return [lindex $dev($name) $index]
}

# gate pad to a track, up or down
proc gate {name level} {
    set xc [field $name 0]
    set low [field $name 3]
    set high [field $name 4]
    if {$level > $high} {
        vline $xc [expr {$high - 0.1}] $level
    } else {
        vline $xc $level [expr {$low + 0.1}]
    }
    via1 $xc $level
}

# strip on side s (1 is the axis side of a left-half device) jogged past the pad, to a track or to y
proc jog {name s level {via 1}} {
    set xc [field $name 0]
    set strip [expr {$xc + 0.22 * $s}]
    set x [expr {$xc + 0.375 * $s}]
    set left [expr {min($strip - 0.115, $x - 0.07)}]
    set right [expr {max($strip + 0.115, $x + 0.07)}]
    if {$level > [field $name 2]} {
        set edge [field $name 2]
        rect m1 $left [expr {$edge - 0.3}] $right $edge
        vline $x [expr {$edge - 0.3}] $level 0.14
    } else {
        set edge [field $name 1]
        rect m1 $left $edge $right [expr {$edge + 0.3}]
        vline $x $level [expr {$edge + 0.3}] 0.14
    }
    if {$via} { via1 $x $level }
}

# strip side s straight out of the diffusion, away from the pad, to y
proc strip {name s y {via 0}} {
    set x [expr {[field $name 0] + 0.22 * $s}]
    if {$y > [field $name 2]} {
        rect m1 [expr {$x - 0.115}] [field $name 2] [expr {$x + 0.115}] $y
    } else {
        rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [field $name 1]
    }
    if {$via} { via1 $x $y }
}

# met1 between facing strips of two neighbours at height y
proc bridge {inner outer y} {
    set a [expr {[field $inner 0] - 0.22 + 0.115}]
    set b [expr {[field $outer 0] + 0.22 - 0.115}]
    rect m1 $b [expr {$y - 0.16}] $a [expr {$y + 0.16}]
}

# rows and tracks, in um
set rail_low 0.25
set tail_y 1.265
set pair_bottom 2.3
set pair_top 6.3
set track_tail {2.9 4.7}
set track_intp 3.5
set track_intn 4.1
set level_shield 7.0
set level_inp 7.5
set level_inn 8.0
set level_vss 8.5
set level_source 9.0
set latch_n_bottom 9.5
set level_clk {13.8 15.3}
set level_lat {14.3 14.8}
set level_int 15.8
set level_stack 16.8
set latch_p_top 19.6
set rail_vdd 20.25
set logic_p_bottom 20.95
set level_go 24.8
set level_rdyb 25.28
set level_dec_p {26.24 26.72}
set level_buffer {27.68 28.16}
set level_dec_n 29.12
set level_gm 29.6
set level_latch {30.56 31.04}
set level_ground {25.76 27.2 28.64 30.08 31.52}
set logic_n_top 35.21
set rail_high 35.85
set edge 9.45

# supplies
tap_strip p -9.3 9.3 $rail_low
tap_strip p -9.3 9.3 $rail_high
rect m1 -9.55 0 9.55 0.5
rect m1 -9.55 [expr {$rail_high - 0.3}] 9.55 [expr {$rail_high + 0.3}]
foreach x [list -$edge $edge] {
    vline $x 0 [expr {$rail_high + 0.3}]
}
rect nwell -9.3 [expr {$latch_p_top - 3.5}] 9.3 [expr {$logic_p_bottom + 3.5}]
tap_strip n -9.1 9.1 $rail_vdd

# tail on the axis, turned so its gate runs across it, contacted at both ends
device xtail nfet_01v8 0 $tail_y 90 w 4 l 0.15 nf 1 guard 0 topc 1 botc 1
rect m1 -1.9 0.5 1.9 [expr {$tail_y - 0.105}]
rect m1 -1.9 [expr {$tail_y + 0.105}] 1.9 2.05
rect m1 -3.45 1.75 3.45 2.05
foreach x {-2.275 2.275} {
    via1 $x $tail_y
}
track $tail_y -2.275 2.275
via2 0 $tail_y

# input pair in common centroid, D A B B A B A A B D (A xinp, B xinn, D a dummy tied to VSS)
# drains on the outer strip of each finger, sources down to the tail bar
set pattern {D A B B A B A A B D}
for {set k 0} {$k < 10} {incr k} {
    set xc [expr {($k - 4.5) * 1.0}]
    set kind [lindex $pattern $k]
    if {$kind eq "D"} {
        fet pair$k l 4 $xc $pair_top b
        rect m1 [expr {$xc - 0.335}] 0.5 [expr {$xc + 0.335}] 2.6
        continue
    }
    fet pair$k l 4 $xc $pair_bottom t
    set out [expr {$xc < 0 ? -1 : 1}]
    strip pair$k [expr {-$out}] 1.9
    foreach y $track_tail {
        via1 [expr {$xc - 0.22 * $out}] $y
    }
    if {$kind eq "A"} {
        via1 [expr {$xc + 0.22 * $out}] $track_intp
        gate pair$k $level_inp
    } else {
        via1 [expr {$xc + 0.22 * $out}] $track_intn
        gate pair$k $level_inn
    }
}
track $track_intp -5.3 2.72
track $track_intn -2.72 5.3
via1 -5.3 $track_intp
via1 5.3 $track_intn
track $level_inp -9.65 2.5
track $level_inn -2.5 9.65

# tail tracks and ground tracks on both sides of each crossing pair, so that both nets see the same neighbours
foreach y $track_tail {
    track $y -4.9 4.9
}
foreach y [list $level_shield $level_vss {*}$level_ground] {
    track $y -$edge $edge
    via1 -$edge $y
    via1 $edge $y
}

# integration capacitors, bottom plates outward and tied to the straps
device xcip cap_mim_m3_1 -5.58 4.4 h w 6.4 l 6.4
device xcin cap_mim_m3_1 5.58 4.4 0 w 6.4 l 6.4

# halves: own and other name the nets of this half and of the mirrored one
foreach {side lat_own lat_other dec_own dec_other buffer_own buffer_other latch_own latch_other} [list \
        1 {*}$level_lat {*}$level_dec_p {*}[lreverse $level_buffer] {*}$level_latch \
        -1 {*}[lreverse $level_lat] {*}[lreverse $level_dec_p] {*}$level_buffer {*}[lreverse $level_latch]] {
    set mirror $side

    # integration node from the pair up to the reset and the capacitor
    vline -5.3 [expr {$track_intp - 0.16}] [expr {$level_int + 0.16}]
    via1 -5.3 $level_source
    via1 -5.3 $level_int
    track $level_source -5.3 -1.02

    # regeneration and output inverter, n below and p above
    fet latch_n n 2 -0.8 $latch_n_bottom t
    fet decide_n n 3 -3.0 $latch_n_bottom t
    fet latch_p p 2 -0.8 $latch_p_top b
    fet reset_lat p 2 -1.9 $latch_p_top b
    fet decide_p p 1.5 -3.0 $latch_p_top b
    fet reset_int p 3 -4.1 $latch_p_top b

    strip latch_n -1 $level_source 1
    strip decide_n -1 $level_vss 1
    foreach name {latch_p reset_lat decide_p} {
        strip $name -1 [expr {$rail_vdd - 0.2}]
    }
    strip reset_int 1 [expr {$rail_vdd - 0.2}]

    vline -0.8 [expr {[field latch_n 4] - 0.1}] [expr {[field latch_p 3] + 0.1}]
    via1 -0.8 $lat_other
    jog latch_n 1 [field latch_p 1] 0
    jog latch_p 1 $lat_own
    vline -3.0 [expr {[field decide_n 4] - 0.1}] [expr {[field decide_p 3] + 0.1}]
    via1 -3.0 $lat_own
    jog decide_n 1 [field decide_p 1] 0
    jog decide_p 1 $level_stack
    via2 -2.625 $level_stack
    rect m3 -2.79 $level_stack -2.46 $dec_own
    via2 -2.625 $dec_own

    jog reset_lat 1 $lat_own
    gate reset_lat [lindex $level_clk 1]
    gate reset_int [lindex $level_clk 1]
    jog reset_int -1 $level_int
    track $lat_own -3.0 0.8
    track [lindex $level_clk 0] -3.0 0
    track [lindex $level_clk 1] -4.1 0
    track $level_int -5.3 -4.475
    foreach y $level_clk {
        via2 0 $y
    }

    # capacitor top plate down to the integration track
    rect m4 -5.1 7.0 -4.7 [expr {$level_int + 0.2}]
    rect m3 -5.2 [expr {$level_int - 0.3}] -4.6 [expr {$level_int + 0.3}]
    via2 -4.9 $level_int
    via3 -4.9 $level_int
    via2 -$edge 4.0
    via1 -$edge 4.0

    # logic, p row below the channel and n row above it
    fet ready_p p 2 -1.1 $logic_p_bottom t
    fet pull_own p 1.5 -2.2 $logic_p_bottom t
    fet pull_other p 1.5 -3.3 $logic_p_bottom t
    fet pull_buffer p 1.5 -4.4 $logic_p_bottom t
    fet pull_far p 1.5 -5.5 $logic_p_bottom t
    fet keep_p p 1 -6.6 $logic_p_bottom t
    fet buffer1_p p 1 -7.7 $logic_p_bottom t
    fet buffer2_p p 3 -8.8 $logic_p_bottom t
    fet ready_n n 1.5 -1.1 $logic_n_top b
    fet stack_top n 2 -2.2 $logic_n_top b
    fet stack_foot n 2 -3.3 $logic_n_top b
    fet set_n n 2 -4.4 $logic_n_top b
    fet keep_n n 0.5 -6.6 $logic_n_top b
    fet buffer1_n n 0.5 -7.7 $logic_n_top b
    fet buffer2_n n 1.5 -8.8 $logic_n_top b

    foreach {name s} {ready_p 1 pull_own 1 pull_far -1 keep_p -1 buffer1_p -1 buffer2_p -1} {
        strip $name $s [expr {$rail_vdd + 0.2}]
    }
    foreach {name s} {ready_n 1 set_n -1 keep_n -1 buffer1_n -1 buffer2_n -1} {
        strip $name $s [expr {$rail_high - 0.2}]
    }

    # pull-up stack, both ap nodes joined over the devices
    set middle [expr {$logic_p_bottom + 0.75}]
    bridge pull_own pull_other $middle
    bridge pull_other pull_buffer $middle
    bridge pull_buffer pull_far $middle
    via1 -2.75 $middle
    via1 -4.95 $middle
    track $middle -4.95 -2.75
    jog pull_other -1 $level_rdyb
    gate pull_other $dec_other
    gate pull_buffer $buffer_own
    gate pull_far $buffer_other

    # pull-down stack
    bridge stack_top stack_foot [expr {$logic_n_top - 1.0}]
    jog stack_top 1 $level_rdyb
    jog stack_foot -1 $level_gm
    gate stack_foot $buffer_other
    gate set_n $level_dec_n
    jog set_n 1 $latch_own

    # columns whose p and n devices share gate and drain
    foreach {p n} {ready_p ready_n pull_own stack_top keep_p keep_n buffer1_p buffer1_n buffer2_p buffer2_n} {
        set xc [field $p 0]
        vline $xc [expr {[field $p 4] - 0.1}] [expr {[field $n 3] + 0.1}]
    }
    foreach {p n s} {ready_p ready_n -1 keep_p keep_n 1 buffer1_p buffer1_n 1 buffer2_p buffer2_n 1} {
        jog $p $s [field $n 1] 0
        jog $n $s [field $p 2] 0
    }
    via1 -1.1 $level_rdyb
    via1 -1.475 $level_dec_n
    via1 -2.2 $dec_own
    via1 -2.2 $level_dec_n
    via1 -6.225 $latch_own
    via1 -6.6 $latch_other
    via1 -7.7 $latch_own
    via1 -7.325 $level_dec_n
    via1 -8.8 $level_dec_n
    via1 -8.425 $buffer_own

    track $dec_own -2.625 0
    track $dec_other -3.3 0
    track $level_rdyb -3.675 0
    track $buffer_own -8.425 0
    track $buffer_other -5.5 0
    track $level_dec_n -4.4 -2.2
    track $level_dec_n -1.475 0
    track $level_dec_n -8.8 -7.325
    track $level_gm -3.675 0
    track $latch_own -7.7 0
    track $latch_other -6.6 0
}
set mirror 1

# shared devices of the ready gate on the axis
fet clock_p p 3 0 $logic_p_bottom t
fet clock_n n 3 0 $logic_n_top b
strip clock_p 1 [expr {$rail_vdd + 0.2}]
strip clock_n -1 [expr {$rail_high - 0.2}]
jog clock_p -1 $level_rdyb
jog clock_n 1 $level_gm
vline 0 [expr {[field clock_p 4] - 0.1}] [expr {[field clock_n 3] + 0.1}]
via1 0 $level_go
via2 0 $level_go
rect m3 -0.165 [expr {$tail_y - 0.165}] 0.165 $level_go

# ports
pin INP m2 -9.55 $level_inp -9.55 $level_inp
pin INN m2 9.55 $level_inn 9.55 $level_inn
pin CLK m3 0 10.5 0 10.5
pin DEC m2 7.5 [lindex $level_buffer 0] 7.5 [lindex $level_buffer 0]
pin RDY m2 0.5 $level_dec_n 0.5 $level_dec_n
pin VDD m1 0 [expr {$rail_vdd + 0.22}] 0 [expr {$rail_vdd + 0.22}]
pin VSS m1 0 [expr {$rail_low - 0.2}] 0 [expr {$rail_low - 0.2}]

select top cell
drc check
drc catchup
puts "magic drc [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "drc: $why ([llength $boxes])"
    foreach b $boxes { puts "   [lmap v $b {expr {$v / 200.0}}]" }
}
gds write comparator.gds
quit -noprompt
