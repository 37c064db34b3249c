# core: the drawn part of scout-iref (ota + rcomp + mirror), as one cell.
# Run by `make layout` in build/layout/core.d:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../../layout/core.tcl
# It writes core.gds and the .mag files there (never committed).
#
# Floorplan (um): the OTA at the bottom left, rcomp beside it, the range
# switch (cell rangesw, layout/mirror.tcl) above rcomp at the right, the mirror
# array above them, and between them a routing channel of straight met3
# tracks, one a net. Each part's pin pads (met2, on the edge that faces the
# channel) rise or drop to their net's track on a straight met4 stub with a
# via stack at each end. The parts use li, met1 and met2 (the mirror also
# met3, for its risers over its array, x 29..95 um), so met4 and the
# channel's met3 belong to this level. Tracks, bottom to top: the nets of the
# parts below alone, then the shared nets (TOP, VCP, EN, VCS), then the
# mirror's alone; so a stub from below never meets a stub from above in the
# same column.
# The matching is inside the parts: the mirror's five units common-centroid
# with dummies (layout/mirror.tcl), the OTA's lvt pair ABBA/BAAB with dummies
# (layout/ota.tcl), R1 and the shunt as one row of equal segments with the
# shunt in the middle and a dummy at each end (layout/rcomp.tcl).
#
# Ports, labelled on metal in this cell: VDD VSS EN RANGE VBP VBN VCN VCP VF
# VQ MID OTAOUT G IOUT0..IOUT3 (spice/core.spice); TOP and VCS are labelled
# too, so that benches and the model can probe them.

set here [file dirname [file normalize [info script]]]
foreach part {ota rcomp mirror} { source [file join $here $part.tcl] }

drc off

proc core_rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

# A via stack from met2 to met4, 1.6 um square, centred on (x, y).
proc core_stack {x y} {
    foreach layer {metal2 metal3 metal4} {
        core_rect $layer [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    }
    foreach via {via2 via3} {
        core_rect $via [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    }
}

# A met3-to-met4 via, 1.6 um square of both metals, centred on (x, y).
proc core_via3 {x y} {
    core_rect metal3 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    core_rect metal4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    core_rect via3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}

proc core_label {name layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    label $name c $layer
}

# ---- the parts -------------------------------------------------------------
# rcomp's sizes, as in xschem/rcomp.sch: 8 R1 units and 2 shunt units of
# 1 x 6.5 um, M1 9 fingers of 10/1 um.
ota_draw
rcomp_draw 8 2 6.5 6.5 10 9
mirror_draw
mirror_rsw_draw

load core
snap internal
set ota_at   {0 0}
set rcomp_at {134 0}
# The range switch sits above rcomp's row, clear of it, at the right edge:
# rcomp's row grows to the right with its segment count, and a switch
# beside it at the bottom left it no room (docs/failures.md). Its VSS pad
# drops to the VSS run along the bottom on a met4 strap.
set rsw_at   {188 20}
set chan_y0  151.0         ;# first track's centre, 2.4 um above the OTA's top edge
set pitch    2.0           ;# track pitch; tracks and stubs are 0.8 um wide
set ntracks  18            ;# the net table's rows below
set mirror_at [list 0 [expr {$chan_y0 + $ntracks * $pitch + 2.0}]]
set parts [list ota $ota_at rcomp $rcomp_at mirror $mirror_at rsw $rsw_at]
array set cellof {ota ota rcomp rcomp mirror mirror rsw rangesw}

foreach {part at} $parts {
    lassign $at x y
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cellof($part)
}

# Pads in core coordinates: pad(part,name) = {xmin ymin xmax ymax}.
foreach {part at} $parts {
    lassign $at dx dy
    foreach pin [expr {$part eq "rsw" ? [mirror_rsw_pins] : [${part}_pins]}] {
        lassign $pin name layer x0 y0 x1 y1
        set pad($part,$name) [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    }
}

# ---- the channel: one met3 track a net --------------------------------------
# net  {part pin ...}  port label side (left, right, - for TOP and VCS,
# inside, or none: VDD's track, whose port is the VDD strap)
set nets {
    VBN    {ota VBN}                        left
    VCN    {ota VCN}                        left
    VF     {ota INM}                        left
    VBP    {ota VBP}                        left
    OTAOUT {ota OUT}                        right
    MID    {rcomp MID}                      right
    VQ     {rcomp VQ}                       right
    RANGE  {rsw RANGE}                      left
    VDD    {ota VDD rsw VDD}                none
    TOP    {ota INP rcomp TOP mirror TOP}   -
    VCP    {ota VCP mirror VCP rsw VCP}     left
    EN     {ota EN mirror EN}               right
    VCS    {rsw VCS mirror VCS}             -
    IOUT0  {mirror IOUT0}                   left
    IOUT1  {mirror IOUT1}                   left
    IOUT2  {mirror IOUT2}                   left
    IOUT3  {mirror IOUT3}                   left
    G      {mirror G}                       right
}
set core_right 214.0
if {[llength $nets] != 3 * $ntracks} { error "core.tcl: ntracks is not the net table's length" }
set i 0
foreach {net pins side} $nets {
    set ty [expr {$chan_y0 + $i * $pitch}]
    set xs {}
    foreach {part pin} $pins {
        lassign $pad($part,$pin) x0 y0 x1 y1
        set xc [expr {($x0 + $x1) / 2.0}]
        lappend xs $xc
        # the pad's via stack, at the pad's middle on the channel side
        if {$part eq "mirror"} { set yp [expr {$y0 + 0.8}] } else { set yp [expr {$y1 - 0.8}] }
        core_stack $xc $yp
        # the stub to the track, and its via onto the track
        core_rect metal4 [expr {$xc - 0.4}] [expr {min($yp, $ty)}] [expr {$xc + 0.4}] [expr {max($yp, $ty)}]
        core_via3 $xc $ty
    }
    set xa [tcl::mathfunc::min {*}$xs]
    set xb [tcl::mathfunc::max {*}$xs]
    if {$side eq "left"}  { set xa 0.0 }
    if {$side eq "right"} { set xb $core_right }
    core_rect metal3 [expr {$xa - ($side eq "left" ? 0 : 0.8)}] [expr {$ty - 0.4}] \
        [expr {$xb + ($side eq "right" ? 0 : 0.8)}] [expr {$ty + 0.4}]
    # the port's label at its edge (TOP: on its track, inside)
    switch $side {
        none    {}
        left    { core_label $net metal3 0 [expr {$ty - 0.4}] 1.0 [expr {$ty + 0.4}] }
        right   { core_label $net metal3 [expr {$core_right - 1.0}] [expr {$ty - 0.4}] $core_right [expr {$ty + 0.4}] }
        default { core_label $net metal3 $xa [expr {$ty - 0.4}] [expr {$xa + 1.0}] [expr {$ty + 0.4}] }
    }
    incr i
}

# ---- supplies ----------------------------------------------------------------
# VDD: the OTA's met2 rail on its left edge, up a met4 strap over the channel
# and the mirror's left margin to the mirror's met2 rail along its top edge.
lassign $pad(ota,VDD) x0 y0 x1 y1
lassign $pad(mirror,VDD) mx0 my0 mx1 my1
set xv [expr {($x0 + $x1) / 2.0}]
core_stack $xv [expr {$y1 - 1.0}]
core_stack $xv [expr {($my0 + $my1) / 2.0}]
core_rect metal4 [expr {$xv - 0.8}] [expr {$y1 - 1.0}] [expr {$xv + 0.8}] [expr {($my0 + $my1) / 2.0}]
core_label VDD metal4 [expr {$xv - 0.8}] [expr {$my0}] [expr {$xv + 0.8}] [expr {$my1}]

# VSS: the OTA's met1 rail and rcomp's rail joined on met1 along the bottom;
# the mirror's tap ring joins them by a met4 strap down its right side and a
# met3 run along the bottom to rcomp's rail.
lassign $pad(ota,VSS) ox0 oy0 ox1 oy1
lassign $pad(rcomp,VSS) rx0 ry0 rx1 ry1
core_rect metal1 [expr {$ox1 - 1.0}] $ry0 [expr {$rx0 + 1.0}] $ry1
lassign $pad(mirror,VSS) sx0 sy0 sx1 sy1
set xs [expr {($sx0 + $sx1) / 2.0}]
set ys [expr {($sy0 + $sy1) / 2.0}]
core_stack $xs $ys
core_stack [expr {$rx1 - 1.0}] [expr {($ry0 + $ry1) / 2.0}]
core_rect metal3 [expr {$rx1 - 1.8}] $ry0 [expr {$xs + 0.8}] [expr {$ry0 + 1.6}]
core_via3 $xs [expr {$ry0 + 0.8}]
core_rect metal4 [expr {$xs - 0.8}] [expr {$ry0 + 0.8}] [expr {$xs + 0.8}] $ys
core_label VSS metal3 [expr {$rx1 - 1.8}] $ry0 [expr {$rx1 - 0.8}] [expr {$ry0 + 1.6}]

# rangesw's VSS pad down to the VSS run (met3) along the bottom: a via
# stack on the pad, a met4 strap, a via onto the run.
lassign $pad(rsw,VSS) x0 y0 x1 y1
set xr [expr {($x0 + $x1) / 2.0}]
core_stack $xr [expr {($y0 + $y1) / 2.0}]
core_rect metal4 [expr {$xr - 0.8}] 0.8 [expr {$xr + 0.8}] [expr {($y0 + $y1) / 2.0}]
core_via3 $xr 0.8

# ---- write -------------------------------------------------------------------
select top cell
box values 0 0 0 0
writeall force
gds write core.gds
puts "core.tcl: done"
quit -noprompt
