# ==============================================================================
# kurtau_vcm.tcl : common-mode divider placed from the kit's generators
# ==============================================================================

set out build/layout
file mkdir $out
drc off
units internal
cellname create kurtau_vcm
load kurtau_vcm

source layout/draw.tcl

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# One row of 20 res_high_po stripes on a 1.17 um pitch: a dummy at each end
# and the 18 divider units between them, mirrored about the centre line. The
# short top unit (T) and one upper unit take the two centre stripes, so the
# row is three generator cells on one pitch. Upper units (U) and lower units
# (L) are joined on metal 2 over the pads, the upper string on the inner
# track and the lower string on the outer one. The short unit is the fourth
# from the switch, not the first as in the schematic. LVS merges each string,
# and the ratio depends on its total alone. The switch, the clamp and the vdd
# rail lie above the row, the vss rail below it, and the MIM at the right.

set stripes {D L U L U L U L L T U L L U L U L U L D}
set pitch   1.17
set pad     21.9975
set pad_t   20.7375
set track_a 21.4
set track_b 22.6

proc stripex {k} { expr {($k - 9.5) * $::pitch} }

set strap_l [expr {[stripex 0] - 1.2}]
set strap_r [expr {[stripex 19] + 1.2}]
set left    -13.5
set riser   13.5
set vdd_y   30.0
set vss_y   -25.5
set pd_y    28.015

# ------------------------------------------------------------------------------
# Divider row
# ------------------------------------------------------------------------------

set params {w 0.69 l 42 guard 0}
place sky130_fd_pr__res_high_po_0p69 xrow_left  [concat $params nx 9]  [stripex 4] 0 0 0 centre
place sky130_fd_pr__res_high_po_0p69 xrow_top   {w 0.69 l 39.48 guard 0 nx 1} [stripex 9] 0 0 0 centre
place sky130_fd_pr__res_high_po_0p69 xrow_right [concat $params nx 10] [stripex 14.5] 0 0 0 centre
identity

# A pad's tap onto a track. The short unit's pads lie 1.26 um inside the row,
# so a metal 2 stub carries them out to the inner track.
proc tap {k side track} {
    set y [expr {$side * $track}]
    if {[lindex $::stripes $k] eq "T"} {
        via via1 [stripex $k] [expr {$side * $::pad_t}]
        vwire m2 [stripex $k] [expr {$side * $::pad_t}] $y 0.3
    } else {
        via via1 [stripex $k] $y
    }
}

proc link {side track k1 k2} {
    tap $k1 $side $track
    tap $k2 $side $track
    hwire m2 [expr {$side * $track}] [stripex $k1] [stripex $k2] 0.3
}

# upper string, from the switch at stripe 2 to vcm at stripe 17
foreach {k1 k2} {4 6 9 10 13 15} { link 1 $track_a $k1 $k2 }
foreach {k1 k2} {2 4 6 9 10 13 15 17} { link -1 $track_a $k1 $k2 }

# lower string, from vcm at stripe 18 to vss at stripe 1
foreach {k1 k2} {3 5 7 8 11 12 14 16} { link 1 $track_b $k1 $k2 }
foreach {k1 k2} {1 3 5 7 8 11 12 14 16 18} { link -1 $track_b $k1 $k2 }

# dummies and the vss straps beside the row
foreach {k x} [list 0 $strap_l 19 $strap_r] {
    foreach side {1 -1} { hwire m1 [expr {$side * $pad}] $x [stripex $k] 0.4 }
    vwire m1 $x $vss_y 23.05 0.4
}
tap 1 1 $track_b
via via1 $strap_l $track_b
hwire m2 $track_b $strap_l [stripex 1] 0.3

# vcm tap, out to the riser
tap 17 1 $track_b
tap 18 1 $track_b
hwire m2 $track_b [stripex 17] $riser 0.3

# ------------------------------------------------------------------------------
# Supply switch
# ------------------------------------------------------------------------------
# Turned a quarter so that the 8 um gate runs along the pd line, with the
# source strip above it and the drain strip below. The gate contact comes out
# at the east end, under the pd line. Its via takes the least metal 1 that
# encloses it, because the ends of the diffusion strips lie 0.2 um away.

set sw_x      -6.0
set sw_drain  [expr {$pd_y - 0.395}]
set sw_source [expr {$pd_y + 0.395}]
set sw_gate   [expr {$sw_x + 4.14}]
place sky130_fd_pr__pfet_01v8 xsw {w 8 l 0.5 nf 1 guard 1 botc 0 viagt 100} $sw_x $pd_y 0 1 centre
identity

# drain down to stripe 2
via via1 [stripex 2] $sw_drain
vwire m2 [stripex 2] $track_a $sw_drain 0.3
via via1 [stripex 2] $track_a

# source and ring up to the vdd rail
foreach x [list [expr {$sw_x - 2.0}] [expr {$sw_x + 2.0}]] {
    via via1 $x $sw_source
    vwire m2 $x $sw_source $vdd_y 0.3
    via via1 $x $vdd_y
}
vwire m1 [expr {$sw_x + 4.655}] [expr {$pd_y + 0.5}] $vdd_y 0.23

# ------------------------------------------------------------------------------
# Power-down clamp
# ------------------------------------------------------------------------------
# Centred on the right strap, which takes its ring and source to vss. The
# device sits 0.155 um below the centre of its ring.

set clamp_y [expr {$pd_y - 0.58}]
place sky130_fd_pr__nfet_01v8 xclp {w 0.5 l 0.15 nf 1 guard 1 botc 0 viagb 100} $strap_r [expr {$clamp_y + 0.155}] 0 0 centre
identity

vwire m1 [expr {$strap_r - 0.22}] [expr {$clamp_y - 0.7}] $clamp_y 0.23
vwire m1 $strap_r 23.0 [expr {$clamp_y - 0.7}] 0.4
set drain [expr {$strap_r + 0.22}]
via via1 $drain $clamp_y {0.03 0.06} {0.06 0.06}
vwire m2 $drain $track_b $clamp_y 0.3

# ------------------------------------------------------------------------------
# pd line
# ------------------------------------------------------------------------------

via via1 $sw_gate $pd_y {0.03 0.06} {0.06 0.06}
via via1 $strap_r $pd_y {0.06 0.03} {0.06 0.06}
foreach x [list $sw_gate $strap_r] { via via2 $x $pd_y {0.06 0.06} {0.11 0.11} }
hwire m3 $pd_y $left $strap_r 0.3

# ------------------------------------------------------------------------------
# Decoupling MIM
# ------------------------------------------------------------------------------
# The top plate keeps the generator's full contact. vcm reaches it on metal 4
# from the riser, clear of capm, and the bottom plate drops to vss on metal 3.

set mim_x [expr {15.6 + 14.43}]
set mim_y 8.0
mim xdec 27 1 $mim_x $mim_y

stack $riser $track_b m2 m3
vwire m3 $riser 19.5 [expr {$vdd_y + 0.5}] 0.3
stack $riser 20.0 m3 m4
hwire m4 20.0 $riser [expr {$mim_x - 13.5}] 0.5

set mim_bottom [expr {$mim_y - 13.7}]
rect m3 [expr {$mim_x - 2.5}] [expr {$vss_y - 0.5}] [expr {$mim_x + 2.5}] $mim_bottom
foreach dx {-2.0 -1.0 0.0 1.0 2.0} {
    via via2 [expr {$mim_x + $dx}] $vss_y
    via via1 [expr {$mim_x + $dx}] $vss_y
}

# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------

set right [expr {$mim_x + 14.43}]
hwire m1 $vdd_y $left $right 1.0
hwire m1 $vss_y $left $right 1.0
rect m2 [expr {$mim_x - 2.5}] [expr {$vss_y - 0.5}] [expr {$mim_x + 2.5}] [expr {$vss_y + 0.5}]

# ==============================================================================
# Ports
# ==============================================================================

pinlabel vdd 1 [expr {$left + 0.25}] $vdd_y m1
pinlabel vss 2 [expr {$left + 0.25}] $vss_y m1
pinlabel pd  3 [expr {$left + 0.25}] $pd_y m3
pinlabel vcm 4 $riser [expr {$vdd_y + 0.25}] m3

# ==============================================================================
# Output
# ==============================================================================

finish kurtau_vcm $out
exit 0
