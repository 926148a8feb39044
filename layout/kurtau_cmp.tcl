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
# and the load row above it holds the cross-coupled pair at the axis, then
# the diodes, the power-down pull-ups and the output copies, the right half
# drawn as the mirror image of the left. The output stage's mirror and sink
# stand right of the input pair under their copies. Every other terminal
# reaches its net's metal 2 track in the channel between the rows through a
# metal 3 stub. Nets of the load row take the upper tracks and the others
# the lower ones, and nets whose spans do not overlap share a track.

set gap     0.4
set nfet_y  0.0
set pitch   0.8
set upper   {drainp drainn stage pdb buffer2}
set lower   {tail inp inn mirror ibias pd buffer1 out}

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
    {xtail3   nfet_01v8 2   2   tail   ibias vss}
    {xtail4   nfet_01v8 2   2   tail   ibias vss}
    {xbias    nfet_01v8 2   2   ibias  ibias vss}
    {xoffbias nfet_01v8 1   0.5 ibias  pd    vss}
    {xpdn     nfet_01v8 0.5 0.5 pdb    pd    vss}
}
set nfet_right {
    {xsink    nfet_01v8 2   1   stage   mirror  vss}
    {xmirror  nfet_01v8 2   1   mirror  mirror  vss}
    {xoffmir  nfet_01v8 1   0.5 mirror  pd      vss}
    {xinv1n   nfet_01v8 0.5 0.3 buffer1 stage   vss}
    {xinv2n   nfet_01v8 0.5 0.3 buffer2 buffer1 vss}
    {xinv3n   nfet_01v8 1   0.3 out     buffer2 vss}
}
set load_row {
    {xoutp   pfet_01v8 2   0.5 mirror drainp vdd}
    {xoffp   pfet_01v8 1   0.5 drainp pdb    vdd}
    {xdiodep pfet_01v8 2   0.5 drainp drainp vdd}
    {xcrossp pfet_01v8 3.2 0.5 drainp drainn vdd}
    {xcrossn pfet_01v8 3.2 0.5 drainn drainp vdd}
    {xdioden pfet_01v8 2   0.5 drainn drainn vdd}
    {xoffn   pfet_01v8 1   0.5 drainn pdb    vdd}
    {xoutn   pfet_01v8 2   0.5 stage  drainn vdd}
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
# pin 0.85 um left of it. A pin on vdd or vss runs to its rail, any other
# joins its track. A mirrored device has its pins the other way round.

proc footprint {l} {
    set half [expr {($l + 0.29) / 2.0}]
    list [expr {$half + 2.05}] [expr {$half + 1.15}]
}

# pins as net, x and y in the device's own frame
proc terminals {device} {
    lassign $device name kind w l d g s
    set nfet [string match nfet* $kind]
    set x1 [expr {($l + 0.29) / 2.0}]
    set top [expr {$w / 2.0 + ($nfet ? 0.275 : 0.32)}]
    set xg [expr {$nfet ? -$x1 - 0.9 : $x1 - 0.85}]
    set xd [expr {$nfet ? $x1 + 0.9 : $x1}]
    list $s [expr {-$x1 - 1.8}] 0 $g $xg $top $d $xd 0
}

set plan  {}
set spots {}
set pins  {}
set boxes {}

# A pfet's gate and drain pins keep 0.8 um from every pin already planned
# that is not on vss, whatever the tracks turn out to be.
proc fits {device x} {
    if {![string match pfet* [lindex $device 1]]} { return 1 }
    foreach {net px py} [lrange [terminals $device] 3 end] {
        foreach spot $::spots {
            lassign $spot other ox
            set dx [expr {abs($x + $px - $ox)}]
            if {$other ne "vss" && $dx < 0.8 - 1e-6 && ($other ne $net || $dx > 1e-6)} { return 0 }
        }
    }
    return 1
}

proc plan {device x flip} {
    lappend ::plan [list $device $x $flip]
    foreach {net px py} [terminals $device] {
        lappend ::spots [list $net [expr {$flip ? $x - $px : $x + $px}]]
    }
}

# Devices side by side from x, to the right or to the left. A pfet moves on
# in 50 nm steps until its pins clear those already planned.
proc lineup {devices x way} {
    foreach device $devices {
        lassign [footprint [lindex $device 3]] left right
        set x [expr {$x + $way * ($::gap + ($way > 0 ? $left : $right))}]
        while {![fits $device $x]} { set x [expr {$x + $way * 0.05}] }
        plan $device $x 0
        set x [expr {$x + $way * ($way > 0 ? $right : $left)}]
    }
    return $x
}

# rows of equal steps, the right half mirrored
proc centred {devices} {
    set n [llength $devices]
    lassign [footprint [lindex $devices 0 3]] left right
    set step [expr {$left + $right + $::gap}]
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {($k - ($n - 1) / 2.0) * $step}]
        plan [lindex $devices $k] $x [expr {$x > 0}]
    }
    expr {($n - 1) / 2.0 * $step + $left}
}

proc mos {device x flip} {
    lassign $device name kind w l d g s
    set nfet [string match nfet* $kind]
    set y [expr {$nfet ? $::nfet_y : $::pfet_y}]
    set anchor [expr {$nfet ? "bottom" : "top"}]
    set ring [expr {$nfet ? "viagb" : "viagt"}]
    set box [place sky130_fd_pr__$kind $name [list w $w l $l nf 1 guard 1 $ring 100] $x $y $flip 0 $anchor]
    lappend ::boxes [list $nfet $box]
    lassign [terminals $device] - xs - - xg top - xd
    set x1 [expr {($l + 0.29) / 2.0}]

    via via1 [expr {-$x1}] 0 {0 0.06} {0 0.06}
    via via1 $x1 0 {0 0.06} {0 0.06}
    hwire m2 0 [expr {-$x1 - 2.0}] [expr {-$x1}] 0.26
    if {$nfet} { hwire m2 0 $x1 [expr {$x1 + 1.1}] 0.26 }
    via via1 0 $top {0.06 0} {0.06 0}
    hwire m1 [expr {-$top}] -0.2 0.2 0.23
    if {$nfet} {
        hwire m2 $top $xg 0.13 0.26
    } else {
        rect m2 [expr {$xg - 0.2}] [expr {$top - 0.2}] 0.19 [expr {$top + 0.2}]
    }
    foreach {net px py} [terminals $device] {
        lappend ::pins [list $net {*}[map $px $py]]
    }
    identity
}

# ------------------------------------------------------------------------------
# Rows and channel
# ------------------------------------------------------------------------------

set edge [centred $input_row]
set nfet_left_x  [lineup $nfet_left [expr {-$edge}] -1]
set nfet_right_x [lineup $nfet_right $edge 1]
set edge [centred $load_row]
set pfet_left_x  [lineup $pfet_left [expr {-$edge}] -1]
set pfet_right_x [lineup $pfet_right $edge 1]
set left  [expr {min($nfet_left_x, $pfet_left_x) - 1.0}]
set right [expr {max($nfet_right_x, $pfet_right_x) + 1.0}]

# Tracks are packed from the top for the upper nets and from the bottom for
# the lower ones. Ports run out to the cell's edge.
foreach spot $spots {
    lassign $spot net x
    if {$net ni {vdd vss}} { dict lappend reach $net $x }
}
proc span {net} {
    set xs [dict get $::reach $net]
    set a [expr {$net in {inp inn ibias pd} ? $::left : [tcl::mathfunc::min {*}$xs] - 0.2}]
    set b [expr {$net eq "out" ? $::right : [tcl::mathfunc::max {*}$xs] + 0.2}]
    list $a $b
}
proc pack {nets} {
    set rows {}
    foreach net $nets {
        lassign [span $net] a b
        for {set k 0} {$k < [llength $rows]} {incr k} {
            set free 1
            foreach other [lindex $rows $k] {
                lassign [span $other] c d
                if {$a < $d + 0.6 && $c < $b + 0.6} { set free 0 }
            }
            if {$free} break
        }
        if {$k == [llength $rows]} { lappend rows {} }
        lset rows $k end+1 $net
    }
    return $rows
}
set rows [concat [pack $lower] [lreverse [pack $upper]]]

proc draw {kind} {
    foreach item $::plan {
        lassign $item device x flip
        if {[string match $kind* [lindex $device 1]]} { mos $device $x $flip }
    }
}

draw nfet
set nfet_top [tcl::mathfunc::max {*}[lmap item $boxes {lindex $item 1 3}]]
set vss_rail [expr {$nfet_y + 0.265}]

set channel_y [expr {$nfet_top + 1.0}]
set k 0
foreach row $rows {
    foreach net $row { set track($net) [expr {$channel_y + 0.45 + $k * $pitch}] }
    incr k
}
set channel_top [expr {$channel_y + $k * $pitch}]
set pfet_y [expr {$channel_top + 1.0 + 5.4}]
set vdd_rail [expr {$pfet_y - 0.265}]

draw pfet

# one well over the pfet row
set pfet_boxes [lmap item $boxes {expr {[lindex $item 0] ? [continue] : [lindex $item 1]}}]
set well_x1 [tcl::mathfunc::min {*}[lmap b $pfet_boxes {lindex $b 0}]]
set well_y1 [tcl::mathfunc::min {*}[lmap b $pfet_boxes {lindex $b 1}]]
set well_x2 [tcl::mathfunc::max {*}[lmap b $pfet_boxes {lindex $b 2}]]
rect nwell [expr {$well_x1 - 0.2}] [expr {$well_y1 - 0.2}] [expr {$well_x2 + 0.2}] [expr {$pfet_y + 0.2}]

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

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------

foreach item $pins {
    lassign [stub $item] net x y1 y2
    lassign $item net px py
    stack $px $py m2 m3
    vwire m3 $x $y1 $y2 0.3
    switch $net {
        vss     { stack $x $vss_rail m1 m3 }
        vdd     { stack $x $vdd_rail m1 m3 }
        default { stack $x $track($net) m2 m3 }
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

# tracks
foreach net [concat $upper $lower] {
    hwire m2 $track($net) {*}[span $net] 0.3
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
