# iref: the macro's top level (Magic, sky130A): places the four drawn leaves
# and wires the nets between them from one net table, with straight tracks.
# Run by `make layout` in build/layout/iref.d, after the leaves:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../../layout/iref.tcl
# It reads ../core.gds, ../bias.gds, ../magdac.gds and ../tcdac.gds, and writes
# iref.gds and the abstract iref.lef there (never committed).
#
# Floor plan (um), the leaves unrotated:
#
#   top edge:  VBG, EN, RANGE, MAG5..0, TC4..0 ports (met5)
#   VDD strap (met4) ------------------------------------------------
#   VBG and EN runs (met4) above the leaves
#   +--------+ L |        | R
#   | magdac | c |  core  | c +-------+
#   |        | h |        | h | tcdac |
#   +--------+ a |        | a +-------+
#   IOUT0..3 <-- n --rows--| n
#   +------+   n |        |
#   | bias |   e |        |
#   +------+   l |        |
#   VSS strap (met4) -----------------------------------------------
#
# The core's ports are met3 rows on its left and right edges (layout/core.tcl);
# every other leaf's ports are met3 pads on its bounding box, on the sides
# the leaves' scripts give them (bias: top; magdac: VF, VDD, VSS right, the
# rest top; tcdac: MID, VQ, EN, VDD, VSS left, the rest top). A port leaves
# its leaf outward on met3; runs are met4 (horizontal, never over a leaf) and
# met5 (vertical, over anything: no leaf draws met5). Each net between the
# leaves has one met5 trunk in a channel beside the core; its pins reach the
# trunk on a straight run at their own height. The matching is inside the
# leaves; the top adds only wire.
#
# The macro's ports, labelled at its edges: IOUT0..3 on the left edge (met3);
# VBG, EN, RANGE, MAG5..0, TC4..0 on the top edge (met5; EN and RANGE are
# the tops of their trunks in the left channel, side by side); VDD and VSS are their whole
# straps (met4), from the left edge to the right. OTAOUT and G, two ports of
# the core, are joined here (spice/iref.spice). The abstract (LEF) has each
# port's labelled metal as its PIN and one obstruction a layer over the rest.

set here [file dirname [file normalize [info script]]]
drc off
snap internal

# ---- drawing helpers (um) ---------------------------------------------------
proc r {layer x0 y0 x1 y1} {
    box values [format %.3fum [expr {min($x0, $x1)}]] [format %.3fum [expr {min($y0, $y1)}]] \
        [format %.3fum [expr {max($x0, $x1)}]] [format %.3fum [expr {max($y0, $y1)}]]
    paint $layer
}
# A port's label, made a port of the cell for the abstract (LEF), numbered in
# the schematic's port order (spice/iref.spice, subcircuit iref).
set order {VDD VSS VBG EN RANGE TC4 TC3 TC2 TC1 TC0 MAG5 MAG4 MAG3 MAG2 MAG1 MAG0
    IOUT0 IOUT1 IOUT2 IOUT3}
proc lab {name layer x0 y0 x1 y1 {use signal}} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c $layer
    set k [lsearch -exact $::order $name]
    if {$k < 0} { error "iref.tcl: $name is not a port of iref" }
    port make [expr {$k + 1}]
    port use $use
    port class [expr {$use eq "signal" && [string match IOUT* $name] ? "output" : ($use eq "signal" ? "input" : "inout")}]
}
# A via stack centred on (x, y) from metal level a to level b (3..5): a 1.6 um
# square of each metal and Magic's contact between each pair, 0.8 um for via3
# and 1.2 um for via4 (its one 0.8 um cut and 0.19 um round it: a smaller
# via4 area writes no cut to the GDS at all, and no DRC sees the gap).
proc stack {x y a b} {
    for {set m $a} {$m <= $b} {incr m} {
        r metal$m [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
        if {$m < $b} {
            set h [expr {$m == 4 ? 0.6 : 0.4}]
            r via$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
        }
    }
}
proc hrun {layer y xa xb} { r $layer $xa [expr {$y - 0.4}] $xb [expr {$y + 0.4}] }
proc vrun {x ya yb} { r metal5 [expr {$x - 0.8}] $ya [expr {$x + 0.8}] $yb }

# ---- the leaves, and their ports --------------------------------------------
set um [expr {1.0 / [cif scale out]}]   ;# internal units a micron
set leaves {core bias magdac tcdac}
set ports(core)   {VDD VSS EN RANGE VBP VBN VCN VCP VF VQ MID OTAOUT G IOUT0 IOUT1 IOUT2 IOUT3}
set ports(bias)   {VDD VSS EN ENB VBP VBN VCN VCP}
set ports(magdac) {VDD VSS VBG EN MAG5 MAG4 MAG3 MAG2 MAG1 MAG0 VF}
set ports(tcdac)  {VDD VSS VBG MID EN TC4 TC3 TC2 TC1 TC0 VQ}
foreach leaf $leaves {
    set gds [file join [pwd] .. $leaf.gds]
    if {![file exists $gds]} { error "iref.tcl: $gds is not drawn" }
    gds read $gds
}
# bbox(leaf) = {x0 y0 x1 y1}; pin(leaf,name) = {x0 y0 x1 y1}, the leaf's own um
foreach leaf $leaves {
    load $leaf
    select top cell
    set bbox($leaf) [lmap v [box values] {expr {$v / $um}}]
    foreach name $ports($leaf) {
        box values 0 0 0 0
        if {[catch {findlabel $name}] || [box values] eq {0 0 0 0}} {
            error "iref.tcl: $leaf has no port label $name"
        }
        set pin($leaf,$name) [lmap v [box values] {expr {$v / $um}}]
    }
}
proc width {leaf}  { lassign $::bbox($leaf) x0 y0 x1 y1; expr {$x1 - $x0} }
proc height {leaf} { lassign $::bbox($leaf) x0 y0 x1 y1; expr {$y1 - $y0} }

# ---- placement --------------------------------------------------------------
set pitch 4.0                     ;# met5 trunks: 1.6 um wide, 2.4 um apart
set nleft 9                       ;# trunks of the left channel
set nright 6                      ;# trunks of the right channel
set edge 8.0                      ;# from the macro's bottom and sides to the leaves
set lw [expr {max([width bias], [width magdac])}]
set chl [expr {$edge + $lw + 4.0}]                ;# left channel's first trunk slot
set xcore [expr {$chl + $nleft * $pitch + 2.0}]
set ycore $edge
set xcr [expr {$xcore + [width core]}]            ;# the core's right edge
set chr [expr {$xcr + 4.0}]                       ;# right channel's first slot
set xtc [expr {$chr + $nright * $pitch + 2.0}]
# the core's rows (its port tracks) lie 151..185 um above its bottom; magdac
# and tcdac sit above them, bias below
set rows_top [expr {$ycore + 190.0}]
set ytop [expr {max($ycore + [height core], $rows_top + [height magdac], $rows_top + [height tcdac])}]
set at(core)   [list $xcore $ycore]
set at(bias)   [list [expr {$edge + $lw - [width bias]}] $edge]
set at(magdac) [list [expr {$edge + $lw - [width magdac]}] [expr {$ytop - [height magdac]}]]
set at(tcdac)  [list $xtc $rows_top]
set y_en  [expr {$ytop + 6.0}]    ;# EN's run over the leaves (met4)
set y_vbg [expr {$ytop + 10.0}]   ;# VBG's run (met4)
set y_vdd [expr {$ytop + 14.0}]   ;# VDD strap, 4 um (met4)
set H [expr {$y_vdd + 8.0}]       ;# the macro's top edge
set W [expr {$xtc + [width tcdac] + $edge}]

load iref
foreach leaf $leaves {
    # getcell puts the leaf's bounding box (not its origin) at the box's
    # lower-left corner; its offset is read back from where it landed.
    lassign $at($leaf) x y
    lassign $bbox($leaf) bx by
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $leaf
    lassign [lmap v [box values] {expr {$v / $um}}] px py
    if {abs($px - $x) > 0.005 || abs($py - $y) > 0.005} {
        error "iref.tcl: $leaf landed at $px $py, not at $x $y"
    }
    set dx [expr {$px - $bx}]
    set dy [expr {$py - $by}]
    puts [format "iref.tcl: %s at x %.3f, y %.3f (its outline %.3f x %.3f um)" $leaf $px $py [width $leaf] [height $leaf]]
    # pins and box in macro coordinates
    lassign $bbox($leaf) x0 y0 x1 y1
    set box($leaf) [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    foreach name $ports($leaf) {
        lassign $pin($leaf,$name) x0 y0 x1 y1
        set p($leaf,$name) [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    }
}

# Which side of its leaf a pad lies on (the core's rows: left or right).
proc side {leaf name} {
    lassign $::box($leaf) bx0 by0 bx1 by1
    lassign $::p($leaf,$name) x0 y0 x1 y1
    set tol 0.01
    if {abs($y1 - $by1) < $tol} { return top }
    if {abs($y0 - $by0) < $tol} { return bottom }
    if {abs($x0 - $bx0) < $tol} { return left }
    if {abs($x1 - $bx1) < $tol} { return right }
    error "iref.tcl: $leaf $name is not on its bounding box"
}
proc mid {leaf name} {
    lassign $::p($leaf,$name) x0 y0 x1 y1
    list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
}

# ---- the net table ----------------------------------------------------------
# net  trunk  pins (leaf port ...)   trunk: L k / R k, slot k of the left or
# right channel (k = 0 nearest the core)
set nets {
    VBN    {L 0} {core VBN bias VBN}
    VCN    {L 1} {core VCN bias VCN}
    VF     {L 2} {core VF magdac VF}
    VBP    {L 3} {core VBP bias VBP}
    VCP    {L 4} {core VCP bias VCP}
    EN     {L 5} {bias EN}
    RANGE  {L 6} {core RANGE}
    VDD    {L 7} {bias VDD magdac VDD}
    VSS    {L 8} {bias VSS magdac VSS}
    G      {R 0} {core OTAOUT core G}
    EN     {R 1} {core EN tcdac EN}
    MID    {R 2} {core MID tcdac MID}
    VQ     {R 3} {core VQ tcdac VQ}
    VDD    {R 4} {tcdac VDD}
    VSS    {R 5} {tcdac VSS}
}
proc slot {ch k} {
    if {$ch eq "L"} { return [expr {$::chl + ($::nleft - 1 - $k) * $::pitch}] }
    return [expr {$::chr + $k * $::pitch}]
}

# A top-edge pad climbs on met3 to its own height (staggered, so that runs
# from one edge never meet), then a met4 run to the trunk. Returns the run's y.
set stagger(bias) 0
proc escape_up {leaf name} {
    lassign [mid $leaf $name] x y
    lassign $::p($leaf,$name) x0 y0 x1 y1
    set k [incr ::stagger($leaf)]
    set ye [expr {$y1 + 1.0 + 2.5 * $k}]
    r metal3 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] $ye
    stack $x $ye 3 4
    return [list $x $ye]
}

# trunk extents: tlo/thi (net,ch) over the pins that reach it
foreach {net trunk pins} $nets {
    lassign $trunk ch k
    set xt [slot $ch $k]
    set ys {}
    foreach {leaf name} $pins {
        lassign [mid $leaf $name] x y
        if {$leaf eq "core"} {
            # a core row: met3 straight out to the trunk
            lassign $p(core,$name) x0 y0 x1 y1
            if {$ch eq "L"} { hrun metal3 $y $xt $x0 } else { hrun metal3 $y $x1 $xt }
            stack $xt $y 3 5
            lappend ys $y
            continue
        }
        switch [side $leaf $name] {
            top {
                lassign [escape_up $leaf $name] xe ye
                hrun metal4 $ye $xe $xt
                stack $xt $ye 4 5
                lappend ys $ye
            }
            left - right {
                hrun metal3 $y $x $xt
                stack $xt $y 3 5
                lappend ys $y
            }
            default { error "iref.tcl: $leaf $name faces down, away from every trunk" }
        }
    }
    set lo [tcl::mathfunc::min {*}$ys]
    set hi [tcl::mathfunc::max {*}$ys]
    set key $net,$ch
    if {[info exists tlo($key)]} { error "iref.tcl: two trunks of $net in channel $ch" }
    set tlo($key) $lo
    set thi($key) $hi
    set tx($key) $xt
}

# Supplies: VSS trunks down to the VSS strap, VDD trunks up to the VDD strap;
# EN's two trunks up to its run, the left one on to the top edge (its port).
r metal4 0 2.0 $W 6.0
lab VSS metal4 0 2.0 $W 6.0 ground
r metal4 0 $y_vdd $W [expr {$y_vdd + 4.0}]
lab VDD metal4 0 $y_vdd $W [expr {$y_vdd + 4.0}] power
foreach ch {L R} {
    set tlo(VSS,$ch) 4.0
    stack $tx(VSS,$ch) 4.0 4 5
    set thi(VDD,$ch) [expr {$y_vdd + 2.0}]
    stack $tx(VDD,$ch) [expr {$y_vdd + 2.0}] 4 5
    set thi(EN,$ch) $y_en
    stack $tx(EN,$ch) $y_en 4 5
}
hrun metal4 $y_en $tx(EN,L) $tx(EN,R)
set thi(EN,L) [expr {$H - 0.8}]
lab EN metal5 [expr {$tx(EN,L) - 0.8}] [expr {$H - 1.6}] [expr {$tx(EN,L) + 0.8}] $H
# RANGE: its trunk, beside EN's, from the core's row up to the top edge
# (met5 all the way, as the code pins' runs), its port there.
set thi(RANGE,L) [expr {$H - 0.8}]
lab RANGE metal5 [expr {$tx(RANGE,L) - 0.8}] [expr {$H - 1.6}] [expr {$tx(RANGE,L) + 0.8}] $H
foreach key [array names tx] {
    vrun $tx($key) [expr {$tlo($key) - 0.8}] [expr {$thi($key) + 0.8}]
}

# The core's own supplies: its VDD strap (met4, top left) up to the VDD strap
# on met5; its VSS pad (met3, bottom edge) down onto the VSS strap.
lassign $p(core,VDD) x0 y0 x1 y1
set xv [expr {($x0 + $x1) / 2.0}]
stack $xv $y1 4 5
vrun $xv $y1 [expr {$y_vdd + 2.8}]
stack $xv [expr {$y_vdd + 2.0}] 4 5
lassign $p(core,VSS) x0 y0 x1 y1
set xs [expr {($x0 + $x1) / 2.0}]
r metal3 [expr {$xs - 0.4}] 4.0 [expr {$xs + 0.4}] $y1
stack $xs 4.0 3 4

# The outputs: the core's rows on met3 straight to the left edge.
foreach name {IOUT0 IOUT1 IOUT2 IOUT3} {
    lassign $p(core,$name) x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2.0}]
    hrun metal3 $y 0 $x0
    lab $name metal3 0 [expr {$y - 0.4}] 1.0 [expr {$y + 0.4}]
}

# A top-edge pad of a leaf up on met5: a met3 riser and a via stack just above
# its leaf, then a met5 run from there to y_end. Returns the pad's x.
proc up_to_met5 {leaf name y_end} {
    if {[side $leaf $name] ne "top"} { error "iref.tcl: $leaf $name is not on its top edge" }
    lassign [mid $leaf $name] x y
    lassign $::p($leaf,$name) x0 y0 x1 y1
    r metal3 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] [expr {$y1 + 2.5}]
    stack $x [expr {$y1 + 2.5}] 3 5
    vrun $x [expr {$y1 + 1.7}] $y_end
    return $x
}

# The top edge: codes straight up on met5 to their ports; VBG from both
# strings up to its run, and on from magdac's to its port.
foreach {leaf names} {magdac {MAG5 MAG4 MAG3 MAG2 MAG1 MAG0} tcdac {TC4 TC3 TC2 TC1 TC0}} {
    foreach name $names {
        set x [up_to_met5 $leaf $name $H]
        lab $name metal5 [expr {$x - 0.8}] [expr {$H - 1.6}] [expr {$x + 0.8}] $H
    }
}
foreach leaf {magdac tcdac} {
    set xvbg($leaf) [up_to_met5 $leaf VBG [expr {$y_vbg + 0.8}]]
    stack $xvbg($leaf) $y_vbg 4 5
}
hrun metal4 $y_vbg $xvbg(magdac) $xvbg(tcdac)
vrun $xvbg(magdac) $y_vbg $H
lab VBG metal5 [expr {$xvbg(magdac) - 0.8}] [expr {$H - 1.6}] [expr {$xvbg(magdac) + 0.8}] $H

# magdac's EN (top edge) up to EN's run, and along it to the left EN trunk.
set x [up_to_met5 magdac EN [expr {$y_en + 0.8}]]
stack $x $y_en 4 5
hrun metal4 $y_en $x $tx(EN,L)

# ---- write --------------------------------------------------------------------
select top cell
puts "iref.tcl: outline 0 0 $W $H um"
property FIXED_BBOX [list 0 0 [expr {round($W * $um)}] [expr {round($H * $um)}]]
writeall force
gds write iref.gds
# the abstract: each port's labelled metal its PIN, the rest of the metal OBS
lef write iref.lef -pinonly -hide
puts "iref.tcl: done"
quit -noprompt
