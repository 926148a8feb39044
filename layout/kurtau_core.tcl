# ==============================================================================
# kurtau_core.tcl : oscillator core placed from the kit's generators
# ==============================================================================

set out build/layout
file mkdir $out
drc off
units internal
cellname create kurtau_core
load kurtau_core

source layout/draw.tcl

# ------------------------------------------------------------------------------
# Pins, tracks and links
# ------------------------------------------------------------------------------
# A pin is a via2 on a device's metal 2. Every pin gets a straight metal 3 stub
# to its net's metal 2 track in the channel, except a strip device's vss pin,
# whose stub runs down to the substrate rail. A link is a metal 4 line from a
# distant terminal to a track. Positions that are free to move are chosen clear
# of the other nets' stubs and links.

set pins  {}
set links {}
set rail  ""

proc pin {net x y} {
    lassign [map $x $y] px py
    set saved $::frame
    identity
    stack $px $py m2 m3
    if {$net eq "vss" && $::rail ne ""} {
        vwire m3 $px $py $::rail 0.3
        stack $px $::rail m1 m3
    } else {
        lappend ::pins [list $net $px $py]
    }
    set ::frame $saved
}

proc link {net x y} {
    lappend ::links [list $net $x $y]
}

# vertical metal of every stub and link: layer, net, x, bottom, top, half width
proc risers {} {
    set list {}
    foreach item $::pins {
        lassign $item net x y
        set t $::track($net)
        lappend list [list m3 $net $x [expr {min($y, $t)}] [expr {max($y, $t)}] 0.25]
    }
    foreach item $::links {
        lassign $item net x y
        set t $::track($net)
        lappend list [list m4 $net $x [expr {min($y, $t)}] [expr {max($y, $t)}] 0.25]
        lappend list [list m3 $net $x $t $t 0.25]
    }
    return $list
}

proc clear {layer net x y1 y2 taken} {
    foreach item $taken {
        lassign $item lb nb xb yb1 yb2 hb
        if {$lb ne $layer || $nb eq $net} continue
        if {abs($x - $xb) >= 0.25 + $hb + 0.3 - 1e-6} continue
        if {$y2 + 0.55 <= $yb1 || $yb2 + 0.55 <= $y1} continue
        return 0
    }
    return 1
}

# nearest position to x, in 0.25 um steps, where a link of net can stand
proc freex {net x y {way 0}} {
    set t $::track($net)
    set taken [risers]
    for {set k 0} {$k < 80} {incr k} {
        if {$way} {
            set dx [expr {$way * $k * 0.25}]
        } else {
            set dx [expr {($k % 2 ? -1 : 1) * (($k + 1) / 2) * 0.25}]
        }
        set xt [expr {$x + $dx}]
        if {[clear m3 $net $xt $t $t $taken] &&
            [clear m4 $net $xt [expr {min($y, $t)}] [expr {max($y, $t)}] $taken]} {
            return $xt
        }
    }
    error "no room for a link of $net near $x"
}

# A link from below the strip: up to its own jog level under the strip,
# across to a free position, then up to the channel.
set jogs 0
proc rise {net x y} {
    set jog [expr {$::strip_y - 1.0 - 0.8 * $::jogs}]
    incr ::jogs
    set xt [freex $net $x $jog]
    vwire m4 $x $y $jog 0.5
    hwire m4 $jog $x $xt 0.5
    link $net $xt $jog
}

# ------------------------------------------------------------------------------
# MOS devices
# ------------------------------------------------------------------------------
# The generator puts the diffusion strips at a finger pitch of L + 0.29 um,
# or 0.48 um where short fingers take alternate gate contacts. With one finger
# the source pin is far left, the gate pin left and the drain pin right; with
# several, the gate pin is left and the source and drain bars run out right.
# A pfet's body pin sits on the top side of its guard ring.

proc mos {name kind w l nf d g s b x y {flip 0}} {
    set params [list w $w l $l nf $nf guard 1]
    if {[string match *nfet* $kind]} {
        lappend params viagb 100
        set polyto 0.275
    } else {
        lappend params viagt 100
        set polyto 0.32
    }
    set box [place sky130_fd_pr__$kind $name $params $x $y $flip]
    set ring [expr {([lindex $box 3] - [lindex $box 1]) / 2.0 - 0.265}]
    set interleaved [expr {$nf > 1 && $l < 0.26}]
    set pitch [expr {$interleaved ? 0.48 : $l + 0.29}]
    set top [expr {$w / 2.0 + $polyto}]

    if {$nf == 1} {
        set x0 [expr {-$pitch / 2.0}]
        set x1 [expr {$pitch / 2.0}]
        via via1 $x0 0 {0 0.06} {0 0.06}
        via via1 $x1 0 {0 0.06} {0 0.06}
        hwire m2 0 [expr {$x0 - 2.0}] $x0 0.26
        hwire m2 0 $x1 [expr {$x1 + 1.1}] 0.26
        pin $s [expr {$x0 - 1.8}] 0
        pin $d [expr {$x1 + 0.9}] 0
        via via1 0 $top {0.06 0} {0.06 0}
        hwire m1 [expr {-$top}] -0.2 0.2 0.23
        hwire m2 $top [expr {$x0 - 0.9}] 0 0.26
        pin $g [expr {$x0 - 0.9}] $top
    } else {
        set xmin [expr {-$nf * $pitch / 2.0}]
        set xmax [expr {$nf * $pitch / 2.0}]
        set ys [expr {-$w / 2.0 + 0.19}]
        set yd [expr {$w / 2.0 - 0.19}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xk [expr {$xmin + $k * $pitch}]
            via via1 $xk [expr {$k % 2 ? $yd : $ys}] {0 0.06} {0 0.06}
        }
        hwire m2 $ys [expr {$xmin - 0.13}] [expr {$xmax + 1.1}] 0.38
        hwire m2 $yd [expr {$xmin + $pitch - 0.13}] [expr {$xmax + 2.0}] 0.38
        pin $s [expr {$xmax + 0.9}] $ys
        pin $d [expr {$xmax + 1.8}] $yd

        # gate bars over the poly contacts
        set xg [expr {$xmin - 0.6}]
        set half [expr {min($l / 2.0, 0.145)}]
        set last [expr {$xmax - $pitch / 2.0 + $half}]
        hwire m1 $top [expr {$xg - 0.13}] $last 0.23
        if {$interleaved} {
            hwire m1 [expr {-$top}] [expr {$xg - 0.13}] $last 0.23
            vwire m1 $xg [expr {-$top - 0.115}] [expr {$top + 0.115}] 0.26
        } else {
            hwire m1 [expr {-$top}] [expr {$xmin + $pitch / 2.0 - $half}] $last 0.23
        }
        via via1 $xg $top
        pin $g $xg $top
    }
    if {$b ne ""} {
        via via1 0 $ring
        pin $b 0 $ring
    }
    return $box
}

# Gate capacitor of a reference, turned a quarter so that its fingers run
# across the row. All five strips are the middle node. Both pins leave at the
# bottom side, which the turn makes of the strip ends.
proc gatecap {name a mid x y} {
    set params {w 8 l 5.9 nf 4 guard 1 viagr 100}
    set box [place sky130_fd_pr__nfet_01v8_lvt $name $params $x $y 0 1]
    set pitch 6.19
    set xmin [expr {-2 * $pitch}]
    set xmax [expr {2 * $pitch}]
    for {set k 0} {$k <= 4} {incr k} {
        via via1 [expr {$xmin + $k * $pitch}] 0 {0 0.06} {0 0.06}
    }
    hwire m2 0 [expr {$xmin - 0.13}] [expr {$xmax + 1.1}] 0.38
    pin $mid [expr {$xmax + 0.9}] 0
    hwire m1 4.275 [expr {$xmin + 0.2}] [expr {$xmax - 0.2}] 0.23
    via via1 [expr {1.5 * $pitch}] 4.275 {0.06 0} {0.06 0}
    hwire m2 4.275 [expr {1.5 * $pitch}] [expr {$xmax + 1.9}] 0.26
    pin $a [expr {$xmax + 1.7}] 4.275
    return $box
}


# ==============================================================================
# Floor plan
# ==============================================================================

set gap 1.6

# ------------------------------------------------------------------------------
# Switch strip
# ------------------------------------------------------------------------------
# One path's devices from the outer end towards the centre. The second path is
# its mirror image about the centre line.

proc pathdevices {p} {
    set plate [expr {$p == 1 ? "plate1" : "plate2"}]
    list \
        [list xmim${p}_xswitch pfet_01v8_lvt 10  0.35 4 $plate vss c$p c$p] \
        [list xsw$p    pfet_01v8_lvt 10   0.35 4 r$p vss m$p m$p] \
        [list xg${p}mp pfet_01v8_lvt 7.5  0.35 4 m$p sel_mos_n vg$p vdd] \
        [list xg${p}mn nfet_01v8_lvt 5    0.15 2 m$p sel_mos vg$p {}] \
        [list xp${p}mp pfet_01v8_lvt 6    0.35 1 m$p sel_mos park vdd] \
        [list xp${p}mn nfet_01v8_lvt 2    0.15 1 m$p sel_mos_n park {}] \
        [list xg${p}cp pfet_01v8_lvt 7.5  0.35 4 c$p sel_mim_n vg$p vdd] \
        [list xg${p}cn nfet_01v8_lvt 5    0.15 2 c$p sel_mim vg$p {}] \
        [list xp${p}cp pfet_01v8_lvt 6    0.35 1 c$p sel_mim park vdd] \
        [list xp${p}cn nfet_01v8_lvt 2    0.15 1 c$p sel_mim_n park {}] \
        [list xr${p}p  pfet_01v8_lvt 2    0.35 1 o$p clamp_n vg$p vdd] \
        [list xr${p}n  nfet_01v8_lvt 1    0.15 1 o$p clamp vg$p {}] \
        [list xlim$p   nfet_01v8     2.52 3    4 vg$p knee o$p {}] \
        [list xmos${p}_xclamp nfet_01v8 2   0.5  1 mid$p clamp vss {}]
}

set centre {
    {xsmn  nfet_01v8 0.42 0.15 1 sel_mos_n sel_mos vss {}}
    {xsmp  pfet_01v8 1    0.15 1 sel_mos_n sel_mos vdd vdd}
    {xsin  nfet_01v8 0.42 0.15 1 sel_mim_n sel_mim vss {}}
    {xsip  pfet_01v8 1    0.15 1 sel_mim_n sel_mim vdd vdd}
    {xcln  nfet_01v8 0.42 0.15 1 clamp_n clamp vss {}}
    {xclp  pfet_01v8 1    0.15 1 clamp_n clamp vdd vdd}
    {xpdn  nfet_01v8 0.42 0.15 1 pd_n pd vss {}}
    {xpdp  pfet_01v8 1    0.15 1 pd_n pd vdd vdd}
    {xlpdn nfet_01v8 0.42 0.15 1 ilim pd vss {}}
    {xlpdp pfet_01v8 0.42 0.15 1 lpg pd_n vdd vdd}
    {xlpdk pfet_01v8 0.42 0.15 1 knee pd_n vdd vdd}
    {xfoot nfet_01v8 2    0.15 1 foot pd_n vss {}}
    {xld   nfet_01v8 2    2    8 ilim ilim vss {}}
    {xlna  nfet_01v8 2    2    1 lpg ilim vss {}}
    {xlpd  pfet_01v8 8    4    1 lpg lpg vdd vdd}
    {xlpa  pfet_01v8 8    4    1 knee lpg vdd vdd}
    {xlr   nfet_01v8 9.5  3    10 knee knee ref {}}
}

# Width of a device's footprint: guard ring plus pins, left and right of centre.
proc footprint {kind w l nf} {
    set interleaved [expr {$nf > 1 && $l < 0.26}]
    set pitch [expr {$interleaved ? 0.48 : $l + 0.29}]
    set ringx [expr {$nf * $pitch / 2.0 + 0.85}]
    if {$nf == 1} {
        set left  [expr {max($ringx, $pitch / 2.0 + 2.05)}]
        set right [expr {max($ringx, $pitch / 2.0 + 1.15)}]
    } else {
        set left  [expr {max($ringx, $nf * $pitch / 2.0 + 0.85)}]
        set right [expr {max($ringx, $nf * $pitch / 2.0 + 2.05)}]
    }
    list $left $right
}

# devices side by side from x, each with its centre; the last entry is the end
proc lineup {devices x} {
    set placed {}
    foreach device $devices {
        lassign $device name kind w l nf
        lassign [footprint $kind $w $l $nf] left right
        set x [expr {$x + $::gap + $left}]
        lappend placed [list $x $device]
        set x [expr {$x + $right}]
    }
    lappend placed [expr {$x + $::gap}]
}

set strip_y 0.0
set path1 [lineup [pathdevices 1] 0.0]
set centre_from [lindex $path1 end]
set path1 [lrange $path1 0 end-1]
set centre_at [lineup $centre $centre_from]
set centre_to [lindex $centre_at end]
set centre_at [lrange $centre_at 0 end-1]
set axis [expr {($centre_from + $centre_to) / 2.0}]
set strip_left 0.0
set strip_right [expr {2 * $axis}]

set strip_top 0.0
set rail [expr {$strip_y + 0.265}]
foreach item $path1 {
    lassign $item x device
    lassign $device name kind w l nf d g s b
    set box [mos $name $kind $w $l $nf $d $g $s $b $x $strip_y]
    set strip_top [expr {max($strip_top, [lindex $box 3])}]
    set mirror [lsearch -index 0 -inline [pathdevices 2] [string map {1 2} $name]]
    lassign $mirror name kind w l nf d g s b
    mos $name $kind $w $l $nf $d $g $s $b [expr {2 * $axis - $x}] $strip_y 1
}
foreach item $centre_at {
    lassign $item x device
    lassign $device name kind w l nf d g s b
    set box [mos $name $kind $w $l $nf $d $g $s $b $x $strip_y]
    set strip_top [expr {max($strip_top, [lindex $box 3])}]
}
identity

# substrate rail of the nfet guard rings, tied to the channel at its left end
hwire m1 $rail $strip_left $strip_right 0.29
set x [expr {$strip_left + 0.5}]
set y $rail
set rail ""
stack $x $y m1 m2
pin vss $x $y

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
# Metal 2 tracks, bottom to top. Nets of the two paths share a track, each on
# its own side. o1 and o2 lie between middle nodes and ground, away from the
# virtual grounds and switched plates.

set tracks {
    {plate1 plate2} {c1 c2} {m1 m2} {vg1 vg2} park pd pd_n ilim lpg ref foot knee
    clamp_n clamp sel_mim_n sel_mim sel_mos_n sel_mos vdd r2 r1 vss o2 mid2 o1 mid1
}
set pitch 0.9
set channel_y [expr {$strip_top + 1.0}]
set k 0
foreach row $tracks {
    foreach net $row { set track($net) [expr {$channel_y + 0.45 + $k * $pitch}] }
    incr k
}
set channel_top [expr {$channel_y + $k * $pitch}]

# ------------------------------------------------------------------------------
# Reference row
# ------------------------------------------------------------------------------
# Twenty-four gate capacitors in ABBA order of the two references, a dummy at
# each end. The guard rings of neighbours coincide, so the row has one ring
# and one substrate rail along its bottom side.

set mos_y [expr {$channel_top + 1.6}]
set mos_pitch 9.57

# The row is shifted along itself until no pin of it meets a strip stub.
proc rowpins {shift} {
    set list {}
    set count {1 0 2 0}
    for {set i 0} {$i < 26} {incr i} {
        set x [expr {$::axis + $shift + ($i - 12.5) * $::mos_pitch}]
        if {$i == 0 || $i == 25} {
            lappend list [list vss $x vss [expr {$x - 2.5}]]
            continue
        }
        set ref [expr {(($i - 1) % 4 == 0 || ($i - 1) % 4 == 3) ? 1 : 2}]
        set n [lindex $count $ref]
        lset count $ref [expr {$n + 1}]
        lappend list [list [expr {$n % 2 ? "r$ref" : "o$ref"}] $x mid$ref $n]
    }
    return $list
}
set taken [risers]
for {set shift 0.0} {$shift < $mos_pitch} {set shift [expr {$shift + 0.25}]} {
    set fits 1
    foreach item [rowpins $shift] {
        lassign $item gate x mid
        foreach {net xp yp} [list $mid $x [expr {$mos_y - 0.065}] $gate [expr {$x + 4.275}] [expr {$mos_y - 0.865}]] {
            if {![clear m3 $net $xp $track($net) $yp $taken]} { set fits 0 }
        }
    }
    if {$fits} break
}

set count {1 0 2 0}
for {set i 0} {$i < 26} {incr i} {
    set x [expr {$axis + $shift + ($i - 12.5) * $mos_pitch}]
    if {$i == 0 || $i == 25} {
        set box [gatecap xdummy$i vss vss $x $mos_y]
        identity
        via via1 [expr {$x - 2.5}] [expr {[lindex $box 1] + 0.265}]
        pin vss [expr {$x - 2.5}] [expr {[lindex $box 1] + 0.265}]
        continue
    }
    set ref [expr {(($i - 1) % 4 == 0 || ($i - 1) % 4 == 3) ? 1 : 2}]
    set n [lindex $count $ref]
    lset count $ref [expr {$n + 1}]
    set gate [expr {$n % 2 ? "r$ref" : "o$ref"}]
    set box [gatecap xmos${ref}_xgate$n $gate mid$ref $x $mos_y]
}
identity
set mos_top [lindex $box 3]
hwire m1 [expr {$mos_y + 0.265}] [expr {$axis + $shift - 12.5 * $mos_pitch}] \
    [expr {$axis + $shift + 12.5 * $mos_pitch}] 0.23

# ------------------------------------------------------------------------------
# Hold resistors
# ------------------------------------------------------------------------------
# Sixteen straight 165 um segments at each end of the row, joined in a
# meander whose two ends are both at the bottom, next to the channel.

proc hold {name mid x} {
    set params {w 0.35 l 165 nx 16 guard 1 viagt 100 viagb 100}
    set box [place sky130_fd_pr__res_high_po_0p35 $name $params $x $::mos_y]
    lassign $::frame cx cy
    identity
    set pad 83.4975
    for {set k 0} {$k < 15} {incr k} {
        set xa [expr {$cx + ($k - 7.5) * 0.83}]
        set y [expr {$k % 2 ? $cy - $pad : $cy + $pad}]
        hwire m1 $y $xa [expr {$xa + 0.83}] 0.5
    }
    set x15 [expr {$cx + 7.5 * 0.83}]
    vwire m1 $x15 [expr {[lindex $box 1] + 0.2}] [expr {$cy - $pad}] 0.25
    set x0 [expr {$cx - 7.5 * 0.83}]
    set y [expr {$cy - $pad}]
    stack $x0 $y m1 m4
    link $mid $x0 $y
    return $box
}

set hold_x [expr {12.5 * $mos_pitch + 5.05 + $gap + 7.09}]
hold xhold1 mid1 [expr {$axis + $shift - $hold_x}]
hold xhold2 mid2 [expr {$axis + $shift + $hold_x}]

# ------------------------------------------------------------------------------
# Replica array
# ------------------------------------------------------------------------------
# 128 units of 5 x 5 um in columns ABBA (A the first replica), eight rows,
# inside a ring of dummy units, each unit one mimunit. Odd columns are
# mirrored, so the contact pads of a pair of like columns face one plate line
# in the gap between them, and the bottom-plate strips face the next pair.
# Plate lines run down to metal 3 buses below the array and bottom lines up to
# metal 3 buses above it, all on metal 4 clear of capm, because Magic extracts
# metal 4 over capm as coupling that silicon does not have. The columns stand
# 12 um apart, because at 10 um the plate lines' fringe onto the neighbouring
# bottom plates added 6 fF between each replica's plate and its output.

set unit 5.0
set half [mimhalf $unit]
set col 12.0
set row 6.6
set plate_bus(1) [expr {$mos_top + 5.5}]
set plate_bus(2) [expr {$mos_top + 2.5}]
set base [expr {$plate_bus(1) + 5.0}]
set bot_bus(1) [expr {$base + 9 * $row + 4.7}]
set bot_bus(2) [expr {$bot_bus(1) + 3.0}]
proc colx {c} { expr {$::axis + ($c - 7.5) * $::col} }
proc rowy {r} { expr {$::base + ($r + 1) * $::row} }

# the dummy columns turn their pads outwards
proc mirrored {c} { expr {$c < 0 ? 0 : ($c > 15 ? 1 : $c % 2)} }
proc replica {c} { expr {($c % 4 == 0 || $c % 4 == 3) ? 1 : 2} }

# unit offsets, x towards the pad's side: pad, capm edge, bottom strip
set pad_dx   2.87
set pad_dy   -2.105
set edge_dx  3.23
set strip_dx -3.17

# A dummy's pad is tied to its own bottom plate through a via3 just outside
# the capm edge.
proc dummy {name c r} {
    set x [colx $c]
    set y [rowy $r]
    set s [expr {[mirrored $c] ? 1 : -1}]
    mimunit $name $x $y [mirrored $c]
    set tie [expr {$x + $s * ($::edge_dx + 0.26)}]
    set yp [expr {$y + $::pad_dy}]
    hwire m4 $yp [expr {$x + $s * $::pad_dx}] $tie 0.4
    stack $tie $yp m3 m4
}

# dummy ring
for {set r -1} {$r <= 8} {incr r} {
    dummy xdummy_west$r -1 $r
    dummy xdummy_east$r 16 $r
}
for {set c 0} {$c <= 15} {incr c} {
    dummy xdummy_bottom$c $c -1
    dummy xdummy_top$c $c 8
}
set ring_left  [expr {[colx -1] - $half}]
set ring_right [expr {[colx 16] + $half}]
foreach c {-1 16} {
    set s [expr {[mirrored $c] ? 1 : -1}]
    vwire m4 [expr {[colx $c] + $s * $strip_dx}] [expr {[rowy -1] - 2.64}] [expr {[rowy 8] + 2.64}] 0.48
}
set tie_x [freex vss [expr {$ring_left - 2.0}] [rowy -1] -1]
hwire m3 [rowy -1] [expr {$tie_x - 0.25}] $ring_right 1.0
hwire m3 [rowy 8] $ring_left $ring_right 1.0
stack $tie_x [rowy -1] m3 m4
link vss $tie_x [rowy -1]

# units, pad stubs and column bottom lines
set plate_top [expr {[rowy 7] + $pad_dy + 0.2}]
set jog [expr {[rowy 7] + $row / 2.0}]
for {set c 0} {$c <= 15} {incr c} {
    set x [colx $c]
    set side [replica $c]
    set s [expr {[mirrored $c] ? 1 : -1}]
    set plate_x [expr {$x + $s * $col / 2.0}]
    for {set r 0} {$r < 8} {incr r} {
        set y [rowy $r]
        mimunit xmim${side}_xunit[expr {8 * $c + $r}] $x $y [mirrored $c]
        hwire m4 [expr {$y + $pad_dy}] [expr {$x + $s * $pad_dx}] $plate_x 0.4
    }
    lappend plates($side) [expr {round($plate_x * 100.0) / 100.0}]

    set strip [expr {$x + $s * $strip_dx}]
    set bottom_x [expr {$x - $s * ($half + 0.97)}]
    vwire m4 $strip [expr {[rowy 0] - 2.64}] [expr {$jog + 0.2}] 0.48
    hwire m4 $jog $strip $bottom_x 0.4
    vwire m4 $bottom_x [expr {$jog - 0.2}] $bot_bus($side) 0.5
    stack $bottom_x $bot_bus($side) m3 m4
    lappend bottoms($side) $bottom_x
}

# plate lines down to their buses
foreach side {1 2} {
    set plates($side) [lsort -real -unique $plates($side)]
    set bottoms($side) [lsort -real $bottoms($side)]
    foreach x $plates($side) {
        vwire m4 $x $plate_bus($side) $plate_top 0.5
        stack $x $plate_bus($side) m3 m4
    }
}
set plate_link(1) [freex plate1 [expr {[lindex $plates(1) 0] - 3.0}] $plate_bus(1) -1]
set plate_link(2) [freex plate2 [expr {[lindex $plates(2) end] + 3.0}] $plate_bus(2) 1]
hwire m3 $plate_bus(1) [expr {$plate_link(1) - 0.25}] [expr {[lindex $plates(1) end] + 0.25}] 1.0
hwire m3 $plate_bus(2) [expr {[lindex $plates(2) 0] - 0.25}] [expr {$plate_link(2) + 0.25}] 1.0
foreach side {1 2} {
    stack $plate_link($side) $plate_bus($side) m3 m4
    link plate$side $plate_link($side) $plate_bus($side)
}

# bottom buses out to the channel
set out_link(1) [freex o1 [expr {$ring_left - 5.0}] $bot_bus(1) -1]
set out_link(2) [freex o2 [expr {$ring_right + 5.0}] $bot_bus(2) 1]
hwire m3 $bot_bus(1) [expr {$out_link(1) - 0.25}] [expr {[lindex $bottoms(1) end] + 0.25}] 1.0
hwire m3 $bot_bus(2) [expr {[lindex $bottoms(2) 0] - 0.25}] [expr {$out_link(2) + 0.25}] 1.0
foreach side {1 2} {
    stack $out_link($side) $bot_bus($side) m3 m4
    link o$side $out_link($side) $bot_bus($side)
}

# ------------------------------------------------------------------------------
# Ring resistors
# ------------------------------------------------------------------------------
# 54 equal segments of 1.41 um x 43.45 um in one guard ring: a dummy, the
# inverter's input and feedback strings interleaved, r1, r2, the limiter tap
# and a dummy. A string's links alternate between the two ends. Neighbouring
# pads are joined in metal 1. The interleaved strings skip a pad, so they are
# joined in metal 2, the input string below the pad centre and the feedback
# string above it.

set params {w 1.41 l 43.45 nx 54 guard 1 viagt 100 viagb 100}
set box [place sky130_fd_pr__res_high_po_1p41 xring $params $axis [expr {$strip_y - 4.0}] 0 0 top]
lassign $::frame rx ry
identity
set res_bottom [lindex $box 1]
set pad 22.7225
proc padx {k} { expr {$::rx + ($k - 26.5) * 1.89} }
proc pady {side} { expr {$side eq "top" ? $::ry + $::pad : $::ry - $::pad} }

proc chain {positions start nodes {lane 0}} {
    set other [expr {$start eq "top" ? "bottom" : "top"}]
    set ends {}
    for {set j 0} {$j < [llength $nodes]} {incr j} {
        set side [expr {$j % 2 ? $other : $start}]
        set net [lindex $nodes $j]
        if {$j == 0 || $j == [llength $positions]} {
            set p [lindex $positions [expr {$j ? $j - 1 : 0}]]
            dict set ends $net [list [padx $p] [pady $side]]
            continue
        }
        set a [padx [lindex $positions [expr {$j - 1}]]]
        set b [padx [lindex $positions $j]]
        set y [pady $side]
        if {abs($b - $a) < 2.0} {
            hwire m1 $y $a $b 0.5
        } else {
            set y [expr {$y + $lane}]
            via via1 $a $y
            via via1 $b $y
            hwire m2 $y $a $b 0.3
        }
    }
    return $ends
}

set ends [dict create]
set ends [dict merge $ends [chain [range 1 17 2] bottom [concat in3 [names r3 1 8] vg3] -0.5]]
set vg3_input [dict get $ends vg3]
set ends [dict merge $ends [chain [range 2 18 2] top [concat vg3 [names r4 1 8] o3] 0.5]]
set vg3_feedback [dict get $ends vg3]
set ends [dict merge $ends [chain [range 19 27] bottom [concat in1 [names r1 1 8] vg1]]]
set ends [dict merge $ends [chain [range 28 36] bottom [concat in2 [names r2 1 8] vg2]]]
set ends [dict merge $ends [chain [range 37 52] bottom [concat park ref [names rt 1 14] foot]]]

# dummies to the guard ring
foreach k {0 53} {
    foreach side {top bottom} {
        set y [pady $side]
        set edge [expr {$side eq "top" ? [lindex $box 3] - 0.2 : [lindex $box 1] + 0.2}]
        vwire m1 [padx $k] $y $edge 0.5
    }
}

# links to the channel
foreach net {vg1 vg2 foot park} {
    lassign [dict get $ends $net] x y
    stack $x $y m1 m4
    rise $net $x $y
}
set x [padx 38]
stack $x [pady top] m1 m4
rise ref $x [pady top]

# ------------------------------------------------------------------------------
# Inverter and limiter capacitors
# ------------------------------------------------------------------------------
# Below the resistors, each bottom plate's contact strip under the pad that
# feeds it. Every top plate is reached at its one contact pad, from outside
# the plate, so that no metal 4 crosses capm.

set cap_top [expr {$res_bottom - 3.0}]
proc capat {name side strip y edge} {
    set x [expr {$strip - [mimhalf $side] + 0.26}]
    mimpad $name $side $side $x $y $edge top
}

lassign [dict get $ends in3] x y
lassign [capat xc3 14 $x $cap_top south] c3plate c3y
stack $x $y m1 m4
vwire m4 $x $y [expr {$cap_top - 0.5}] 0.5
set c3east [expr {$x + 0.26}]

lassign [dict get $ends o3] x y
lassign [capat xc4 18.3 $x $cap_top south] c4plate c4y
stack $x $y m1 m4
vwire m4 $x $y [expr {$cap_top - 0.5}] 0.5
set o3_x $x
set c4west [expr {$x + 0.26 - 2 * [mimhalf 18.3]}]

# vg3: both string ends at the top, then over the resistors, down between the
# two capacitors and up to both pads
lassign $vg3_input xa ya
lassign $vg3_feedback xb yb
stack $xa $ya m1 m3
stack $xb $yb m1 m3
hwire m3 $ya $xa $xb 0.5
set down [expr {round(($c3east + $c4west) * 50.0) / 100.0}]
stack $down $ya m3 m4
set low [expr {$cap_top - 18.3 - 0.4 - 2.0}]
vwire m4 $down $ya $low 0.5
hwire m4 $low $c3plate $c4plate 0.5
vwire m4 $c3plate $low $c3y 0.5
vwire m4 $c4plate $low $c4y 0.5
set vg3_x $c4plate
set vg3_y $low

# kick: top plate under the end of r1
lassign [dict get $ends vg1] x y
set kick_x [expr {$x + 0.73}]
lassign [mimpad xck 11.4 11.4 $kick_x $cap_top north top] x pad
vwire m4 $x $y $pad 0.5
set kick_strip [expr {$kick_x + 6.63 - 0.26}]
set kick_y [expr {$cap_top - 5.9}]

# clk: knee on the top plate, bottom plate to the resistors' guard ring
set x [expr {[padx 45] + 0.945}]
set clk_x [expr {$x + 0.73}]
lassign [mimpad xclk 10 10 $clk_x $cap_top north top] x pad
rise knee $x $pad
set strip [expr {$clk_x + 5.93 - 0.26}]
set ring_y [expr {$res_bottom + 0.265}]
vwire m4 $strip [expr {$cap_top - 1.0}] $ring_y 0.5
stack $strip $ring_y m1 m4

# ==============================================================================
# Channel wiring
# ==============================================================================

set spans [dict create]
proc span {net x} {
    if {[dict exists $::spans $net]} {
        lassign [dict get $::spans $net] a b
        dict set ::spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set ::spans $net [list $x $x]
    }
}

foreach item $pins {
    lassign $item net x y
    vwire m3 $x $y $track($net) 0.3
    stack $x $track($net) m2 m3
    span $net $x
}
foreach item $links {
    lassign $item net x y
    vwire m4 $x $y $track($net) 0.5
    stack $x $track($net) m2 m4
    span $net $x
}
dict for {net extent} $spans {
    lassign $extent a b
    hwire m2 $track($net) [expr {$a - 1.2}] [expr {$b + 0.2}] 0.4
}

# clash check
set clashes 0
set taken [risers]
foreach item $taken {
    lassign $item layer net x y1 y2
    if {![clear $layer $net $x $y1 $y2 $taken]} {
        puts stderr "clash: $layer $net at x = $x from y = $y1 to $y2"
        incr clashes
    }
}
foreach row $tracks {
    if {[llength $row] < 2} continue
    lassign [dict get $spans [lindex $row 0]] a1 b1
    lassign [dict get $spans [lindex $row 1]] a2 b2
    if {$b1 + 0.8 > $a2 - 1.0} {
        puts stderr "clash: tracks [lindex $row 0] and [lindex $row 1] overlap"
        incr clashes
    }
}
if {$clashes} {
    puts stderr "kurtau_core: $clashes clashes, no layout written"
    exit 1
}

# ==============================================================================
# Ports
# ==============================================================================
# vcm has no device in the core, so its label stands on a small piece of metal
# of its own.

set vcm_x [expr {[lindex [dict get $spans vdd] 0] - 3.0}]
rect m2 [expr {$vcm_x - 0.5}] [expr {$track(vdd) - 0.2}] [expr {$vcm_x + 0.5}] [expr {$track(vdd) + 0.2}]

foreach {net index} {vdd 1 vss 2 park 4 sel_mos 5 sel_mim 6 pd 7 clamp 9 ilim 10
                     vg1 11 o1 12 vg2 13 o2 14 mid1 20 mid2 21} {
    pinlabel $net $index [expr {[lindex [dict get $spans $net] 0] - 0.8}] $track($net) m2
}
pinlabel vcm 3 $vcm_x $track(vdd) m2
pinlabel kick 8 $kick_strip $kick_y m4
pinlabel vg3 15 $vg3_x $vg3_y m4
pinlabel o3 16 $o3_x [expr {$cap_top - 0.5}] m4
foreach {net index} {in1 17 in2 18} {
    lassign [dict get $ends $net] x y
    pinlabel $net $index $x [expr {$y - 0.6}] m1
}
lassign [dict get $ends in3] x y
pinlabel in3 19 $x [expr {$y - 1.0}] m4

# ==============================================================================
# Output
# ==============================================================================

finish kurtau_core $out
exit 0
