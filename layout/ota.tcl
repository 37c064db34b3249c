# ota.tcl: layout of the folded-cascode OTA (cell `ota`), drawn with the
# kit's Magic device generators, plain paint and straight wires.
#
# ota_draw creates the cell `ota` with its lower-left corner at (0, 0);
# ota_pins lists the pin pads {name layer xmin ymin xmax ymax} in um.
#
# Floor plan, bottom to top (x centre of every array at XC):
#   VSS rail (met1, bottom edge) over the substrate tap ring's lower side
#   N1  sinks MS5x (A) / MS6x (B), one row of 20/8 fingers: dummy AABBBBAA dummy
#   N2  NMOS cascodes MC5x (A) / MC6x (B): dummy A B B A dummy; MBST, MBIN, MDS
#   P1  lvt pair row A B B A (A = XM1, B = XM2), a dummy at each end
#   P2  lvt pair row B A A B, gates facing P1's, a dummy at each end
#   R   tail units, MCP5, load pair dummy A B B A dummy (A = ML5, B = ML6),
#       MCP6, MDET, MDEN, MBIP; VDD n-well
# Wiring: device source/drain stripes (met1) run straight to horizontal
# met2 buses in the channel beside their row; the buses end on vertical met1
# trunks, F1 side on the left and F2 side on the right at equal distance
# from XC, so that the two folding nodes see the same wiring. Pads (met2) on
# the top edge; VDD rail (met2) on the left edge. Nothing above met2.

namespace eval ota {
    variable XC 66.5        ;# centre line of the matched arrays
    variable TOP 148.6      ;# top edge (pads reach it)
    variable W 124.0        ;# right edge
    variable PADY0 147.0    ;# pad bottom
    # vertical trunks (met1, x centre)
    variable TR
    array set TR {}
}

proc ota::r5 {v} { return [expr {round($v * 200.0) / 200.0}] }

proc ota::box_um {x1 y1 x2 y2} {
    set x1 [r5 $x1]; set y1 [r5 $y1]; set x2 [r5 $x2]; set y2 [r5 $y2]
    box ${x1}um ${y1}um ${x2}um ${y2}um
}

proc ota::rect {layer x1 y1 x2 y2} {
    box_um [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# One generator call. The device's own origin lands at (x, y); gate
# contacts on the top (gate top) or the bottom (gate bot) of the fingers.
# Returns a dict that the stripe and gate helpers below read.
proc ota::dev {name kind w l nf x y {gate top}} {
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    if {$gate eq "top"} {dict set p topc 1; dict set p botc 0} else {dict set p topc 0; dict set p botc 1}
    set pch [expr {$l + 0.29}]
    set hx [expr {$nf * $pch / 2.0 + 0.145}]
    set pmos [string match p* $kind]
    if {$pmos} {
        set c 0.18; set g0 0.205
        set llx [expr {-$hx - 0.18}]
        set lly [expr {$gate eq "top" ? -$w/2.0 - 0.49 : -$w/2.0 - 0.32}]
    } else {
        set c 0.155; set g0 0.16
        set llx [expr {-$hx}]
        set lly [expr {-$w/2.0 - 0.285}]
    }
    box_um [expr {$x + $llx}] [expr {$y + $lly}] [expr {$x + $llx}] [expr {$y + $lly}]
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$p
    select clear
    set s [expr {$gate eq "top" ? 1.0 : -1.0}]
    # diffusion and gate-contact strip, in absolute y
    set db [expr {$y + $s * (-$w/2.0 - $c)}]
    set dt [expr {$y + $s * ($w/2.0 - $c)}]
    set g1 [expr {$dt + $s * $g0}]
    set g2 [expr {$dt + $s * ($g0 + 0.23)}]
    set hg [expr {max($l/2.0 - 0.02, 0.145)}]
    return [dict create x $x y $y l $l w $w nf $nf p $pch s $s \
        dlo [expr {min($db,$dt)}] dhi [expr {max($db,$dt)}] \
        dedge $db gedge $dt glo [expr {min($g1,$g2)}] ghi [expr {max($g1,$g2)}] hg $hg]
}

# x of source/drain stripe k (0..nf) and of finger j (0..nf-1)
proc ota::sx {d k} {
    return [expr {[dict get $d x] + ($k - [dict get $d nf] / 2.0) * [dict get $d p]}]
}
proc ota::fx {d j} {
    return [expr {[dict get $d x] + ($j + 0.5 - [dict get $d nf] / 2.0) * [dict get $d p]}]
}

# via1 with 0.03 um of met1 and met2 round it
proc ota::via {x y} {
    rect metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# li-met1-met2 stack on a tap ring (li)
proc ota::tie {x y} {
    rect locali [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect mcon [expr {$x-0.115}] [expr {$y-0.115}] [expr {$x+0.115}] [expr {$y+0.115}]
    via $x $y
}

# horizontal met2 bus (0.4 um) and vertical met1 trunk (0.5 um)
proc ota::bus {y x1 x2} {
    rect metal2 [expr {min($x1,$x2) - 0.16}] [expr {$y-0.2}] [expr {max($x1,$x2) + 0.16}] [expr {$y+0.2}]
}
proc ota::trunk {x y1 y2} {
    rect metal1 [expr {$x-0.25}] [expr {min($y1,$y2) - 0.16}] [expr {$x+0.25}] [expr {max($y1,$y2) + 0.16}]
}

# Stripe k of device d runs straight out of the diffusion, on the side away
# from the gate contacts, to the bus at y, with a via there.
proc ota::sd {d k y} {
    set x [sx $d $k]
    set e [dict get $d dedge]
    rect metal1 [expr {$x-0.115}] $e [expr {$x+0.115}] [expr {$y - [dict get $d s]*0.16}]
    via $x $y
}
# Stripe k ends in the met1 rail it runs into (VSS)
proc ota::sd_rail {d k y} {
    set x [sx $d $k]
    rect metal1 [expr {$x-0.115}] [dict get $d dedge] [expr {$x+0.115}] $y
}

# Gate stub: from finger j's gate strip straight out (met1, 0.3 um) to y,
# at dx from the finger's centre, with a via at y.
proc ota::gstub {d j y {dx 0}} {
    set x [expr {[fx $d $j] + $dx}]
    set ym [expr {([dict get $d glo] + [dict get $d ghi]) / 2.0}]
    rect metal1 [expr {$x-0.15}] $ym [expr {$x+0.15}] $y
    via $x $y
}
# Gate bar: joins the gate strips of fingers j1..j2 (of one or two devices)
proc ota::gbar {d1 j1 d2 j2} {
    set xa [expr {[fx $d1 $j1] - [dict get $d1 hg]}]
    set xb [expr {[fx $d2 $j2] + [dict get $d2 hg]}]
    rect metal1 $xa [dict get $d1 glo] $xb [dict get $d1 ghi]
}
# Dummy finger j: its gate strip is joined to its outer stripe k (same net)
proc ota::dummy_gate {d j k} {
    set xs [sx $d $k]
    set xf [fx $d $j]
    set dir [expr {$xf > $xs ? 1.0 : -1.0}]
    set e [dict get $d gedge]
    set s [dict get $d s]
    rect metal1 [expr {$xs - $dir*0.115}] [expr {$e - $s*0.3}] [expr {$xs + $dir*0.6}] \
        [expr {$s > 0 ? [dict get $d ghi] : [dict get $d glo]}]
}

# Tap ring: diffusion (psubdiff or nsubdiff) 0.6 um wide under li, contacts
# along its middle. Inner edge at x1,y1..x2,y2 (outer = inner + 0.6).
proc ota::ring {tap cont x1 y1 x2 y2} {
    set t 0.6
    foreach {a b c e} [list \
            [expr {$x1-$t}] [expr {$y1-$t}] [expr {$x2+$t}] $y1 \
            [expr {$x1-$t}] $y2 [expr {$x2+$t}] [expr {$y2+$t}] \
            [expr {$x1-$t}] [expr {$y1-$t}] $x1 [expr {$y2+$t}] \
            $x2 [expr {$y1-$t}] [expr {$x2+$t}] [expr {$y2+$t}]] {
        rect $tap $a $b $c $e
        rect locali $a $b $c $e
    }
    set h 0.125
    rect $cont [expr {$x1-0.3-$h}] [expr {$y1-0.3-$h}] [expr {$x2+0.3+$h}] [expr {$y1-0.3+$h}]
    rect $cont [expr {$x1-0.3-$h}] [expr {$y2+0.3-$h}] [expr {$x2+0.3+$h}] [expr {$y2+0.3+$h}]
    rect $cont [expr {$x1-0.3-$h}] [expr {$y1-0.3-$h}] [expr {$x1-0.3+$h}] [expr {$y2+0.3+$h}]
    rect $cont [expr {$x2+0.3-$h}] [expr {$y1-0.3-$h}] [expr {$x2+0.3+$h}] [expr {$y2+0.3+$h}]
}

# Horizontal tap strip (0.6 um) across a ring, centred on y: keeps every
# diffusion within the 15 um latch-up reach of a tap
proc ota::tapstrip {tap cont x1 x2 y} {
    rect $tap $x1 [expr {$y-0.3}] $x2 [expr {$y+0.3}]
    rect locali $x1 [expr {$y-0.3}] $x2 [expr {$y+0.3}]
    rect $cont $x1 [expr {$y-0.125}] $x2 [expr {$y+0.125}]
}

proc ota::pad {name x} {
    variable TOP
    variable PADY0
    rect metal2 [expr {$x-0.8}] $PADY0 [expr {$x+0.8}] $TOP
    box_um [expr {$x-0.8}] $PADY0 [expr {$x+0.8}] $TOP
    label $name c metal2
    via $x [expr {($PADY0 + $TOP) / 2.0}]
}

proc ota::geometry {} {
    variable XC
    variable TR
    # left trunks, outer to inner; right trunks, inner to outer
    array set TR [list \
        VBN [expr {$XC-63}] VCN [expr {$XC-61}] INP [expr {$XC-59}] INM [expr {$XC-57}] \
        TAIL [expr {$XC-55}] X1 [expr {$XC-53}] F1 [expr {$XC-51}] \
        F2 [expr {$XC+51}] OUT [expr {$XC+53}] DET [expr {$XC+55}] BST [expr {$XC+57}]]
}

proc ota_pins {} {
    ota::geometry
    set xc $ota::XC
    set y0 $ota::PADY0
    set y1 $ota::TOP
    set pins {}
    foreach {name x} [list INM $ota::TR(INM) INP $ota::TR(INP) OUT $ota::TR(OUT) \
            VBP [expr {$xc-35.355}] VBN $ota::TR(VBN) VCN $ota::TR(VCN) \
            VCP [expr {$xc-27.945}] EN [expr {$xc+45.605}]] {
        lappend pins [list $name met2 [ota::r5 [expr {$x-0.8}]] $y0 [ota::r5 [expr {$x+0.8}]] $y1]
    }
    lappend pins [list VDD met2 0.0 0.0 2.0 $y1]
    lappend pins [list VSS met1 0.0 0.0 $ota::W 2.0]
    return $pins
}

proc ota_draw {} {
    set xc $::ota::XC
    ota::geometry
    upvar #0 ota::TR tr
    load ota
    select top cell

    # ---------------------------------------------------------------- rails
    ota::rect metal1 0 0 $::ota::W 2.0
    ota::rect metal2 0 0 2.0 $::ota::TOP

    # ---------------------------------------------------------------- N1: sinks
    # Ten 20/8 fingers in one diffusion: dummy, A A B B B B A A, dummy.
    # A = MS50..53 (drain F1), B = MS60..63 (drain F2): common centroid on
    # XC, both drains inner (stripes 2, 8 and 4, 6) so F1 and F2 get the same
    # junction; sources and the end dummies on VSS.
    set n1 [ota::dev MS nfet_01v8 20 8 10 $xc [expr {4.5 + 10.155}]]
    foreach k {0 1 3 5 7 9 10} { ota::sd_rail $n1 $k 1.0 }
    foreach k {2 8} { ota::sd $n1 $k 3.6 }
    foreach k {4 6} { ota::sd $n1 $k 2.8 }
    ota::bus 3.6 $tr(F1) [ota::sx $n1 8]
    ota::bus 2.8 [ota::sx $n1 4] $tr(F2)
    ota::dummy_gate $n1 0 0
    ota::dummy_gate $n1 9 10
    ota::gbar $n1 1 $n1 8
    set x [expr {[ota::fx $n1 1] - 3.98 + 0.3}]
    ota::via $x 24.84
    ota::bus 24.84 $tr(VBN) $x

    # ---------------------------------------------------------------- N2: cascodes
    # dummy A B B A dummy, one 20/8 finger each: A = MC50, MC51 (F1 to X1),
    # B = MC60, MC61 (F2 to OUT); mirrored about XC like the sinks below.
    set yN2 [expr {30.0 + 10.155}]
    set i 0
    foreach nm {MCD0 MC50 MC60 MC61 MC51 MCD1} {
        set c($i) [ota::dev $nm nfet_01v8 20 8 1 [expr {$xc + ($i - 2.5) * 9.18}] $yN2]
        incr i
    }
    # tracks in the channel under N2
    set tVSS 25.8; set tF2 26.6; set tOUT 27.4; set tF1 28.2; set tX1 29.0
    set tBST 28.2; set tDET 29.0
    ota::sd $c(0) 0 $tVSS; ota::sd $c(0) 1 $tVSS; ota::dummy_gate $c(0) 0 0
    ota::sd $c(5) 0 $tVSS; ota::sd $c(5) 1 $tVSS; ota::dummy_gate $c(5) 0 1
    ota::sd $c(1) 0 $tF1;  ota::sd $c(1) 1 $tX1
    ota::sd $c(2) 0 $tF2;  ota::sd $c(2) 1 $tOUT
    ota::sd $c(3) 0 $tOUT; ota::sd $c(3) 1 $tF2
    ota::sd $c(4) 0 $tX1;  ota::sd $c(4) 1 $tF1
    ota::gbar $c(1) 0 $c(4) 0
    set x [expr {[ota::fx $c(1) 0] - 3.98 + 0.3}]
    ota::via $x 50.34
    ota::bus 50.34 $tr(VCN) $x

    # start-up and boost NMOS beside the cascodes (no matching asked)
    set mbst [ota::dev MBST nfet_01v8 1 1 1 [expr {$xc+29.03}] [expr {30.0 + 0.655}]]
    set mbin [ota::dev MBIN nfet_01v8 0.5 0.15 1 [expr {$xc+31.185}] [expr {30.0 + 0.405}]]
    set mds  [ota::dev MDS nfet_01v8 5 8 1 [expr {$xc+36.84}] [expr {30.0 + 2.655}]]
    ota::sd $mbst 0 $tVSS; ota::sd $mbst 1 $tOUT
    ota::sd $mbin 0 $tVSS; ota::sd $mbin 1 $tBST
    ota::sd $mds 0 $tVSS;  ota::sd $mds 1 $tDET
    ota::gstub $mbst 0 36.2
    ota::gstub $mbin 0 37.0
    ota::gstub $mds 0 37.8
    ota::bus 36.2 [ota::fx $mbst 0] $tr(BST)
    ota::bus 37.0 [ota::fx $mbin 0] $tr(DET)
    ota::bus 37.8 $tr(VBN) [ota::fx $mds 0]

    ota::bus $tVSS [expr {$xc-43.1}] [expr {$xc+43.1}]
    ota::bus $tF1 $tr(F1) [ota::sx $c(4) 1]
    ota::bus $tX1 $tr(X1) [ota::sx $c(4) 0]
    ota::bus $tF2 [ota::sx $c(2) 0] $tr(F2)
    ota::bus $tOUT [ota::sx $c(2) 1] $tr(OUT)
    ota::bus $tBST [ota::sx $mbin 1] $tr(BST)
    ota::bus $tDET [ota::sx $mds 1] $tr(DET)

    # substrate taps round the NMOS group, tied to the VSS rail and bus
    ota::ring psubdiff psubdiffcont [expr {$xc-42.8}] 1.3 [expr {$xc+42.8}] 51.4
    ota::rect mcon [expr {$xc-43.2}] 0.885 [expr {$xc+43.2}] 1.115
    ota::tapstrip psubdiff psubdiffcont [expr {$xc-42.9}] [expr {$xc+42.9}] 25.65
    ota::tie [expr {$xc-43.1}] $tVSS
    ota::tie [expr {$xc+43.1}] $tVSS

    # ---------------------------------------------------------------- pair
    # Two rows of 25/8 lvt fingers in their own n-well (body = TAIL):
    # P1 = A B B A, P2 = B A A B (A = XM1 on INP, drain F1; B = XM2 on INM,
    # drain F2): each device has two fingers in each row, mirrored about XC,
    # so both centroids sit at the array's centre. A dummy finger at each
    # end of each row, every terminal on TAIL, the well's own net (VDD would
    # forward-bias their junctions into the TAIL well).
    set yP1 [expr {57.5 + 12.68}]
    set yP2 [expr {85.6 + 12.32}]
    set p1 [ota::dev XP1 pfet_01v8_lvt 25 8 4 $xc $yP1 top]
    set p2 [ota::dev XP2 pfet_01v8_lvt 25 8 4 $xc $yP2 bot]
    set dp(0) [ota::dev XPD0 pfet_01v8_lvt 25 8 1 [expr {$xc-21.615}] $yP1 top]
    set dp(1) [ota::dev XPD1 pfet_01v8_lvt 25 8 1 [expr {$xc+21.615}] $yP1 top]
    set dp(2) [ota::dev XPD2 pfet_01v8_lvt 25 8 1 [expr {$xc-21.615}] $yP2 bot]
    set dp(3) [ota::dev XPD3 pfet_01v8_lvt 25 8 1 [expr {$xc+21.615}] $yP2 bot]
    # P1 channel below: TAIL nearest, then F1 (two stripes), then F2 (one)
    set a 54.6; set b 53.8; set e 53.0
    foreach k {1 3} { ota::sd $p1 $k $a }
    foreach k {0 4} { ota::sd $p1 $k $b }
    ota::sd $p1 2 $e
    # P2 channel above: TAIL, then F2 (two stripes), then F1 (one)
    set a2 113.2; set b2 114.0; set e2 114.8
    foreach k {1 3} { ota::sd $p2 $k $a2 }
    foreach k {0 4} { ota::sd $p2 $k $b2 }
    ota::sd $p2 2 $e2
    foreach i {0 1} { ota::sd $dp($i) 0 $a; ota::sd $dp($i) 1 $a }
    foreach i {2 3} { ota::sd $dp($i) 0 $a2; ota::sd $dp($i) 1 $a2 }
    ota::dummy_gate $dp(0) 0 0
    ota::dummy_gate $dp(1) 0 1
    ota::dummy_gate $dp(2) 0 0
    ota::dummy_gate $dp(3) 0 1
    ota::bus $a $tr(TAIL) [ota::sx $dp(1) 1]
    ota::bus $b $tr(F1) [ota::sx $p1 4]
    ota::bus $e [ota::sx $p1 2] $tr(F2)
    ota::bus $a2 $tr(TAIL) [ota::sx $dp(3) 1]
    ota::bus $b2 [ota::sx $p2 0] $tr(F2)
    ota::bus $e2 $tr(F1) [ota::sx $p2 2]
    # gates: INP bus 83.6, INM bus 84.4 between the rows; P1 stubs left of
    # each finger's centre, P2 stubs right of it
    ota::gbar $p1 1 $p1 2
    ota::gbar $p2 1 $p2 2
    ota::gstub $p1 0 83.6 -2.0
    ota::gstub $p1 3 83.6 -2.0
    ota::gstub $p1 1 84.4 -2.0
    ota::gstub $p2 0 84.4 2.0
    ota::gstub $p2 3 84.4 2.0
    ota::gstub $p2 2 83.6 2.0
    ota::bus 83.6 $tr(INP) [expr {[ota::fx $p1 3] - 2.0}]
    ota::bus 84.4 $tr(INM) [expr {[ota::fx $p2 3] + 2.0}]
    # the pair's well, its TAIL taps, and their tie to the TAIL trunk
    ota::rect nwell [expr {$xc-28.0}] 55.5 [expr {$xc+28.0}] 112.5
    ota::ring nsubdiff nsubdiffcont [expr {$xc-27.1}] 56.4 [expr {$xc+27.1}] 111.6
    ota::tapstrip nsubdiff nsubdiffcont [expr {$xc-27.2}] [expr {$xc+27.2}] 84.0
    ota::tie [expr {$xc-27.4}] 70.0
    ota::bus 70.0 $tr(TAIL) [expr {$xc-27.4}]

    # ---------------------------------------------------------------- R: PMOS row
    set yb 121.8
    # tail: the five 4/2 units together in one diffusion (shared VDD and
    # TAIL stripes), so that they sit on one gradient
    set tl [ota::dev MT pfet_01v8 4 2 5 [expr {$xc-35.355}] [expr {$yb + 2.18}]]
    # PMOS cascodes, one each side of the loads, mirrored
    set cp5 [ota::dev MCP5 pfet_01v8 5 0.5 1 [expr {$xc-27.945}] [expr {$yb + 2.68}]]
    set cp6 [ota::dev MCP6 pfet_01v8 5 0.5 1 [expr {$xc+27.945}] [expr {$yb + 2.68}]]
    # load pair: 22/8 fingers A B B A (A = ML5, B = ML6, two each, common
    # centroid on XC, sources shared), a VDD dummy at each end
    set ld [ota::dev ML pfet_01v8 22 8 4 $xc [expr {$yb + 11.18}]]
    set dl(0) [ota::dev MLD0 pfet_01v8 22 8 1 [expr {$xc-21.615}] [expr {$yb + 11.18}]]
    set dl(1) [ota::dev MLD1 pfet_01v8 22 8 1 [expr {$xc+21.615}] [expr {$yb + 11.18}]]
    # start-up detector, EN pull-up and inverter PMOS
    set mdet [ota::dev MDET pfet_01v8 14 14 1 [expr {$xc+36.775}] [expr {$yb + 7.18}]]
    set mden [ota::dev MDEN pfet_01v8 1 0.5 1 [expr {$xc+45.605}] [expr {$yb + 0.68}]]
    set mbip [ota::dev MBIP pfet_01v8 1 0.15 1 [expr {$xc+47.51}] [expr {$yb + 0.68}]]
    set rTD 117.7; set rXO 118.5; set rY2B 119.3; set rY1 120.1; set rVDD 120.9
    foreach k {0 2 4} { ota::sd $tl $k $rVDD }
    foreach k {1 3 5} { ota::sd $tl $k $rTD }
    ota::sd $cp5 0 $rXO;  ota::sd $cp5 1 $rY1
    ota::sd $cp6 0 $rY2B; ota::sd $cp6 1 $rXO
    foreach k {0 4} { ota::sd $ld $k $rY1 }
    foreach k {1 3} { ota::sd $ld $k $rVDD }
    ota::sd $ld 2 $rY2B
    foreach i {0 1} { ota::sd $dl($i) 0 $rVDD; ota::sd $dl($i) 1 $rVDD }
    ota::dummy_gate $dl(0) 0 0
    ota::dummy_gate $dl(1) 0 1
    ota::sd $mdet 0 $rTD; ota::sd $mdet 1 $rVDD
    ota::sd $mden 0 $rTD; ota::sd $mden 1 $rVDD
    ota::sd $mbip 0 $rY2B; ota::sd $mbip 1 $rVDD
    ota::bus $rVDD 1.0 [ota::sx $mbip 1]
    ota::bus $rY1 [ota::sx $cp5 1] [ota::sx $ld 4]
    ota::bus $rY2B [ota::sx $ld 2] [ota::sx $cp6 0]
    ota::bus $rY2B [ota::sx $mbip 0] $tr(BST)
    ota::bus $rXO $tr(X1) [ota::sx $cp5 0]
    ota::bus $rXO [ota::sx $cp6 1] $tr(OUT)
    ota::bus $rTD $tr(TAIL) [ota::sx $tl 5]
    ota::bus $rTD [ota::sx $mdet 0] $tr(DET)
    # gates: VBP, VCP and EN straight up to their pads; X1, OUT, DET to the
    # channel above the row
    set gVO 145.0; set gXD 145.8
    set ypad [expr {($::ota::PADY0 + $::ota::TOP) / 2.0}]
    ota::gbar $tl 0 $tl 4
    ota::gstub $tl 2 $ypad
    ota::gstub $cp5 0 $ypad
    ota::via [ota::fx $cp5 0] $gVO
    ota::gstub $cp6 0 $gVO
    ota::bus $gVO [ota::fx $cp5 0] [ota::fx $cp6 0]
    ota::gbar $ld 0 $ld 3
    ota::gstub $ld 0 $gXD
    ota::bus $gXD $tr(X1) [ota::fx $ld 0]
    ota::gstub $mdet 0 $gVO
    ota::bus $gVO [ota::fx $mdet 0] $tr(OUT)
    ota::gstub $mden 0 $ypad
    ota::gstub $mbip 0 $gXD
    ota::bus $gXD [ota::fx $mbip 0] $tr(DET)
    # VDD well and taps, tied to the VDD bus
    ota::rect nwell [expr {$xc-43.7}] 120.3 [expr {$xc+50.0}] 147.3
    ota::ring nsubdiff nsubdiffcont [expr {$xc-42.8}] 121.2 [expr {$xc+49.1}] 146.4
    ota::tie [expr {$xc-43.1}] $rVDD

    # ---------------------------------------------------------------- trunks
    ota::trunk $tr(F1) 3.6 114.8
    foreach y [list 3.6 $tF1 53.8 114.8] { ota::via $tr(F1) $y }
    ota::trunk $tr(F2) 2.8 114.0
    foreach y [list 2.8 $tF2 53.0 114.0] { ota::via $tr(F2) $y }
    ota::trunk $tr(X1) $tX1 $gXD
    foreach y [list $tX1 $rXO $gXD] { ota::via $tr(X1) $y }
    ota::trunk $tr(OUT) $tOUT $ypad
    foreach y [list $tOUT $rXO $gVO] { ota::via $tr(OUT) $y }
    ota::trunk $tr(TAIL) 54.6 $rTD
    foreach y [list 54.6 70.0 $a2 $rTD] { ota::via $tr(TAIL) $y }
    ota::trunk $tr(DET) $tDET $gXD
    foreach y [list $tDET 37.0 $rTD $gXD] { ota::via $tr(DET) $y }
    ota::trunk $tr(BST) $tBST $rY2B
    foreach y [list $tBST 36.2 $rY2B] { ota::via $tr(BST) $y }
    ota::trunk $tr(VBN) 24.84 $ypad
    foreach y {24.84 37.8} { ota::via $tr(VBN) $y }
    ota::trunk $tr(VCN) 50.34 $ypad
    ota::via $tr(VCN) 50.34
    ota::trunk $tr(INP) 83.6 $ypad
    ota::via $tr(INP) 83.6
    ota::trunk $tr(INM) 84.4 $ypad
    ota::via $tr(INM) 84.4

    # ---------------------------------------------------------------- pins
    foreach pin [ota_pins] {
        lassign $pin name layer x1 y1 x2 y2
        if {$layer eq "met2" && $name ne "VDD"} {
            ota::pad $name [expr {($x1 + $x2) / 2.0}]
        } else {
            ota::box_um $x1 $y1 $x2 $y2
            label $name c [expr {$layer eq "met1" ? "metal1" : "metal2"}]
        }
    }
    select top cell
}
