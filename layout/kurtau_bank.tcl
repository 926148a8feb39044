# ==============================================================================
# kurtau_bank.tcl : 7-bit MIM bank placed from the kit's generators
# ==============================================================================

set out build/layout
file mkdir $out
drc off
units internal
cellname create kurtau_bank
load kurtau_bank

source layout/draw.tcl

# ------------------------------------------------------------------------------
# Unit array
# ------------------------------------------------------------------------------
# 16 columns of 8 units inside a ring of dummies on vss. Bit 6 holds the
# replica's columns ABBA. Each unit's pad faces the gap (L or R) that carries
# its bit's plate bus, and the two columns of a pair face the same gap. The
# units of row 0 marked D reach their bus straight down over the dummy row.
# The map is mirrored about the centre line, where bit 0 becomes a dummy (v).
# Columns stand 12 um apart, 2 um more than the replica's, which keeps each
# bus 2.4 um from the bottom-plate contacts along its gap.

set col 12.0
set row 6.6
proc colx {c} { expr {($c - 7.5) * $::col} }
proc gapx {g} { expr {($g - 8) * $::col} }
proc rowy {r} { expr {$r * $::row} }

set left {
    {6L 6L 6L 6L 6L 6L 6L 6L}
    {5D 5R 5R 5R 5R 5R 5R 5R}
    {5D 5L 5L 5L 5L 5L 5L 5L}
    {6R 6R 6R 6R 6R 6R 6R 6R}
    {6L 6L 6L 6L 6L 6L 6L 6L}
    {1D 4R 3L 3L 3L 3L 4R 4R}
    {0D 4L 4L 2R 2R 4L 4L 4L}
    {6R 6R 6R 6R 6R 6R 6R 6R}
}
for {set c 0} {$c < 8} {incr c} {
    for {set r 0} {$r < 8} {incr r} {
        set place($c,$r) [lindex $left $c $r]
        set place([expr {15 - $c}],$r) [string map {L R R L} [lindex $left $c $r]]
    }
}
set place(9,0) vD

# ------------------------------------------------------------------------------
# Units and their pads
# ------------------------------------------------------------------------------
# Pads sit at the lower corner of the plate on the facing side. A pad's stub
# runs straight to the middle of its gap, and a D unit's stub drops into the
# row gap below it and steps to the column centre.

set pad_dx 2.87
set pad_dy -2.105
set count {0 0 0 0 0 0 0}

for {set c 0} {$c < 16} {incr c} {
    for {set r 0} {$r < 8} {incr r} {
        set bit  [string index $place($c,$r) 0]
        set face [string index $place($c,$r) 1]
        set x [colx $c]
        set y [rowy $r]
        if {$bit eq "v"} {
            mimunit xdummy_inner $x $y
            continue
        }
        set k [lindex $count $bit]
        lset count $bit [expr {$k + 1}]
        mimunit xu${bit}_$k $x $y [expr {$face eq "R"}]
        set py [expr {$y + $pad_dy}]
        switch $face {
            L { set g $c;               set px [expr {$x - $pad_dx}] }
            R { set g [expr {$c + 1}];  set px [expr {$x + $pad_dx}] }
            D {
                set px [expr {$x - $pad_dx}]
                vwire m4 $px [expr {$py + 0.2}] [expr {$y - 3.45}] 0.33
                hwire m4 [expr {$y - 3.3}] [expr {$px - 0.165}] [expr {$x + 0.15}] 0.3
                lappend exits($bit) [list $x [expr {$y - 3.3}]]
                continue
            }
        }
        hwire m4 $py $px [gapx $g] 0.4
        lappend pads($g) [list $bit $py]
    }
}

# ------------------------------------------------------------------------------
# Bottom plates
# ------------------------------------------------------------------------------
# The units of a column share one metal 3 plate, and a bar through the row
# gap between rows 3 and 4 joins the columns and leaves through the ring on
# the right as bot.

set bot_y [rowy 3.5]
for {set c 0} {$c < 16} {incr c} {
    set x [colx $c]
    for {set r 0} {$r < 7} {incr r} {
        if {$place($c,$r) eq "vD"} continue
        rect m3 [expr {$x - 3.43}] [expr {[rowy $r] + 2.7}] [expr {$x + 3.43}] [expr {[rowy [expr {$r + 1}]] - 2.7}]
    }
}
set bot_x [expr {[colx 16] + 6.0}]
hwire m3 $bot_y [colx 0] $bot_x 0.4

# ------------------------------------------------------------------------------
# Dummy ring
# ------------------------------------------------------------------------------
# Both plates of a dummy are on vss. Side and top dummies tie their pad to
# their own bottom plate contact across the plate. Under row 0 the plate
# buses pass over the dummies, so there each pad runs down to a metal 3 bar
# along the bottom of the ring, and the same line screens the bus that
# crosses the dummy from the bus in the next gap.

set ring_bottom [expr {[rowy -1] - 2.7}]
set vss_bar [expr {$ring_bottom - 0.6}]
rect m3 [expr {[colx -1] - 3.43}] [expr {$ring_bottom - 1.2}] [expr {[colx 16] + 3.43}] $ring_bottom

for {set c -1} {$c <= 16} {incr c} {
    set x [colx $c]
    mimunit xdummy_b$c $x [rowy -1]
    set px [expr {$x - $pad_dx}]
    vwire m4 $px $vss_bar [expr {[rowy -1] + 2.4}] 0.33
    via via3 $px $vss_bar {0.09 0.09} {0.09 0.09}
    mimunit xdummy_t$c $x [rowy 8]
    hwire m4 [expr {[rowy 8] + $pad_dy}] [expr {$px - 0.165}] [expr {$x + 3.41}] 0.4
    if {$c < 16} {
        rect m3 [expr {$x + 3.43}] [expr {[rowy 8] - 0.5}] [expr {$x + $col - 3.43}] [expr {[rowy 8] + 0.5}]
    }
}
foreach c {-1 16} {
    set x [colx $c]
    for {set r 0} {$r < 8} {incr r} {
        mimunit xdummy_s${c}_$r $x [rowy $r]
        hwire m4 [expr {[rowy $r] + $pad_dy}] [expr {$x - $pad_dx - 0.165}] [expr {$x + 3.41}] 0.4
    }
    for {set r -1} {$r < 8} {incr r} {
        if {$c == 16 && $r == 3} continue
        rect m3 [expr {$x - 3.43}] [expr {[rowy $r] + 2.7}] [expr {$x + 3.43}] [expr {[rowy [expr {$r + 1}]] - 2.7}]
    }
}

# inner dummy: pad to its own contact and down to the ring
set x [colx 9]
hwire m4 $pad_dy [expr {$x - $pad_dx - 0.165}] [expr {$x + 3.41}] 0.4
vwire m4 [expr {$x - $pad_dx}] [expr {[rowy -1] + 2.3}] $pad_dy 0.33

# ------------------------------------------------------------------------------
# Plate buses in the gaps
# ------------------------------------------------------------------------------
# Bit 6 leaves at the top, joins above the ring and comes down in gap 0. The
# other bits leave at the bottom, where their two halves close in nested
# loops on metal 2, bit 2 innermost. Levels stand 8.7 um apart, beyond
# Magic's 8 um sidewall halo, so different bits' runs do not couple. An inner
# bit crosses each outer loop once on its way down to the strip.

set msb_rail [expr {[rowy 8] + 4.7}]
set level(2) [expr {$ring_bottom - 3.2}]
set level(4) [expr {$level(2) - 8.7}]
set level(1) [expr {$level(4) - 8.7}]
set level(3) [expr {$level(1) - 8.7}]
set level(5) [expr {$level(3) - 8.7}]
set strip_top [expr {$level(5) - 3.0}]

foreach g [lsort -integer [array names pads]] {
    set bits [lsort -unique [lsearch -all -inline -index 0 -subindices $pads($g) *]]
    if {[llength $bits] != 1} { error "gap $g carries bits $bits" }
    set ys [lsearch -all -inline -index 1 -subindices $pads($g) *]
    set low  [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    set x [gapx $g]
    if {$bits == 6} {
        vwire m4 $x $low [expr {$msb_rail + 0.25}] 0.4
    } else {
        lappend exits($bits) [list $x $high]
    }
}
hwire m4 $msb_rail [expr {[gapx 0] - 0.2}] [expr {[gapx 16] + 0.2}] 0.5

# legs down to each bit's level, and the loops
foreach bit {2 4 1 3 5} {
    set xs {}
    foreach item $exits($bit) {
        lassign $item x y
        vwire m4 $x $y [expr {$level($bit) - 0.25}] 0.4
        stack $x $level($bit) m2 m4
        lappend xs $x
    }
    hwire m2 $level($bit) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.4
}

# Screens beside the legs that leave over a dummy, down to the upper level of
# the two bits that they part. They are on vss because a screen on top or
# bot would add its coupling to the bit's weight.
foreach {c side bottom} [list 5 -1 $level(1) 5 1 $level(4) 6 -1 $level(4) \
                              6 1 $level(2) 10 -1 $level(4) 10 1 $level(1)] {
    set x [expr {[colx $c] + $side * $col / 4.0}]
    vwire m4 $x $vss_bar $bottom 0.3
    via via3 $x $vss_bar {0.09 0.09} {0.09 0.09}
}

# ------------------------------------------------------------------------------
# Switch strip
# ------------------------------------------------------------------------------
# One column a bit: the switch, with its body ring on the top rail (metal 1)
# along its bottom side, then the inverter's pfet and nfet. Each switch stands
# under its drop, the plate coming down on metal 4 to the drain at the top of
# the device and the gate leaving at the bottom on metal 3. The drops of the
# loops stand one gap apart, right of the centre.

set finger_width {0.625 1.25 2.5 5 10 10 10}
set finger_count {1 1 1 1 1 2 4}
set drop [list [colx 6] [gapx 10] [gapx 8] [gapx 11] [gapx 9] [gapx 12] [gapx 0]]
set finger_pitch 0.64
set switch_bottom [expr {$strip_top - 14.0}]
set top_y [expr {$switch_bottom + 0.265}]
set inverter_top [expr {$switch_bottom - 1.4}]

proc plateswitch {bit} {
    set w  [lindex $::finger_width $bit]
    set nf [lindex $::finger_count $bit]
    set xmin [expr {-$nf * $::finger_pitch / 2.0}]
    set xmax [expr {-$xmin}]
    set xd [expr {$nf == 1 ? $::finger_pitch / 2.0 : 0.0}]
    set x [expr {[lindex $::drop $bit] - $xd}]
    set params [list w $w l 0.35 nf $nf guard 1 viagb 100]
    set box [place sky130_fd_pr__pfet_01v8_lvt xs$bit $params $x $::switch_bottom]
    set half [expr {([lindex $box 3] - [lindex $box 1]) / 2.0}]
    set ring [expr {0.265 - $half}]
    set gate [expr {$w / 2.0 + 0.32}]
    set ys [expr {$nf == 1 ? 0.0 : 0.19 - $w / 2.0}]
    set yd [expr {-$ys}]

    # drain up to the drop, source down to the rail
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {$xmin + $k * $::finger_pitch}]
        via via1 $xk [expr {$k % 2 ? $yd : $ys}] {0 0.06} {0 0.06}
    }
    set dleft  [expr {$nf == 1 ? $xd : $xmin + $::finger_pitch}]
    set dright [expr {$nf == 1 ? $xd : $xmax - $::finger_pitch}]
    hwire m2 $yd [expr {$dleft - 0.13}] [expr {$dright + 0.13}] 0.26
    vwire m2 $xd $yd [expr {$half + 0.6}] 0.26
    stack $xd [expr {$half + 0.6}] m2 m4
    set sright [expr {$nf == 1 ? $xmin : $xmax}]
    set sx [expr {$xmin - 1.0}]
    hwire m2 $ys [expr {$sx - 0.13}] [expr {$sright + 0.13}] 0.26
    vwire m2 $sx $ys $ring 0.26
    via via1 $sx $ring

    # gate contacts joined along both ends, out at the bottom right
    set first [expr {$xmin + $::finger_pitch / 2.0 - 0.2}]
    set last  [expr {$xmax - $::finger_pitch / 2.0 + 0.2}]
    set gx [expr {$xmax + 1.0}]
    hwire m1 $gate $first $last 0.23
    hwire m1 [expr {-$gate}] $first [expr {$gx + 0.13}] 0.23
    stack $gx [expr {-$gate}] m1 m3
    identity
    list [expr {$x + $gx}] [expr {$::switch_bottom + $half - $gate}] [expr {$::switch_bottom + 2 * $half + 0.6}]
}

# Inverter pfet over its nfet, the gates joined between them. Sources leave
# on the left to the rails, drains on the right to the gate line.
proc inverter {bit x y} {
    set box [place sky130_fd_pr__pfet_01v8 xp$bit {w 1.3 l 0.15 nf 1 guard 1 viagt 100} $x $y 0 0 top]
    set half [expr {([lindex $box 3] - [lindex $box 1]) / 2.0}]
    foreach k {-1 1} { via via1 [expr {$k * 0.22}] 0 {0 0.06} {0 0.06} }
    hwire m2 0 -1.53 -0.09 0.26
    hwire m2 0 0.09 1.53 0.26
    vwire m2 -1.4 0 [expr {$half - 0.265}] 0.26
    via via1 -1.4 [expr {$half - 0.265}]
    hwire m1 0.97 -0.2 0.2 0.23
    lassign $::frame px py

    set box [place sky130_fd_pr__nfet_01v8 xn$bit {w 0.65 l 0.15 nf 1 guard 1 viagb 100} $x [expr {[lindex $box 1] - 1.2}] 0 0 top]
    set half [expr {([lindex $box 3] - [lindex $box 1]) / 2.0}]
    foreach k {-1 1} { via via1 [expr {$k * 0.22}] 0 {0 0.06} {0 0.06} }
    hwire m2 0 -1.53 -0.09 0.26
    hwire m2 0 0.09 1.53 0.26
    vwire m2 -1.4 0 [expr {0.265 - $half}] 0.26
    via via1 -1.4 [expr {0.265 - $half}]
    hwire m1 -0.6 -0.2 0.2 0.23
    lassign $::frame nx ny
    identity

    vwire m2 [expr {$x + 1.4}] $ny $py 0.26
    stack [expr {$x + 1.4}] $py m2 m3
    set top [expr {$py - 0.97}]
    set bottom [expr {$ny + 0.6}]
    vwire m1 $x $top $bottom 0.23
    set mid [expr {($top + $bottom) / 2.0}]
    hwire m1 $mid [expr {$x - 2.0}] $x 0.23
    stack [expr {$x - 2.0}] $mid m1 m3
    list [expr {$x - 2.0}] $mid [expr {[lindex $box 1] + 0.265}] $py
}

set ends {}
for {set bit 0} {$bit < 7} {incr bit} {
    lassign [plateswitch $bit] gx gy dy
    set x [lindex $drop $bit]
    switch $bit {
        0       { set from [lindex $exits(0) 0 1] }
        6       { set from [rowy 0] }
        default { set from $level($bit); stack $x $from m2 m4 }
    }
    vwire m4 $x $from [expr {$dy - 0.25}] 0.4

    lassign [inverter $bit [expr {$gx - 1.4}] $inverter_top] bx by vss_y py
    vwire m3 $gx $gy $py 0.3
    lappend inputs [list $bit $bx $by]
    lappend ends [expr {$x - 4.0}] [expr {$x + 4.0}]
}

# rails
set strip_left  [tcl::mathfunc::min {*}$ends]
set strip_right [tcl::mathfunc::max {*}$ends]
set vdd_y [expr {$inverter_top - 0.265}]
set vss_x [expr {[colx 16] + 3.0}]
hwire m1 $top_y $strip_left $strip_right 0.3
hwire m1 $vdd_y $strip_left $strip_right 0.3
hwire m1 $vss_y $strip_left [expr {$vss_x + 0.2}] 0.3
stack $vss_x $vss_y m1 m3
vwire m3 $vss_x $vss_y [expr {$ring_bottom - 0.3}] 0.5

# ==============================================================================
# Ports
# ==============================================================================

set pin_y [expr {$vss_y - 2.0}]
foreach item $inputs {
    lassign $item bit x y
    vwire m3 $x $y $pin_y 0.3
    pinlabel b$bit [expr {3 + $bit}] $x $pin_y m3
}
pinlabel top 1 [expr {$strip_left + 0.3}] $top_y m1
pinlabel bot 2 $bot_x $bot_y m3
pinlabel vdd 10 [expr {$strip_left + 0.3}] $vdd_y m1
pinlabel vss 11 [expr {$strip_left + 0.3}] $vss_y m1

# ==============================================================================
# Output
# ==============================================================================

finish kurtau_bank $out
exit 0
