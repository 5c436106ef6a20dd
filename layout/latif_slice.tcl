# ============================================================================
# latif_slice.tcl   Layout of two comparators and their time comparator
# ============================================================================

# ----------------------------------------------------------------------------
# Device sizes: total width (um), length (um), fingers
# ----------------------------------------------------------------------------

set size(isolation_n) {0.75 0.4  1}
set size(isolation_p) {2    0.13 1}
set size(dummy_n)     {0.38 0.4  1}
set size(dummy_p)     {1    0.13 1}
set size(pair)        {16   0.5  8}
set size(tail)        {8    1    2}
set size(footer)      {4    0.13 2}
set size(latch_n)     {4    0.4  2}
set size(latch_p)     {2    0.2  1}
set size(reset)       {1    0.13 1}
set size(inverter_n)  {0.5  0.13 1}
set size(inverter_p)  {1    0.13 1}
set size(nand_n)      {0.5  0.13 1}
set size(nand_p)      {1    0.13 1}
set size(buffer_n)    {2    0.13 2}
set size(buffer_p)    {4    0.13 2}
set size(gate_cap)    {4.6  4.6}
set size(push_cap)    {3.65 3.65}

# ----------------------------------------------------------------------------
# Floor plan (um)
# ----------------------------------------------------------------------------

# Each comparator is drawn about its own axis at x = 0: NMOS row, routing
# channel, PMOS row, gate capacitors. The NMOS diffusions end at nmos_top,
# high enough that the time comparator fits under the channel between the
# two comparators, with its ground rail on theirs.
set nmos_top     5.6
set track_pitch  0.6
set track_half   0.1
set gap          1.2
set tcomp_half   2.9
set tcomp_lift   1.65

set out [lindex $argv end]
set tcomp_gds [file join [file dirname $out] latif_tcomp.gds]
units microns
drc off

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vline {layer x y1 y2} {
    rect $layer [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

proc hline {layer y x1 x2 {half 0.15}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# Via stacks; the Metal2 and Metal3 pads are long enough for the minimum area
proc stack {x y from to {dir 1}} {
    set layers {metal1 metal2 metal3 metal4 metal5}
    for {set level $from} {$level < $to} {incr level} {
        square via$level $x $y 0.1
        if {$level > $from} {
            set metal [lindex $layers [expr {$level - 1}]]
            rect $metal [expr {$x - 0.1}] [expr {min($y - $dir * 0.15, $y + $dir * 0.65)}] \
                [expr {$x + 0.1}] [expr {max($y - $dir * 0.15, $y + $dir * 0.65)}]
        }
    }
}

# ----------------------------------------------------------------------------
# Devices from the kit's generators
# ----------------------------------------------------------------------------

# Each size is drawn once with its gates open and placed as a subcell,
# flattened later. The gates of a device are joined by a poly bar beyond
# the diffusion on the channel side.
proc generated {type w l nf} {
    set name [string map {. p} "${type}_${w}_${l}_${nf}"]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        load $name -silent
        set params [dict merge [sg13g2::${type}_defaults] \
            [dict create w $w l $l nf $nf guard 0 topc 0 botc 0 doports 0 \
                 viagate 0 viasrc 0 viadrn 0]]
        sg13g2::${type}_draw $params
        save $name
    }
    return $name
}

proc pitch {l} { expr {$l + 0.38} }

# Left and right edges of a device about its centre. A contact "left" or
# "right" sits beside the outer stripe; a numbered one on that finger.
proc extent {l nf contacts} {
    set half [expr {$nf * [pitch $l] / 2.0}]
    set left [expr {-$half}]
    set right $half
    if {"left" in $contacts}  { set left  [expr {-$half - 0.5}] }
    if {"right" in $contacts} { set right [expr {$half + 0.5}] }
    list [expr {$left - 0.3}] [expr {$right + 0.3}]
}

# Terminals for the router: net, x, row (n, p) and kind (diffusion, gate)
set terminals {}
set drawing 0

proc mos {row x w l nf regions gates} {
    global nmos_top pmos_bottom terminals drawing
    set p [pitch $l]
    set half [expr {$nf * $p / 2.0}]
    if {$row eq "n"} {
        set type sg13_lv_nmos
        set edge $nmos_top
        set yc [expr {$edge - $w / 2.0}]
        set dir 1
    } else {
        set type sg13_lv_pmos
        set edge $pmos_bottom
        set yc [expr {$edge + $w / 2.0}]
        set dir -1
    }
    if {$drawing} {
        set cell [generated $type $w $l $nf]
        load latif_strongarm_build
        getcell $cell child 0 0 parent ${x}um ${yc}um
    }

    # Diffusion stripes
    for {set j 0} {$j <= $nf} {incr j} {
        lappend terminals [list [lindex $regions $j] [expr {$x - $half + $j * $p}] $row diffusion $w]
    }

    # Gate bars and contacts
    set bar1 [expr {$edge + $dir * 0.2}]
    set bar2 [expr {$edge + $dir * 0.5}]
    set ybar [expr {($bar1 + $bar2) / 2.0}]
    foreach group $gates {
        lassign $group net fingers contacts

        # One bar for each run of adjacent fingers, with its own contacts
        set runs {}
        foreach i [lsort -integer $fingers] {
            if {[llength $runs] && [lindex $runs end end] == $i - 1} {
                lset runs end [concat [lindex $runs end] $i]
            } else {
                lappend runs $i
            }
        }
        foreach run $runs {
            set xs {}
            foreach i $run {
                set xg [expr {$x - $half + ($i + 0.5) * $p}]
                lappend xs [expr {$xg - $l / 2.0}] [expr {$xg + $l / 2.0}]
                if {$drawing} {
                    rect poly [expr {$xg - $l / 2.0}] [expr {min($edge, $bar1)}] \
                        [expr {$xg + $l / 2.0}] [expr {max($edge, $bar1)}]
                }
            }
            foreach contact $contacts {
                switch $contact {
                    left    { set xc [expr {$x - $half - 0.5}] }
                    right   { set xc [expr {$x + $half + 0.5}] }
                    default {
                        if {$contact ni $run} continue
                        set xc [expr {$x - $half + ($contact + 0.5) * $p}]
                    }
                }
                lappend xs [expr {$xc - 0.15}] [expr {$xc + 0.15}]
                lappend terminals [list $net $xc $row gate]
                if {$drawing} {
                    square poly $xc $ybar 0.15
                    square polycont $xc $ybar 0.08
                    square metal1 $xc $ybar 0.15
                }
            }
            if {$drawing} {
                rect poly [tcl::mathfunc::min {*}$xs] [expr {min($bar1, $bar2)}] \
                    [tcl::mathfunc::max {*}$xs] [expr {max($bar1, $bar2)}]
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Comparator rows
# ----------------------------------------------------------------------------

proc sized {key} {
    global size
    lassign $size($key) w l ng
    list [expr {double($w) / $ng}] $l $ng
}

proc regions {source drain nf} {
    set nets {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend nets [expr {$j % 2 ? $drain : $source}]
    }
    return $nets
}

proc mirror_net {net} {
    set map {outn outp outp outn xp xm xm xp gp gm gm gp inp inm inm inp
             th thb thb th rna rnb rnb rna}
    if {[dict exists $map $net]} { return [dict get $map $net] }
    return $net
}

# Left half of each row from the outer edge in: size, gate, source, drain,
# and "half" for a device split into two mirrored halves. The right half is
# its mirror image with outn and outp, xp and xm, gp and gm exchanged. The
# hold-side dummies have no mirror image; the ready buffer takes their
# places on the right, on the inner side of the slice next to the time
# comparator. Its two inverters share the source stripe, and the gate
# field lists the gate of each finger.
set nmos_left {
    {buffer_n    {rdyn rdyp} vss {rdyp rdy} right}
    {dummy_n     conb inp inp  left}
    {isolation_n con  inp gp   whole}
    {nand_n      outp vss rna  whole}
    {nand_n      outn rna rdyn whole}
    {inverter_n  outn vss th   whole}
    {footer      ckc  vss foot half}
    {tail        vt   foot tail half}
    {latch_n     outp xp  outn whole}
}
set pmos_left {
    {buffer_p    {rdyn rdyp} vdd {rdyp rdy} right}
    {dummy_p     con  inp inp  left}
    {isolation_p conb inp gp   whole}
    {nand_p      outn vdd rdyn whole}
    {inverter_p  outn vdd th   whole}
    {reset       ckc  vdd outn whole}
    {reset       ckc  vdd xp   whole}
    {latch_p     outp vdd outn whole}
}

# Places the mirrored pairs of a half row from x0 outwards; returns the
# outer edge.
proc half_rows {row list x0} {
    set x $x0
    set start $x0
    foreach entry [lreverse $list] {
        lassign $entry key gate source drain share
        lassign [sized $key] w l nf

        # A right-only device shares the place of the left-only one outside
        # it. The buffer's PMOS stands over its NMOS, beyond the PMOS row in
        # a well of its own, so that its inner nodes stay short.
        if {$share eq "right"} {
            global buffer_x buffer_edge
            set regions {}
            for {set j 0} {$j <= $nf} {incr j} {
                lappend regions [expr {$j % 2 ? $source : [lindex $drain [expr {$j / 2}]]}]
            }
            set gates {}
            for {set i 0} {$i < $nf} {incr i} {
                lappend gates [list [lindex $gate $i] $i [expr {$i % 2 ? "right" : "left"}]]
            }
            lassign [extent $l $nf {left right}] left right
            if {$row eq "n"} {
                set xr [expr {$start - $left}]
                set buffer_x $xr
                set x [expr {max($x, $xr + $right)}]
            } else {
                set xr $buffer_x
                set buffer_edge [expr {$xr + $right}]
            }
            mos $row $xr $w $l $nf $regions $gates
            continue
        }
        set start $x
        if {$share eq "half"} {
            if {$nf % 2} { error "$key needs an even finger count to be split" }
            set nf [expr {$nf / 2}]
        }
        set fingers {}
        for {set i 0} {$i < $nf} {incr i} { lappend fingers $i }
        set nets [regions $source $drain $nf]
        set mirrored [lreverse [lmap net $nets {mirror_net $net}]]
        lassign [extent $l $nf left] left right
        set xr [expr {$x - $left}]
        if {$share ne "left"} {
            mos $row $xr $w $l $nf $mirrored [list [list [mirror_net $gate] $fingers left]]
        }
        mos $row [expr {-$xr}] $w $l $nf $nets [list [list $gate $fingers right]]
        set x [expr {$xr + $right}]
    }
    return $x
}

# Input pair on the axis, common centroid, with a dummy finger at each end.
# Fingers come in pairs around a shared drain, in the order a b b a for
# four fingers a side. Each pair has its own gate bar and a contact on its
# outer finger, so that every gate contact of gp and gm sits between a tail
# and an own drain stripe. Each dummy has its gate and both diffusions on
# tail, so it is off and LVS drops it as shorted.
proc input_pair {} {
    lassign [sized pair] w l ng
    if {$ng % 4} { error "the input pair needs a multiple of 4 fingers a side" }
    set quarter [expr {$ng / 4}]
    set order [concat [lrepeat $quarter a] [lrepeat [expr {2 * $quarter}] b] [lrepeat $quarter a]]
    set nf [expr {2 * $ng + 2}]
    set nets {tail tail}
    set gates [list {tail 0 0} [list tail [expr {$nf - 1}] [expr {$nf - 1}]]]
    set finger 1
    foreach side $order {
        set second [expr {$finger + 1}]
        set contact [expr {2 * $finger < $nf ? $finger : $second}]
        lappend nets [expr {$side eq "a" ? "xp" : "xm"}] tail
        lappend gates [list [expr {$side eq "a" ? "gp" : "gm"}] [list $finger $second] $contact]
        incr finger 2
    }
    lappend nets tail
    mos n 0 $w $l $nf $nets $gates
    return [lindex [extent $l $nf {}] 1]
}

proc rows {} {
    global nmos_left pmos_left
    set nmos_edge [half_rows n $nmos_left [input_pair]]
    set pmos_edge [half_rows p $pmos_left 0.3]
    list $nmos_edge $pmos_edge
}

# ----------------------------------------------------------------------------
# Comparator plan
# ----------------------------------------------------------------------------

# A first pass collects the terminals, from which the channel and the
# positions of the PMOS row and the capacitors follow.
set pmos_bottom 0
lassign [rows] nmos_edge pmos_edge

lassign $size(gate_cap) cap_w cap_l
set plate_w [expr {$cap_w + 1.2}]
set plate_l [expr {$cap_l + 1.2}]
set cap_via [expr {max($pmos_edge + 0.8, $plate_w + 0.5 + 0.61)}]
set cap_x [expr {$cap_via - 0.61 - $plate_w / 2.0}]
lassign $size(push_cap) push_w push_l
set push_plate_w [expr {$push_w + 1.2}]
set push_plate_l [expr {$push_l + 1.2}]
set push_x [expr {$cap_via - 0.61 - $push_plate_w / 2.0}]
set push_via [expr {$cap_via + 1.2}]
set half_width [expr {max($nmos_edge, $pmos_edge, $push_via + 0.5) + 1.2}]
set left_rail [expr {0.3 - $half_width}]
set left_cap  [expr {0.9 - $half_width}]

# Tracks run in a fixed order, so that every stub crosses the same tracks
# as its mirror image. A net that stays in the comparator runs only between
# its outermost terminals, widened to the mirror image of its partner's
# span, so that both halves stay mirror images. A net that stays in one half
# shares its slot with its mirror net in the other half. The shields run the
# full width. The nets shared with the other comparator run on to the inner
# edge, and stop on the outer side beyond the capacitor vias. They lie above
# every gate, drain and output track, and no stub crosses them out there, so
# their one-sided ends couple to no mirrored net.
#
# The gates, the drains of the pair, the latch outputs and the inputs sit
# between ground shields, because an isolated gate takes any unequal
# coupling as offset, and a clock edge beside an input at the instant the
# gates are isolated would be sampled with it. The gates take the lowest
# tracks: the pair is common-centroid rather than mirrored, so a gm contact
# sits nearer an xp stripe than any gp contact to an xm stripe, and long
# gate stubs beside the drain stubs couple the two gates unequally. The tail
# and footer nodes come next, the clocks last, beside the PMOS row. Empty
# slots and the quiet vt keep the shared clocks apart, since each of them
# runs the width of the slice.
set order {vss {gp} {gm} vss_1 tail foot {rna rnb} vss_2 {xp} {xm} vss_3 {outn} {outp}
           vss_4 {inp inm} vss_5 {th thb} con - vt - conb - rdyn rdyp rdy - ckc}
set shields [lsearch -all -inline -glob $order vss*]
set shared {ckc con conb vt}

# The ready nets run only as far as their terminals. Beyond the PMOS row
# no stub of a mirrored net reaches them, and both capacitor lines cross
# rdyn.
set one_sided {rdyn rdyp rdy}
foreach terminal $terminals {
    lassign $terminal net x
    if {$net in {vdd vss}} continue
    if {$net ni [concat {*}$order]} { error "no track for $net" }
    lappend reach($net) $x
}
lappend reach(gp) [expr {-$cap_via}]
lappend reach(gm) $cap_via
lappend reach(ckc) [expr {-$push_via}] $push_via
foreach net [array names reach] {
    set xs [concat $reach($net) [lmap x $reach([mirror_net $net]) {expr {-$x}}]]
    if {$net in $one_sided} { set xs $reach($net) }
    set span($net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    if {$net eq "rdy"} { lset span($net) 1 $half_width }
    if {$net in $shared} {
        set span($net) [list [expr {min([lindex $span($net) 0], -$cap_via - 0.3)}] $half_width]
    }
}
set slot 0
foreach entry $order {
    lassign $entry left right
    if {$left eq "-"} {
        incr slot
        continue
    }
    set track($left) $slot
    if {$left in $shields} {
        set span($left) [list [expr {-$half_width}] $half_width]
    }
    if {$right ne ""} {
        if {[lindex $span($left) 1] > -0.6} { error "$left reaches the axis" }
        set track($right) $slot
    }
    incr slot
}

proc track_y {net} {
    global track nmos_top track_pitch
    expr {$nmos_top + 0.95 + $track($net) * $track_pitch}
}
set pmos_bottom [expr {$nmos_top + 0.95 + ($slot - 1) * $track_pitch + 1.4}]
set pmos_width 0
foreach entry $pmos_left {
    set pmos_width [expr {max($pmos_width, [lindex [sized [lindex $entry 0]] 0])}]
}
set top [expr {$pmos_bottom + $pmos_width + 0.6}]

# ----------------------------------------------------------------------------
# Comparator drawing
# ----------------------------------------------------------------------------

set drawing 1
set terminals {}
load latif_strongarm_build -silent
rows
select top cell
flatten latif_strongarm
load latif_strongarm
cellname delete latif_strongarm_build

# Tracks on Metal3
foreach net [array names span] {
    lassign $span($net) lo hi
    hline metal3 [track_y $net] [expr {$lo - 0.15}] [expr {$hi + 0.15}] $track_half
}

# NMOS terminals up on Metal2, PMOS terminals down on Metal4. A stub of a
# mirrored net runs on to its partner's track, so that both stubs of a pair
# pass the same neighbours over the same length. The sources on vdd and vss
# run to their supply rails on Metal1 instead.
foreach terminal $terminals {
    lassign $terminal net x row kind w
    if {$net eq "vdd"} {
        rect metal1 [expr {$x - 0.1}] [expr {$pmos_bottom + 0.1}] [expr {$x + 0.1}] [expr {$top + 0.25}]
        continue
    }
    if {$net eq "vss"} {
        rect metal1 [expr {$x - 0.1}] 0.25 [expr {$x + 0.1}] [expr {$nmos_top - 0.1}]
        continue
    }
    set y [track_y $net]
    set partner [track_y [mirror_net $net]]
    if {$row eq "n"} {
        if {$kind eq "gate"} {
            set yt [expr {$nmos_top + 0.35}]
        } else {
            set yt [expr {$nmos_top - 0.22}]
            # A diffusion under 0.6 um leaves too little Metal1 round the
            # via for the kit's area and end-cap rules; a pad below it does.
            if {$w < 0.6} {
                rect metal1 [expr {$x - 0.13}] [expr {$nmos_top - 0.52}] [expr {$x + 0.13}] [expr {$nmos_top - 0.05}]
            }
        }
        square via1 $x $yt 0.1
        vline metal2 $x [expr {$yt - 0.15}] [expr {max($y, $partner) + 0.15}]
        square via2 $x $y 0.1
    } else {
        if {$kind eq "gate"} {
            set yt [expr {$pmos_bottom - 0.35}]
            stack $x $yt 1 4 -1
        } else {
            set yt [expr {$pmos_bottom + 0.22}]
            stack $x $yt 1 4 1
        }
        vline metal4 $x [expr {$yt + 0.15}] [expr {min($y, $partner) - 0.15}]
        square via3 $x $y 0.1
    }
}

# Substrate tap and ground rail; the pSD keeps 0.3 um from the NMOS gates
rect metal1 -$half_width 0 $half_width 0.5
rect psd [expr {0.2 - $half_width}] 0.1 [expr {$half_width - 0.2}] 0.4
rect psc [expr {0.4 - $half_width}] 0.17 [expr {$half_width - 0.4}] 0.33
square via1 $left_rail 0.25 0.1
vline metal2 $left_rail 0.1 [expr {[track_y [lindex $shields end]] + 0.15}]
foreach net $shields {
    square via2 $left_rail [track_y $net] 0.1
}

# Well, well tap and supply rail; the nSD keeps 0.24 um inside the well
set well [expr {$pmos_edge + 0.3}]
set well_right [expr {$buffer_edge + 0.3}]
rect nwell -$well [expr {$pmos_bottom - 0.4}] $well_right [expr {$top + 0.71}]
rect nsd [expr {0.25 - $well}] [expr {$top + 0.1}] [expr {$well_right - 0.25}] [expr {$top + 0.4}]
rect nsc [expr {0.35 - $well}] [expr {$top + 0.17}] [expr {$well_right - 0.35}] [expr {$top + 0.33}]
rect metal1 -$half_width $top $half_width [expr {$top + 0.5}]

# ----------------------------------------------------------------------------
# Gate capacitors
# ----------------------------------------------------------------------------

# Bottom plates (Metal5) on ground through a joining strip; each top plate
# leaves on TopMetal1 for a TopVia1 beside its plate, down to its gate track.
# The push capacitors sit in a row above with their bottom plates on ckc,
# whose two lines down to the ckc track are mirror images, so that both
# gates see the same coupling to the clock.
set cap_y [expr {$top + 1.5 + $plate_l / 2.0}]
set push_y [expr {$cap_y + $plate_l / 2.0 + 1.0 + $push_plate_l / 2.0}]
foreach {cell w l} [list cap_gate $cap_w $cap_l cap_push $push_w $push_l] {
    load $cell -silent
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
        [dict create w $w l $l guard 0 doports 0]]
    save $cell
}
load latif_strongarm
foreach {side net} {-1 gp 1 gm} {
    set xv [expr {$side * $cap_via}]
    foreach {cell x y w} [list cap_gate $cap_x $cap_y $cap_w cap_push $push_x $push_y $push_w] {
        getcell $cell child 0 0 parent [expr {$side * $x}]um ${y}um
        set edge [expr {$side * ($x + $w / 2.0 - 0.2)}]
        set inside [expr {$edge - $side * 0.5}]
        rect metal6 [expr {min($inside, $xv + $side * 0.82)}] [expr {$y - 0.82}] \
            [expr {max($inside, $xv + $side * 0.82)}] [expr {$y + 0.82}]
        square via5 $xv $y 0.31
        square via4 $xv $y 0.1
    }
    vline metal4 $xv [expr {$push_y + 0.15}] [expr {[track_y $net] - 0.15}]
    square via3 $xv [track_y $net] 0.1

    # Push plate out to its ckc line above the TopVia1 of the gate
    set xc [expr {$side * $push_via}]
    set ystrip [expr {$push_y + $push_plate_l / 2.0 - 0.4}]
    set plate_edge [expr {$side * ($push_x + $push_plate_w / 2.0 - 0.3)}]
    set strip_end [expr {$xc + $side * 0.3}]
    rect metal5 [expr {min($plate_edge, $strip_end)}] [expr {$ystrip - 0.4}] \
        [expr {max($plate_edge, $strip_end)}] [expr {$ystrip + 0.4}]
    square via4 $xc $ystrip 0.1
    vline metal4 $xc [expr {$ystrip + 0.15}] [expr {[track_y ckc] - 0.15}]
    square via3 $xc [track_y ckc] 0.1
}
set strip [expr {$cap_y - $plate_l / 2.0}]
rect metal5 [expr {$left_cap - 0.3}] $strip [expr {$cap_x + $plate_w / 2.0}] [expr {$strip + 0.8}]
square via4 $left_cap [expr {$strip + 0.4}] 0.1
vline metal4 $left_cap [expr {$strip + 0.55}] [expr {[track_y vss] - 0.15}]
square via3 $left_cap [track_y vss] 0.1
save latif_strongarm

# ----------------------------------------------------------------------------
# Slice
# ----------------------------------------------------------------------------

# Comparator a left of the time comparator, b its mirror image on the right,
# so that rdya and rdyb reach rlo and rhi on mirrored wires.
gds readonly true
gds read $tcomp_gds
load latif_slice -silent
set axis [expr {$tcomp_half + $gap + $half_width}]
set inner [expr {$tcomp_half + $gap}]
getcell latif_strongarm child 0 0 parent -${axis}um 0um
getcell latif_strongarm h child 0 0 parent ${axis}um 0um
getcell latif_tcomp child 0 0 parent 0um ${tcomp_lift}um

# Shared nets across the gap
foreach net {ckc con conb vt vss} {
    hline metal3 [track_y $net] -$inner $inner $track_half
}
rect metal1 -$inner 0 $inner 0.5
rect metal1 -$inner $top $inner [expr {$top + 0.5}]

# Supply of the time comparator from the supply rail
set tcomp_vdd [expr {$tcomp_lift + 5.31}]
square via1 0 $tcomp_vdd 0.1
vline metal2 0 [expr {$tcomp_vdd - 0.15}] [expr {$top + 0.4}]
square via1 0 [expr {$top + 0.25}] 0.1

# Ready wires, mirrored
set pin_y [expr {$tcomp_lift + 1.1}]
set drop [expr {$tcomp_half + 0.5}]
foreach side {-1 1} {
    set xd [expr {$side * $drop}]
    hline metal3 [track_y rdy] [expr {$side * $inner}] [expr {$xd - $side * 0.15}] $track_half
    square via3 $xd [track_y rdy] 0.1
    vline metal4 $xd [expr {$pin_y - 0.15}] [expr {[track_y rdy] + 0.15}]
    square via3 $xd $pin_y 0.1
    square via2 $xd $pin_y 0.1
    rect metal3 [expr {$xd - 0.15}] [expr {$pin_y - 0.25}] [expr {$xd + 0.15}] [expr {$pin_y + 0.25}]
    hline metal2 $pin_y [expr {$xd + $side * 0.15}] [expr {$side * ($tcomp_half - 0.1)}]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc pin {name layer x y} {
    square $layer $x $y 0.15
    box values [expr {$x - 0.15}]um [expr {$y - 0.15}]um [expr {$x + 0.15}]um [expr {$y + 0.15}]um
    label $name c $layer
    select area label
    port make
    select clear
}

# Terminals of a comparator net at the middle of its track
proc middle {net side} {
    global span axis
    lassign $span($net) lo hi
    expr {$side * ($axis - ($lo + $hi) / 2.0)}
}
foreach {side suffix} {-1 a 1 b} {
    pin hold$suffix metal3 [middle inp $side] [track_y inp]
    pin tap$suffix  metal3 [middle inm $side] [track_y inm]
    pin th$suffix   metal3 [middle th $side] [track_y th]
    pin rdy$suffix  metal3 [expr {$side * ($drop + $inner) / 2.0}] [track_y rdy]
}
pin vdd metal1 [expr {$tcomp_half / 2.0}] [expr {$top + 0.25}]
foreach net {ckc con conb vt vss} {
    pin $net metal3 [expr {$tcomp_half / 2.0}] [track_y $net]
}
pin tc metal3 -2.255 [expr {$tcomp_lift + 2.55}]

save latif_slice
gds readonly false
gds write $out
quit -noprompt
