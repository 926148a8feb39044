# ==============================================================================
# kurtau_ota.tcl : two-stage Miller OTA placed from the kit's generators
# ==============================================================================

set out build/layout
file mkdir $out
drc off
units internal
cellname create kurtau_ota
load kurtau_ota

source layout/draw.tcl

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# The bias mirror runs along the bottom over the vss rail, the input pair sits
# above it at the left with the pfet row higher up, and the Miller capacitor
# fills the right. Both nmos rows share diffusion between fingers, so every
# drain strip serves two fingers of one device. Tracks are metal 2 over the
# diffusion, vertical links metal 3. Rz lies across the channel between the
# pair and the pfet row, where first meets the driver's gate.

set edge    26.485
set xi      -12.9
set yi      5.64
set yp      19.9
set xl      -14.5
set xd      -5.9
set xr      -3.05
set yr      12.0
set cc_side 21.3
set xc      [expr {3.325 + [mimhalf $cc_side]}]
set yc      [expr {2.3 + $cc_side / 2.0 + 0.2}]

# ------------------------------------------------------------------------------
# Wiring helpers
# ------------------------------------------------------------------------------

proc strip {x y} { via via1 $x $y {0 0.06} {0 0.06} }
proc gate {x y}  { via via1 $x $y {0.06 0} {0.06 0} }

# metal 3 link between two metal 2 points on one vertical
proc drop {x y1 y2} {
    stack $x $y1 m2 m3
    stack $x $y2 m2 m3
    vwire m3 $x $y1 $y2 0.3
}

# A dummy finger ties its source, drain and gate to its own guard ring: li
# across both strips to the ring, and metal 1 from the top gate pad down to
# the right strip.
proc dummy {name kind w l x y} {
    place sky130_fd_pr__$kind $name [list w $w l $l nf 1 guard 1 viagb 100] $x $y 0 0 centre
    set half [expr {($l + 0.29) / 2.0}]
    rect li [expr {-$half - 0.57}] -0.2 [expr {$half + 0.57}] 0.2
    rect m1 [expr {$half - 0.445}] [expr {$w / 2.0 - 0.3}] [expr {$half + 0.115}] [expr {$w / 2.0 + 0.39}]
    identity
}

# Small one-finger device: source to its ring in li, drain via on the right
# strip, gate via on the top pad, and metal 1 added to the bottom pad for its
# minimum area. Returns the drain, the gate and the y of the metal 1 ring side.
proc small {name kind w l x y} {
    set pfet [string match pfet* $kind]
    set params [list w $w l $l nf 1 guard 1 [expr {$pfet ? "viagt" : "viagb"}] 100]
    place sky130_fd_pr__$kind $name $params $x $y 0 0 centre
    identity
    set half [expr {($l + 0.29) / 2.0}]
    set pad  [expr {$w / 2.0 + ($pfet ? 0.32 : 0.275)}]
    rect li [expr {$x - $half - 0.655}] [expr {$y - 0.2}] [expr {$x - $half}] [expr {$y + 0.2}]
    strip [expr {$x + $half}] $y
    gate $x [expr {$y + $pad}]
    rect m1 [expr {$x - 0.23}] [expr {$y - $pad - 0.115}] [expr {$x + 0.23}] [expr {$y - $pad + 0.115}]
    list [expr {$x + $half}] $y $x [expr {$y + $pad}] [expr {$y + ($pfet ? 1 : -1) * ($w / 2.0 + 0.83)}]
}

# ------------------------------------------------------------------------------
# Bias mirror
# ------------------------------------------------------------------------------
# 36 units of 2/1 on one diffusion. Even strips are drains: the two end
# strips and the pairs between them read T S S T S S T S S B and mirror about
# the bias pair in the centre. Odd strips are vss. The bias strip joins the
# gate bar in metal 1.

set pattern {T S S T S S T S S B S S T S S T S S T}
place sky130_fd_pr__nfet_01v8 xmirror {w 2 l 1 nf 36 guard 1 viagb 100} 0 0 0 0 centre
for {set k 0} {$k <= 36} {incr k} {
    set x [expr {-23.22 + 1.29 * $k}]
    switch [expr {$k % 2 ? "V" : [lindex $pattern [expr {$k / 2}]]}] {
        V { strip $x -0.6 }
        T { strip $x 0.6 }
        S { strip $x 0 }
        B { rect m1 -0.115 -1.39 0.115 -0.9 }
    }
}
hwire m1 -1.275 -23.055 23.055 0.23
foreach y {0.6 0} { hwire m2 $y -23.22 23.22 0.3 }
hwire m2 -0.6 -24.36 24.36 0.3
identity
foreach side {-1 1} {
    dummy xdum[expr {$side < 0 ? 3 : 4}] nfet_01v8 2 1 [expr {$side * 25.005}] 0
    set x [expr {$side * 24.36}]
    via via1 $x -0.6
    vwire m2 $x -2.4 -0.6 0.3
    via via1 $x -2.4
}
hwire m1 -2.335 [expr {-$edge}] $edge 1.33

# ibias from the gate bar to the left edge and up to its clamp
via via1 -22.575 -1.275 {0.06 0} {0.06 0.06}
stack -22.575 -1.275 m2 m3
hwire m3 -1.275 [expr {-$edge}] -19.45 0.3
vwire m3 -19.6 -1.275 11.0 0.3

# ------------------------------------------------------------------------------
# Input pair
# ------------------------------------------------------------------------------
# 16 fingers of 5/1 on one diffusion, drains on the odd strips in the order
# A B B A B A A B (A the inp side), so the fingers read AABBBBAABBAAAABB.
# Both sides have their centroid at the middle and one finger at an end of
# the diffusion, and each side is the mirror image of the other. Sources are
# the even strips. inp gates are tapped at the top pads and inn gates at the
# bottom pads.

set drains {A B B A B A A B}
place sky130_fd_pr__nfet_01v8_lvt xpair {w 5 l 1 nf 16 guard 1 viagb 100} $xi $yi 0 0 centre
for {set k 0} {$k <= 16} {incr k} {
    set x [expr {-10.32 + 1.29 * $k}]
    if {$k % 2 == 0} {
        strip $x -1.5
        continue
    }
    set inp [expr {[lindex $drains [expr {($k - 1) / 2}]] eq "A"}]
    strip $x [expr {$inp ? 0.3 : 1.5}]
    foreach finger [list [expr {$x - 0.645}] [expr {$x + 0.645}]] {
        gate $finger [expr {$inp ? 2.775 : -2.775}]
    }
}
foreach {y x1 x2} {-1.5 -10.32 10.32 0.3 -9.03 6.45 1.5 -7.74 9.03} { hwire m2 $y $x1 $x2 0.3 }
identity
hwire m2 [expr {$yi + 2.775}] [expr {-$edge}] [expr {$xi + 7.095}] 0.3
hwire m2 [expr {$yi - 2.775}] [expr {-$edge}] [expr {$xi + 9.675}] 0.3
dummy xdum1 nfet_01v8_lvt 5 1 [expr {$xi - 12.105}] $yi
dummy xdum2 nfet_01v8_lvt 5 1 [expr {$xi + 12.105}] $yi
set ring_top [expr {$yi + 3.285}]

# lower ring barred in metal 1 and tied to the mirror's ring, tail at the centre
hwire m1 [expr {$yi - 3.285}] [expr {$xi - 13.3}] [expr {$xi + 13.3}] 0.23
foreach x [list [expr {$xi - 12.105}] [expr {$xi + 12.105}]] {
    vwire m1 $x 1.785 [expr {$yi - 3.285}] 0.23
    via mcon $x 1.785
}
drop $xi 0.6 [expr {$yi - 1.5}]

# ------------------------------------------------------------------------------
# Mirror load and driver
# ------------------------------------------------------------------------------
# The load is one pfet of two fingers on a shared vdd strip, mir on the left
# strip and first on the right, gates joined to mir at the bottom pads. The
# driver's six fingers put out on the odd strips and vdd on the even ones.

place sky130_fd_pr__pfet_01v8_lvt xload {w 9 l 0.8 nf 2 guard 1 viagt 100} $xl $yp 0 0 centre
hwire m1 -4.82 -0.945 0.945 0.23
rect m1 -1.205 -4.935 -0.9 -4.4
strip 0 2.5
vwire m2 0 2.5 5.33 0.3
via via1 0 5.33
identity
set mir_x   [expr {$xl - 1.09}]
set first_x [expr {$xl + 1.09}]
strip $mir_x 16.2
strip $first_x 16.2
drop $mir_x [expr {$yi + 1.5}] 16.2
drop $first_x [expr {$yi + 0.3}] 16.2

place sky130_fd_pr__pfet_01v8_lvt xdriver {w 8.4 l 0.5 nf 6 guard 1 viagt 100} $xd $yp 0 0 centre
for {set k 0} {$k <= 6} {incr k} {
    strip [expr {-2.37 + 0.79 * $k}] [expr {$k % 2 ? 0 : 2.5}]
}
hwire m1 -4.52 -2.225 2.225 0.23
hwire m2 0 -1.58 5.7 0.3
hwire m2 2.5 -2.37 2.37 0.3
vwire m2 0 2.5 5.03 0.3
via via1 0 5.03
gate -0.395 -4.52
identity

# first along the channel to Rz and up to the driver's gate bar
hwire m3 $yr [expr {$first_x - 0.15}] [expr {$xr - 3.1}] 0.3
drop [expr {$xd - 0.395}] $yr [expr {$yp - 4.52}]

# ------------------------------------------------------------------------------
# Power-down devices
# ------------------------------------------------------------------------------
# The inverter and the ibias clamp stand at the left, and each pfet clamp sits
# by the node that it pulls to vdd. pdb runs along the pfet row on metal 2 and
# pd up the left side on metal 3.

set pdb_y 17.5
lassign [small xpdn nfet_01v8 0.5 0.5 -25.0 11.0] dx dy gx pd_low
hwire m2 $dy $dx -23.85 0.26
vwire m2 -24.0 $dy $pdb_y 0.3
lassign [small xoff1 nfet_01v8 0.5 0.15 -22.0 11.0] dx dy gx gy
hwire m2 $dy $dx -19.45 0.26
stack -19.6 11.0 m2 m3
foreach x {-25.0 -22.0} {
    stack $x $gy m2 m3
    vwire m1 $x $ring_top 9.965 0.23
    via mcon $x $ring_top
}
hwire m3 $gy -25.15 -21.85 0.3

lassign [small xpdp pfet_01v8 1 0.5 -25.0 16.2] dx dy gx gy ring
hwire m2 $dy $dx -23.85 0.26
stack $gx $gy m2 m3
vwire m3 -25.0 $pd_low $gy 0.3
hwire m3 14.0 [expr {-$edge}] -24.85 0.3
vwire m1 -25.0 $ring 25.5 0.23

# clamps: name, x, and the x and y where the net's line is met
foreach {name x to y} [list xoff4 -21.5 -20.6 [expr {$yi - 1.5}] xoff2 -18.5 $mir_x 16.2 \
                           xoff3 -11.0 -10.2 $yr xoff5 -1.0 -0.2 $yp] {
    lassign [small $name pfet_01v8 0.5 0.15 $x 16.2] dx dy gx gy ring
    vwire m2 $gx $gy $pdb_y 0.26
    vwire m1 $x $ring 25.5 0.23
    hwire m2 $dy $dx [expr {$to + 0.15}] 0.26
    drop $to $dy $y
}
hwire m2 $pdb_y -24.15 -0.87 0.3

# ------------------------------------------------------------------------------
# Zero resistor and Miller capacitor
# ------------------------------------------------------------------------------
# The capacitor's top contact is cut back to one pad at its south edge, so no
# metal 4 lies over its plate, and zero runs to it on metal 4 below the plate
# from Rz's right end. The bottom plate is out. It meets the driver's line at
# its left edge and the mirror's out track through two metal 3 drops.

place sky130_fd_pr__res_high_po_0p35 xrz {w 0.35 l 4.5 guard 1} $xr $yr 0 1 centre
identity
stack [expr {$xr - 3.25}] $yr m1 m3
stack [expr {$xr + 3.25}] $yr m1 m4
vwire m1 $xr $ring_top [expr {$yr - 0.74}] 0.23
via mcon $xr [expr {$yr - 0.74}]
via mcon $xr $ring_top

lassign [mimpad xcc $cc_side $cc_side $xc $yc south] px py
set zy [expr {$yc - $cc_side / 2.0 - 0.9}]
vwire m4 $px [expr {$py + 0.2}] $zy 0.4
hwire m4 $zy [expr {$xr + 3.0}] [expr {$px + 0.2}] 0.5
vwire m4 [expr {$xr + 3.25}] $zy [expr {$yr + 0.25}] 0.5
hwire m3 $yp -0.35 [expr {$xc - 10.0}] 0.5
foreach x {8.0 20.0} {
    stack $x 0 m2 m3
    vwire m3 $x 0 [expr {$yc - 8.0}] 0.5
}

# ------------------------------------------------------------------------------
# Well and rails
# ------------------------------------------------------------------------------

rect nwell -26.4 14.2 0.3 25.6
hwire m1 25.7 [expr {-$edge}] $edge 1.0
vwire m1 $xd 24.9 25.5 0.5

# ==============================================================================
# Ports
# ==============================================================================

set left [expr {-$edge + 0.25}]
pinlabel vdd   1 $left 25.7 m1
pinlabel vss   2 $left -2.4 m1
pinlabel pd    3 $left 14.0 m3
pinlabel ibias 4 $left -1.275 m3
pinlabel inp   5 $left [expr {$yi + 2.775}] m2
pinlabel inn   6 $left [expr {$yi - 2.775}] m2
pinlabel out   7 [expr {$xc + [mimhalf $cc_side] - 0.26}] $yc m4

# ==============================================================================
# Output
# ==============================================================================

finish kurtau_ota $out
exit 0
