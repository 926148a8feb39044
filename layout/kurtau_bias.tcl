# ==============================================================================
# kurtau_bias.tcl : beta-multiplier bias placed from the kit's generators
# ==============================================================================

# output mirrors, in units of the core's 2/4 pfet (as m= in the schematic)
set outputs {ibias_int1 10 ibias_int2 10 ibias_inv 5 ibias_buf 5 ibias_cmp 5}

set out build/layout
file mkdir $out
drc off
units internal
cellname create kurtau_bias
load kurtau_bias

source layout/draw.tcl

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# One n-well of 2/4 lvt units whose guard rings overlap, the core row under
# the two output rows. A channel of metal 2 tracks runs under the well, then
# the core nfets and the small devices, then the resistors and xsu1. Pins rise
# to the channel on metal 3 (sources and drains) or metal 1 (gates).

set pitch_x 5.43
set pitch_y 3.66
set total 0
foreach {net count} $outputs { incr total $count }
set per_row [expr {2 * int(ceil($total / 4.0))}]
set columns [expr {$per_row + 2}]
set offset  [expr {($columns - 12) / 2}]

proc on10 {v} { expr {round($v * 100.0) / 100.0} }
proc colx {k} { expr {($k - ($::columns - 1) / 2.0) * $::pitch_x} }
proc rowy {r} { expr {$r * $::pitch_y} }

set left    [expr {[colx 0] - 2.715}]
set right   [expr {[colx [expr {$columns - 1}]] + 2.715}]
set rail_y  10.6
set pin_top 12.0
set vdd_x   56.0
set st_x    56.8
set pd_x    57.6

array set track {pg -3.0 ng -3.8 vddi -4.6 st -5.4 pd -6.2 pdb -7.0}
foreach net [array names track] {
    hwire m2 $track($net) [expr {$left - 1.2}] 58.1 0.3
}

proc gate_up {x y top} {
    vwire m1 $x $y $top 0.23
    via via1 $x $top
}

# a strip down to a ring (land) or into a strap on metal 2
proc sink {x y bottom {land 1}} {
    via via1 $x $y {0 0.06} {0 0.06}
    vwire m2 $x $y $bottom 0.26
    if {$land} { via via1 $x $bottom {0 0.06} {0.06 0.06} }
}

# ------------------------------------------------------------------------------
# Pfet units
# ------------------------------------------------------------------------------
# Source strip at -2.145, drain at +2.145, upper gate contact at +1.32, rings
# at 2.715 and 1.83 from the centre. A dummy's strips and gate are joined on
# metal 1 and tied to its outer ring and up to the vdd rail.

proc unit {name k r} {
    place sky130_fd_pr__pfet_01v8_lvt $name {w 2 l 4 nf 1} [colx $k] [rowy $r] 0 0 centre
    identity
}

proc dummy {name k r side} {
    unit $name $k $r
    set x [colx $k]
    set y [rowy $r]
    set ring [on10 [expr {$x + $side * 2.715}]]
    rect m1 [expr {$x - 2.26}] [expr {$y - 1.435}] [expr {$x + 2.26}] [expr {$y - 0.9}]
    rect m1 [expr {$x + $side * 2.2}] [expr {$y - 1.435}] $ring [expr {$y - 1.205}]
    stack $ring [expr {$y - 1.4}] li m3
    vwire m3 $ring [expr {$y - 1.4}] $::rail_y 0.3
    stack $ring $::rail_y m2 m3
}

proc gateline {r first last} {
    hwire m1 [expr {[rowy $r] + 1.32}] [expr {[colx $first] - 1.98}] [expr {[colx $last] + 1.98}] 0.23
}

proc contacts {k r source drain} {
    via via1 [on10 [expr {[colx $k] - 2.145}]] [expr {[rowy $r] + $source}] {0 0.06} {0 0.06}
    via via1 [on10 [expr {[colx $k] + 2.145}]] [expr {[rowy $r] + $drain}] {0 0.06} {0 0.06}
}

# ------------------------------------------------------------------------------
# Core row
# ------------------------------------------------------------------------------
# Diodes (A) and mirrors (B) as ABBAABBAAB, the closest that five and five
# come to a common centroid in one row (0.2 units apart), a dummy at each end.
# Tracks: pg drains at +0.6, vddi at 0, ng drains at -0.6.

set first [expr {$offset + 1}]
set last  [expr {$offset + 10}]
dummy xdum_c0 $offset 0 -1
dummy xdum_c1 [expr {$offset + 11}] 0 1
array set made {A 0 B 0}
set k $first
foreach kind {A B B A A B B A A B} {
    set n [incr made($kind)]
    unit [expr {$kind eq "A" ? "xmpd$n" : "xmpm$n"}] $k 0
    contacts $k 0 0 [expr {$kind eq "A" ? 0.6 : -0.6}]
    incr k
}
gateline 0 $first $last

set pg_x   [on10 [expr {[colx $first] + 0.8}]]
set ng_x   [on10 [expr {[colx $first] - 0.8}]]
set vddi_x [on10 [expr {[colx $first] - 2.715}]]
set end_x  [expr {[colx $last] + 2.3}]
foreach {y x} [list 0.6 $pg_x 0 $vddi_x -0.6 $ng_x] {
    hwire m2 $y [expr {$x - 0.25}] $end_x 0.3
}

# diodes' drains to the gate line, and pg and ng down to the channel
set stub [colx [expr {$first + 1}]]
via via1 $stub 1.32 {0.06 0} {0.06 0}
vwire m2 $stub 0.6 1.32 0.26
m3link $pg_x 0.6 $track(pg)
m3link $ng_x -0.6 $track(ng)

# ------------------------------------------------------------------------------
# Output rows
# ------------------------------------------------------------------------------
# The units fill row 2 from the left, then row 1 from the right, so only the
# output at the turn has units in both rows, the rightmost column in each.
# An output rises on metal 3 from its first unit in row 1 (0.8 left of its
# centre), or else in row 2 (0.8 right). Row 1's left dummy follows its last
# unit, so a change of count adds no dummy. Tracks: vddi -0.6, drains 0.

set slot 0
foreach {net count} $outputs {
    for {set j 0} {$j < $count} {incr j} {
        set r [expr {$slot < $per_row ? 2 : 1}]
        set k [expr {$r == 2 ? 1 + $slot : 2 * $per_row - $slot}]
        unit x${net}_$j $k $r
        contacts $k $r -0.6 0
        lappend cols($net,$r) $k
        incr slot
    }
}
set spare [expr {2 * $per_row - $total}]
dummy xdum_1l $spare 1 -1
dummy xdum_2l 0 2 -1
foreach r {1 2} {
    dummy xdum_${r}r [expr {$columns - 1}] $r 1
    hwire m2 [expr {[rowy $r] - 0.6}] $left $right 0.3
    stack $vddi_x [expr {[rowy $r] - 0.6}] m2 m3
}
gateline 1 [expr {$spare + 1}] $per_row
gateline 2 1 $per_row
stack $vddi_x 0 m2 m3
m3link $vddi_x $track(vddi) [expr {[rowy 2] - 0.6}]

# gate lines of the three rows joined through one column
set link [colx [expr {$columns / 2}]]
vwire m1 $link 1.32 [expr {[rowy 2] + 1.32}] 0.23

set index 4
foreach {net count} $outputs {
    set from [expr {[info exists cols($net,1)] ? 1 : 2}]
    set side [expr {$from == 1 ? -0.8 : 0.8}]
    set x [on10 [expr {[colx [lindex $cols($net,$from) 0]] + $side}]]
    foreach r {1 2} {
        if {![info exists cols($net,$r)]} continue
        set ks [lsort -integer $cols($net,$r)]
        hwire m2 [rowy $r] [expr {[colx [lindex $ks 0]] - 1.0}] [expr {[colx [lindex $ks end]] + 2.275}] 0.3
        stack $x [rowy $r] m2 m3
    }
    vwire m3 $x [rowy $from] $pin_top 0.3
    lappend pins [list $net $index $x]
    incr index
}

# ------------------------------------------------------------------------------
# Core nfets
# ------------------------------------------------------------------------------
# Common centroid 21 22 1 23 24 between two dummies, rings overlapped, each
# 8/8 with source strip at -4.145, drain at +4.145 and gate contacts at
# +-4.275. The upper gate line is ng. Tracks: pg drains at +1.0, src at -1.0.
# xmn1's source goes to the ring on its left.

set n_bottom -17.7
set n_y   [expr {$n_bottom + 5.05}]
set rail  [expr {$n_bottom + 0.265}]
set strap -18.5
set src_x 2.1
proc nx {i} { expr {$::left + 4.715 + $i * 9.43} }

set i 0
foreach name {xdum_n0 xmn21 xmn22 xmn1 xmn23 xmn24 xdum_n1} {
    set x [nx $i]
    place sky130_fd_pr__nfet_01v8 $name {w 8 l 8 nf 1 viagb 100} $x $n_y 0 0 centre
    identity
    switch -glob $name {
        xdum* {
            rect m1 [expr {$x - 4.26}] [expr {$n_y - 4.9}] [expr {$x + 4.26}] [expr {$n_y - 3.9}]
            via via1 $x $rail {0.06 0} {0.06 0}
            vwire m2 $x $rail $strap 0.26
        }
        xmn1 {
            vwire m1 [expr {$x + 4.145}] [expr {$n_y + 3.9}] [expr {$n_y + 4.3}] 0.23
            set ring [on10 [expr {$x - 4.715}]]
            via mcon $ring [expr {$n_y - 3.0}]
            hwire m1 [expr {$n_y - 3.0}] $ring [expr {$x - 4.145}] 0.29
        }
        default {
            via via1 [on10 [expr {$x + 4.145}]] [expr {$n_y + 1.0}] {0 0.06} {0 0.06}
            via via1 [on10 [expr {$x - 4.145}]] [expr {$n_y - 1.0}] {0 0.06} {0 0.06}
        }
    }
    incr i
}
hwire m1 [expr {$n_y + 4.275}] [expr {[nx 1] - 3.98}] [expr {[nx 5] + 3.98}] 0.23
hwire m2 [expr {$n_y + 1.0}] [expr {[nx 1] + 0.6}] [expr {[nx 5] + 4.3}] 0.3
hwire m2 [expr {$n_y - 1.0}] [expr {[nx 1] - 4.3}] [expr {$src_x + 0.25}] 0.3
m3link [on10 [expr {[nx 1] + 0.8}]] [expr {$n_y + 1.0}] $track(pg)
gate_up [nx 3] [expr {$n_y + 4.275}] $track(ng)

# ------------------------------------------------------------------------------
# Small devices
# ------------------------------------------------------------------------------
# One row on the nfets' ring line: name, type, w, l, nf, and the nets of
# source, drain and gate. A source on vss drops into the strap, one on vdd
# to its own ring. The header's sources are fingers 0, 2 and 4.

set small {
    xsu2 nfet_01v8 1   1    1 vss  st   ng
    xsu3 nfet_01v8 2   0.5  1 ng   pg   st
    xof2 nfet_01v8 0.5 0.15 1 vss  ng   pd
    xof3 nfet_01v8 0.5 0.15 1 vss  st   pd
    xof4 nfet_01v8 0.5 0.5  1 vss  vddi pd
    xpdn nfet_01v8 0.5 0.5  1 vss  pdb  pd
    xpdp pfet_01v8 1   0.5  1 vdd  pdb  pd
    xof1 pfet_01v8 0.5 0.15 1 vdd  pg   pdb
    xhdr pfet_01v8 5   0.5  4 vdd  vddi pd
}

set x [expr {[nx 6] + 6.58}]
foreach {name type w l nf source drain gate} $small {
    if {$source eq "vdd" && ![info exists vdd_start]} {
        set vdd_start $x
        set x [expr {$x + 0.4}]
    }
    set step [expr {$l + 0.29}]
    set half [expr {($nf * $step + 1.67) / 2.0}]
    set cx [expr {$x + $half}]
    set box [place sky130_fd_pr__$type $name [list w $w l $l nf $nf viagb 100] $cx $n_bottom 0 0 bottom]
    identity
    set cy [expr {([lindex $box 1] + [lindex $box 3]) / 2.0}]
    set gy [expr {$cy + $w / 2.0 + ($type eq "nfet_01v8" ? 0.275 : 0.32)}]
    set ys $cy
    if {$nf == 1} {
        set sources [on10 [expr {$cx - $l / 2.0 - 0.145}]]
        riser [on10 [expr {$cx + $l / 2.0 + 0.145}]] $cy 1 $track($drain)
    } else {
        set sources [lmap f {-2 0 2} {on10 [expr {$cx + $f * $step}]}]
        set ys [expr {$cy - 1.5}]
        via via1 [on10 [expr {$cx - $step}]] [expr {$cy + 1.5}] {0 0.06} {0 0.06}
        hwire m2 [expr {$cy + 1.5}] [expr {$cx - $step - 0.13}] [expr {$cx + $step}] 0.26
        riser [on10 [expr {$cx + $step}]] [expr {$cy + 1.5}] 1 $track($drain)
        hwire m1 $gy [expr {$cx - 2 * $step + 0.165}] [expr {$cx + 2 * $step - 0.165}] 0.23
    }
    switch $source {
        vss     { foreach xs $sources { sink $xs $ys $strap 0 } }
        vdd     { foreach xs $sources { sink $xs $ys $rail } }
        default { riser $sources $cy -1 $track($source) }
    }
    gate_up [on10 $cx] $gy $track($gate)

    # a short gate's lower contact is below the minimum metal 1 area
    if {$l < 0.5} { hwire m1 [expr {2 * $cy - $gy}] [expr {$cx - 0.2}] [expr {$cx + 0.2}] 0.23 }
    set x [expr {$cx + $half + 1.6}]
}

# rails: vss along the nfets' rings, vdd from the pfets' rings to its column
hwire m1 $rail $left [expr {$vdd_start - 1.0}] 0.23
hwire m1 $rail $vdd_start $vdd_x 0.23
hwire m2 $strap [expr {$left - 1.2}] [expr {$src_x + 40.2}] 0.8
stack $vdd_x $rail m1 m3

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------
# xrlim: twelve 50 um segments of the 0.35 um line, turned along x and joined
# end to end on metal 1, vddi at the top segment's left end, ibias_lim at the
# bottom one's. xrs: src at its left end, vss at its right end.

set r_x [expr {$left + 27.08}]
set r_y -24.0
place sky130_fd_pr__res_high_po_0p35 xrlim {w 0.35 l 50 nx 12 guard 0} $r_x $r_y 0 1 centre
for {set k 0} {$k < 11} {incr k} {
    set a [expr {($k - 5.5) * 0.83}]
    hwire m1 [expr {$k % 2 ? -26.0 : 26.0}] [expr {$a - 0.125}] [expr {$a + 0.955}] 0.5
}
identity
set lim_x [on10 [expr {$r_x - 26.0}]]
set pin_bottom [expr {$r_y - 5.6}]
stack $lim_x [on10 [expr {$r_y + 4.565}]] m1 m3
m3link $lim_x [on10 [expr {$r_y + 4.565}]] $track(vddi)
stack $lim_x [on10 [expr {$r_y - 4.565}]] m1 m3
vwire m3 $lim_x [on10 [expr {$r_y - 4.565}]] $pin_bottom 0.3

set s_y -19.6
place sky130_fd_pr__res_high_po_0p69 xrs {w 0.69 l 38 guard 0} [expr {$src_x + 20.0}] $s_y 0 1 centre
identity
stack $src_x $s_y m1 m3
m3link $src_x $s_y [expr {$n_y - 1.0}]
stack [expr {$src_x + 40.0}] $s_y m1 m2
vwire m2 [expr {$src_x + 40.0}] $s_y $strap 0.4

# ------------------------------------------------------------------------------
# Start-up pull-up
# ------------------------------------------------------------------------------
# xsu1 lies under xrs. Its drain and gate leave to the right and rise on
# their own columns beside the well, as does vdd from its ring.

set u_x 44.0
set u_y -22.5
set gy  [expr {$u_y + 0.53}]
set box [place sky130_fd_pr__pfet_01v8 xsu1 {w 0.42 l 20 nf 1 viagb 100} $u_x $u_y 0 0 centre]
identity
set ring_y [expr {[lindex $box 1] + 0.265}]
sink [on10 [expr {$u_x - 10.145}]] $u_y $ring_y
hwire m1 $ring_y [expr {$u_x + 9.0}] $vdd_x 0.23
stack $vdd_x $ring_y m1 m3
vwire m3 $vdd_x $ring_y $rail_y 0.3

via via1 [on10 [expr {$u_x + 10.145}]] $u_y {0 0.06} {0 0.06}
hwire m2 $u_y [expr {$u_x + 10.145}] $st_x 0.26
via via1 [expr {$u_x + 9.0}] $gy {0.06 0} {0.06 0}
hwire m2 $gy [expr {$u_x + 9.0}] $pd_x 0.26
m3link $st_x $u_y $track(st)
m3link $pd_x $gy $track(pd)

# supply rail
hwire m2 $rail_y [expr {$left - 1.2}] [expr {$vdd_x + 0.25}] 1.0
stack $vdd_x $rail_y m2 m3

# ==============================================================================
# Ports
# ==============================================================================

pinlabel vdd 1 [expr {$left - 0.9}] $rail_y m2
pinlabel vss 2 [expr {$left - 0.9}] $strap m2
pinlabel pd 3 [expr {$left - 0.9}] $track(pd) m2
foreach item $pins {
    pinlabel {*}$item $pin_top m3
}
pinlabel ibias_lim 9 $lim_x $pin_bottom m3

# ==============================================================================
# Output
# ==============================================================================

finish kurtau_bias $out
exit 0
