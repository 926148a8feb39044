# ==============================================================================
# kurtau_rbank.tcl : 7-bit res_high_po bank placed from the kit's generators
# ==============================================================================

set out build/layout
file mkdir $out
drc off
units internal
cellname create kurtau_rbank
load kurtau_rbank

source layout/draw.tcl

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Four rows of 132 ring units, each a generator array in its own guard ring:
# two dummies, 16 slots of eight units and two dummies. A slot holds a pair of
# four-unit legs folded so that both ends of each leg are on the lower side,
# a ends outside and the pair's p ends in the middle. Under each row its 16
# switch segments lie stacked as one-finger devices along x, segment f
# serving slot f. The a bus runs along the lower pads of each row, and b
# covers each stack. The gate lines stand at the left, the a spine left of
# them and the b spine at the right.

set unit   1.89
set slot   15.12
set pad    22.7225
set pitch  3.4
set a_wide 12.0
set row_pitch 120.0

# Slot map, row 3 at the top. Every bit from 2 to 6 is mirrored about both
# centre lines. Bits 1 and 0 take the two remaining centre slots, and the
# free half of bit 0's slot holds four dummy units.
set map {
    {6 5 6 3 6 5 6 4 4 6 5 6 3 6 5 6}
    {6 5 6 4 6 5 6 0 2 6 5 6 4 6 5 6}
    {6 5 6 4 6 5 6 2 1 6 5 6 4 6 5 6}
    {6 5 6 3 6 5 6 4 4 6 5 6 3 6 5 6}
}

proc unitx {u} { expr {($u - 65.5) * $::unit} }
proc on10 {v} { expr {round($v * 100.0) / 100.0} }
proc rowy {r} { expr {$r * $::row_pitch} }
proc bus_bottom {r} { expr {[rowy $r] - 21.8 - $::a_wide} }
proc fingery {r f} { expr {[bus_bottom $r] - 4.5 - $f * $::pitch} }
proc gatex {bit} { expr {-147.0 - $bit} }

set a_left   -180.0
set a_spine  -160.0
set b_spine   182.0
set b_right   202.0
set vss_x     179.0
set stack_end 144.0
set stack_right 176.0

# ------------------------------------------------------------------------------
# Switch segment
# ------------------------------------------------------------------------------
# One finger along x from the stack's left end, the drain above the gate and
# the source below. The finger's own metal would add tens of Ohm along its
# length, so the drain and the source carry metal 2 straps from end to end,
# and the source rises to the b plane at every slot boundary. Contacts all
# round each guard ring and unbroken via rows on the straps made extraction
# nearly four times as slow, so the ring is contacted at its right end, where
# the source joins it, plus a tap every 10 um, and the straps take a via
# every 2 um. The gate leaves at the left end.

proc segment {name w r f bit} {
    set y [fingery $r $f]
    set x1 [expr {-$::stack_end}]
    set x2 [expr {$x1 + $w}]
    set params [list w $w l 0.35 nf 1 guard 1 glc 0 grc 0 gbc 0 topc 0 viagt 100]
    place sky130_fd_pr__pfet_01v8_lvt $name $params [expr {($x1 + $x2) / 2.0 - 0.18}] $y 0 1 centre
    identity

    # ring taps, one every 10 um for latch-up
    for {set x [expr {$x1 + 5.0}]} {$x < $x2} {set x [expr {$x + 10.0}]} {
        rect nsc [expr {$x - 0.085}] [expr {$y - 0.975}] [expr {$x + 0.085}] [expr {$y - 0.805}]
    }

    # straps, the drain's wide
    rect m2 $x1 [expr {$y + 0.15}] $x2 [expr {$y + 2.1}]
    rect m2 $x1 [expr {$y - 1.0}] $x2 [expr {$y - 0.15}]
    for {set x [expr {$x1 + 0.5}]} {$x < $x2} {set x [expr {$x + 2.0}]} {
        via via1 $x [expr {$y + 0.32}] {0.06 0} {0.06 0}
        via via1 $x [expr {$y - 0.32}] {0.06 0} {0.06 0}
    }

    # source to the ring and b
    rect m1 $x1 [expr {$y - 1.005}] [expr {$x2 + 0.9}] [expr {$y - 0.205}]
    for {set s 0} {$s <= 16} {incr s} {
        set x [on10 [expr {($s - 8) * $::slot}]]
        if {$x < $x2 - 1.0} { stack $x [expr {$y - 0.58}] m2 m4 }
    }

    # gate to its line
    set gx [gatex $bit]
    hwire m1 $y $gx [expr {$x1 - 0.32}] 0.23
    via via1 $gx $y
}

# ------------------------------------------------------------------------------
# Resistor rows and their segments
# ------------------------------------------------------------------------------

proc link {r u1 u2 side} {
    set y [expr {[rowy $r] + $side * $::pad}]
    hwire m1 $y [unitx $u1] [unitx $u2] 0.5
}

proc dummy {r u} {
    foreach side {1 -1} {
        set y [expr {[rowy $r] + $side * $::pad}]
        vwire m1 [unitx $u] $y [expr {[rowy $r] + $side * 24.37}] 0.5
    }
}

proc a_end {r u} {
    foreach dy {-0.45 0.45} {
        stack [on10 [unitx $u]] [on10 [expr {[rowy $r] - $::pad + $dy}]] m1 m4
    }
}

set params {w 1.41 l 43.45 nx 132 guard 1 viagt 100 viagb 100}
set count {0 0 0 0 0 0 0}

for {set r 0} {$r < 4} {incr r} {
    set ry [rowy $r]
    place sky130_fd_pr__res_high_po_1p41 xrow$r $params 0 $ry 0 0 centre
    identity
    foreach u {0 1 130 131} { dummy $r $u }

    for {set s 0} {$s < 16} {incr s} {
        set bit [lindex $map [expr {3 - $r}] $s]
        set first [expr {2 + 8 * $s}]
        set j [lindex $count $bit]
        lset count $bit [expr {$j + 1}]

        # first leg, then the second folded back, or four dummies
        link $r $first [expr {$first + 1}] 1
        link $r [expr {$first + 1}] [expr {$first + 2}] -1
        link $r [expr {$first + 2}] [expr {$first + 3}] 1
        a_end $r $first
        if {$bit == 0} {
            for {set u [expr {$first + 4}]} {$u < $first + 8} {incr u} { dummy $r $u }
        } else {
            link $r [expr {$first + 3}] [expr {$first + 4}] -1
            link $r [expr {$first + 4}] [expr {$first + 5}] 1
            link $r [expr {$first + 5}] [expr {$first + 6}] -1
            link $r [expr {$first + 6}] [expr {$first + 7}] 1
            a_end $r [expr {$first + 7}]
        }

        # p drops on metal 2 under the a bus, then metal 3 over the stack,
        # two cuts at every via
        set x [on10 [unitx [expr {$first + 3}]]]
        set turn [expr {[bus_bottom $r] - 0.7}]
        set drain [fingery $r $s]
        foreach dy {-0.45 0.45} { via via1 $x [on10 [expr {$ry - $pad + $dy}]] }
        vwire m2 $x [expr {$ry - $pad + 0.6}] [expr {$turn - 1.0}] 0.6
        vwire m3 $x [expr {$turn + 0.25}] [expr {$drain + 0.45}] 0.8
        foreach y [list $turn [expr {$turn - 0.8}] [expr {$drain + 0.7}] [expr {$drain + 1.55}]] {
            stack $x $y m2 m3
        }
        if {$j == 0 && ($bit == 0 || $bit == 6)} {
            box values [grid $x] [grid [expr {$turn + 1.0}]] [grid $x] [grid [expr {$turn + 1.0}]]
            label p${bit}_0 c m2
        }

        segment xs${bit}_$j [expr {$bit ? 320 : 160}] $r $s $bit
    }

    # well under the stack, b plane over it, a bus along the lower pads
    set top [fingery $r 0]
    set bottom [fingery $r 15]
    rect nwell [expr {-$stack_end - 1.1}] [expr {$bottom - 1.155}] [expr {$stack_right + 1.1}] [expr {$top + 1.155}]
    rect m4 [expr {-$stack_end}] [expr {$bottom - 1.2}] $b_right [expr {$top + 2.3}]
    foreach layer {m3 m4} {
        rect $layer $a_left [bus_bottom $r] 121.0 [expr {$ry - 21.8}]
    }

    # guard ring to the vss line
    hwire m1 [expr {$ry - 24.37}] 124.5 [expr {$vss_x + 0.25}] 0.3
    via via1 $vss_x [expr {$ry - 24.37}]
}

# spines
set low  [expr {[fingery 0 15] - 1.2}]
set high [expr {[fingery 3 0] + 2.3}]
foreach layer {m3 m4} {
    rect $layer $a_left [bus_bottom 0] $a_spine [expr {[rowy 3] - 21.8}]
    rect $layer $b_spine $low $b_right $high
}

# ------------------------------------------------------------------------------
# Gate drivers
# ------------------------------------------------------------------------------
# Pfet over nfet, each in its own ring. Sources rise or drop to the ring on
# the rail, drains meet on metal 2 at the right, and every gate contact
# joins one metal 1 line at the left, the input. Fingers alternate their
# gate contacts between the two ends.

set driver_n {{0.65 1} {0.65 1} {0.65 1} {1 1} {2 1} {4 1} {4 2}}
set driver_p {{1.3 1} {1.3 1} {1.3 1} {2 1} {4 1} {4 2} {4 4}}
set jog_top  [expr {$low - 1.5}]
set inv_top  [expr {$jog_top - 7.5}]
set inv_foot [expr {$inv_top - 13.6}]

# One device, wired in its own frame, its input and output lines 2.2 um to
# either side of its centre. Returns its box, the y of its drain line and of
# its gate lines, and the x of its input and output lines.
proc device {type name w nf x y anchor sign} {
    set ring [expr {$sign > 0 ? "viagt" : "viagb"}]
    set box [place sky130_fd_pr__$type $name [list w $w l 0.15 nf $nf guard 1 $ring 100] $x $y 0 0 $anchor]
    set half [expr {([lindex $box 3] - [lindex $box 1]) / 2.0}]
    set step [expr {$nf == 1 ? 0.44 : 0.48}]
    set xmin [expr {-$nf * $step / 2.0}]
    set ys [expr {$sign * ($w / 2.0 - 0.19)}]
    set gate [expr {$w / 2.0 + ($type eq "nfet_01v8" ? 0.275 : 0.32)}]
    set left -2.2
    set right 2.2

    for {set k 0} {$k <= $nf} {incr k} {
        via via1 [expr {$xmin + $k * $step}] [expr {$k % 2 ? -$ys : $ys}] {0 0.06} {0 0.06}
    }
    set sx [expr {$xmin - 0.45}]
    hwire m2 $ys [expr {$sx - 0.13}] [expr {($nf == 1 ? $xmin : -$xmin) + 0.13}] 0.26
    vwire m2 $sx $ys [expr {$sign * ($half - 0.265)}] 0.26
    via via1 $sx [expr {$sign * ($half - 0.265)}]
    hwire m2 [expr {-$ys}] [expr {$xmin + $step - 0.13}] [expr {$right + 0.13}] 0.26
    foreach side {1 -1} {
        hwire m1 [expr {$side * $gate}] $left [expr {-$xmin - $step / 2.0 + 0.2}] 0.23
    }
    lassign $::frame cx cy
    identity
    list $box [expr {$cy - $ys}] [expr {$cy - $gate}] [expr {$cy + $gate}] [expr {$cx + $left}] [expr {$cx + $right}]
}

for {set bit 0} {$bit < 7} {incr bit} {
    set x [expr {-139.0 + 7.0 * $bit}]
    lassign [lindex $driver_p $bit] w nf
    lassign [device pfet_01v8 xp$bit $w $nf $x $inv_top top 1] pbox pd pgate_low pgate_high left right
    lassign [lindex $driver_n $bit] w nf
    lassign [device nfet_01v8 xn$bit $w $nf $x $inv_foot bottom -1] nbox nd ngate_low ngate_high

    # input line on the left, output on the right
    vwire m1 $left $ngate_low $pgate_high 0.23
    set mid [expr {([lindex $pbox 1] + [lindex $nbox 3]) / 2.0}]
    stack $left $mid m1 m3
    vwire m3 $left $mid [expr {$inv_foot - 2.0}] 0.3
    lappend inputs [list $bit $left]
    vwire m2 $right $nd $pd 0.26
    stack $right $pd m2 m3

    # up to its jog and left to its gate line
    set jog [expr {$jog_top - (6 - $bit) * 1.0}]
    vwire m3 $right $pd [expr {$jog + 0.15}] 0.3
    hwire m3 $jog [gatex $bit] [expr {$right + 0.15}] 0.3
    stack [gatex $bit] $jog m2 m3
    vwire m2 [gatex $bit] $jog [fingery 3 0] 0.3
}

# rails
set vdd_y [expr {$inv_top - 0.265}]
set vss_y [expr {$inv_foot + 0.265}]
hwire m1 $vdd_y -143.0 -93.0 0.3
hwire m1 $vss_y -143.0 [expr {$vss_x + 0.25}] 0.3
via via1 $vss_x $vss_y
vwire m2 $vss_x $vss_y [expr {[rowy 3] - 24.37}] 0.5

# ==============================================================================
# Ports
# ==============================================================================

set pin_y [expr {$inv_foot - 2.0}]
foreach item $inputs {
    lassign $item bit x
    pinlabel b$bit [expr {3 + $bit}] $x $pin_y m3
}
set centre [expr {([rowy 1] + [rowy 2]) / 2.0}]
pinlabel a 1 [expr {($a_left + $a_spine) / 2.0}] $centre m4
pinlabel b 2 [expr {($b_spine + $b_right) / 2.0}] $centre m4
pinlabel vdd 10 -142.5 $vdd_y m1
pinlabel vss 11 -142.5 $vss_y m1

# ==============================================================================
# Output
# ==============================================================================

finish kurtau_rbank $out
exit 0
