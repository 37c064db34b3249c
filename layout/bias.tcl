# bias: the self-biased beta multiplier of scout-iref with its start-up
# branch, EN power-down and the cascode bias copies (xschem/bias.sch), as
# one cell. Run by `make layout` in build/layout/bias.d:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../../layout/bias.tcl
# It writes bias.gds and the .mag files there (never committed).
#
# Floor plan, bottom to top (um), every row with its channel of met2 tracks:
#   channel A   tracks of row A's source/drain stripes
#   row A       psub ring round the NMOS 20/8 row, RBM in a ring of its own
#               beside it:
#               dummy MN3 MN20..MN23 MN1 MN24..MN27 MSU2 MNC1 dummy, one 20/8
#               device each at one pitch: the eight K units are placed
#               symmetrically about MN1 (common centroid), MN3 and MSU2
#               (copies of the same unit) beside them, MNC1 (the VCN
#               branch's 20/8) next to the right end's dummy;
#               RBM: 8 series segments 1 x 25 um in one row, one pitch
#               apart, all in one direction, a dummy segment at each end
#   channel AB  row A's gate tracks, then the stripe tracks of rows B and C
#   row C       (left) n-well with its n-tap ring: the pfet mirror dummy MP2
#               MP1 MP3 dummy (4/2 each, one pitch, MP1 the diode in the
#               middle), the start-up stack MSU1A-C (one diffusion, three
#               fingers of 0.42/20 in series), MPD1, MIP, MPD5, MPC2, MPC1
#   row B       (right) psub ring round the small NMOS devices (MNC2, the EN
#               pull-downs, MSU3, MSU4, the EN inverter's MIN)
#   channel T   the gate tracks of rows B and C
# Every device has its gate contacts on top and its stripes leave straight
# down; gates leave straight up. A track runs from its stubs to its net's
# vertical met3 trunk, which spans its net's tracks. The ports' trunks rise
# to the top edge and end in met3 pads there (the macro's port convention:
# 1.6 x 1.6 um, the outer side on the bounding box, 5 um apart, 3 um clear
# of the corners), left to right VDD, EN, ENB, VSS, VBP, VBN, VCN, VCP.
# Layers: li, met1 (stripes, stubs), met2 (tracks), met3 (trunks, pads).

drc off
snap internal

namespace eval bias {
    variable trunks {VSS EN ENB VBP VBN VCN VCP SU NC1}
    variable ports  {VSS VDD EN ENB VBP VBN VCN VCP}
    variable tracks {}     ;# {net y x} for every via on a track
}

proc bias::r5 {v} { return [expr {round($v * 200.0) / 200.0}] }

proc bias::rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [r5 [expr {min($x1,$x2)}]]] [format %.3fum [r5 [expr {min($y1,$y2)}]]] \
        [format %.3fum [r5 [expr {max($x1,$x2)}]]] [format %.3fum [r5 [expr {max($y1,$y2)}]]]
    paint $layer
}

# One kit device from the generator, the centre of its diffusion at (x, y),
# gate contacts on top; returns the dict that the helpers below read (as in
# layout/ota.tcl).
proc bias::dev {name kind w l nf x y} {
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p topc 1
    dict set p botc 0
    set pch [expr {$l + 0.29}]
    set hx [expr {$nf * $pch / 2.0 + 0.145}]
    if {[string match p* $kind]} {
        set c 0.18; set g0 0.205
        set llx [expr {-$hx - 0.18}]
        set lly [expr {-$w/2.0 - 0.49}]
    } else {
        set c 0.155; set g0 0.16
        set llx [expr {-$hx}]
        set lly [expr {-$w/2.0 - 0.285}]
    }
    box values [format %.3fum [r5 [expr {$x + $llx}]]] [format %.3fum [r5 [expr {$y + $lly}]]] \
        [format %.3fum [r5 [expr {$x + $llx}]]] [format %.3fum [r5 [expr {$y + $lly}]]]
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$p
    select clear
    set db [expr {$y - $w/2.0 - $c}]
    set dt [expr {$y + $w/2.0 - $c}]
    set g1 [expr {$dt + $g0}]
    set g2 [expr {$dt + $g0 + 0.23}]
    set hg [expr {max($l/2.0 - 0.02, 0.145)}]
    return [dict create x $x y $y l $l w $w nf $nf p $pch \
        dedge $db gedge $dt glo $g1 ghi $g2 hg $hg]
}

proc bias::sx {d k} { expr {[dict get $d x] + ($k - [dict get $d nf] / 2.0) * [dict get $d p]} }
proc bias::fx {d j} { expr {[dict get $d x] + ($j + 0.5 - [dict get $d nf] / 2.0) * [dict get $d p]} }

# via1 with its met1 and met2 pads
proc bias::via {x y} {
    rect metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
# via2 from a track (met2) to a trunk (met3)
proc bias::via2 {x y} {
    rect metal2 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    rect metal3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
    rect via2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
# li-met1-met2 stack on a tap ring (li)
proc bias::tie {x y} {
    rect locali [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    via $x $y
}
# a stub ends on track (net, y) at x: remember it for the track
proc bias::on {net y x} {
    variable tracks
    lappend tracks [list $net $y $x]
}
# stripe k of device d straight down to its net's track at y
proc bias::sd {d k net y} {
    set x [sx $d $k]
    rect metal1 [expr {$x-0.115}] [dict get $d dedge] [expr {$x+0.115}] [expr {$y - 0.16}]
    via $x $y
    on $net $y $x
}
# gate stub: from finger j's gate strip straight up to the track at y
proc bias::gstub {d j net y} {
    set x [fx $d $j]
    set ym [expr {([dict get $d glo] + [dict get $d ghi]) / 2.0}]
    rect metal1 [expr {$x-0.15}] $ym [expr {$x+0.15}] [expr {$y + 0.16}]
    via $x $y
    on $net $y $x
}
# gate bar over the gate strips of finger j1 of d1 to finger j2 of d2
proc bias::gbar {d1 j1 d2 j2} {
    set xa [expr {[fx $d1 $j1] - [dict get $d1 hg]}]
    set xb [expr {[fx $d2 $j2] + [dict get $d2 hg]}]
    rect metal1 $xa [dict get $d1 glo] $xb [dict get $d1 ghi]
}
# dummy finger j: gate strip joined to its outer stripe k
proc bias::dummy_gate {d j k} {
    set xs [sx $d $k]
    set xf [fx $d $j]
    set dir [expr {$xf > $xs ? 1.0 : -1.0}]
    set e [dict get $d gedge]
    rect metal1 [expr {$xs - $dir*0.115}] [expr {$e - 0.3}] [expr {$xs + $dir*0.6}] [dict get $d ghi]
}
# tap ring 0.6 wide outside the inner box, contacts along its middle
proc bias::ring {tap cont x1 y1 x2 y2} {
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

# ---- the cell ---------------------------------------------------------------
load bias
select top cell
set P 0.8                  ;# track pitch (tracks 0.4 wide)

# ---- row A: the matched NMOS row and RBM -----------------------------------
# slot: name, stripe 0 net, stripe 1 net (gate VBN; D = dummy, all on VSS).
# Left of MN1 the drains are on the left stripe, right of it on the right
# stripe, so the row is mirrored about MN1.
set rowA {
    DA0  VSS VSS
    MN3  VCP VSS
    MN20 VBP NR
    MN21 VBP NR
    MN22 VBP NR
    MN23 VBP NR
    MN1  VBN VSS
    MN24 NR  VBP
    MN25 NR  VBP
    MN26 NR  VBP
    MN27 NR  VBP
    MSU2 VSS SU
    MNC1 VCN NC1
    DA1  VSS VSS
}
set PA 9.18                ;# slot pitch: 20/8 devices 0.9 apart
set ringA_y1 7.9           ;# inner bottom edge of row A's ring
set yVSSA [expr {$ringA_y1 - 0.3}]
set chanA {NR 1.6 VBP 2.4 VBN 3.2 VCP 4.0 SU 4.8 VCN 5.6 NC1 6.4}
array set tA $chanA
set tA(VSS) $yVSSA
set xA0 9.5                ;# centre of slot 0
set yA [expr {$ringA_y1 + 1.6 + 10.0}]
set i 0
foreach {name n0 n1} $rowA {
    set d [bias::dev $name nfet_01v8 20 8 1 [expr {$xA0 + $i * $PA}] $yA]
    set devA($i) $d
    bias::sd $d 0 $n0 $tA($n0)
    bias::sd $d 1 $n1 $tA($n1)
    incr i
}
bias::dummy_gate $devA(0) 0 0
bias::dummy_gate $devA(13) 0 1
bias::gbar $devA(1) 0 $devA(11) 0

# RBM: 8 segments 1 x 25 um (body 24.84, Magic extracts l = body + 0.16) in
# series, one row at 1.8 um pitch with a dummy segment at each end (both
# heads on VSS). Painted: the kit's generator has no 1 um width.
set rw 1.0; set head 2.16; set lb 24.84; set rp 1.8
# Row A's ring stays round the transistors alone (its top within the 15 um
# latch-up reach of their diffusions); RBM, taller, has a ring of its own
# that shares the right side of row A's.
set xAr [expr {[bias::sx $devA(13) 1] + 2.0}]   ;# row A's ring, inner right edge
set xr0 [expr {$xAr + 0.6 + 1.5}]               ;# left edge of the dummy segment
set yh0 [expr {$yA - 10.0}]                      ;# bottom of the bottom heads
set yh1 [expr {$yh0 + $head + $lb}]              ;# bottom of the top heads
for {set i 0} {$i < 10} {incr i} {
    set x0 [expr {$xr0 + $i * $rp}]
    set x1 [expr {$x0 + $rw}]
    bias::rect xhrpoly $x0 [expr {$yh0 + $head}] $x1 $yh1
    foreach h0 [list $yh0 $yh1] {
        set h1 [expr {$h0 + $head}]
        bias::rect xpc $x0 $h0 $x1 $h1
        bias::rect metal1 $x0 $h0 $x1 $h1
        bias::rect viali [expr {$x0 + 0.08}] [expr {$h0 + 0.085}] [expr {$x1 - 0.08}] [expr {$h1 - 0.085}]
    }
    set xc($i) [expr {$x0 + $rw / 2.0}]
}
# series straps: 1-2 on top, 2-3 at the bottom, ... 7-8 on top
for {set i 1} {$i < 8} {incr i} {
    set x0 [expr {$xr0 + $i * $rp + $rw}]
    set h0 [expr {$i % 2 ? $yh1 : $yh0}]
    bias::rect metal1 $x0 $h0 [expr {$x0 + $rp - $rw}] [expr {$h0 + $head}]
}
# ends: segment 1's bottom head to NR, segment 8's bottom head to VSS; the
# dummies' bottom heads to VSS (their top heads go up to a VSS track of channel AB)
proc bias::rstub {x yhead net y} {
    rect metal1 [expr {$x-0.2}] [expr {$y - 0.16}] [expr {$x+0.2}] $yhead
    via $x $y
    on $net $y $x
}
bias::rstub $xc(1) $yh0 NR $tA(NR)
bias::rstub $xc(8) $yh0 VSS $tA(VSS)
bias::rstub $xc(0) $yh0 VSS $tA(VSS)
bias::rstub $xc(9) $yh0 VSS $tA(VSS)
set xRr [expr {$xr0 + 9 * $rp + $rw + 1.5}]     ;# RBM's ring, inner right edge
set ringR_y2 [expr {$yh1 + $head + 1.5}]
set ringA_y2 [expr {[dict get $devA(6) ghi] + 1.2}]
set xAl [expr {[bias::sx $devA(0) 0] - 2.0}]
bias::ring psubdiff psubdiffcont $xAl $ringA_y1 $xAr $ringA_y2
bias::ring psubdiff psubdiffcont [expr {$xAr + 0.6}] $ringA_y1 $xRr $ringR_y2
bias::tie [expr {$xAl - 0.3}] $yVSSA
bias::tie [expr {$xAr + 0.3}] $yVSSA
bias::tie [expr {$xRr + 0.3}] $yVSSA
bias::on VSS $yVSSA [expr {$xAl - 0.3}]
bias::on VSS $yVSSA [expr {$xRr + 0.3}]

# ---- channel AB ------------------------------------------------------------
# row A's gates (VBN, MNC1's VCN) and RBM's dummies' top heads (VSS)
set y [expr {max($ringA_y2, $ringR_y2) + 0.6 + 0.9}]
set tAB(VBNg) $y
bias::gstub $devA(6) 0 VBN $tAB(VBNg)
set y [expr {$y + $P}]
set tAB(VCNg) $y
bias::gstub $devA(12) 0 VCN $tAB(VCNg)
set y [expr {$y + $P}]
set tAB(VSSg) $y
foreach i {0 9} {
    set x $xc($i)
    bias::rect metal1 [expr {$x-0.2}] [expr {$yh1 + 1.0}] [expr {$x+0.2}] [expr {$tAB(VSSg) + 0.16}]
    bias::via $x $tAB(VSSg)
    bias::on VSS $tAB(VSSg) $x
}
# the stripe tracks of rows B and C (one a net, shared by both rows)
set y [expr {$y + 1.2}]
foreach net {VCN NC1 VBP SU VBN VCP ENB PC2 PC1} {
    set tS($net) $y
    set y [expr {$y + $P}]
}
# the rings' bottom sides: VDD under row C (left), VSS under row B (right)
set tS(VDD) [expr {$y + 0.2}]
set tS(VSS) $tS(VDD)
set ringBC_y1 [expr {$tS(VDD) + 0.3}]
set ybBC [expr {$ringBC_y1 + 1.6}]     ;# bottom of every diffusion

# ---- row C: the pfets in one n-well --------------------------------------------
# name w l nf, the stripes' nets (- for none), the fingers' gates (D: dummy)
set rowC {
    DP0   4    2    1 {VDD VDD}         {D}
    MP2   4    2    1 {VBN VDD}         {VBP}
    MP1   4    2    1 {VBP VDD}         {VBP}
    MP3   4    2    1 {VDD VCN}         {VBP}
    DP1   4    2    1 {VDD VDD}         {D}
    MSU1  0.42 20   3 {VDD - - SU}      {ENB VSS VSS}
    MPD1  1    0.5  1 {VBP VDD}         {EN}
    MIP   1    0.15 1 {ENB VDD}         {EN}
    MPD5  4    0.5  1 {PC2 VDD}         {ENB}
    MPC2  1    4    1 {PC1 PC2}         {VCP}
    MPC1  3    0.5  1 {VCP PC1}         {VCP}
}
set x [expr {$xA0 - 3.0}]
set gtop 0
set gates {}
foreach {name w l nf nets gs} $rowC {
    set hw [expr {($nf * ($l + 0.29) + 0.29 + 0.36) / 2.0}]
    set x [expr {$x + $hw}]
    set d [bias::dev $name pfet_01v8 $w $l $nf $x [expr {$ybBC + $w / 2.0}]]
    set devC($name) $d
    set k 0
    foreach n $nets {
        if {$n ne "-"} { bias::sd $d $k $n $tS($n) }
        incr k
    }
    set j 0
    foreach g $gs {
        if {$g ne "D"} { lappend gates [list $d $j $g] }
        incr j
    }
    set gtop [expr {max($gtop, [dict get $d ghi])}]
    set x [expr {$x + $hw + ($name in {DP0 MP2 MP1 MP3} ? 0.6 : 1.2)}]
}
bias::dummy_gate $devC(DP0) 0 0
bias::dummy_gate $devC(DP1) 0 1
bias::gbar $devC(MP2) 0 $devC(MP3) 0
bias::gbar $devC(MSU1) 1 $devC(MSU1) 2
set xCl [expr {$xA0 - 4.5}]
set xCr [expr {$x + 0.5}]

# ---- row B: the small NMOS devices, right of row C -------------------------------
# name w l stripe 0, stripe 1, gate; bottoms of the diffusions aligned
set rowB {
    MNC2 1   6    NC1 VSS VCN
    MPD6 1   0.5  NC1 VSS ENB
    MPD4 1   0.5  VCN VSS ENB
    MPD2 1   0.5  VBN VSS ENB
    MPD3 1   0.5  VCP VSS ENB
    MSU3 1   1    VBP VSS SU
    MSU4 1   0.5  SU  VSS ENB
    MIN  0.5 0.15 ENB VSS EN
}
set xBl [expr {$xCr + 0.6 + 0.9 + 2.0}]
set x [expr {$xBl + 1.5}]
foreach {name w l n0 n1 g} $rowB {
    set hw [expr {($l + 0.58) / 2.0}]
    set x [expr {$x + $hw}]
    set d [bias::dev $name nfet_01v8 $w $l 1 $x [expr {$ybBC + $w / 2.0}]]
    bias::sd $d 0 $n0 $tS($n0)
    bias::sd $d 1 $n1 $tS($n1)
    lappend gates [list $d 0 $g]
    set gtop [expr {max($gtop, [dict get $d ghi])}]
    set x [expr {$x + $hw + 1.2}]
}
set xBr [expr {$x + 0.3}]

# ---- the rings of rows B and C, one height ---------------------------------------
set ringBC_y2 [expr {$gtop + 1.2}]
bias::ring nsubdiff nsubdiffcont $xCl $ringBC_y1 $xCr $ringBC_y2
bias::rect nwell [expr {$xCl - 0.9}] [expr {$ringBC_y1 - 0.9}] [expr {$xCr + 0.9}] [expr {$ringBC_y2 + 0.9}]
bias::tie [expr {$xCl - 0.3}] $tS(VDD)
bias::tie [expr {$xCr + 0.3}] $tS(VDD)
bias::on VDD $tS(VDD) [expr {$xCl - 0.3}]
bias::on VDD $tS(VDD) [expr {$xCr + 0.3}]
bias::ring psubdiff psubdiffcont $xBl $ringBC_y1 $xBr $ringBC_y2
bias::tie [expr {$xBl - 0.3}] $tS(VSS)
bias::tie [expr {$xBr + 0.3}] $tS(VSS)
bias::on VSS $tS(VSS) [expr {$xBl - 0.3}]
bias::on VSS $tS(VSS) [expr {$xBr + 0.3}]

# ---- channel T: the gates of rows B and C ------------------------------------------
set y [expr {$ringBC_y2 + 0.6 + 0.9 + 0.9}]
foreach net {VBP VCP VCN ENB SU EN VSS} {
    set tT($net) $y
    set y [expr {$y + $P}]
}
# one stub a gate bar (the mirror's three gates, MSU1's two on VSS)
set seen {}
foreach gd $gates {
    lassign $gd d j g
    set key $g
    if {$g eq "VSS" && [dict get $d nf] == 3} { set key MSU1VSS }
    if {$g eq "VBP" || $key eq "MSU1VSS"} {
        if {[lsearch $seen $key] >= 0} continue
        lappend seen $key
    }
    bias::gstub $d $j $g $tT($g)
}
set ytop [expr {$y + 1.0}]

# ---- tracks, trunks and ports ----------------------------------------------------
# VSS and the four outputs reach channel A, so their trunks stand in the
# column right of RBM, 5 um apart, VBP VBN VCN VCP at the right end; the two
# internal trunks (SU, NC1) follow at 2 um, so that VCP's pad stays 3 um
# from the corner. EN's and ENB's tracks are all above RBM's ring, so their
# trunks rise from there, 5 um left of VSS's; VDD's rises from its one track
# over row C's left end.
set ytop [bias::r5 $ytop]
set xT0 [expr {max($xRr, $xBr) + 2.0}]
set k 0
foreach net {EN ENB VSS VBP VBN VCN VCP} {
    set xt($net) [expr {$xT0 + ($k - 2) * 5.0}]
    incr k
}
set xt(SU) [expr {$xt(VCP) + 2.0}]
set xt(NC1) [expr {$xt(VCP) + 4.0}]
set xt(VDD) [expr {$xCl + 2.5}]
# group the stubs by track
foreach v $bias::tracks {
    lassign $v net y x
    lappend tr([list $net $y]) $x
}
foreach key [array names tr] {
    lassign $key net y
    set xs $tr($key)
    if {[info exists xt($net)]} {
        lappend xs $xt($net)
        bias::via2 $xt($net) $y
        lappend ty($net) $y
    }
    set xa [tcl::mathfunc::min {*}$xs]
    set xb [tcl::mathfunc::max {*}$xs]
    bias::rect metal2 [expr {$xa - 0.16}] [expr {$y - 0.2}] [expr {$xb + 0.16}] [expr {$y + 0.2}]
}
foreach net [concat VDD $bias::trunks] {
    set x $xt($net)
    set y1 [expr {$net in $bias::ports ? $ytop : [tcl::mathfunc::max {*}$ty($net)] + 0.3}]
    bias::rect metal3 [expr {$x - 0.4}] [expr {[tcl::mathfunc::min {*}$ty($net)] - 0.3}] [expr {$x + 0.4}] $y1
}
foreach net $bias::ports {
    bias::rect metal3 [expr {$xt($net) - 0.8}] [expr {$ytop - 1.6}] [expr {$xt($net) + 0.8}] $ytop
    label $net c metal3
}
# the pads against the cell's bounding box (all paint, wells and implants)
select top cell
lassign [lmap v [box values] {expr {$v / 200.0}}] bx0 by0 bx1 by1
foreach net $bias::ports {
    if {abs($by1 - $ytop) > 0.001 || $xt($net) - 0.8 < $bx0 + 3.0 || $xt($net) + 0.8 > $bx1 - 3.0} {
        puts "bias.tcl: pad $net breaks the port convention"
        quit -noprompt
    }
}

# ---- write -------------------------------------------------------------------------
puts "bias: bounding box $bx0 $by0 $bx1 $by1 um"
select top cell
box values 0 0 0 0
writeall force
gds write bias.gds
puts "bias.tcl: done"
quit -noprompt
