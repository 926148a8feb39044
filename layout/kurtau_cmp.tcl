# ==============================================================================
# kurtau_cmp.tcl : comparator with hysteresis from the kit's generators
# ==============================================================================

set out build/layout
file mkdir $out
drc off
units internal
cellname create kurtau_cmp
load kurtau_cmp

source layout/draw.tcl

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# One row of nfets at the bottom on the vss rail and one of pfets at the top
# on the vdd rail, each device a one-finger generator cell in its own guard
# ring. The input pair stands A B B A between two dummies on the axis x = 0,
# and the loads, cross-coupled pair and output copies are mirrored about the
# same axis above it. Every other terminal reaches its net's metal 2 track in
# the channel between the rows through a metal 3 stub.

set gap     0.4
set nfet_y  0.0
set tracks  {inp inn ibias pd tail mirror stage buffer1 buffer2 out drainp pdb drainn}
set pitch   0.8

# name kind w l drain gate source
set input_row {
    {xdum1  nfet_01v8_lvt 4 0.5 vss    vss vss}
    {xinp1  nfet_01v8_lvt 4 0.5 drainp inp tail}
    {xinn1  nfet_01v8_lvt 4 0.5 drainn inn tail}
    {xinn2  nfet_01v8_lvt 4 0.5 drainn inn tail}
    {xinp2  nfet_01v8_lvt 4 0.5 drainp inp tail}
    {xdum2  nfet_01v8_lvt 4 0.5 vss    vss vss}
}
set nfet_left {
    {xtail2   nfet_01v8 2   2   tail   ibias vss}
    {xtail1   nfet_01v8 2   2   tail   ibias vss}
    {xbias    nfet_01v8 2   2   ibias  ibias vss}
    {xoffbias nfet_01v8 1   0.5 ibias  pd    vss}
    {xpdn     nfet_01v8 0.5 0.5 pdb    pd    vss}
}
set nfet_right {
    {xtail3   nfet_01v8 2   2   tail    ibias   vss}
    {xtail4   nfet_01v8 2   2   tail    ibias   vss}
    {xoffmir  nfet_01v8 1   0.5 mirror  pd      vss}
    {xmirror  nfet_01v8 2   1   mirror  mirror  vss}
    {xsink    nfet_01v8 2   1   stage   mirror  vss}
    {xinv1n   nfet_01v8 0.5 0.3 buffer1 stage   vss}
    {xinv2n   nfet_01v8 0.5 0.3 buffer2 buffer1 vss}
    {xinv3n   nfet_01v8 1   0.3 out     buffer2 vss}
}
set load_row {
    {xoffp   pfet_01v8 1   0.5 drainp pdb    vdd}
    {xoutp   pfet_01v8 2   0.5 mirror drainp vdd}
    {xcrossp pfet_01v8 3.2 0.5 drainp drainn vdd}
    {xdiodep pfet_01v8 2   0.5 drainp drainp vdd}
    {xdioden pfet_01v8 2   0.5 drainn drainn vdd}
    {xcrossn pfet_01v8 3.2 0.5 drainn drainp vdd}
    {xoutn   pfet_01v8 2   0.5 stage  drainn vdd}
    {xoffn   pfet_01v8 1   0.5 drainn pdb    vdd}
}
set pfet_left {
    {xofftail pfet_01v8 1 0.5 tail pdb vdd}
    {xpdp     pfet_01v8 1 0.5 pdb  pd  vdd}
}
set pfet_right {
    {xoffst pfet_01v8 1 0.5 stage   pdb     vdd}
    {xinv1p pfet_01v8 1 0.3 buffer1 stage   vdd}
    {xinv2p pfet_01v8 1 0.3 buffer2 buffer1 vdd}
    {xinv3p pfet_01v8 2 0.3 out     buffer2 vdd}
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# The generator puts the source and drain contacts L + 0.29 um apart. An
# nfet's source and drain leave on metal 2 to pins left and right, its gate
# to a pin between them. A pfet's drain pin sits on its contact and its gate
# pin 0.85 um left of it, which keeps the load row's stubs 0.8 um clear of
# those of the input row under it. A pin on vdd or vss runs to its rail, any
# other joins its track.

proc footprint {l} {
    set half [expr {($l + 0.29) / 2.0}]
    list [expr {$half + 2.05}] [expr {$half + 1.15}]
}

set pins  {}
set boxes {}

proc mos {device x} {
    lassign $device name kind w l d g s
    set nfet [string match nfet* $kind]
    set y [expr {$nfet ? $::nfet_y : $::pfet_y}]
    set anchor [expr {$nfet ? "bottom" : "top"}]
    set ring [expr {$nfet ? "viagb" : "viagt"}]
    set box [place sky130_fd_pr__$kind $name [list w $w l $l nf 1 guard 1 $ring 100] $x $y 0 0 $anchor]
    lappend ::boxes [list $nfet $box]
    set x0 [expr {-($l + 0.29) / 2.0}]
    set x1 [expr {-$x0}]
    set top [expr {$w / 2.0 + ($nfet ? 0.275 : 0.32)}]
    set xg [expr {$nfet ? $x0 - 0.9 : $x1 - 0.85}]
    set xd [expr {$nfet ? $x1 + 0.9 : $x1}]

    via via1 $x0 0 {0 0.06} {0 0.06}
    via via1 $x1 0 {0 0.06} {0 0.06}
    hwire m2 0 [expr {$x0 - 2.0}] $x0 0.26
    if {$nfet} { hwire m2 0 $x1 [expr {$x1 + 1.1}] 0.26 }
    via via1 0 $top {0.06 0} {0.06 0}
    hwire m1 [expr {-$top}] -0.2 0.2 0.23
    if {$nfet} {
        hwire m2 $top $xg 0.13 0.26
    } else {
        rect m2 [expr {$xg - 0.2}] [expr {$top - 0.2}] 0.19 [expr {$top + 0.2}]
    }
    foreach {net px py} [list $s [expr {$x0 - 1.8}] 0 $g $xg $top $d $xd 0] {
        lassign [map $px $py] px py
        lappend ::pins [list $net $px $py]
    }
    identity
}

# Devices side by side from x, to the right or to the left. A pfet moves on
# in 50 nm steps until its stubs clear those already drawn.
proc lineup {devices x way} {
    foreach device $devices {
        lassign [footprint [lindex $device 3]] left right
        set x [expr {$x + $way * ($::gap + ($way > 0 ? $left : $right))}]
        if {[string match pfet* [lindex $device 1]]} {
            while {![fits $device $x]} { set x [expr {$x + $way * 0.05}] }
        }
        mos $device $x
        set x [expr {$x + $way * ($way > 0 ? $right : $left)}]
    }
    return $x
}

# rows of equal devices, mirrored about the axis
proc centred {devices} {
    set n [llength $devices]
    lassign [footprint [lindex $devices 0 3]] left right
    set step [expr {$left + $right + $::gap}]
    for {set k 0} {$k < $n} {incr k} {
        mos [lindex $devices $k] [expr {($k - ($n - 1) / 2.0) * $step}]
    }
    set x [expr {($n - 1) / 2.0 * $step}]
    list [expr {-$x - $left}] [expr {$x + $right}]
}

# ------------------------------------------------------------------------------
# Stubs
# ------------------------------------------------------------------------------
# A stub is the metal 3 from a pin to its track or rail. Stubs keep 0.8 um
# between centres where they overlap along y, those of one net too, because
# their via pads would stand too close.

proc stub {item} {
    lassign $item net x y
    switch $net {
        vss     { set end $::vss_rail }
        vdd     { set end $::vdd_rail }
        default { set end $::track($net) }
    }
    list $net $x [expr {min($y, $end)}] [expr {max($y, $end)}]
}

proc clash {a b} {
    lassign $a na xa a1 a2
    lassign $b nb xb b1 b2
    set dx [expr {abs($xa - $xb)}]
    expr {($na ne $nb || $dx > 1e-6) && $dx < 0.8 - 1e-6 && $a1 < $b2 + 0.55 && $b1 < $a2 + 0.55}
}

proc fits {device x} {
    lassign $device name kind w l d g s
    set x1 [expr {($l + 0.29) / 2.0}]
    set top [expr {$w / 2.0 + 0.32}]
    set mine [list [list $g [expr {$x + $x1 - 0.85}] [expr {$::pfet_y - 2.7 + $top}]] \
                   [list $d [expr {$x + $x1}] [expr {$::pfet_y - 2.7}]]]
    foreach new $mine {
        foreach old $::pins {
            if {[clash [stub $new] [stub $old]]} { return 0 }
        }
    }
    return 1
}

# ------------------------------------------------------------------------------
# Rows and channel
# ------------------------------------------------------------------------------

lassign [centred $input_row] from to
set nfet_left_x  [lineup $nfet_left $from -1]
set nfet_right_x [lineup $nfet_right $to 1]
set nfet_top [tcl::mathfunc::max {*}[lmap item $boxes {lindex $item 1 3}]]
set vss_rail [expr {$nfet_y + 0.265}]

set channel_y [expr {$nfet_top + 1.0}]
set k 0
foreach net $tracks {
    set track($net) [expr {$channel_y + 0.45 + $k * $pitch}]
    incr k
}
set channel_top [expr {$channel_y + $k * $pitch}]
set pfet_y [expr {$channel_top + 1.0 + 5.4}]
set vdd_rail [expr {$pfet_y - 0.265}]

lassign [centred $load_row] from to
set pfet_left_x  [lineup $pfet_left $from -1]
set pfet_right_x [lineup $pfet_right $to 1]

set left  [expr {min($nfet_left_x, $pfet_left_x) - 1.0}]
set right [expr {max($nfet_right_x, $pfet_right_x) + 1.0}]

# one well over the pfet row
set pfet_boxes [lmap item $boxes {expr {[lindex $item 0] ? [continue] : [lindex $item 1]}}]
set well_x1 [tcl::mathfunc::min {*}[lmap b $pfet_boxes {lindex $b 0}]]
set well_y1 [tcl::mathfunc::min {*}[lmap b $pfet_boxes {lindex $b 1}]]
set well_x2 [tcl::mathfunc::max {*}[lmap b $pfet_boxes {lindex $b 2}]]
rect nwell [expr {$well_x1 - 0.2}] [expr {$well_y1 - 0.2}] [expr {$well_x2 + 0.2}] [expr {$pfet_y + 0.2}]

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

set spans [dict create]
foreach item $pins {
    lassign [stub $item] net x y1 y2
    lassign $item net px py
    stack $px $py m2 m3
    vwire m3 $x $y1 $y2 0.3
    switch $net {
        vss     { stack $x $vss_rail m1 m3 }
        vdd     { stack $x $vdd_rail m1 m3 }
        default {
            stack $x $track($net) m2 m3
            dict lappend spans $net $x
        }
    }
}

set clashes 0
foreach a $pins {
    foreach b $pins {
        if {[clash [stub $a] [stub $b]]} {
            puts stderr "clash: [stub $a] with [stub $b]"
            incr clashes
        }
    }
}
if {$clashes} {
    puts stderr "kurtau_cmp: $clashes clashes, no layout written"
    exit 1
}

# tracks, those of ports out to the cell's edge
foreach net $tracks {
    set xs [dict get $spans $net]
    set a [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set b [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {$net in {inp inn ibias pd}} { set a $left }
    if {$net eq "out"} { set b $right }
    hwire m2 $track($net) $a $b 0.3
}

# rails, 1.2 um of metal 1 along the rings
rect m1 $left [expr {$vss_rail - 1.2}] $right [expr {$vss_rail + 0.145}]
rect m1 $left [expr {$vdd_rail - 0.145}] $right [expr {$vdd_rail + 1.2}]

# ==============================================================================
# Ports
# ==============================================================================

pinlabel vdd   1 [expr {$left + 0.3}] [expr {$vdd_rail + 0.6}] m1
pinlabel vss   2 [expr {$left + 0.3}] [expr {$vss_rail - 0.6}] m1
pinlabel pd    3 [expr {$left + 0.3}] $track(pd) m2
pinlabel ibias 4 [expr {$left + 0.3}] $track(ibias) m2
pinlabel inp   5 [expr {$left + 0.3}] $track(inp) m2
pinlabel inn   6 [expr {$left + 0.3}] $track(inn) m2
pinlabel out   7 [expr {$right - 0.3}] $track(out) m2

# ==============================================================================
# Output
# ==============================================================================

finish kurtau_cmp $out
exit 0
