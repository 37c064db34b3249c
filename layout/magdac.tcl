# magdac: the magnitude DAC of scout-iref, drawn as one cell (Magic, sky130A).
# Run by `make layout` in build/layout/magdac.d:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../../layout/magdac.tcl
# It writes magdac.gds and magdac.mag there (never committed).
#
# The circuit is xschem/magdac.sch (typed out by xschem/gen_dac.py): a string
# of 2513 res_high_po units W/L 1/1 um from FOOT to VBG, 64 taps, a six-level
# transmission-gate tree onto VF, six code inverters, the foot switch MFOOT
# and two cap_mim_m3_1 units on VF.
#
# Floor plan, left to right: the tree (one column a level, MAG5 on the left, MAG0 next to
# the string), a channel of vertical met3 tracks that carries each tap from
# its row to its tree input, and the string's array. MFOOT under the array's
# first unit; VF's two MIM units under the tree; a met3 VSS strap along the
# bottom edge, a met3 VDD strap above the tree.
#
# Matching of the string (the architecture's drawn macro): every unit is the
# same painted segment (xhrpoly body 1 um wide, drawn 0.16 um shorter than
# the l that Magic extracts, an xpc head at each end), all in one direction,
# in one regular array of R units a row with a dummy unit at each end of
# every row. The string runs row by row (left to right, then right to left),
# so neighbouring units, and neighbouring codes, sit side by side and a
# gradient bends the law smoothly. Each unit is one device, as in the
# schematic, so each carries its own head element in simulation. The
# dummies (both heads on VSS, as in rcomp) are dropped by LVS as shorted.
# A grounded strip of head material between the rows keeps each head from
# coupling to the one facing it in the next row (the row shields, below).
#
# Layers: li and met1 in the devices and the string (series straps, tap
# stubs); met2 for each tap's track along its row and the tree's level-to-
# level wires; met3 for the channel and the supply straps; met4 for the
# channel's run into the tree and VF to the MIM top plates.
#
# Ports, each a met3 pad 1.6 um along the outline's edge, its outer side on
# it, labelled on met3: VF, VSS and VDD on the right edge (VF in the lower
# half); MAG5..MAG0, VBG and EN on the top edge. No met5; no met4 within 3 um
# of the outline.

drc off
snap internal

# ---- the string ---------------------------------------------------------------
set NU   2513          ;# units, FOOT (node 0) to VBG (node NU)
set R    57            ;# live units a row: odd, so that each row leaves at a top
                        # head; no tap falls on a row end (checked below)
set NR   [expr {($NU + $R - 1) / $R}]   ;# rows; the last one filled with dummies
set PX   1.8           ;# unit pitch in a row (0.8 um between bodies, as rcomp)
set RW   1.0           ;# body width
set HEAD 2.16          ;# head length (xpc)
set BODY 0.84          ;# drawn body: Magic extracts l = BODY + 0.16 = 1 um
set UH   [expr {2 * $HEAD + $BODY}]
set PY   [expr {$UH + 1.6}]             ;# row pitch: a 1.6 um gap holds the row shield
# Tap positions N(m) in units above FOOT, m = 0..63: xschem/gen_dac.py,
# mag_taps() (LVS checks them against the schematic).
set TAPS {839 844 849 854 859 865 871 877 883 889 895 901 907 913 919 925 931
    937 943 949 955 961 967 973 979 985 991 997 1003 1010 1017 1024 1031 1038
    1045 1052 1059 1066 1073 1080 1087 1094 1101 1108 1115 1122 1129 1136 1143
    1151 1159 1167 1175 1183 1191 1199 1207 1215 1223 1231 1239 1247 1255 1263}

# ---- the tree -------------------------------------------------------------------
# One column a level, 11.5 um wide; inside it, from the left (um from its edge):
# p-tap and VSS rail 0.3, gate lines A (MAGk) 1.6 and B (MAGk_B) 2.4, the nfet
# strip 3.2..4.2, the output pad 5.0 and input pad 5.9, the pfet strip
# 6.7..7.7 in the column's n-well, gate lines B 8.5 and A 9.3, n-tap and VDD
# rail 10.1. A pair of gates a level shares its output diffusion: input a,
# gate a, output, gate b, input b (nfet and pfet alike), 2.3 um tall.
set CPX  11.5          ;# column pitch
set P0   3.0           ;# pitch of level 0's pairs
set NL   6

proc md_r {layer x0 y0 x1 y1} {
    # paint one rectangle given in um (0.005 um grid)
    set c {}
    foreach v [list [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] \
                   [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]] {
        lappend c [format %.3fum [expr {round($v * 200.0) / 200.0}]]
    }
    box values {*}$c
    paint $layer
}
# a square of layer, centred on (x, y), side s
proc md_sq {layer x y s} {
    set h [expr {$s / 2.0}]
    md_r $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# li to met1 (mcon) at (x, y)
proc md_mcon {x y} { md_sq locali $x $y 0.33; md_sq viali $x $y 0.17; md_sq metal1 $x $y 0.4 }
# vias from metal a to metal b (1..4) at (x, y), with their pads
proc md_via {x y a b} {
    set cut {1 via1 2 via2 3 via3}
    set cs  {1 0.26 2 0.28 3 0.32}
    set pad {1 0.44 2 0.44 3 0.5 4 0.5}
    for {set k $a} {$k < $b} {incr k} {
        md_sq metal$k $x $y [dict get $pad $k]
        md_sq metal[expr {$k + 1}] $x $y [dict get $pad [expr {$k + 1}]]
        md_sq [dict get $cut $k] $x $y [dict get $cs $k]
    }
}
proc md_label {name layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c $layer
}

# a port: a met3 pad 1.6 um along the edge, 1.6 um deep, its outer side on
# the edge (top: y = e, centred on x = c; right: x = e, centred on y = c),
# labelled on met3, with vias from metal a up to it at its middle
proc md_pad {name c e side a} {
    if {$side eq "top"} {
        set r [list [expr {$c - 0.8}] [expr {$e - 1.6}] [expr {$c + 0.8}] $e]
        set v [list $c [expr {$e - 0.8}]]
    } else {
        set r [list [expr {$e - 1.6}] [expr {$c - 0.8}] $e [expr {$c + 0.8}]]
        set v [list [expr {$e - 0.8}] $c]
    }
    md_r metal3 {*}$r
    if {$a < 3} { md_via {*}$v $a 3 }
    md_label $name metal3 {*}$r
}

# poly contact to a gate line at (x, y)
proc md_pc {x y} { md_sq poly $x $y 0.5; md_sq pc $x $y 0.17; md_mcon $x $y }
# a tap strip (0.17 um wide) with its contacts 0.34 um inside its ends, li, mcon and met1
proc md_tap {tap cont x0 y0 x1 y1} {
    md_r $tap $x0 $y0 $x1 $y1
    md_r locali $x0 $y0 $x1 $y1
    if {$x1 - $x0 > $y1 - $y0} {
        md_r $cont [expr {$x0 + 0.34}] $y0 [expr {$x1 - 0.34}] $y1
        md_r viali [expr {$x0 + 0.34}] $y0 [expr {$x1 - 0.34}] $y1
        md_r metal1 [expr {$x0 + 0.28}] [expr {$y0 - 0.06}] [expr {$x1 - 0.28}] [expr {$y1 + 0.06}]
    } else {
        md_r $cont $x0 [expr {$y0 + 0.34}] $x1 [expr {$y1 - 0.34}]
        md_r viali $x0 [expr {$y0 + 0.34}] $x1 [expr {$y1 - 0.34}]
        md_r metal1 [expr {$x0 - 0.06}] [expr {$y0 + 0.28}] [expr {$x1 + 0.06}] [expr {$y1 - 0.28}]
    }
}
# a diffusion contact row across a strip from xa to xb at height y
proc md_dc {type xa xb y} {
    md_r $type [expr {$xa + 0.06}] [expr {$y - 0.085}] [expr {$xb - 0.06}] [expr {$y + 0.085}]
    md_r locali [expr {$xa - 0.02}] [expr {$y - 0.085}] [expr {$xb + 0.02}] [expr {$y + 0.085}]
}

load magdac
box values 0 0 0 0

# ---- where things go ------------------------------------------------------------
set YA   8.0                           ;# array's bottom edge
set NC   [expr {$R + 2}]               ;# array columns, dummies included
set XT   3.0                           ;# tree's left edge (MAG5's column)
set X0L0 [expr {$XT + ($NL - 1) * $CPX}]   ;# level 0's column
set XC0  [expr {$X0L0 + 11.0}]         ;# channel's left edge

# column of local unit u in row r (the string runs left to right in even rows)
proc md_col {r u} {
    global R
    return [expr {$r % 2 == 0 ? 1 + $u : $R - $u}]
}

# each tap: its row, its gap (between units u-1 and u), its strap side, its track
set rowtaps [dict create]
set yA {}
set tapx {}
set tapside {}
foreach j $TAPS {
    set r [expr {$j / $R}]
    set u [expr {$j % $R}]
    if {$u == 0} { error "magdac: tap at node $j falls on a row end" }
    set c [expr {min([md_col $r [expr {$u - 1}]], [md_col $r $u])}]
    dict incr rowtaps $r
    set t [expr {[dict get $rowtaps $r] - 1}]
    lappend yA [expr {$YA + $r * $PY + 0.25 + 0.52 * $t}]
    lappend tapx $c
    lappend tapside [expr {$u % 2 == 1 ? "top" : "bot"}]
    if {$t > 9} { error "magdac: more than ten taps in row $r" }
}
# level 0's pairs centred on the taps' rows
set ymid [expr {([lindex $yA 0] + [lindex $yA end]) / 2.0}]
set YT0  [expr {round(($ymid - 15.5 * $P0) * 10.0) / 10.0}]
set YI   [expr {$YT0 - 3.5}]           ;# the code inverters' row
set YTOP [expr {$YT0 + 31 * $P0 + 2.5}] ;# VDD strap's bottom edge

# pair centres, yc(k,j)
for {set j 0} {$j < 32} {incr j} { set yc(0,$j) [expr {$YT0 + $j * $P0}] }
for {set k 1} {$k < $NL} {incr k} {
    set km [expr {$k - 1}]
    for {set j 0} {$j < (32 >> $k)} {incr j} {
        set yc($k,$j) [expr {($yc($km,[expr {2 * $j}]) + $yc($km,[expr {2 * $j + 1}])) / 2.0}]
    }
}
# the input of tap m on level 0: input a (even m) or b of pair m/2
set yB {}
for {set m 0} {$m < 64} {incr m} {
    lappend yB [expr {$yc(0,[expr {$m / 2}]) + ($m % 2 ? 1.0 : -1.0)}]
}

# channel: each tap's vertical met3 run on the first track free over its span
set trk_end {}
set xV {}
for {set m 0} {$m < 64} {incr m} {
    set lo [expr {min([lindex $yA $m], [lindex $yB $m]) - 0.6}]
    set hi [expr {max([lindex $yA $m], [lindex $yB $m]) + 0.6}]
    set t 0
    while {$t < [llength $trk_end] && [lindex $trk_end $t] > $lo} { incr t }
    if {$t == [llength $trk_end]} { lappend trk_end $hi } else { lset trk_end $t $hi }
    lappend xV [expr {$XC0 + 0.5 + 0.9 * $t}]
}
set XA [expr {$XC0 + 0.9 * [llength $trk_end] + 1.5}]   ;# array's left edge
set XR [expr {$XA + ($NC - 1) * $PX + $RW}]              ;# array's right edge
set YAT [expr {$YA + $NR * $PY - 1.0}]                   ;# array's top edge
# the outline's top and right edges, where the ports lie: the top of VBG's
# met2, and 0.2 um beyond the array, where the rpm implant that Magic writes
# round the string's heads ends in the GDS
set YE  [expr {$YAT + 1.0}]
set XE  [expr {$XR + 0.2}]

# ==== the string's array ===========================================================
for {set r 0} {$r < $NR} {incr r} {
    set y0 [expr {$YA + $r * $PY}]
    for {set c 0} {$c < $NC} {incr c} {
        set x0 [expr {$XA + $c * $PX}]
        set x1 [expr {$x0 + $RW}]
        md_r xhrpoly $x0 [expr {$y0 + $HEAD}] $x1 [expr {$y0 + $HEAD + $BODY}]
        foreach h0 [list $y0 [expr {$y0 + $HEAD + $BODY}]] {
            set h1 [expr {$h0 + $HEAD}]
            md_r xpc $x0 $h0 $x1 $h1
            md_r metal1 $x0 $h0 $x1 $h1
            md_r viali [expr {$x0 + 0.08}] [expr {$h0 + 0.085}] [expr {$x1 - 0.08}] [expr {$h1 - 0.085}]
        }
    }
}
# series straps (met1) between neighbouring heads; row ends joined upwards
for {set j 1} {$j < $NU} {incr j} {
    set r [expr {$j / $R}]
    set u [expr {$j % $R}]
    set y0 [expr {$YA + $r * $PY}]
    if {$u == 0} {
        # row r-1 leaves at the top head of its last unit; row r enters below it
        set c [md_col [expr {$r - 1}] [expr {$R - 1}]]
        set x0 [expr {$XA + $c * $PX}]
        md_r metal1 $x0 [expr {$y0 - $PY + $HEAD + $BODY}] [expr {$x0 + $RW}] [expr {$y0 + $HEAD}]
        continue
    }
    set c [expr {min([md_col $r [expr {$u - 1}]], [md_col $r $u])}]
    set h0 [expr {$u % 2 == 1 ? $y0 + $HEAD + $BODY : $y0}]
    md_r metal1 [expr {$XA + $c * $PX + $RW}] $h0 [expr {$XA + ($c + 1) * $PX}] [expr {$h0 + $HEAD}]
}
# dummies: the end columns on VSS strips (met1) down to the VSS strap; the
# last row's fillers by a strap over each row of their heads
foreach c [list 0 [expr {$NC - 1}]] {
    set x0 [expr {$XA + $c * $PX}]
    md_r metal1 $x0 0.5 [expr {$x0 + $RW}] $YAT
    md_via [expr {$x0 + 0.5}] 1.0 1 3
}
set rl [expr {$NR - 1}]
set nlast [expr {$NU - $rl * $R}]
set cf [expr {[md_col $rl [expr {$nlast - 1}]] + 1}]
if {$rl % 2 == 1} { error "magdac: the last row must run left to right" }
set y0 [expr {$YA + $rl * $PY}]
foreach h0 [list $y0 [expr {$y0 + $HEAD + $BODY}]] {
    md_r metal1 [expr {$XA + $cf * $PX}] $h0 [expr {$XA + ($NC - 1) * $PX}] [expr {$h0 + $HEAD}]
}

# row shields: a grounded strip of head material (xpc, li, mcon, met1) along
# each gap between rows, joined to the dummy columns' VSS strips. Without
# them every head couples to the head above it in the next row (57 to 113
# units further along the string): the extracted string is then a
# two-dimensional mesh, and each operating point of a bench that holds it
# took several times longer (docs/failures.md). A poly, li and met1 shield
# does not stop Magic's coupling between xpc heads; an xpc strip does. The
# met1 and mcon break at the row's end link (met1); the xpc strip passes
# under it.
for {set r 0} {$r < $NR - 1} {incr r} {
    set yg [expr {$YA + $r * $PY + $UH + ($PY - $UH) / 2.0}]
    set xl [expr {$XA + 0.1}]
    set xr [expr {$XA + ($NC - 1) * $PX + 0.9}]
    md_r xpc $xl [expr {$yg - 0.3}] $xr [expr {$yg + 0.3}]
    set c [md_col $r [expr {$R - 1}]]
    set xa [expr {$XA + $c * $PX - 0.4}]
    set xb [expr {$XA + $c * $PX + $RW + 0.4}]
    foreach {x0 x1} [list $xl $xa $xb $xr] {
        md_r metal1 $x0 [expr {$yg - 0.3}] $x1 [expr {$yg + 0.3}]
        md_r viali [expr {$x0 + 0.08}] [expr {$yg - 0.215}] [expr {$x1 - 0.08}] [expr {$yg + 0.215}]
    }
}

# VBG: the top head of the last unit, via1 and met2 up to the top edge
set xvb [expr {$XA + ($cf - 1) * $PX + $RW / 2.0}]
set yvb [expr {$y0 + $UH - 0.5}]
md_via $xvb $yvb 1 2
md_r metal2 [expr {$xvb - 0.3}] [expr {$yvb - 0.2}] [expr {$xvb + 0.3}] $YE
md_pad VBG $xvb $YE top 2

# taps: a met1 stub in the gap beside the tap's strap, via1 onto its met2 track
for {set m 0} {$m < 64} {incr m} {
    set j [lindex $TAPS $m]
    set r [expr {$j / $R}]
    set y0 [expr {$YA + $r * $PY}]
    set xg [expr {$XA + [lindex $tapx $m] * $PX + $RW + ($PX - $RW) / 2.0}]
    set ys [expr {[lindex $tapside $m] eq "top" ? $y0 + $HEAD + $BODY + 1.0 : $y0 + 1.0}]
    set ya [lindex $yA $m]
    md_r metal1 [expr {$xg - 0.22}] $ys [expr {$xg + 0.22}] $ya
    md_via $xg $ya 1 2
    set xv [lindex $xV $m]
    md_r metal2 $xv [expr {$ya - 0.1}] $xg [expr {$ya + 0.1}]
    # the channel: via2, met3 to the tree input's height, via3, met4 into level 0
    set yb [lindex $yB $m]
    md_via $xv $ya 2 3
    md_r metal3 [expr {$xv - 0.25}] $ya [expr {$xv + 0.25}] $yb
    md_via $xv $yb 3 4
    md_r metal4 [expr {$X0L0 + 5.9}] [expr {$yb - 0.15}] $xv [expr {$yb + 0.15}]
    md_via [expr {$X0L0 + 5.9}] $yb 1 4
}

# ==== MFOOT: nfet W/L 10/0.15 under the first unit, drain to FOOT ==================
set xf0 [expr {$XA + $PX}]
set xf1 [expr {$xf0 + 10.0}]
md_r ndiff $xf0 3.15 $xf1 4.1
md_r poly [expr {$xf0 - 0.13}] 3.55 [expr {$XA + 12.6}] 3.7
md_r ndc [expr {$xf0 + 0.06}] 3.215 [expr {$xf1 - 0.06}] 3.385
md_r ndc [expr {$xf0 + 0.06}] 3.865 [expr {$xf1 - 0.06}] 4.035
md_r locali [expr {$xf0 - 0.02}] 3.865 [expr {$xf1 + 0.02}] 4.035
md_r viali [expr {$xf0 + 0.1}] 3.865 [expr {$xf1 - 0.1}] 4.035
md_r metal1 $xf0 3.8 $xf1 4.1
md_r metal1 $xf0 3.8 [expr {$xf0 + $RW}] [expr {$YA + 1.0}]
# source to the p-tap strip below (li), the strip to the left dummy column's VSS
md_tap psubdiff psubdiffcont [expr {$XA + 0.3}] 2.45 [expr {$XA + 12.0}] 2.62
md_r locali [expr {$xf0 - 0.02}] 2.45 [expr {$xf1 + 0.02}] 3.385
# gate: poly contact; EN on met1 to the right, then met4 straight up the
# array (6 um right of VBG's pad) and met3 to its pad on the top edge
set xe [expr {$XA + 12.6}]
md_sq poly $xe 3.625 0.5
md_sq pc $xe 3.625 0.17
md_mcon $xe 3.625
set xen [expr {$xvb + 6.0}]
md_r metal1 [expr {$xe - 0.2}] 3.425 [expr {$xen + 0.22}] 3.825
md_via $xen 3.625 1 4
md_r metal4 [expr {$xen - 0.4}] 3.375 [expr {$xen + 0.4}] [expr {$YE - 3.55}]
md_via $xen [expr {$YE - 3.8}] 3 4
md_r metal3 [expr {$xen - 0.8}] [expr {$YE - 4.05}] [expr {$xen + 0.8}] $YE
md_pad EN $xen $YE top 3

# ==== the tree ===================================================================
for {set k 0} {$k < $NL} {incr k} {
    set x0 [expr {$X0L0 - $k * $CPX}]
    set bit MAG$k
    # p-tap strip and VSS rail
    md_tap psubdiff psubdiffcont [expr {$x0 + 0.3}] [expr {$YI - 1.0}] [expr {$x0 + 0.47}] [expr {$YTOP - 0.5}]
    md_r metal1 [expr {$x0 + 0.15}] 0.5 [expr {$x0 + 0.62}] [expr {$YTOP - 0.5}]
    md_via [expr {$x0 + 0.385}] 1.0 1 3
    # n-well, n-tap strip and VDD rail
    md_r nwell [expr {$x0 + 6.5}] [expr {$YI - 1.2}] [expr {$x0 + 10.6}] [expr {$YTOP - 0.3}]
    md_tap nsubdiff nsubdiffcont [expr {$x0 + 10.0}] [expr {$YI - 1.0}] [expr {$x0 + 10.17}] [expr {$YTOP - 0.5}]
    md_r metal1 [expr {$x0 + 9.85}] [expr {$YI - 1.0}] [expr {$x0 + 10.32}] [expr {$YTOP + 1.5}]
    md_via [expr {$x0 + 10.085}] [expr {$YTOP + 1.0}] 1 3
    # gate lines: A (MAGk) from the bottom edge, B (MAGk_B) from the inverter
    md_r metal1 [expr {$x0 + 1.45}] [expr {$YI - 0.3}] [expr {$x0 + 1.75}] [expr {$YTOP - 0.5}]
    md_r metal1 [expr {$x0 + 2.25}] [expr {$YI + 0.3}] [expr {$x0 + 2.55}] [expr {$YTOP - 0.5}]
    md_r metal1 [expr {$x0 + 8.35}] [expr {$YI + 0.3}] [expr {$x0 + 8.65}] [expr {$YTOP - 0.5}]
    md_r metal1 [expr {$x0 + 9.15}] [expr {$YI - 0.3}] [expr {$x0 + 9.45}] [expr {$YTOP - 0.5}]
    # the port: line A straight up past the VDD strap (met1 under its met3)
    # to its met3 pad on the top edge
    md_r metal1 [expr {$x0 + 1.45}] [expr {$YTOP - 0.5}] [expr {$x0 + 1.75}] [expr {$YE - 0.8}]
    md_pad $bit [expr {$x0 + 1.6}] $YE top 1

    # the code inverter (nfet 0.5/0.15, pfet 1/0.15): gate on both A lines,
    # output up both B lines (met2), sources to the tap strips (li)
    md_r ndiff [expr {$x0 + 3.2}] [expr {$YI - 0.645}] [expr {$x0 + 3.7}] [expr {$YI + 0.645}]
    md_r pdiff [expr {$x0 + 6.7}] [expr {$YI - 0.645}] [expr {$x0 + 7.7}] [expr {$YI + 0.645}]
    md_r poly [expr {$x0 + 1.6}] [expr {$YI - 0.075}] [expr {$x0 + 9.3}] [expr {$YI + 0.075}]
    md_pc [expr {$x0 + 1.6}] $YI
    md_pc [expr {$x0 + 9.3}] $YI
    md_dc ndc [expr {$x0 + 3.2}] [expr {$x0 + 3.7}] [expr {$YI - 0.5}]
    md_dc ndc [expr {$x0 + 3.2}] [expr {$x0 + 3.7}] [expr {$YI + 0.5}]
    md_dc pdc [expr {$x0 + 6.7}] [expr {$x0 + 7.7}] [expr {$YI - 0.5}]
    md_dc pdc [expr {$x0 + 6.7}] [expr {$x0 + 7.7}] [expr {$YI + 0.5}]
    md_r locali [expr {$x0 + 3.18}] [expr {$YI + 0.415}] [expr {$x0 + 7.72}] [expr {$YI + 0.585}]
    md_r locali [expr {$x0 + 0.3}] [expr {$YI - 0.585}] [expr {$x0 + 3.72}] [expr {$YI - 0.415}]
    md_r locali [expr {$x0 + 6.68}] [expr {$YI - 0.585}] [expr {$x0 + 10.17}] [expr {$YI - 0.415}]
    md_mcon [expr {$x0 + 5.0}] [expr {$YI + 0.5}]
    md_via [expr {$x0 + 5.0}] [expr {$YI + 0.5}] 1 2
    md_r metal2 [expr {$x0 + 2.4}] [expr {$YI + 0.35}] [expr {$x0 + 8.5}] [expr {$YI + 0.65}]
    md_via [expr {$x0 + 2.4}] [expr {$YI + 0.5}] 1 2
    md_via [expr {$x0 + 8.5}] [expr {$YI + 0.5}] 1 2

    # the pairs: gate a (input a, TG 2j) on B (nfet) and A (pfet), gate b on
    # A (nfet) and B (pfet), as the schematic's even and odd inputs
    for {set j 0} {$j < (32 >> $k)} {incr j} {
        set y $yc($k,$j)
        md_r ndiff [expr {$x0 + 3.2}] [expr {$y - 1.15}] [expr {$x0 + 4.2}] [expr {$y + 1.15}]
        md_r pdiff [expr {$x0 + 6.7}] [expr {$y - 1.15}] [expr {$x0 + 7.7}] [expr {$y + 1.15}]
        md_r poly [expr {$x0 + 2.4}] [expr {$y - 0.75}] [expr {$x0 + 4.33}] [expr {$y - 0.25}]
        md_r poly [expr {$x0 + 1.6}] [expr {$y + 0.25}] [expr {$x0 + 4.33}] [expr {$y + 0.75}]
        md_r poly [expr {$x0 + 6.57}] [expr {$y - 0.75}] [expr {$x0 + 9.3}] [expr {$y - 0.25}]
        md_r poly [expr {$x0 + 6.57}] [expr {$y + 0.25}] [expr {$x0 + 8.5}] [expr {$y + 0.75}]
        md_pc [expr {$x0 + 2.4}] [expr {$y - 0.5}]
        md_pc [expr {$x0 + 1.6}] [expr {$y + 0.5}]
        md_pc [expr {$x0 + 9.3}] [expr {$y - 0.5}]
        md_pc [expr {$x0 + 8.5}] [expr {$y + 0.5}]
        foreach dy {-1.0 0.0 1.0} {
            set yy [expr {$y + $dy}]
            md_dc ndc [expr {$x0 + 3.2}] [expr {$x0 + 4.2}] $yy
            md_dc pdc [expr {$x0 + 6.7}] [expr {$x0 + 7.7}] $yy
            md_r locali [expr {$x0 + 3.18}] [expr {$yy - 0.085}] [expr {$x0 + 7.72}] [expr {$yy + 0.085}]
        }
        # output: pad, via1, met2 to the next level's input pad (or to VF)
        md_mcon [expr {$x0 + 5.0}] $y
        md_via [expr {$x0 + 5.0}] $y 1 2
        if {$k < $NL - 1} {
            set xn [expr {$x0 - $CPX + 5.9}]
        } else {
            set xn 1.5
        }
        md_r metal2 $xn [expr {$y - 0.15}] [expr {$x0 + 5.0}] [expr {$y + 0.15}]
        # inputs: pads; above level 0, met1 jogs to the previous level's wires
        foreach {dy s} {-1.0 0 1.0 1} {
            md_mcon [expr {$x0 + 5.9}] [expr {$y + $dy}]
            if {$k > 0} {
                set yp $yc([expr {$k - 1}],[expr {2 * $j + $s}])
                md_r metal1 [expr {$x0 + 5.68}] [expr {$y + $dy}] [expr {$x0 + 6.12}] $yp
                md_via [expr {$x0 + 5.9}] $yp 1 2
            }
        }
    }
}

# ==== VF's two MIM units (cap_mim_m3_1, 30 x 30 um) ================================
# Side by side under the tree, 1.4 um apart (capm.2b: bottom plates 1.2 um
# apart), 3 um above the bottom edge (no met4 within 3 um of the outline);
# bottom plates (met3) joined to the VSS strap by a met3 strip under each.
# Top plates (met4) joined to VF from above by a met4 strip over both units
# (the generator's bottom-plate strip of met4 runs up each unit's right edge,
# so nothing crosses it); VF comes from the last level on met2 and drops on
# met4 down the tree's left column, 3 um inside the left edge. The strip runs
# on past the units to a via3, and VF leaves on met3 straight to its pad on
# the right edge, over the grounded row shield between rows 3 and 4.
set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set p w 30
dict set p l 30
foreach {name xm} [list CVF0 $XT CVF1 [expr {$XT + 31.86 + 1.4}]] {
    box values ${xm}um 3.0um ${xm}um 3.0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    md_r metal3 $xm 1.9 [expr {$xm + 31.86}] 3.1
}
select clear
set yvf $yc([expr {$NL - 1}],0)
md_via 3.5 $yvf 2 4
md_r metal4 3.1 34.0 3.9 $yvf
set xvf [expr {$XT + 67.0}]
md_r metal4 3.1 34.0 [expr {$xvf + 0.25}] 34.8
foreach xs [list [expr {$XT + 16.0}] [expr {$XT + 49.0}]] {
    md_r metal4 [expr {$xs - 0.4}] 29.0 [expr {$xs + 0.4}] 34.8
}
set yvfp [expr {$YA + 3 * $PY + $UH + ($PY - $UH) / 2.0}]
md_via $xvf 34.4 3 4
md_r metal3 [expr {$xvf - 0.25}] [expr {$yvfp - 0.8}] $XE [expr {$yvfp + 0.8}]
md_pad VF $yvfp $XE right 3

# ==== supply straps (met3) =========================================================
# VSS's pad on the right dummy column's VSS strip (via1, via2), over the row
# shield between rows 1 and 2; VDD's strap runs on straight across the
# array (met3 is free above the channel) to its pad on the right edge.
md_r metal3 0 0 $XR 2.0
md_pad VSS [expr {$YA + $PY + $UH + ($PY - $UH) / 2.0}] $XE right 1
md_r metal3 $XT $YTOP [expr {$X0L0 + 10.6}] [expr {$YTOP + 2.0}]
md_r metal3 [expr {$X0L0 + 10.6}] [expr {$YTOP + 0.2}] $XE [expr {$YTOP + 1.8}]
md_pad VDD [expr {$YTOP + 1.0}] $XE right 3

# ---- write -------------------------------------------------------------------------
select top cell
box values 0 0 0 0
puts "magdac: array ${R} x ${NR} units, [llength $trk_end] channel tracks, outline [format %.2f $XE] x [format %.2f $YE] um"
writeall force
gds write magdac.gds
puts "magdac.tcl: done"
quit -noprompt
