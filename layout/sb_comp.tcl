# ------------------------------------------------------------------------------
# sb_comp.tcl  Magic layout of the Miller compensation
# ------------------------------------------------------------------------------
#
# Run from build/layout/sb_comp. Coordinates are in um, with the origin at the
# lower left corner of the cell. The bottom edge faces the core.

drc off
load sb_comp -silent

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The generator's 2 x 2 array of square units spans 2 unit + 4.92 by
# 2 unit + 2.0 um of metal 3 about its centre, and each column's top plates
# come out 0.6 um beyond it on metal 4, at the offsets below from the centre.
set unit     14.4
set plateW   [expr {2 * $unit + 4.92}]
set plateH   [expr {2 * $unit + 2.0}]
set columnL  [expr {-($unit / 2.0 + 2.26)}]
set columnR  [expr {$unit / 2.0 + 0.80}]
set capX     [expr {$plateW / 2.0}]
set capY     [expr {2.4 + $plateH / 2.0}]
set resX     [expr {$plateW + 3.39}]
set rzLength 8
set resY     [expr {$rzLength / 2.0 + 5.0}]
set strap    [expr {$resX + 3.7}]
set top      [expr {2.4 + $plateH + 0.6}]

set plateB   [expr {$capY - $plateH / 2.0}]
set plateR   [expr {$capX + $plateW / 2.0}]
set xN1A     [expr {$capX + $columnL}]
set xBar     [expr {$capX + $columnR + 0.26}]
set xX       $resX
set yRZ      [expr {$resY + $rzLength / 2.0 + 1.0}]
set yX       [expr {$resY - $rzLength / 2.0 - 1.0}]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# one kit generator cell, kept as a definition to place
proc generate {device name values} {
    box 0 0 0 0
    magic::gencell sky130::$device $name \
        {*}[dict merge [sky130::${device}_defaults] $values]
    set def [instance list celldef $name]
    select cell $name
    delete
    return $def
}

# CC as four units
set cap [generate sky130_fd_pr__cap_mim_m3_1 proto_cap \
    [list w $unit l $unit nx 2 ny 2 bconnect 0 tconnect 1]]
place $cap CC $capX $capY

# RZ as the middle strip, a dummy strip on each side, in a substrate ring
set res [generate sky130_fd_pr__res_high_po_1p41 proto_res \
    [list w 1.41 l $rzLength nx 3 hv_guard 1]]
place $res RZ $resX $resY

# ------------------------------------------------------------------------------
# Plates
# ------------------------------------------------------------------------------

# one metal 3 plate under all four units
rect m3 0.0 $plateB $plateR [expr {$plateB + $plateH}]

# top plates: the generator joins each column, this bar joins the columns.
# The N1A landing sits 1.4 um below the units, clear of capm.11.
rect m4 [expr {$xN1A - 0.26}] 1.3 $xBar 1.9
rect m4 [expr {$xN1A - 0.26}] 0.72 [expr {$xN1A + 0.26}] 1.9
rect m3 [expr {$xN1A - 0.6}] 0.0 [expr {$xN1A + 0.6}] 1.2
rect via3 [expr {$xN1A - 0.16}] 0.8 [expr {$xN1A + 0.16}] 1.12

# ------------------------------------------------------------------------------
# Resistor ends
# ------------------------------------------------------------------------------

# RZ from the plate edge to the upper end of the middle strip
rect m3 [expr {$plateR - 1.0}] [expr {$yRZ - 1.0}] [expr {$resX + 0.2}] $yRZ
rect m2 [expr {$resX - 0.3}] [expr {$yRZ - 0.8}] [expr {$resX + 0.3}] [expr {$yRZ + 0.8}]
via1 $resX [expr {$yRZ + 0.5}]
via2 $resX [expr {$yRZ - 0.5}]

# X from the lower end down to its landing
rect m3 [expr {$xX - 0.6}] 0.0 [expr {$xX + 0.6}] [expr {$yX + 0.8}]
rect m2 [expr {$resX - 0.3}] [expr {$yX - 0.8}] [expr {$resX + 0.3}] [expr {$yX + 0.8}]
via1 $resX [expr {$yX - 0.5}]
via2 $resX [expr {$yX + 0.5}]

# dummy strips: both ends on the ring
foreach side {-1 1} {
    set inner [expr {$resX + $side * 2.5}]
    set ring  [expr {$resX + $side * 3.2}]
    foreach y [list $yRZ $yX] {
        rect li [expr {min($inner, $ring)}] [expr {$y - 0.3}] [expr {max($inner, $ring)}] [expr {$y + 0.3}]
    }
}

# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------

# VSS strap on the right edge, joined to the ring in local interconnect. The
# tap stops 0.2 um short of the cell boundary, so that its high-voltage marker
# stays inside it.
tap p $strap 0.2 [expr {$strap + 1.8}] [expr {$top - 0.2}]
foreach layer {m1 m2 m3} {
    rect $layer $strap 0.0 [expr {$strap + 2.0}] $top
}
rect via1 [expr {$strap + 0.2}] 0.2 [expr {$strap + 1.8}] [expr {$top - 0.2}]
rect via2 [expr {$strap + 0.2}] 0.2 [expr {$strap + 1.8}] [expr {$top - 0.2}]
foreach y [list [expr {$resY - 2.0}] $resY [expr {$resY + 2.0}]] {
    rect li [expr {$resX + 3.2}] [expr {$y - 0.3}] [expr {$strap + 0.5}] [expr {$y + 0.3}]
}

# ------------------------------------------------------------------------------
# Labels: ports in subcircuit order, then inner nets
# ------------------------------------------------------------------------------

pin X   metal3 $xX 0.6 1
pin N1A metal3 $xN1A 0.6 2
pin VSS metal3 [expr {$strap + 1.0}] [expr {$top / 2.0}] 3
pin RZ  metal3 [expr {$plateR + 1.2}] [expr {$yRZ - 0.5}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

writeall force
gds write sb_comp.gds
quit -noprompt
