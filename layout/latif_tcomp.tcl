# ============================================================================
# latif_tcomp.tcl   Layout of the NAND SR time comparator
# ============================================================================

# The two halves are mirrored about x = 0, with the NMOS row on y = 0, the
# PMOS row on y = yp and the gates joined by poly across the channel between
# them. Magic may print "Box tool must be present" while the generators run.

set out [lindex $argv end]
units microns
drc off

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ----------------------------------------------------------------------------
# Devices from the kit's generators
# ----------------------------------------------------------------------------

proc device {name type w l vias} {
    load $name -silent
    set params [dict merge [sg13g2::${type}_defaults] \
        [dict create w $w l $l guard 0 topc 0 botc 0 doports 0 viagate 0 viasrc $vias viadrn $vias]]
    sg13g2::${type}_draw $params
    save $name
}

# The generator's via1 on a 0.5 um stripe leaves M2 under its minimum area
# (M2.d), so the inverters get their vias from the output stacks.
device nand_n sg13_lv_nmos 1.5 0.2  100
device nand_p sg13_lv_pmos 1.5 0.2  100
device inv_n  sg13_lv_nmos 0.5 0.13 0
device inv_p  sg13_lv_pmos 1.0 0.13 0

load latif_tcomp_build -silent

proc place {name x y} {
    getcell $name child 0 0 parent ${x}um ${y}um
}

# Column x of each half: cross-coupled gate, racing input, inverter
set columns {0.29 0.87 2.0}
set yp 4.06

foreach side {-1 1} {
    lassign $columns cross input inverter
    place nand_n [expr {$side * $cross}] 0
    place nand_n [expr {$side * $input}] 0
    place nand_p [expr {$side * $cross}] $yp
    place nand_p [expr {$side * $input}] $yp
    place inv_n  [expr {$side * $inverter}] 0.5
    place inv_p  [expr {$side * $inverter}] [expr {$yp - 0.25}]
}

select top cell
flatten latif_tcomp
load latif_tcomp
cellname delete latif_tcomp_build

# ----------------------------------------------------------------------------
# Gates across the channel
# ----------------------------------------------------------------------------

foreach side {-1 1} {
    foreach x {0.29 0.87} {
        set xs [expr {$side * $x}]
        rect poly [expr {$xs - 0.1}] 0.85 [expr {$xs + 0.1}] [expr {$yp - 0.85}]
    }
    set xs [expr {$side * 2.0}]
    rect poly [expr {$xs - 0.065}] 0.65 [expr {$xs + 0.065}] [expr {$yp - 0.65}]
}

# Poly contact with M1 and via1, joined to the M2 track above it
proc gate_contact {x y} {
    square poly $x $y 0.15
    square metal1 $x $y 0.15
    square polycont $x $y 0.08
    square via1 $x $y 0.1
    square metal2 $x $y 0.15
}

# Via stack from a source or drain stripe up to M3
proc stack {x y} {
    square metal2 $x $y 0.15
    square via2 $x $y 0.1
    square metal3 $x $y 0.15
}

# ----------------------------------------------------------------------------
# Channel tracks
# ----------------------------------------------------------------------------

# Each output runs on M2 at y = 1.61 on its own side, above its racing input,
# and crosses to the opposite gate on a short segment of its own (q at 2.12,
# qb at 2.63), so that every wire next to an input is mirrored.
set track_input 1.10
set track_own   1.61
set edge        2.9

foreach {side cross} {-1 2.12  1 2.63} {
    # Racing input to the outer edge
    gate_contact [expr {$side * 0.87}] $track_input
    rect metal2 [expr {min($side * 0.87, $side * $edge)}] [expr {$track_input - 0.15}] \
        [expr {max($side * 0.87, $side * $edge)}] [expr {$track_input + 0.15}]

    # Drains up on M3 to the output's own track and its inverter
    stack [expr {$side * 0.58}] $yp
    stack [expr {$side * 1.16}] 0
    stack [expr {$side * 0.58}] $track_own
    stack [expr {$side * 1.16}] $track_own
    rect metal3 [expr {$side * 0.58 - 0.15}] $track_own [expr {$side * 0.58 + 0.15}] $yp
    rect metal3 [expr {$side * 1.16 - 0.15}] 0 [expr {$side * 1.16 + 0.15}] $track_own
    gate_contact [expr {$side * 2.0}] $track_own
    rect metal2 [expr {min($side * 2.0, $side * 0.58)}] [expr {$track_own - 0.15}] \
        [expr {max($side * 2.0, $side * 0.58)}] [expr {$track_own + 0.15}]

    # Crossing to the opposite cross-coupled gate
    stack [expr {$side * 0.58}] $cross
    gate_contact [expr {-$side * 0.29}] $cross
    rect metal2 [expr {min($side * 0.58, -$side * 0.29)}] [expr {$cross - 0.15}] \
        [expr {max($side * 0.58, -$side * 0.29)}] [expr {$cross + 0.15}]

    # Inverter output on M3
    set xo [expr {$side * 2.255}]
    foreach {y down up} [list 0.5 0.35 0.15 [expr {$yp - 0.25}] 0.15 0.35] {
        square via1 $xo $y 0.1
        rect metal2 [expr {$xo - 0.15}] [expr {$y - $down}] [expr {$xo + 0.15}] [expr {$y + $up}]
        stack $xo $y
    }
    rect metal3 [expr {$xo - 0.15}] 0.5 [expr {$xo + 0.15}] [expr {$yp - 0.25}]
}

# ----------------------------------------------------------------------------
# Rails and taps
# ----------------------------------------------------------------------------

# The substrate tap keeps its pSD 0.3 um from the NMOS gates (pSD.j), and the
# well tap its nSD 0.24 um inside the well (NW.e).
set bottom -1.15
rect psd    -$edge [expr {$bottom - 0.4}] $edge [expr {$bottom - 0.1}]
rect psc    [expr {0.2 - $edge}] [expr {$bottom - 0.33}] [expr {$edge - 0.2}] [expr {$bottom - 0.17}]
rect metal1 -$edge [expr {$bottom - 0.5}] $edge $bottom
set top [expr {$yp + 1.0}]
rect nsd    [expr {0.25 - $edge}] [expr {$top + 0.1}] [expr {$edge - 0.25}] [expr {$top + 0.4}]
rect nsc    [expr {0.35 - $edge}] [expr {$top + 0.17}] [expr {$edge - 0.35}] [expr {$top + 0.33}]
rect metal1 -$edge $top $edge [expr {$top + 0.5}]
rect nwell  -$edge [expr {$yp - 1.06}] $edge [expr {$top + 0.71}]

# Supply stripes to the rails
foreach side {-1 1} {
    set x [expr {$side * 1.745}]
    rect metal1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] 0.5
    rect metal1 [expr {$x - 0.13}] [expr {$yp - 0.25}] [expr {$x + 0.13}] $top
    set x [expr {$side * 1.16}]
    rect metal1 [expr {$x - 0.13}] $yp [expr {$x + 0.13}] $top
}
rect metal1 -0.13 $bottom 0.13 0
rect metal1 -0.13 $yp 0.13 $top

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

pin rlo metal2 -2.9 0.95 -2.6 1.25
pin rhi metal2 2.6 0.95 2.9 1.25
pin tc  metal3 -2.405 2.4 -2.105 2.7
pin vdd metal1 -0.3 [expr {$top + 0.05}] 0.3 [expr {$top + 0.45}]
pin vss metal1 -0.3 [expr {$bottom - 0.45}] 0.3 [expr {$bottom - 0.05}]

save latif_tcomp
gds write $out
quit -noprompt
