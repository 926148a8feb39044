# ==============================================================================
# draw.tcl : drawing procedures shared by the layout scripts
# ==============================================================================

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------
# Coordinates are in um. Device wiring is drawn in the device's own frame and
# mapped through the current transform (centre, mirror, quarter turn).

set frame {0 0 0 0}

proc grid {v} { expr {int(round($v * 200.0))} }

proc map {x y} {
    lassign $::frame cx cy flip turn
    if {$flip} { set x [expr {-$x}] }
    if {$turn} { lassign [list $y [expr {-$x}]] x y }
    list [expr {$cx + $x}] [expr {$cy + $y}]
}

proc rect {layer x1 y1 x2 y2} {
    lassign [map $x1 $y1] a b
    lassign [map $x2 $y2] c d
    if {$a > $c} { lassign [list $c $a] a c }
    if {$b > $d} { lassign [list $d $b] b d }
    box values [grid $a] [grid $b] [grid $c] [grid $d]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# cut, lower metal, upper metal, cut size
array set cuts {
    mcon {li m1 0.17}
    via1 {m1 m2 0.26}
    via2 {m2 m3 0.28}
    via3 {m3 m4 0.32}
    via4 {m4 m5 1.18}
}

# Margins are the extra metal on each side, x then y, below and above the cut.
# A cut's centre is put on the 10 nm grid: Magic writes no cut for a via2 or
# via3 whose edges fall between grid points.
proc via {cut x y {lower {0.06 0.06}} {upper {0.06 0.06}}} {
    lassign $::cuts($cut) bottom top size
    set h [expr {$size / 2.0}]
    lassign $lower lx ly
    lassign $upper ux uy
    if {[lindex $::frame 3]} { lassign [list $ly $lx $uy $ux] lx ly ux uy }
    lassign [map $x $y] x y
    set x [expr {round($x * 100.0) / 100.0}]
    set y [expr {round($y * 100.0) / 100.0}]
    set saved $::frame
    identity
    rect $bottom [expr {$x-$h-$lx}] [expr {$y-$h-$ly}] [expr {$x+$h+$lx}] [expr {$y+$h+$ly}]
    rect $top    [expr {$x-$h-$ux}] [expr {$y-$h-$uy}] [expr {$x+$h+$ux}] [expr {$y+$h+$uy}]
    rect $cut    [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    set ::frame $saved
}

# Metal 3 and 4 landing pads are 0.5 um square for their minimum area.
proc stack {x y from to} {
    set order {li m1 m2 m3 m4 m5}
    set cutnames {mcon via1 via2 via3 via4}
    for {set k [lsearch $order $from]} {$k < [lsearch $order $to]} {incr k} {
        set cut [lindex $cutnames $k]
        switch $cut {
            via2    { via via2 $x $y {0.06 0.06} {0.11 0.11} }
            via3    { via via3 $x $y {0.09 0.09} {0.09 0.09} }
            via4    { via via4 $x $y {0.06 0.06} {0.21 0.21} }
            default { via $cut $x $y }
        }
    }
}

proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# A generator cell is symmetric about its own origin (the MIM cells about their
# bounding box), so the centre of the bounding box is the device's origin.

proc place {device name params x y {flip 0} {turn 0} {anchor bottom}} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    if {$turn} { rotate 90 }
    if {$flip} { sideways }
    lassign [box values] x1 y1 x2 y2
    set w [expr {$x2 - $x1}]
    set h [expr {$y2 - $y1}]
    set llx [expr {[grid $x] - $w / 2}]
    switch $anchor {
        bottom  { set lly [grid $y] }
        top     { set lly [expr {[grid $y] - $h}] }
        default { set lly [expr {[grid $y] - $h / 2}] }
    }
    move to $llx $lly
    lassign [box values] x1 y1 x2 y2
    select clear
    set ::frame [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}] $flip $turn]
    list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]
}

proc identity {} { set ::frame {0 0 0 0} }

# ------------------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------------------
# In a MIM cell centred on its bounding box, A = (S + 1.86) / 2, the capm
# plate is centred at x = -0.73 and the bottom plate's contact strip at A - 0.26.

proc mimhalf {side} { expr {($side + 1.86) / 2.0} }

proc mim {name side ny x y {more {}}} {
    place sky130_fd_pr__cap_mim_m3_1 $name [concat [list w $side l $side ny $ny] $more] $x $y 0 0 centre
    identity
}

# ------------------------------------------------------------------------------
# Port labels
# ------------------------------------------------------------------------------
# A port is a small square of metal with its label, numbered in the order of
# the subcircuit's pins.

proc pinlabel {net index x y layer} {
    square $layer $x $y 0.25
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $net c $layer
    port make $index
}

# ------------------------------------------------------------------------------
# MIM unit with one contact pad
# ------------------------------------------------------------------------------
# Magic's technology file keeps capm off the metal stack, so it extracts metal 4
# over the plate as coupling from the top plate's net to the bottom plate's,
# which silicon does not have. The generator's top contact runs the whole
# length of the plate (0.8 fF of such coupling a 5 um unit), so it is drawn
# at the plate's west edge and cut back to its southern via3, a 0.33 x 0.4 um
# pad (0.08 fF). Every unit is an instance of that one trimmed cell, whose
# origin is the centre of the generator's cell: capm spans -3.23 to 1.77 um in
# x and -2.5 to 2.5 um in y, the pad is centred at (-2.87, -2.105), and the
# bottom plate's metal 4 contact strip at x = 3.17.

set unitdef ""

proc unitcell {} {
    if {$::unitdef ne ""} { return $::unitdef }
    set top [cellname list self]
    set before [cellname list children $top]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_template w 5 l 5 ccov +7
    foreach child [cellname list children $top] {
        if {[lsearch $before $child] < 0} { set ::unitdef $child }
    }
    select cell unit_template
    delete
    load $::unitdef
    box values [grid -3.2] [grid -1.905] [grid -2.5] [grid 2.5]
    erase m4
    erase mimcc
    load $top
    return $::unitdef
}

proc mimunit {name x y {flip 0} {turn 0}} {
    set def [unitcell]
    box values 0 0 0 0
    getcell $def
    identify $name
    select cell $name
    if {$turn} { rotate 90 }
    if {$flip} { sideways }
    lassign [box values] x1 y1 x2 y2
    move to [expr {[grid $x] - ($x2 - $x1) / 2}] [expr {[grid $y] - ($y2 - $y1) / 2}]
    select clear
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
# The LEF abstract hides everything but the pins under obstructions, so a
# router sees the cell as a block with its pins on their own metal.

proc finish {cell out} {
    select top cell
    gds write $out/$cell.gds
    lef write $out/$cell.lef -hide
    puts "$cell: [box values] written to $out/$cell.gds and $out/$cell.lef"
}

# ------------------------------------------------------------------------------
# kurtau_bias: metal 3 risers
# ------------------------------------------------------------------------------
# A vertical metal 3 link between two points on metal 2, and a contact on a
# vertical metal 1 strip led sideways (side -1 or 1) on metal 2 into one.

proc m3link {x y1 y2} {
    stack $x $y1 m2 m3
    vwire m3 $x $y1 $y2 0.3
    stack $x $y2 m2 m3
}

proc riser {x y side top} {
    set jog [expr {round(($x + $side * 0.7) * 100.0) / 100.0}]
    via via1 $x $y {0 0.06} {0 0.06}
    hwire m2 $y $x $jog 0.26
    m3link $jog $y $top
}

# ------------------------------------------------------------------------------
# MIM of any size with one contact pad
# ------------------------------------------------------------------------------
# The generator's top contact covers the whole plate, and Magic extracts that
# metal 4 as coupling across the capacitor (see the MIM unit above). The
# contact is drawn as a 0.32 um strip down the middle of the plate (ccov 1) and
# cut back to its end at the north or south edge, a via3 pad 0.4 um long. The
# cell is placed as by place, and the pad's centre is returned; capm is centred
# 0.73 um west of the cell's centre.

proc mimpad {name w l x y edge {anchor centre}} {
    place sky130_fd_pr__cap_mim_m3_1 $name [list w $w l $l ccov 1] $x $y 0 0 $anchor
    lassign $::frame cx cy
    identity

    # trim in the cell's own frame
    set top [cellname list self]
    set def [instance list celldef $name]
    set reach [expr {$l / 2.0 - 0.6}]
    if {$edge eq "south"} {
        set y1 [expr {-$reach}]
        set y2 [expr {$l / 2.0}]
        set pad [expr {-$l / 2.0 + 0.4}]
    } else {
        set y1 [expr {-$l / 2.0}]
        set y2 $reach
        set pad [expr {$l / 2.0 - 0.4}]
    }
    load $def
    box values [grid -1.13] [grid $y1] [grid -0.33] [grid $y2]
    erase m4
    erase mimcc
    load $top
    list [expr {$cx - 0.73}] [expr {$cy + $pad}]
}

# ------------------------------------------------------------------------------
# Lists
# ------------------------------------------------------------------------------

# integers from..to in steps
proc range {from to {step 1}} {
    set list {}
    for {set k $from} {$k <= $to} {incr k $step} { lappend list $k }
    return $list
}

# prefix1 .. prefixN, as instance or net names
proc names {prefix first last} {
    set list {}
    for {set k $first} {$k <= $last} {incr k} { lappend list $prefix$k }
    return $list
}
