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
# Three rows of multi-finger generator cells without rings, each cell a group
# of devices sharing diffusion: the pfet loads under the vdd rail, the input
# pair A A B B B B A A between two dummies, and the tail, mirror and switch
# row on the vss rail. Channel A between the upper rows holds the metal 2
# tracks of the load row's nets, channel B those of the input gates and the
# bias. Strips on a rail run to it in metal 1, gates and the input pair's
# strips reach their track in metal 1, every other strip in metal 3.

set y_vss   0.4
set y_low   1.4
set y_input 7.45
set y_load  15.8
set y_vdd   18.2

# name kind w l nf x row, strips left to right, gates left to right
set groups {
    {pdp     pfet_01v8     1   0.5 1 -8.395 load  {pdb vdd}
        {pd}}
    {loadp   pfet_01v8     1   0.5 6 -4.79  load  {tail vdd mirror vdd drainp vdd drainp}
        {pdb drainp drainp pdb drainp drainp}}
    {cross   pfet_01v8     1.6 0.5 4  0     load  {vdd drainp vdd drainn vdd}
        {drainn drainn drainp drainp}}
    {loadn   pfet_01v8     1   0.5 6  4.79  load  {drainn vdd drainn vdd stage vdd stage}
        {drainn drainn pdb drainn drainn pdb}}
    {invp    pfet_01v8     1   0.3 4 11.165 load  {buffer1 vdd out vdd buffer2}
        {stage buffer2 buffer2 buffer1}}
    {dummy1  nfet_01v8_lvt 2   0.5 2 -4.79  input {vss vss vss}
        {vss vss}}
    {pair    nfet_01v8_lvt 2   0.5 8  0     input {tail drainp tail drainn tail drainn tail drainp tail}
        {inp inp inn inn inn inn inp inp}}
    {dummy2  nfet_01v8_lvt 2   0.5 2  4.79  input {vss vss vss}
        {vss vss}}
    {pdn     nfet_01v8     0.5 0.5 1 -9.185 low   {vss pdb}
        {pd}}
    {offs    nfet_01v8     1   0.5 2 -7.1   low   {mirror vss ibias}
        {pd pd}}
    {tails   nfet_01v8     2   2   5  0     low   {ibias vss tail vss tail vss}
        {ibias ibias ibias ibias ibias}}
    {mirrors nfet_01v8     2   1   2  7.855 low   {mirror vss stage}
        {mirror mirror}}
    {invn    nfet_01v8     0.5 0.3 4 11.165 low   {buffer1 vss out vss buffer2}
        {stage buffer2 buffer2 buffer1}}
}

# channel, net and track height
set tracks {
    B ibias  4.2   B pd      4.8   B mirror  5.4   B inn     6.0   B inp   6.6
    A tail  10.0   A stage  10.6   A out    11.2   A buffer1 11.8  A buffer2 12.4
    A pdb   13.0   A pd     13.6   A drainp 14.4   A drainn  15.0
}
foreach {channel net y} $tracks { set track($channel,$net) $y }

# Nets that change channel do so in metal 3 at these x.
set jumps {pd -10.3 A B}

set left  -10.8
set right  13.4

# ------------------------------------------------------------------------------
# Wiring records
# ------------------------------------------------------------------------------
# Every rectangle of metal drawn here or by a generator is kept with its net,
# so that clashes between nets are found before the layout is written.

set shapes {}
proc keep {layer net x1 y1 x2 y2} {
    lappend ::shapes [list $layer $net [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] \
        [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
    rect $layer $x1 $y1 $x2 $y2
}
proc vline {layer net x y1 y2 width} {
    set h [expr {$width / 2.0}]
    keep $layer $net [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}
proc pad1 {net x y} {
    keep m1 $net [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    keep m2 $net [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    via via1 $x $y {0 0.06} {0.06 0.06}
}
proc pad2 {net x y} {
    keep m2 $net [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    keep m3 $net [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via2 $x $y {0.06 0.06} {0.11 0.11}
}

set reach {}
proc touch {channel net x} { dict lappend ::reach $channel,$net $x }

# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------
# The generator centres a cell on its diffusion and gate contacts, so the
# diffusion sits off the origin by the amounts below.

proc group {item} {
    lassign $item name kind w l nf x row strips gates
    set pfet [string match pfet* $kind]
    set low [expr {$row eq "low"}]
    set bottom [set ::y_$row]
    set shift [expr {$pfet ? 0.18 : ($low ? -0.155 : 0.155)}]
    set y0 [expr {$bottom + $w / 2.0 - $shift}]
    set top [expr {$bottom + $w}]
    set gate_y [expr {$low ? $top + 0.275 : $bottom - ($pfet ? 0.32 : 0.275)}]

    box values 0 0 0 0
    set before [cellname list children kurtau_cmp]
    magic::gencell sky130::sky130_fd_pr__$kind $name w $w l $l nf $nf guard 0 \
        topc $low botc [expr {!$low}]
    set key "$kind $w $l $nf $low"
    foreach c [cellname list children kurtau_cmp] {
        if {$c ni $before} { set ::defs($key) $c }
    }
    load $::defs($key)
    select top cell
    lassign [box values] cx cy
    load kurtau_cmp
    select cell $name
    move to [expr {[grid $x] + $cx}] [expr {[grid $y0] + $cy}]
    select clear

    set pitch [expr {$l + 0.29}]
    set k 0
    foreach net $strips {
        set sx [expr {$x + ($k - $nf / 2.0) * $pitch}]
        lappend ::shapes [list m1 $net [expr {$sx - 0.115}] $bottom [expr {$sx + 0.115}] $top]
        strip $row $net $sx $bottom $top
        incr k
    }
    set k 0
    foreach net $gates {
        set gx [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
        lappend ::shapes [list m1 $net [expr {$gx - 0.13}] [expr {$gate_y - 0.115}] \
            [expr {$gx + 0.13}] [expr {$gate_y + 0.115}]]
        gate $row $net $gx $gate_y
        incr k
    }
}

# Strips on a rail run to it. The input pair's strips rise to channel A in
# metal 1, and every other strip joins its tracks through a metal 3 column.
# A dummy's strips and gates are strapped in metal 2 and its middle strip
# drops to vss in metal 3.
proc strip {row net x bottom top} {
    set mid [expr {($bottom + $top) / 2.0}]
    if {$row eq "load" && $net eq "vdd"} { vline m1 vdd $x $top [expr {$::y_vdd + 0.4}] 0.23; return }
    if {$row eq "low" && $net eq "vss"} { vline m1 vss $x [expr {$::y_vss - 0.4}] $bottom 0.23; return }
    if {$row eq "input" && $net ne "vss"} {
        set y $::track(A,$net)
        vline m1 $net $x $top [expr {$y + 0.19}] 0.23
        pad1 $net $x $y
        touch A $net $x
        return
    }
    pad1 $net $x $mid
    if {$net eq "vss"} { return }
    set ends [list $mid]
    foreach channel {A B} {
        if {[info exists ::track($channel,$net)]} {
            set y $::track($channel,$net)
            lappend ends $y
            pad2 $net $x $y
            touch $channel $net $x
        }
    }
    pad2 $net $x $mid
    vline m3 $net $x [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] 0.3
}

# Gates reach the nearer channel in metal 1. The inverters' gates run on
# from the pfet row to their twins in the nfet row.
proc gate {row net x y} {
    if {$net eq "vss"} { pad1 vss $x $y; return }
    if {$row eq "low" && $net in {stage buffer1 buffer2}} return
    set channel [expr {$row eq "load" ? "A" : "B"}]
    set ty $::track($channel,$net)
    if {$row eq "load" && $net in {stage buffer1 buffer2}} {
        vline m1 $net $x [expr {$::y_low + 0.5 + 0.16}] $y 0.23
    } else {
        vline m1 $net $x $ty $y 0.23
    }
    pad1 $net $x $ty
    touch $channel $net $x
}

foreach item $groups { group $item }

# dummy straps and drops
foreach name {dummy1 dummy2} x {-4.79 4.79} {
    set mid [expr {$y_input + 1.0}]
    set low [expr {$y_input - 0.275}]
    keep m2 vss [expr {$x - 0.98}] [expr {$mid - 0.2}] [expr {$x + 0.98}] [expr {$mid + 0.2}]
    keep m2 vss [expr {$x - 0.585}] [expr {$low - 0.2}] [expr {$x + 0.585}] [expr {$low + 0.2}]
    pad2 vss $x $mid
    pad2 vss $x $low
    pad2 vss $x $y_vss
    vline m3 vss $x $y_vss $mid 0.3
    stack $x $y_vss m1 m2
}

# channel changes
foreach {net x from to} $jumps {
    foreach channel [list $from $to] {
        pad2 $net $x $track($channel,$net)
        touch $channel $net $x
    }
    vline m3 $net $x $track($to,$net) $track($from,$net) 0.3
}

# ------------------------------------------------------------------------------
# Tracks, rails and taps
# ------------------------------------------------------------------------------

dict for {key xs} $reach {
    lassign [split $key ,] channel net
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {$channel eq "B" && $net in {pd ibias inp inn}} { set x1 $left }
    if {$net eq "out"} { set x2 $right }
    set y $track($channel,$net)
    keep m2 $net $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc tap {diff contact y} {
    rect $diff    [expr {$::left + 0.3}] [expr {$y - 0.25}] [expr {$::right - 0.3}] [expr {$y + 0.25}]
    rect $contact [expr {$::left + 0.5}] [expr {$y - 0.085}] [expr {$::right - 0.5}] [expr {$y + 0.085}]
    rect li       [expr {$::left + 0.42}] [expr {$y - 0.085}] [expr {$::right - 0.42}] [expr {$y + 0.085}]
    rect mcon     [expr {$::left + 0.5}] [expr {$y - 0.085}] [expr {$::right - 0.5}] [expr {$y + 0.085}]
}
tap psd psc $y_vss
tap nsd nsc $y_vdd
keep m1 vss $left [expr {$y_vss - 0.4}] $right [expr {$y_vss + 0.4}]
keep m1 vdd $left [expr {$y_vdd - 0.4}] $right [expr {$y_vdd + 0.4}]
rect nwell $left [expr {$y_load - 0.9}] $right [expr {$y_vdd + 0.7}]

# ------------------------------------------------------------------------------
# Clash check
# ------------------------------------------------------------------------------

array set spacing {m1 0.14 m2 0.14 m3 0.3}
set clashes 0
set n [llength $shapes]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $shapes $i] la na ax1 ay1 ax2 ay2
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
        lassign [lindex $shapes $j] lb nb bx1 by1 bx2 by2
        if {$la ne $lb} continue
        set gap [expr {max($bx1 - $ax2, $ax1 - $bx2, $by1 - $ay2, $ay1 - $by2)}]
        if {$na eq $nb && $gap < 1e-6} continue
        if {$na eq $nb && $gap < $spacing($la) - 1e-6} {
            set y1 [expr {max($ay1, $by1)}]
            set y2 [expr {min($ay2, $by2)}]
            set x1 [expr {max($ax1, $bx1)}]
            set x2 [expr {min($ax2, $bx2)}]
            if {$y1 < $y2} {
                rect $la [expr {min($ax2, $bx2)}] $y1 [expr {max($ax1, $bx1)}] $y2
            } elseif {$x1 < $x2} {
                rect $la $x1 [expr {min($ay2, $by2)}] $x2 [expr {max($ay1, $by1)}]
            } else {
                rect $la [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]
            }
            continue
        }
        if {$gap < $spacing($la) - 1e-6} {
            puts stderr "clash: [lindex $shapes $i] with [lindex $shapes $j]"
            incr clashes
        }
    }
}
if {$clashes} {
    puts stderr "kurtau_cmp: $clashes clashes, no layout written"
    exit 1
}

# ==============================================================================
# Ports
# ==============================================================================

pinlabel vdd   1 [expr {$left + 0.3}] $y_vdd m1
pinlabel vss   2 [expr {$left + 0.3}] $y_vss m1
pinlabel pd    3 [expr {$left + 0.95}] $track(B,pd) m2
pinlabel ibias 4 [expr {$left + 0.3}] $track(B,ibias) m2
pinlabel inp   5 [expr {$left + 0.95}] $track(B,inp) m2
pinlabel inn   6 [expr {$left + 0.3}] $track(B,inn) m2
pinlabel out   7 [expr {$right - 0.3}] $track(A,out) m2

# ==============================================================================
# Output
# ==============================================================================

finish kurtau_cmp $out
exit 0
