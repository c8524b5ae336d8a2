# drawing helpers shared by the layout scripts, in um on the 0.005 um grid
# mirror is 1, or -1 to draw the mirror image about x = 0

set mirror 1
array set device_cells {}

proc grid {v} { expr {int(round($v * 200.0))} }

proc rect {layer x0 y0 x1 y1} {
    global mirror
    set x0 [expr {$mirror * $x0}]
    set x1 [expr {$mirror * $x1}]
    box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

# square cut of size s centred on x y, with its lower and upper layers grown by lx ly and ux uy
proc cut {type lower upper x y s lx ly ux uy} {
    set half [expr {$s / 2.0}]
    rect $lower [expr {$x - $half - $lx}] [expr {$y - $half - $ly}] [expr {$x + $half + $lx}] [expr {$y + $half + $ly}]
    rect $upper [expr {$x - $half - $ux}] [expr {$y - $half - $uy}] [expr {$x + $half + $ux}] [expr {$y + $half + $uy}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# h: the metal grown along x, v: along y; first metal, then second
proc via1 {x y {lower v} {upper h}} {
    set lx [expr {$lower eq "h" ? 0.03 : 0}]
    set ux [expr {$upper eq "h" ? 0.03 : 0}]
    cut via1 m1 m2 $x $y 0.26 $lx [expr {0.03 - $lx}] $ux [expr {0.03 - $ux}]
}

proc via2 {x y {dir h}} {
    if {$dir eq "h"} {
        cut via2 m2 m3 $x $y 0.28 0.045 0 0.025 0.025
    } else {
        cut via2 m2 m3 $x $y 0.28 0 0.045 0.025 0.025
    }
}

proc via3 {x y} {
    cut via3 m3 m4 $x $y 0.32 0.03 0 0.005 0.005
}

proc mcon {x y} {
    cut mcon li m1 $x $y 0.17 0 0.08 0.03 0.06
}

# one substrate or well contact (kind psubdiff or nsubdiff) with li and first metal over it
proc tap {kind x y} {
    cut ${kind}c li li $x $y 0.17 0 0.12 0 0.12
    mcon $x $y
}

# a tap strip (kind p or n) from x0 to x1, 0.5 um of diffusion with one row of contacts up to first metal
proc tap_strip {kind x0 x1 y} {
    set diffusion [dict get {p psd n nsd} $kind]
    set contact [dict get {p psc n nsc} $kind]
    rect $diffusion $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect li [expr {$x0 + 0.02}] [expr {$y - 0.085}] [expr {$x1 - 0.02}] [expr {$y + 0.085}]
    rect $contact [expr {$x0 + 0.1}] [expr {$y - 0.085}] [expr {$x1 - 0.1}] [expr {$y + 0.085}]
    rect m1 [expr {$x0 - 0.05}] [expr {$y - 0.3}] [expr {$x1 + 0.05}] [expr {$y + 0.3}]
    rect mcon [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
}

# a kit device from Magic's generator, its cell origin placed at x y in the cell named by top
# one cell is made for each set of parameters
proc device {name type x y orient args} {
    global mirror device_cells top
    set key [list $type {*}$args]
    if {![info exists device_cells($key)]} {
        set device_cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
        load $top
        units internal
        snap internal
    }
    if {$mirror < 0} {
        set x [expr {-$x}]
        set orient [dict get {0 h h 0 90 90h 90h 90} $orient]
    }
    box values 0 0 0 0
    getcell $device_cells($key) $orient child 0 0 parent [grid $x] [grid $y]
    identify $name
}

# a port label on layer, over the metal from x0 y0 to x1 y1 (painted when it has an area)
proc pin {name layer x0 y0 x1 y1 {index ""}} {
    global mirror
    if {$x0 != $x1 && $y0 != $y1} {
        rect $layer $x0 $y0 $x1 $y1
    }
    set x0 [expr {$mirror * $x0}]
    set x1 [expr {$mirror * $x1}]
    box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
        [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    label $name c $layer
    if {$index eq ""} {
        port make
    } else {
        port make $index
    }
}
