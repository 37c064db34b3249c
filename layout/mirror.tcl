# mirror: the output mirror array of the core (pass unit MP0 with cascode MC0
# to TOP; output units 1..4 to IOUT0..IOUT3, each as four quarter units, one
# finger pair a row, each quarter with its own drain net and its own cascode
# finger 15/0.5; MEN pulls G to VDD when EN is low), and the range switch of
# VCS, the switched cascode gate net (cell `rangesw`). Sourced by
# layout/core.tcl, after layout/ota.tcl, whose small helpers rangesw uses.
#
#   mirror_draw       draws cell `mirror` with its lower-left corner at (0, 0)
#   mirror_pins       returns {name layer xmin ymin xmax ymax} for every pin pad (um)
#   mirror_rsw_draw   draws cell `rangesw` (inverter, transmission gate, pull-up)
#   mirror_rsw_pins   its pin pads, as mirror_pins
#
# Floorplan (um):
#   - one nwell on VDD with an n-tap ring, a substrate tap ring (VSS) round it;
#   - the unit array: 4 rows of 10 fingers 70/14 plus a dummy finger at each
#     end of each row; a row is 5 drain-sharing finger pairs, one of each
#     unit, with butted n-tap strips between the pairs;
#   - above the array: at its left the pass unit's cascode 60/0.5 (4 fingers
#     15/0.5) straight above its two risers (D and out); to its right the 16
#     quarter cascodes (one finger 15/0.5 each), first the four always-on
#     ones (gates on VCP), then the twelve switched ones (gates on VCS); each
#     quarter's source rises from its own drain bus on a met3 riser over the
#     array, its drain joins its output's met2 bar, which runs left to the
#     output's riser;
#   - left margin: VCP riser, the pass unit's D riser and the 5 out risers;
#   - VCS: a met3 riser over the array from its pad on the bottom edge;
#   - right margin: G riser, MEN, VDD riser;
#   - met2 buses over each row (VDD twice, D0..D4), met1 risers at the sides,
#     pin pads on met2 along the bottom edge, VDD rail on met2 along the top.
# The generated devices are flattened into the cell at the end (implants).
# Layers used: li, met1, met2 and their vias; met3 only for the quarter
# sources' and VCS's risers over the array (x 29..95 um, y 1.6..310.2 um);
# met4 and above stay empty (core.tcl's VDD strap passes over the left margin).

# ---- geometry (um) -------------------------------------------------------

# Unit array: left edge of every row's diffusion.
set mirror_g(XL)    27.0
set mirror_g(Y0)    41.0     ;# centre of row 0's diffusion
set mirror_g(RP)    72.5     ;# row pitch
# Unit of each finger pair, per row (row 0 at the bottom), column 0 at the
# left. Point-symmetric about the array centre: the pair at (r, c) and the
# pair at (3-r, 4-c) belong to the same unit, so every unit's 8 fingers are
# placed symmetrically about the centre (common centroid in x and y), each
# unit has one pair in every row, and the columns are spread (no unit is
# kept to the edges or to the middle column).
set mirror_g(order) {
    {0 1 2 3 4}
    {3 4 0 1 2}
    {2 1 0 4 3}
    {4 3 2 1 0}
}
# Met2 buses over each row, offsets from the row centre: VDD at both ends,
# the five unit drains between (D0..D4).
set mirror_g(vddbus) {-32 32}
set mirror_g(dbus)   {-20 -10 0 10 20}

# Cascodes: centres xc0 + k * PC, diffusion from YC to YC + 15.
set mirror_g(xc0)   7.5
set mirror_g(PC)    4.0
set mirror_g(YC)    296.0
set mirror_g(yTAP)  294.5    ;# n-tap strip under the cascodes

# Risers (x of centre).
set mirror_g(xVCP)  4.0
set mirror_g(xG)    204.5
set mirror_g(xMEN)  207.0
set mirror_g(xVDD)  209.5
set mirror_g(yMEN)  8.0      ;# centre of MEN's diffusion (W = 4)

# Outline (bounding box): the VSS and VDD rails and the pads reach its edges.
set mirror_g(W)     213.6
set mirror_g(H)     315.6

# Pin pads along the bottom edge (met2, from y = 0 to yPAD).
set mirror_g(yPAD)  4.0
set mirror_g(yVIA)  3.0      ;# bottom of the riser-to-pad via1

# Output net and pin of each cascode (unit order).
set mirror_g(outs)  {TOP IOUT0 IOUT1 IOUT2 IOUT3}

# The quarter units. Output unit u (1..4) has one finger pair in each row r;
# the pair of row `onrow` is always on (its cascode gate on VCP), the other
# three are switched (gate on VCS, VDD at RANGE high). Row 1 is one of the
# two rows next to the array's centre line, and every output's row-1 pair
# lies in it, so a vertical gradient moves the four low-range outputs alike;
# in x they sit one or two columns from the centre column (units 1, 4 at
# columns 3, 1; units 2, 3 at columns 4, 0). The pass unit keeps all its
# pairs: its centroid stays at the array's centre.
set mirror_g(onrow) 1
set mirror_g(xq0)   30.0     ;# first always-on quarter cascode (unit 1)
set mirror_g(xqs0)  50.0     ;# first switched quarter cascode
set mirror_g(PQ)    4.0      ;# quarter cascode pitch
set mirror_g(xVCS)  46.0     ;# VCS riser and pad, between the two groups
set mirror_g(ybar0) 297.0    ;# output bar of unit 1 (met2); +1.3 a unit
set mirror_g(ysrc)  309.4    ;# quarter sources' met2-to-met3 via stacks

# ---- small painting helpers ----------------------------------------------

proc mirror_rect {layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
    paint $layer
}

# Row of the array, x from XL: dummy diffusion 14.58, tap gap 0.45, then five
# times (pair diffusion 28.87, tap gap 0.45), dummy diffusion 14.58.
# x of the drain strip (centre) of pair c (0..4)
proc mirror_pairx {c} {
    global mirror_g
    expr {$mirror_g(XL) + 29.465 + 29.32 * $c}
}
# left edge of the gap between two diffusions, i = 0..5 (0.45 wide: n-tap
# 0.41 with 0.02 of p-diffusion each side)
proc mirror_tapx {i} {
    global mirror_g
    expr {$mirror_g(XL) + 14.58 + 29.32 * $i}
}

# via1 from a vertical met1 wire at x to met2 at height y (area 0.26 square,
# met1 widened to 0.26 x 0.5 so that it reaches 0.085 past the cut
# vertically). The cuts are painted last, over the finished metal.
proc mirror_via1 {x y} {
    global mirror_vias
    mirror_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.25}] \
        [expr {$x + 0.13}] [expr {$y + 0.25}]
    lappend mirror_vias [list [expr {$x - 0.13}] [expr {$y - 0.13}] \
        [expr {$x + 0.13}] [expr {$y + 0.13}]]
}

# Place a kit pfet (generator parameters as key/value pairs) with the centre
# of its gate area at (cx, cy); returns the gate-area box {x1 y1 x2 y2} (um).
proc mirror_pfet {inst cx cy args} {
    global mirror_insts
    lappend mirror_insts $inst
    set p [sky130::sky130_fd_pr__pfet_01v8_defaults]
    foreach {k v} $args {dict set p $k $v}
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $inst {*}$p
    set def [instance list celldef $inst]
    pushstack $def
    select top cell
    set cb [box values]
    select area pmos
    set gb [select bbox]
    select clear
    popstack
    set gx [expr {([lindex $gb 0] + [lindex $gb 2]) / 2.0}]
    set gy [expr {([lindex $gb 1] + [lindex $gb 3]) / 2.0}]
    set llx [expr {$cx - $gx + [lindex $cb 0]}]
    set lly [expr {$cy - $gy + [lindex $cb 1]}]
    select cell $inst
    move to [format %.3fum $llx] [format %.3fum $lly]
    select clear
    set hw [expr {([lindex $gb 2] - [lindex $gb 0]) / 2.0}]
    set hh [expr {([lindex $gb 3] - [lindex $gb 1]) / 2.0}]
    return [list [expr {$cx - $hw}] [expr {$cy - $hh}] \
                [expr {$cx + $hw}] [expr {$cy + $hh}]]
}

# x of the cascode of quarter (u, r): the always-on ones in unit order, then
# the switched ones, unit by unit, rows upward
proc mirror_qx {u r} {
    global mirror_g
    if {$r == $mirror_g(onrow)} {
        return [expr {$mirror_g(xq0) + ($u - 1) * $mirror_g(PQ)}]
    }
    set rows [lsearch -all -inline -not -exact {0 1 2 3} $mirror_g(onrow)]
    set j [expr {($u - 1) * 3 + [lsearch $rows $r]}]
    return [expr {$mirror_g(xqs0) + $j * $mirror_g(PQ)}]
}

# A met2-to-met3 via stack, 1.6 um square of both metals, centred on (x, y).
proc mirror_via2 {x y} {
    mirror_rect metal2 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    mirror_rect metal3 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    mirror_rect via2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}

proc mirror_label {name layer x1 y1 x2 y2} {
    box values {*}[lmap v [list $x1 $y1 $x2 $y2] {format %.3fum $v}]
    label $name center $layer
}

# ---- the cell ------------------------------------------------------------

proc mirror_draw {} {
    global mirror_g
    set saved_units [units]
    units microns
    load mirror
    box values 0 0 0 0
    foreach g [array names mirror_g] {set $g $mirror_g($g)}

    global mirror_vias mirror_insts
    set mirror_vias {}
    set mirror_insts {}
    set diffH 70.0                    ;# unit finger width W = 70 (vertical)

    # ---- wells and tap rings ----
    # One nwell for every device (all bodies on VDD).
    mirror_rect nwell 1.6 1.6 [expr {$W - 1.6}] [expr {$H - 1.6}]
    # n-tap ring inside the nwell (li), joined to VDD along its top side.
    set nx1 2.0; set ny1 2.0; set nx2 [expr {$W - 2.6}]; set ny2 [expr {$H - 2.6}]
    foreach {a b c d} [list $nx1 $ny1 $nx2 [expr {$ny1 + 0.6}] \
                           $nx1 [expr {$ny2 - 0.6}] $nx2 $ny2 \
                           $nx1 $ny1 [expr {$nx1 + 0.6}] $ny2 \
                           [expr {$nx2 - 0.6}] $ny1 $nx2 $ny2] {
        mirror_rect nsubdiff $a $b $c $d
        mirror_rect locali $a $b $c $d
    }
    # contacts: one strip in the middle of each side, clear of the corners
    mirror_rect nsc [expr {$nx1 + 1.0}] [expr {$ny1 + 0.215}] \
        [expr {$nx2 - 1.0}] [expr {$ny1 + 0.385}]
    mirror_rect nsc [expr {$nx1 + 1.0}] [expr {$ny2 - 0.385}] \
        [expr {$nx2 - 1.0}] [expr {$ny2 - 0.215}]
    mirror_rect nsc [expr {$nx1 + 0.215}] [expr {$ny1 + 1.0}] \
        [expr {$nx1 + 0.385}] [expr {$ny2 - 1.0}]
    mirror_rect nsc [expr {$nx2 - 0.385}] [expr {$ny1 + 1.0}] \
        [expr {$nx2 - 0.215}] [expr {$ny2 - 1.0}]
    # top side: met1 strip over the ring (mcon), under the VDD rail
    mirror_rect mcon [expr {$nx1 + 1.0}] [expr {$ny2 - 0.385}] \
        [expr {$nx2 - 1.0}] [expr {$ny2 - 0.215}]
    mirror_rect metal1 $nx1 [expr {$ny2 - 0.8}] $nx2 [expr {$ny2 + 0.2}]

    # Substrate tap ring (VSS) round the nwell, 0.13 inside the bounding box
    # so that its implant (0.125 round the tap) stays inside it too.
    set o1 0.13; set o2 0.73
    set X1 [expr {$W - $o2}]; set X2 [expr {$W - $o1}]
    set Y1 [expr {$H - $o2}]; set Y2 [expr {$H - $o1}]
    foreach {a b c d} [list $o1 $o1 $X2 $o2  $o1 $Y1 $X2 $Y2 \
                           $o1 $o1 $o2 $Y2  $X1 $o1 $X2 $Y2] {
        mirror_rect psubdiff $a $b $c $d
        mirror_rect locali $a $b $c $d
    }
    mirror_rect psc 1.0 0.345 [expr {$W - 1.0}] 0.515
    mirror_rect psc 1.0 [expr {$H - 0.515}] [expr {$W - 1.0}] [expr {$H - 0.345}]
    mirror_rect psc 0.345 1.0 0.515 [expr {$H - 1.0}]
    mirror_rect psc [expr {$W - 0.515}] 1.0 [expr {$W - 0.345}] [expr {$H - 1.0}]
    # VSS rail: met1 along the bottom edge over the ring
    mirror_rect mcon 1.0 0.345 [expr {$W - 1.0}] 0.515
    mirror_rect metal1 0 0 $W 2.0

    # ---- unit array ----
    # Each finger pair (one unit, drain in the middle, sources outside) is one
    # generator call, nf = 2, so every unit finger sees the same neighbours.
    # Between neighbouring pairs a butted n-tap strip (VDD) runs the full
    # finger height: with 70 um fingers no other tap lies within the 15 um
    # latch-up reach (LU.3) of the drains; it joins both source strips on li
    # and met1. Gate contacts on the top only; drains and sources leave on
    # met2 buses over the row.
    # Dummy finger at each end of each row: same device (70/14), gate, source
    # and drain on VDD, with the same tap between it and the end pair, so the
    # end pairs have the same surroundings as the inner ones.
    for {set r 0} {$r < 4} {incr r} {
        set yc [expr {$Y0 + $r * $RP}]
        set yb [expr {$yc - $diffH / 2}]
        set yt [expr {$yc + $diffH / 2}]
        set row [lindex $order $r]
        for {set c 0} {$c < 5} {incr c} {
            set u [lindex $row $c]
            mirror_pfet MP${u}_r${r} [mirror_pairx $c] $yc \
                w 70 l 14 nf 2 guard 0 topc 1 botc 0
        }
        foreach {name xd xo xi} [list \
                DUML_r$r [expr {$XL + 7.29}] [expr {$XL + 0.145}] [expr {$XL + 14.435}] \
                DUMR_r$r [expr {$XL + 168.92}] [expr {$XL + 176.065}] [expr {$XL + 161.775}]] {
            mirror_pfet $name $xd $yc w 70 l 14 nf 1 guard 0 topc 0 botc 1
            # gate contact (below the row) and both strips tied together (VDD)
            mirror_rect metal1 [expr {min($xo, $xi) - 0.115}] [expr {$yb - 0.435}] \
                [expr {max($xo, $xi) + 0.115}] $yb
        }
        # n-tap strips, 0.41 wide, butted to the source diffusions each side
        # (each source diffusion grown by 0.02 to keep the tap 0.3 from the
        # gates, poly.6)
        for {set i 0} {$i < 6} {incr i} {
            set tx [mirror_tapx $i]
            mirror_rect pdiff $tx $yb [expr {$tx + 0.02}] $yt
            mirror_rect pdiff [expr {$tx + 0.43}] $yb [expr {$tx + 0.45}] $yt
            mirror_rect nsubdiff [expr {$tx + 0.02}] $yb [expr {$tx + 0.43}] $yt
            mirror_rect nsc [expr {$tx + 0.14}] [expr {$yb + 0.12}] \
                [expr {$tx + 0.31}] [expr {$yt - 0.12}]
            mirror_rect locali [expr {$tx - 0.25}] $yb [expr {$tx + 0.70}] $yt
            mirror_rect metal1 [expr {$tx - 0.28}] $yb [expr {$tx + 0.73}] $yt
        }
        # G strap over the gate contacts of the ten unit fingers, out to the
        # G riser in the right margin.
        mirror_rect metal1 [expr {[mirror_pairx 0] - 14.125}] [expr {$yt + 0.205}] \
            [expr {$xG + 0.25}] [expr {$yt + 0.705}]
        # VDD buses: every tap strip (with its two source strips), out to the
        # VDD riser.
        foreach off $vddbus {
            set yy [expr {$yc + $off}]
            mirror_rect metal2 [expr {$XL - 0.5}] [expr {$yy - 0.5}] \
                [expr {$xVDD + 0.5}] [expr {$yy + 0.5}]
            for {set i 0} {$i < 6} {incr i} {
                mirror_via1 [expr {[mirror_tapx $i] + 0.225}] $yy
            }
            mirror_via1 $xVDD $yy
        }
        # Drain buses: all five span the same length (from the left of the D0
        # riser to the last drain strip), so each unit's drain wiring is alike.
        # D0 (the pass unit) joins its riser in the left margin in every row;
        # bus k (1..4) of row r is quarter (k, r)'s own drain, which leaves
        # on its met3 riser up to its cascode.
        for {set k 0} {$k < 5} {incr k} {
            set yy [expr {$yc + [lindex $dbus $k]}]
            mirror_rect metal2 [expr {$xc0 - 1.58 - 0.5}] [expr {$yy - 0.5}] \
                [expr {[mirror_pairx 4] + 0.5}] [expr {$yy + 0.5}]
            mirror_via1 [mirror_pairx [lsearch $row $k]] $yy
            if {$k == 0} {
                mirror_via1 [expr {$xc0 - 1.58}] $yy
            } else {
                set xs [expr {[mirror_qx $k $r] - 0.395}]
                mirror_via2 $xs $yy
                mirror_rect metal3 [expr {$xs - 0.4}] $yy [expr {$xs + 0.4}] $ysrc
            }
        }
    }

    # n-tap strip under the cascodes (to the left ring side): with the ring's
    # top side it keeps their diffusions within the latch-up reach.
    set xqend [expr {[mirror_qx 4 3] + 2.0}]
    mirror_rect nsubdiff $nx1 $yTAP $xqend [expr {$yTAP + 0.41}]
    mirror_rect locali $nx1 $yTAP $xqend [expr {$yTAP + 0.41}]
    mirror_rect nsc [expr {$nx1 + 1.0}] [expr {$yTAP + 0.12}] \
        [expr {$xqend - 0.12}] [expr {$yTAP + 0.29}]

    # ---- cascodes ----
    # The pass unit's cascode MC0 60/0.5 (4 fingers 15/0.5) above the left
    # margin; strips 0, 2, 4 are its drain D0 (cascode source), strips 1, 3
    # TOP. Gate contacts on top (VCP strap); strip 0 and strip 3 run on down
    # as its D and output risers. The out risers of units 1..4 stand in the
    # same columns (pitch PC) and rise to their output bars.
    set ycc [expr {$YC + 7.5}]
    set yct [expr {$YC + 15.0}]
    for {set k 0} {$k < 5} {incr k} {
        set xc [expr {$xc0 + $k * $PC}]
        set xo [expr {$xc + 0.79}]
        if {$k > 0} {
            # output unit k: its riser up to its bar, one via
            set yb [expr {$ybar0 + ($k - 1) * 1.3}]
            mirror_rect metal1 [expr {$xo - 0.2}] [expr {$yVIA - 0.4}] \
                [expr {$xo + 0.2}] [expr {$yb + 0.25}]
            mirror_via1 $xo $yb
            mirror_via1 $xo [expr {$yVIA + 0.13}]
            mirror_rect metal2 [expr {$xo - 1.0}] 0 [expr {$xo + 1.0}] $yPAD
            mirror_label [lindex $outs $k] metal2 [expr {$xo - 1.0}] 0 \
                [expr {$xo + 1.0}] $yPAD
            continue
        }
        mirror_pfet MC$k $xc $ycc w 15 l 0.5 nf 4 guard 0 topc 1 botc 0
        # D: strips 0, 2, 4 on a met2 bar
        mirror_rect metal2 [expr {$xc - 1.78}] [expr {$ycc + 2.75}] \
            [expr {$xc + 1.78}] [expr {$ycc + 3.25}]
        foreach s {-1.58 0 1.58} {mirror_via1 [expr {$xc + $s}] [expr {$ycc + 3.0}]}
        # output: strips 1, 3 on a met2 bar
        mirror_rect metal2 [expr {$xc - 0.99}] [expr {$ycc - 3.25}] \
            [expr {$xc + 0.99}] [expr {$ycc - 2.75}]
        foreach s {-0.79 0.79} {mirror_via1 [expr {$xc + $s}] [expr {$ycc - 3.0}]}
        # D riser: down from strip 0 to the level of the lowest D bus of row
        # 0, the same length for every unit
        set ylow [expr {$Y0 + [lindex $dbus 0] - 0.5}]
        mirror_rect metal1 [expr {$xc - 1.58 - 0.2}] $ylow \
            [expr {$xc - 1.58 + 0.2}] [expr {$YC + 0.3}]
        # output riser: down from strip 3 to its pin pad
        set xo [expr {$xc + 0.79}]
        mirror_rect metal1 [expr {$xo - 0.2}] [expr {$yVIA - 0.4}] \
            [expr {$xo + 0.2}] [expr {$YC + 0.3}]
        mirror_via1 $xo [expr {$yVIA + 0.13}]
        mirror_rect metal2 [expr {$xo - 1.0}] 0 [expr {$xo + 1.0}] $yPAD
        mirror_label [lindex $outs $k] metal2 [expr {$xo - 1.0}] 0 \
            [expr {$xo + 1.0}] $yPAD
    }
    # The quarter cascodes, one finger 15/0.5 each (strip 0 the quarter's
    # drain, strip 1 its output): strip 0 via met2 onto its met3 riser down
    # to its drain bus; strip 1 onto its output's bar (unit u at ybar0 +
    # 1.3 (u - 1)), which runs left to the unit's out riser.
    for {set u 1} {$u <= 4} {incr u} {
        set yb [expr {$ybar0 + ($u - 1) * 1.3}]
        set xend 0
        for {set r 0} {$r < 4} {incr r} {
            set xq [mirror_qx $u $r]
            mirror_pfet MQ${u}$r $xq $ycc w 15 l 0.5 nf 1 guard 0 topc 1 botc 0
            set xs [expr {$xq - 0.395}]
            mirror_via1 $xs [expr {$ycc + 3.0}]
            mirror_rect metal2 [expr {$xs - 0.3}] [expr {$ycc + 2.75}] \
                [expr {$xs + 0.3}] $ysrc
            mirror_via2 $xs $ysrc
            mirror_via1 [expr {$xq + 0.395}] $yb
            set xend [expr {max($xend, $xq + 0.395)}]
        }
        set xo [expr {$xc0 + $u * $PC + 0.79}]
        mirror_rect metal2 [expr {$xo - 0.25}] [expr {$yb - 0.25}] \
            [expr {$xend + 0.25}] [expr {$yb + 0.25}]
    }
    # VCS: its pad on the bottom edge, a met3 riser over the array, then met2
    # up to the strap over the switched cascodes' gate contacts.
    mirror_rect metal2 [expr {$xVCS - 0.8}] 0 [expr {$xVCS + 0.8}] $yPAD
    mirror_label VCS metal2 [expr {$xVCS - 0.8}] 0 [expr {$xVCS + 0.8}] $yPAD
    mirror_via2 $xVCS 2.4
    mirror_rect metal3 [expr {$xVCS - 0.4}] 2.4 [expr {$xVCS + 0.4}] $ysrc
    mirror_via2 $xVCS $ysrc
    mirror_rect metal2 [expr {$xVCS - 0.3}] $ysrc [expr {$xVCS + 0.3}] [expr {$yct + 0.655}]
    mirror_via1 $xVCS [expr {$yct + 0.405}]
    mirror_rect metal1 [expr {$xVCS - 0.2}] [expr {$yct + 0.205}] \
        [expr {[mirror_qx 4 3] + 0.8}] [expr {$yct + 0.605}]
    # VCP: strap over the gate contacts of MC0 and the always-on quarters,
    # riser down the left margin.
    mirror_rect metal1 [expr {$xVCP - 0.2}] [expr {$yct + 0.205}] \
        [expr {[mirror_qx 4 $onrow] + 0.8}] [expr {$yct + 0.605}]
    mirror_rect metal1 [expr {$xVCP - 0.2}] [expr {$yVIA - 0.4}] \
        [expr {$xVCP + 0.2}] [expr {$yct + 0.605}]
    mirror_via1 $xVCP [expr {$yVIA + 0.13}]
    mirror_rect metal2 [expr {$xVCP - 1.0}] 0 [expr {$xVCP + 1.0}] $yPAD
    mirror_label VCP metal2 [expr {$xVCP - 1.0}] 0 [expr {$xVCP + 1.0}] $yPAD

    # ---- right margin: G riser, MEN, VDD riser ----
    set ytop3 [expr {$Y0 + 3 * $RP + $diffH / 2}]
    mirror_rect metal1 [expr {$xG - 0.25}] [expr {$yVIA - 0.4}] \
        [expr {$xG + 0.25}] [expr {$ytop3 + 0.705}]
    mirror_via1 $xG [expr {$yVIA + 0.13}]
    mirror_rect metal2 [expr {$xG - 0.9}] 0 [expr {$xG + 0.9}] $yPAD
    mirror_label G metal2 [expr {$xG - 0.9}] 0 [expr {$xG + 0.9}] $yPAD
    # MEN 4/1: drain (left strip) to G, source (right strip) to VDD, gate
    # contact below to the EN pad.
    set yMb [expr {$yMEN - 2.0}]
    mirror_pfet MEN $xMEN $yMEN w 4 l 1 nf 1 guard 0 topc 0 botc 1
    mirror_rect metal1 $xG [expr {$yMEN - 0.5}] [expr {$xMEN - 0.645 + 0.115}] \
        [expr {$yMEN + 0.5}]
    mirror_rect metal1 [expr {$xMEN + 0.645 - 0.115}] [expr {$yMEN - 0.5}] \
        $xVDD [expr {$yMEN + 0.5}]
    mirror_rect metal1 [expr {$xMEN - 0.2}] [expr {$yVIA - 0.4}] \
        [expr {$xMEN + 0.2}] [expr {$yMb - 0.205}]
    mirror_via1 $xMEN [expr {$yVIA + 0.13}]
    mirror_rect metal2 [expr {$xMEN - 0.9}] 0 [expr {$xMEN + 0.9}] $yPAD
    mirror_label EN metal2 [expr {$xMEN - 0.9}] 0 [expr {$xMEN + 0.9}] $yPAD
    # VDD riser: from MEN's source up to the n-tap ring's top strip.
    mirror_rect metal1 [expr {$xVDD - 0.3}] [expr {$yMEN - 0.5}] \
        [expr {$xVDD + 0.3}] [expr {$ny2 - 0.3}]

    # ---- supply rails and pads ----
    # VDD: met2 rail along the top edge, via1 onto the n-tap ring's met1 strip.
    mirror_rect metal2 0 [expr {$H - 3.4}] $W $H
    for {set x 5.0} {$x < $W - 5.0} {set x [expr {$x + 10.0}]} {
        lappend mirror_vias [list $x [expr {$ny2 - 0.5}] [expr {$x + 0.26}] $ny2]
    }
    mirror_label VDD metal2 0 [expr {$H - 3.4}] $W $H
    # VSS: met1 rail along the bottom edge, with a met2 pad on it.
    mirror_label VSS metal1 0 0 $W 2.0
    mirror_rect metal2 [expr {$W - 3.6}] 0 [expr {$W - 0.6}] 2.0
    for {set x [expr {$W - 3.3}]} {$x < $W - 1.0} {set x [expr {$x + 0.8}]} {
        lappend mirror_vias [list $x 0.6 [expr {$x + 0.26}] 1.4]
    }
    mirror_label VSS metal2 [expr {$W - 3.6}] 0 [expr {$W - 0.6}] 2.0

    foreach v $mirror_vias {mirror_rect via1 {*}$v}

    # Flatten the generated devices into the cell: the select implants are
    # made cell by cell, and only in one cell does a pair's source diffusion
    # see the n-tap butted to it (else its psdm grows over the tap).
    foreach inst $mirror_insts {
        select clear
        flatten -doinplace $inst
    }
    select clear
    box values 0 0 0 0
    units {*}$saved_units
}

proc mirror_pins {} {
    global mirror_g
    foreach g [array names mirror_g] {set $g $mirror_g($g)}
    set pins {}
    lappend pins [list VCP metal2 [expr {$xVCP - 1.0}] 0 [expr {$xVCP + 1.0}] $yPAD]
    for {set k 0} {$k < 5} {incr k} {
        set xo [expr {$xc0 + $k * $PC + 0.79}]
        lappend pins [list [lindex $outs $k] metal2 [expr {$xo - 1.0}] 0 \
                          [expr {$xo + 1.0}] $yPAD]
    }
    lappend pins [list VCS metal2 [expr {$xVCS - 0.8}] 0 [expr {$xVCS + 0.8}] $yPAD]
    lappend pins [list G metal2 [expr {$xG - 0.9}] 0 [expr {$xG + 0.9}] $yPAD]
    lappend pins [list EN metal2 [expr {$xMEN - 0.9}] 0 [expr {$xMEN + 0.9}] $yPAD]
    lappend pins [list VSS metal2 [expr {$W - 3.6}] 0 [expr {$W - 0.6}] 2.0]
    lappend pins [list VDD metal2 0 [expr {$H - 3.4}] $W $H]
    set out {}
    foreach p $pins {
        lappend out [concat [lrange $p 0 1] \
            [lmap v [lrange $p 2 end] {expr {round($v * 1000) / 1000.0}}]]
    }
    return $out
}

# ---- the range switch (cell `rangesw`) -------------------------------------
# VCS, the gate net of the twelve switched quarter cascodes: VCP through a
# transmission gate (MTN 1/0.5, MTP 2/0.5) with RANGE low, VDD through the
# pull-up MPU 1/0.5 with RANGE high; RB = not RANGE from the inverter MRN
# 1/0.15, MRP 2/0.15. Drawn with ota.tcl's helpers (ota::dev and the stripe,
# gate, bus and trunk procs): the NMOS row in a substrate tap ring over the
# VSS rail, the PMOS row in its n-well with an n-tap ring; every device's
# gate contacts on top and its stripes down to met2 buses below it, its
# gate stubs up to met2 buses above it; met1 trunks join a net's buses, at
# the left (RANGE, RB) and the right (VDD, VCP, VCS), and rise to the pads.
# Pads (met2): RANGE, VDD, VCP, VCS on the top edge, VSS on the bottom edge
# over the VSS rail. 25.0 x 23.6 um. Layers: li, met1, met2.
set mirror_rsw(W) 25.0
set mirror_rsw(H) 23.6
# trunk (and pad) x of each net
array set mirror_rsw_x {RANGE 1.5 RB 3.0 VDD 16.5 VCP 18.5 VCS 20.5}

proc mirror_rsw_draw {} {
    global mirror_rsw mirror_rsw_x
    set saved_units [units]
    units microns
    load rangesw
    select top cell
    set W $mirror_rsw(W); set H $mirror_rsw(H)
    array set t [array get mirror_rsw_x]
    # VSS rail and the substrate ring round the NMOS row, tied to it
    ota::rect metal1 0 0 $W 2.0
    ota::ring psubdiff psubdiffcont 1.0 1.3 [expr {$W - 1.0}] 9.6
    ota::rect mcon 0.6 0.885 [expr {$W - 0.6}] 1.115
    # NMOS row (centre y 6.2): stripes down to the buses at 3.4 (RB), 4.2
    # (VCP), 5.0 (VCS), MRN's source into the rail; gates up to 8.0
    # (RANGE) and 8.8 (RB)
    set mrn [ota::dev MRN nfet_01v8 1 0.15 1 6.0 6.2]
    set mtn [ota::dev MTN nfet_01v8 1 0.5 1 10.0 6.2]
    ota::sd_rail $mrn 0 1.0
    ota::sd $mrn 1 3.4
    ota::sd $mtn 0 4.2
    ota::sd $mtn 1 5.0
    ota::gstub $mrn 0 8.0
    ota::gstub $mtn 0 8.8
    ota::bus 3.4 $t(RB) [ota::sx $mrn 1]
    ota::bus 4.2 [ota::sx $mtn 0] $t(VCP)
    ota::bus 5.0 [ota::sx $mtn 1] $t(VCS)
    ota::bus 8.0 $t(RANGE) [ota::fx $mrn 0]
    ota::bus 8.8 $t(RB) [ota::fx $mtn 0]
    # PMOS row (centre y 16.8) in its n-well: stripes down to 12.7 (RB),
    # 13.5 (VDD), 14.3 (VCP), 15.1 (VCS); gates up to 19.0 (RANGE), 19.8 (RB)
    ota::rect nwell 0.2 11.2 [expr {$W - 0.2}] 21.4
    ota::ring nsubdiff nsubdiffcont 1.0 12.0 [expr {$W - 1.0}] 20.6
    set mrp [ota::dev MRP pfet_01v8 2 0.15 1 6.0 16.8]
    set mtp [ota::dev MTP pfet_01v8 2 0.5 1 10.0 16.8]
    set mpu [ota::dev MPU pfet_01v8 1 0.5 1 14.0 16.8]
    ota::sd $mrp 0 13.5
    ota::sd $mrp 1 12.7
    ota::sd $mtp 0 14.3
    ota::sd $mtp 1 15.1
    ota::sd $mpu 0 13.5
    ota::sd $mpu 1 15.1
    ota::gstub $mrp 0 19.0
    ota::gstub $mtp 0 19.0
    ota::gstub $mpu 0 19.8
    ota::bus 12.7 $t(RB) [ota::sx $mrp 1]
    ota::bus 13.5 [ota::sx $mrp 0] $t(VDD)
    ota::bus 14.3 [ota::sx $mtp 0] $t(VCP)
    ota::bus 15.1 [ota::sx $mtp 1] $t(VCS)
    ota::bus 19.0 $t(RANGE) [ota::fx $mtp 0]
    ota::bus 19.8 $t(RB) [ota::fx $mpu 0]
    ota::tie $t(VDD) 20.9
    # trunks, with a via onto each of their buses, and the pads
    set ypad [expr {$H - 0.8}]
    foreach {net ys} [list RANGE {8.0 19.0} RB {3.4 8.8 12.7 19.8} VDD {13.5} \
                          VCP {4.2 14.3} VCS {5.0 15.1}] {
        set x $t($net)
        set top [expr {$net eq "RB" ? [lindex $ys end] : $ypad}]
        ota::trunk $x [lindex $ys 0] $top
        foreach y $ys { ota::via $x $y }
        if {$net ne "RB"} {
            ota::via $x $ypad
            ota::rect metal2 [expr {$x - 0.8}] [expr {$H - 1.6}] [expr {$x + 0.8}] $H
            ota::box_um [expr {$x - 0.8}] [expr {$H - 1.6}] [expr {$x + 0.8}] $H
            label $net c metal2
        }
    }
    # VSS pad on the rail
    ota::rect metal2 10.2 0 13.8 1.6
    foreach x {10.8 12.0 13.2} { ota::via $x 0.8 }
    ota::box_um 10.2 0 13.8 1.6
    label VSS c metal2
    select clear
    box values 0 0 0 0
    units {*}$saved_units
}

proc mirror_rsw_pins {} {
    global mirror_rsw mirror_rsw_x
    set H $mirror_rsw(H)
    set pins {}
    foreach net {RANGE VDD VCP VCS} {
        set x $mirror_rsw_x($net)
        lappend pins [list $net metal2 [expr {$x - 0.8}] [expr {$H - 1.6}] [expr {$x + 0.8}] $H]
    }
    lappend pins [list VSS metal2 10.2 0 13.8 1.6]
    return $pins
}
