# tcdac: the TC tap string and its tap tree (Magic, sky130A).
# Run by `make layout` in build/layout/tcdac.d:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../../layout/tcdac.tcl
# It writes tcdac.gds and the .mag files there (never committed).
#
# The string: TC_BOT + TC_WIN + TC_TOP unit segments of res_high_po
# TC_W x TC_L um, the sizes read from xschem/gen_dac.py (the schematic's
# generator), so that one edit changes the schematic and the layout alike.
# Each unit is one painted segment (xhrpoly body, xpc heads), all alike and
# in one direction, TC_W = 0.35 um being one of the kit's characterised
# widths (the kit's own 0.35 um cell has the same heads and pitch). Magic
# extracts a painted segment with l = body + 0.16 um, so the body is drawn
# 0.16 um shorter than TC_L. One device a unit keeps one head element a unit
# in the extracted netlist, as in the schematic.
#
# Floor plan (um): the string array on the right, NROW rows of NCOL units
# with a dummy unit at each end of every row (both heads and body on VSS, so
# LVS drops them), in a substrate tap ring. The string runs row by row, the
# rows alternately left to right and right to left (a serpentine: met1
# straps between neighbouring heads, a met1 riser at the row end), so
# neighbouring codes sit in neighbouring units and a gradient bends the law
# smoothly. FOOT is the bottom head of the first unit (bottom left), VBG
# the top head of the last (top right). Each tap strap (or riser) rises on a
# met3 jog into the gap beside its row, to a met2 track of its own that runs
# left out of the array, above the tree.
# The tree on the left: one row a level, level 0 (TC0) on top, each a row of
# transmission gates (pfet above nfet, W/L 1/0.5), the level's code
# inverter at its left end; gate buses on met1 (below the nfets b_B nearer
# the devices, then b; above the pfets b, then b_B), met2 hops to the
# farther bus; a level's outputs drop on met3 to the next level's inputs;
# the taps drop on met3 from their tracks to level 0. MFOOT (2/0.15) at the
# bottom, left of the array: its drain on met2 to FOOT.
#
# Ports (build/spice/tcdac.spice), as the macro's top finds them: each a
# met3 pad 1.6 um along the outline's edge, its outer side on the outline,
# labelled on met3 (no other label). The outline is the extent of all the
# paint: its left edge at x = 0 (the pads), its top at YE (the pads).
# Left edge, bottom up: MID (met3 from MFOOT's source, under the tree), VQ
# (met3 from level 4's join), VSS and VDD (stacks on level 2's rails), EN
# (met3 from MFOOT's gate up beside the tree and over the tap tracks). Top
# edge: TC0..TC4 from the left, each on a met4 column of its own that rises
# from its level's riser; VBG near the right end. No met5, and met4 only
# for the TC columns, at least 3.55 um inside the outline.

set here [file dirname [file normalize [info script]]]

# ---- sizes from the schematic's generator -----------------------------------
set f [open [file join $here .. xschem gen_dac.py]]
set gen [read $f]
close $f
if {![regexp {\nTC_W, TC_L = '([0-9.]+)', '([0-9.]+)'} $gen -> TC_W TC_L] ||
    ![regexp {\nTC_BOT, TC_WIN, TC_TOP = (\d+), (\d+), (\d+)} $gen -> TC_BOT TC_WIN TC_TOP]} {
    error "tcdac.tcl: TC_W, TC_L, TC_BOT, TC_WIN, TC_TOP not found in xschem/gen_dac.py"
}
if {$TC_WIN != 31} { error "tcdac.tcl: the tree takes 32 taps, TC_WIN is $TC_WIN" }
set NU [expr {$TC_BOT + $TC_WIN + $TC_TOP}]   ;# units of the string
set NCOL 65                                    ;# units a row (odd: each row leaves at its top)
set NROW [expr {$NU / $NCOL}]
if {$NROW * $NCOL != $NU} { error "tcdac.tcl: $NU units are not whole rows of $NCOL" }

drc off
snap internal

proc r {layer x0 y0 x1 y1} {
    # paint one rectangle given in um (0.005 um grid)
    set c {}
    foreach v [list $x0 $y0 $x1 $y1] {
        lappend c [format %.3fum [expr {round($v * 200.0) / 200.0}]]
    }
    box values {*}$c
    paint $layer
}
proc sq {layer x y h} { r $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
# via1 (met1 to met2) and via2 (met2 to met3), each in its metal pads
proc v1 {x y {hx 0.19}} {
    r metal1 [expr {$x - $hx}] [expr {$y - 0.19}] [expr {$x + $hx}] [expr {$y + 0.19}]
    sq metal2 $x $y 0.2; sq via1 $x $y 0.13
}
proc v2 {x y} { sq metal2 $x $y 0.2; sq metal3 $x $y 0.2; sq via2 $x $y 0.14 }
proc v12 {x y} { v1 $x $y; v2 $x $y }
proc v3 {x y} { sq metal3 $x $y 0.25; sq metal4 $x $y 0.25; sq via3 $x $y 0.16 }
# a port: met3 pad 1.6 um along the edge, d um deep, its outer side on the
# outline (left: x = 0, centred on y = c; top: y = YE, centred on x = c),
# labelled on met3
proc pad {name side c {d 1.6}} {
    global YE
    if {$side eq "left"} {
        set b [list 0 [expr {$c - 0.8}] $d [expr {$c + 0.8}]]
    } else {
        set b [list [expr {$c - 0.8}] [expr {$YE - $d}] [expr {$c + 0.8}] $YE]
    }
    r metal3 {*}$b
    lab $name metal3 {*}$b
}
proc lab {name layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c $layer
}
# substrate or n-well tap strip, 0.17 um of diffusion under li and met1
proc tapstrip {tap cont x0 x1 y} {
    r $tap $x0 $y $x1 [expr {$y + 0.17}]
    r locali $x0 $y $x1 [expr {$y + 0.17}]
    r $cont [expr {$x0 + 0.2}] $y [expr {$x1 - 0.2}] [expr {$y + 0.17}]
    r viali [expr {$x0 + 0.2}] $y [expr {$x1 - 0.2}] [expr {$y + 0.17}]
}

# One kit transistor, guard 0, its gate contact on the bottom (n) or top
# (p), its channel centred on (x, y). The generated cell's bounding box is
# centred on the channel, but for a pfet's, whose n-well reaches 0.085 um
# further down than up.
set insts {}
proc fet {kind name x y w l} {
    global insts
    set p [sky130::sky130_fd_pr__${kind}fet_01v8_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    dict set p guard 0
    dict set p topc [expr {$kind eq "p"}]
    dict set p botc [expr {$kind eq "n"}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}fet_01v8 $name {*}$p
    select cell $name
    set bb [box values]
    set dx [expr {$x - ([lindex $bb 0] + [lindex $bb 2]) / 2.0 * 0.005}]
    set oy [expr {$kind eq "p" ? -0.085 : 0.0}]
    set dy [expr {$y + $oy - ([lindex $bb 1] + [lindex $bb 3]) / 2.0 * 0.005}]
    move [expr {$dx < 0 ? "w" : "e"}] [format %.3fum [expr {abs($dx)}]]
    move [expr {$dy < 0 ? "s" : "n"}] [format %.3fum [expr {abs($dy)}]]
    select clear
    lappend insts $name
}

load tcdac

# ---- the tree: geometry (um) ---------------------------------------------------
# Row of one level, offsets from its base: VSS rail and tap, bus A (b) and B
# (b_B) under the nfets, the nfets' origin, strap level, the pfets' origin,
# bus C (b) and D (b_B) over them, VDD rail and n-tap.
set yA 1.2; set yB 1.9; set yN 3.1; set yS 4.39; set yP 5.7; set yC 7.0; set yD 7.7
set yVDD 8.45; set yNW0 4.71; set yNW1 8.9
set RP 9.6                  ;# row pitch
set PT 2.0                  ;# transmission-gate pitch at level 0
set XI 2.0                  ;# code inverter
set XAC [expr {$XI - 1.2}]  ;# b: bus A to bus C, the TC port
set XBD [expr {$XI + 1.0}]  ;# b_B: bus B to bus D
set X0 [expr {$XI + 2.4}]   ;# level 0, gate 0
set YT 45.0                 ;# base of level 0's row
set XVDD 68.5               ;# VDD riser joining the rows' VDD rails
set XA 70.0                 ;# the array's tap ring, left side
# left-edge ports' heights: MID and VQ under level 4's inputs, VSS and VDD
# on level 2's rails
set YMID 5.0; set YVQ 10.0; set YVSS [expr {$YT - 2 * $RP + 0.25}]; set YVDD [expr {$YT - 2 * $RP + $yVDD}]
set SD 0.395                ;# source/drain contact column from a device's centre

# centre of gate i of level k; its input column (even i: left, odd: right)
proc tgx {k i} { global X0 PT; expr {$X0 + $PT * ($i * (1 << $k) + ((1 << $k) - 1) / 2.0)} }
proc tgin {k i} { global SD; expr {[tgx $k $i] + ($i % 2 ? $SD : -$SD)} }
# met4 column of port TC$k: 3 um clear of the left edge, TC4's the rightmost
proc tcx {k} { expr {3.8 + 0.8 * $k} }

for {set k 0} {$k < 5} {incr k} {
    set y0 [expr {$YT - $k * $RP}]
    set ng [expr {32 >> $k}]
    set xe [expr {[tgx $k [expr {$ng - 1}]] + 1.0}]
    set bit TC$k
    # rails and taps; VSS runs on to the array's ring
    r metal1 [expr {$XAC - 0.4}] $y0 [expr {$XA + 0.35}] [expr {$y0 + 0.5}]
    tapstrip psubdiff psubdiffcont [expr {$XAC - 0.4}] [expr {$XA - 1.0}] [expr {$y0 + 0.165}]
    r metal1 [expr {$XAC - 0.4}] [expr {$y0 + $yVDD - 0.25}] [expr {$XVDD + 0.3}] [expr {$y0 + $yVDD + 0.25}]
    r nwell [expr {$XAC - 0.4}] [expr {$y0 + $yNW0}] [expr {$xe + 1.0}] [expr {$y0 + $yNW1}]
    tapstrip nsubdiff nsubdiffcont [expr {$XAC - 0.2}] [expr {$xe + 0.8}] [expr {$y0 + $yVDD - 0.085}]
    v1 $XVDD [expr {$y0 + $yVDD}]
    # buses: A and C (b) from the port riser, B and D (b_B) from the inverter's
    foreach {yy x0} [list $yA [expr {$XAC - 0.19}] $yC [expr {$XAC - 0.19}] \
                         $yB [expr {$XBD - 0.19}] $yD [expr {$XBD - 0.19}]] {
        r metal1 $x0 [expr {$y0 + $yy - 0.15}] $xe [expr {$y0 + $yy + 0.15}]
    }
    r metal2 [expr {$XAC - 0.2}] [expr {$y0 + $yA}] [expr {$XAC + 0.2}] [expr {$y0 + $yC}]
    v1 $XAC [expr {$y0 + $yA}]
    v1 $XAC [expr {$y0 + $yC}]
    # the port: a met3 jog from the riser to the level's own met4 column
    # (level 4's lowest, clear of the VQ and MID pads; the rest below the
    # level's inputs), which rises to the top edge
    set yj [expr {$y0 + ($k == 4 ? 1.5 : 2.8)}]
    v2 $XAC $yj
    r metal3 [expr {$XAC - 0.2}] [expr {$yj - 0.2}] [tcx $k] [expr {$yj + 0.2}]
    v3 [tcx $k] $yj
    set tcy($k) $yj
    r metal2 [expr {$XBD - 0.2}] [expr {$y0 + $yB}] [expr {$XBD + 0.2}] [expr {$y0 + $yD}]
    v1 $XBD [expr {$y0 + $yB}]
    v1 $XBD [expr {$y0 + $yD}]
    v1 $XBD [expr {$y0 + $yS}]
    # the code inverter: gates down to A and up to C, drains across to XBD,
    # sources on met2 to the rails
    fet n MIN_$bit $XI [expr {$y0 + $yN}] 0.5 0.15
    fet p MIP_$bit $XI [expr {$y0 + $yP}] 1 0.15
    r metal1 [expr {$XI - 0.15}] [expr {$y0 + $yA - 0.15}] [expr {$XI + 0.15}] [expr {$y0 + $yN - 0.26}]
    r metal1 [expr {$XI - 0.15}] [expr {$y0 + $yP + 0.53}] [expr {$XI + 0.15}] [expr {$y0 + $yC + 0.15}]
    r metal1 [expr {$XI + 0.105}] [expr {$y0 + $yN - 0.095}] [expr {$XI + 0.335}] [expr {$y0 + $yP + 0.32}]
    r metal1 [expr {$XI + 0.105}] [expr {$y0 + $yS - 0.15}] $XBD [expr {$y0 + $yS + 0.15}]
    foreach {yd yr} [list [expr {$y0 + $yN + 0.155}] [expr {$y0 + 0.25}] \
                          [expr {$y0 + $yP - 0.18}] [expr {$y0 + $yVDD}]] {
        v1 [expr {$XI - 0.26}] $yd
        v1 [expr {$XI - 0.26}] $yr
        r metal2 [expr {$XI - 0.46}] [expr {min($yd, $yr)}] [expr {$XI - 0.06}] [expr {max($yd, $yr)}]
    }
    # the gates: even i passes when the bit is 0 (nfet on b_B, pfet on b),
    # odd i when it is 1; B and C are the nearer buses, so odd gates hop on
    # met2 to A and D
    for {set i 0} {$i < $ng} {incr i} {
        set x [tgx $k $i]
        fet n MTN${k}_$i $x [expr {$y0 + $yN}] 1 0.5
        fet p MTP${k}_$i $x [expr {$y0 + $yP}] 1 0.5
        # source and drain columns, n to p
        foreach s {-1 1} {
            r metal1 [expr {$x + $s * 0.28}] [expr {$y0 + $yN - 0.345}] [expr {$x + $s * 0.51}] [expr {$y0 + $yP + 0.32}]
        }
        set gn [expr {$y0 + $yN - 0.62}]
        set gp [expr {$y0 + $yP + 0.64}]
        if {$i % 2 == 0} {
            r metal1 [expr {$x - 0.15}] [expr {$y0 + $yB - 0.15}] [expr {$x + 0.15}] $gn
            r metal1 [expr {$x - 0.15}] $gp [expr {$x + 0.15}] [expr {$y0 + $yC + 0.15}]
        } else {
            # the hop's pad sits a little off the gate contact, clear of the columns
            set hn [expr {$gn - 0.05}]
            set hp [expr {$gp + 0.05}]
            v1 $x $hn 0.16
            v1 $x [expr {$y0 + $yA}]
            r metal2 [expr {$x - 0.2}] [expr {$y0 + $yA}] [expr {$x + 0.2}] $hn
            v1 $x $hp 0.16
            v1 $x [expr {$y0 + $yD}]
            r metal2 [expr {$x - 0.2}] $hp [expr {$x + 0.2}] [expr {$y0 + $yD}]
        }
        # input: a via stack on its column, met3 up to level k-1 (or a track)
        v12 [tgin $k $i] [expr {$y0 + $yS}]
        if {$i % 2 == 1} {
            # the pair's outputs joined across; a stack on the join feeds level k+1
            set xa [expr {[tgx $k [expr {$i - 1}]] + 0.28}]
            set xb [expr {$x - 0.28}]
            r metal1 $xa [expr {$y0 + $yS - 0.15}] $xb [expr {$y0 + $yS + 0.15}]
            set j [expr {$i / 2}]
            if {$k < 4} {
                set xn [tgin [expr {$k + 1}] $j]
                v12 $xn [expr {$y0 + $yS}]
                r metal3 [expr {$xn - 0.2}] [expr {$y0 + $yS - $RP}] [expr {$xn + 0.2}] [expr {$y0 + $yS}]
            } else {
                # VQ: the last join, on met3 down and left to its pad
                set xq [expr {($xa + $xb) / 2.0}]
                v12 $xq [expr {$y0 + $yS}]
                r metal3 [expr {$xq - 0.2}] [expr {$YVQ - 0.2}] [expr {$xq + 0.2}] [expr {$y0 + $yS}]
                r metal3 0 [expr {$YVQ - 0.2}] [expr {$xq + 0.2}] [expr {$YVQ + 0.2}]
            }
        }
    }
}
set yVDD_top [expr {$YT + $yVDD}]
set yVDD_bot [expr {$YT - 4 * $RP + $yVDD}]
r metal2 [expr {$XVDD - 0.2}] $yVDD_bot [expr {$XVDD + 0.2}] $yVDD_top
# VSS and VDD: a stack on level 2's rails at the riser's column
foreach yy [list $YVSS $YVDD] { v12 $XAC $yy }
pad VSS left $YVSS
pad VDD left $YVDD
pad VQ left $YVQ

# ---- the string array ------------------------------------------------------------
set PX 0.83                          ;# unit pitch (the kit's 0.35 um cell's)
set W $TC_W
set HD 2.16                          ;# head (xpc) length
set LB [expr {$TC_L - 0.16}]         ;# drawn body
set HU [expr {2 * $HD + $LB}]        ;# a unit's height
# tap nodes and the tracks that each gap between rows must hold
proc node_at {j} {
    # {row q} of node j (between unit j-1 and unit j)
    global NCOL
    list [expr {$j / $NCOL}] [expr {$j % $NCOL}]
}
set gapn [dict create]
for {set c 0} {$c <= $TC_WIN} {incr c} {
    lassign [node_at [expr {$TC_BOT + $c}]] rr q
    # q = 0: the riser below row rr; q odd: a top strap; q even: a bottom one
    set g [expr {$q == 0 || $q % 2 == 0 ? $rr - 1 : $rr}]
    dict lappend gapn $g $c
}
set nmax 0
dict for {g cs} $gapn { set nmax [expr {max($nmax, [llength $cs])}] }
set GAP [expr {1.6 + 0.6 * $nmax + 0.4}]
set RY [expr {$HU + $GAP}]           ;# row pitch of the array
# the array's rows sit so that the lowest track clears the tree's top
set glo [tcl::mathfunc::min {*}[dict keys $gapn]]
set ntr_lo [llength [dict get $gapn $glo]]
set YA [expr {max(6.0, $YT + 10.0 - (($glo + 1) * $RY - 0.8 - 0.6 * ($ntr_lo - 1)))}]
set XU0 [expr {$XA + 1.0}]           ;# left edge of the left dummy's body
proc ux {p} { global XU0 PX; expr {$XU0 + ($p + 1) * $PX} }   ;# left edge of position p
proc uy {row} { global YA RY; expr {$YA + $row * $RY} }         ;# bottom of a row
# position along the row of the q-th unit of row rr (serpentine)
proc upos {rr q} { global NCOL; expr {$rr % 2 ? $NCOL - 1 - $q : $q} }

for {set rr 0} {$rr < $NROW} {incr rr} {
    set yb [uy $rr]
    for {set p -1} {$p <= $NCOL} {incr p} {
        set x [ux $p]
        r xhrpoly $x [expr {$yb + $HD}] [expr {$x + $W}] [expr {$yb + $HD + $LB}]
        foreach h [list $yb [expr {$yb + $HD + $LB}]] {
            r xpc $x $h [expr {$x + $W}] [expr {$h + $HD}]
            r metal1 [expr {$x + 0.05}] [expr {$h + 0.025}] [expr {$x + 0.30}] [expr {$h + $HD - 0.025}]
            r viali [expr {$x + 0.08}] [expr {$h + 0.085}] [expr {$x + 0.27}] [expr {$h + $HD - 0.085}]
        }
    }
    # dummies: both heads to the ring
    foreach h [list $yb [expr {$yb + $HD + $LB}]] {
        r metal1 [expr {$XA - 0.05}] [expr {$h + 0.025}] [expr {[ux -1] + 0.30}] [expr {$h + $HD - 0.025}]
    }
    set xr [ux $NCOL]
    foreach h [list $yb [expr {$yb + $HD + $LB}]] {
        r metal1 [expr {$xr + 0.05}] [expr {$h + 0.025}] [expr {$xr + $W + 1.35}] [expr {$h + $HD - 0.025}]
    }
    # straps between the q-1-th and q-th units: top for odd q, bottom for even
    for {set q 1} {$q < $NCOL} {incr q} {
        set pa [upos $rr [expr {$q - 1}]]
        set pb [upos $rr $q]
        set xl [ux [expr {min($pa, $pb)}]]
        set xh [ux [expr {max($pa, $pb)}]]
        set h [expr {$q % 2 ? $yb + $HD + $LB : $yb}]
        r metal1 [expr {$xl + 0.05}] [expr {$h + 0.025}] [expr {$xh + 0.30}] [expr {$h + $HD - 0.025}]
    }
    # riser from the row's last unit (top head) to the next row's first (bottom head)
    if {$rr < $NROW - 1} {
        set x [ux [upos $rr [expr {$NCOL - 1}]]]
        r metal1 [expr {$x + 0.05}] [expr {$yb + $HD + $LB}] [expr {$x + 0.30}] [expr {[uy [expr {$rr + 1}]] + $HD}]
    }
}
set XR [expr {[ux $NCOL] + $W + 1.0}]     ;# the ring's right side
set YR0 [expr {$YA - 1.0}]
set YR1 [expr {[uy [expr {$NROW - 1}]] + $HU + 1.0}]
# substrate tap ring (VSS) round the array
foreach {a b c d} [list $XA $YR0 [expr {$XA + 0.17}] $YR1  [expr {$XR - 0.17}] $YR0 $XR $YR1 \
                        $XA $YR0 $XR [expr {$YR0 + 0.17}]  $XA [expr {$YR1 - 0.17}] $XR $YR1] {
    r psubdiff $a $b $c $d
    r locali $a $b $c $d
    r metal1 [expr {$a - 0.05}] [expr {$b - 0.05}] [expr {$c + 0.05}] [expr {$d + 0.05}]
}
foreach {a b c d} [list $XA [expr {$YR0 + 0.4}] [expr {$XA + 0.17}] [expr {$YR1 - 0.4}] \
                        [expr {$XR - 0.17}] [expr {$YR0 + 0.4}] $XR [expr {$YR1 - 0.4}] \
                        [expr {$XA + 0.4}] $YR0 [expr {$XR - 0.4}] [expr {$YR0 + 0.17}] \
                        [expr {$XA + 0.4}] [expr {$YR1 - 0.17}] [expr {$XR - 0.4}] $YR1] {
    r psubdiffcont $a $b $c $d
    r viali $a $b $c $d
}

# ---- taps: jog, track, drop --------------------------------------------------------
# Tracks in a gap, from its top down: the row above's bottom taps (jogs
# down), its riser, the row below's top taps (jogs up); so no jog crosses
# another's track end.
set ytmax 0
dict for {g cs} $gapn {
    set t 0
    set cs [lreverse $cs]
    set ytop [uy [expr {$g + 1}]]
    foreach c $cs {
        set yt [expr {$ytop - 0.8 - 0.6 * $t}]
        lassign [node_at [expr {$TC_BOT + $c}]] rr q
        if {$q == 0} {
            # on the riser below row rr
            set xj [expr {[ux [upos [expr {$rr - 1}] [expr {$NCOL - 1}]]] + 0.175}]
            v1 $xj $yt
        } else {
            set pa [upos $rr [expr {$q - 1}]]
            set pb [upos $rr $q]
            set xj [expr {([ux $pa] + [ux $pb]) / 2.0 + $W / 2.0}]
            set yh [expr {$q % 2 ? [uy $rr] + $HD + $LB + $HD / 2.0 : [uy $rr] + $HD / 2.0}]
            v12 $xj $yh
            r metal3 [expr {$xj - 0.2}] [expr {min($yh, $yt)}] [expr {$xj + 0.2}] [expr {max($yh, $yt)}]
            v2 $xj $yt
        }
        set ytmax [expr {max($ytmax, $yt)}]
        set xi [tgin 0 $c]
        r metal2 $xi [expr {$yt - 0.15}] $xj [expr {$yt + 0.15}]
        v2 $xi $yt
        r metal3 [expr {$xi - 0.2}] [expr {$YT + $yS}] [expr {$xi + 0.2}] $yt
        incr t
    }
}

# ---- VBG and the TC ports on the top edge ------------------------------------------
set YE [expr {$YR1 + 1.0}]           ;# the top edge
# VBG: met2 up from the last unit's top head, left to its pad (4 um in from the corner)
set xv [expr {[ux [upos [expr {$NROW - 1}] [expr {$NCOL - 1}]]] + 0.175}]
set yv [expr {[uy [expr {$NROW - 1}]] + $HD + $LB + $HD / 2.0}]
set xvp [expr {$xv - 3.0}]
v1 $xv $yv
r metal2 [expr {$xv - 0.2}] $yv [expr {$xv + 0.2}] [expr {$YE - 0.6}]
r metal2 $xvp [expr {$YE - 1.0}] [expr {$xv + 0.2}] [expr {$YE - 0.6}]
v2 $xvp [expr {$YE - 0.8}]
pad VBG top $xvp
# TC0..TC4: each met4 column turns right (TC4 lowest) to its pad, 6 um apart;
# the pad is 4.05 um deep to land its via3, keeping met4 3.55 um off the edge
for {set k 0} {$k < 5} {incr k} {
    set xp [expr {5.0 + 6.0 * $k}]
    set yt [expr {$YE - 6.0 - $k}]
    r metal4 [expr {[tcx $k] - 0.2}] $tcy($k) [expr {[tcx $k] + 0.2}] [expr {$yt + 0.2}]
    r metal4 [expr {[tcx $k] - 0.2}] [expr {$yt - 0.2}] [expr {$xp + 0.2}] [expr {$yt + 0.2}]
    r metal4 [expr {$xp - 0.2}] [expr {$yt - 0.2}] [expr {$xp + 0.2}] [expr {$YE - 3.8}]
    v3 $xp [expr {$YE - 3.8}]
    pad TC$k top $xp 4.05
}

# ---- FOOT, MFOOT ---------------------------------------------------------------------
# MFOOT 2/0.15 below level 4's VSS rail, left of the ring: drain to FOOT,
# source to MID (met3 left to its pad), gate to EN (met3 right, up beside
# the tree and over the tap tracks, left to its pad)
set xf 64.0
set yf 3.5
fet n MFOOT $xf $yf 2 0.15
set xd [expr {$xf + 0.3}]
v1 $xd [expr {$yf + 0.7}]
set yfoot [expr {[uy 0] + $HD / 2.0}]
set xfoot [expr {[ux [upos 0 0]] + 0.175}]
v1 $xfoot $yfoot
r metal2 [expr {$xd - 0.2}] [expr {$yf + 0.7}] [expr {$xd + 0.2}] [expr {$yfoot + 0.2}]
r metal2 [expr {$xd - 0.2}] [expr {$yfoot - 0.2}] $xfoot [expr {$yfoot + 0.2}]
set xs [expr {$xf - 0.4}]
v1 $xs [expr {$yf - 0.2}]
r metal2 [expr {$xs - 0.2}] [expr {$yf - 0.2}] [expr {$xs + 0.2}] $YMID
v2 $xs $YMID
r metal3 0 [expr {$YMID - 0.2}] [expr {$xs + 0.2}] [expr {$YMID + 0.2}]
pad MID left $YMID
set ye 1.7                           ;# EN's stack under the gate contact
set xe [expr {$XVDD - 0.5}]          ;# EN's riser, right of the last tap drop
set YEN [expr {round($ytmax + 3.0)}] ;# EN's run, over the highest tap track
r metal1 [expr {$xf - 0.15}] [expr {$ye - 0.19}] [expr {$xf + 0.15}] [expr {$yf - 1.12}]
v12 $xf $ye
r metal3 [expr {$xf - 0.2}] [expr {$ye - 0.2}] [expr {$xe + 0.2}] [expr {$ye + 0.2}]
r metal3 [expr {$xe - 0.2}] [expr {$ye - 0.2}] [expr {$xe + 0.2}] [expr {$YEN + 0.2}]
r metal3 0 [expr {$YEN - 0.2}] [expr {$xe + 0.2}] [expr {$YEN + 0.2}]
pad EN left $YEN
# the foot switch's substrate tap, beside it, on met1 up to level 4's VSS rail
tapstrip psubdiff psubdiffcont [expr {$xf - 2.0}] [expr {$xf - 0.8}] [expr {$yf - 2.4}]
r metal1 [expr {$xf - 2.0}] [expr {$yf - 2.45}] [expr {$xf - 0.8}] [expr {$yf - 2.18}]
r metal1 [expr {$xf - 2.0}] [expr {$yf - 2.45}] [expr {$xf - 1.7}] [expr {$YT - 4 * $RP + 0.5}]

# ---- write -----------------------------------------------------------------------
# the generated devices flattened into the cell, where the implants are made once
foreach inst $insts {
    select clear
    flatten -doinplace $inst
}
select top cell
box values 0 0 0 0
writeall force
gds write tcdac.gds
puts "tcdac.tcl: done"
quit -noprompt
