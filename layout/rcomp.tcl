# rcomp: the temperature-compensated resistor of the core (Magic, sky130A).
#
# R1 (n_r1 unit segments, TOP to MID) in series with the triode nfet M1
# (drain MID, gate VQ) shunted by RSH (n_sh unit segments, MID to VSS).
# Every resistor is a res_high_po segment 1 um wide, painted (xhrpoly body,
# xpc heads): the kit's generators draw only the characterised widths.
# Magic extracts a painted segment as sky130_fd_pr__res_high_po with
# l = body + 0.16 um, so the body is drawn 0.16 um shorter than l.
#
# Floor plan, left to right: TOP pin track, one row of segments in a psub
# guard ring, MID pin track, M1 in its own guard ring. VSS rail (met1 and
# met2, tapped) along the bottom edge; TOP, MID, VQ pads on the top edge.
# Only li, met1 and met2 are used; met3 and above stay free for the core.
#
#   source rcomp.tcl; rcomp_draw   ;# cell rcomp, lower-left corner at (0, 0)
#   rcomp_pins                     ;# {name layer xmin ymin xmax ymax} in um

# Fixed drawing rules of the row (um).
set rcomp_rules [dict create \
    rw    1.0  \
    head  2.16 \
    dl    0.16 \
    pitch 1.8  \
    rail  1.5  \
    pad   1.5  \
]

# Sizes of the last drawing, so that rcomp_pins answers for the cell drawn.
set rcomp_args {8 2 6.5 6.5 10 9}

proc rcomp_r {layer x0 y0 x1 y1} {
    # paint one rectangle given in um (0.005 um grid)
    set c {}
    foreach v [list $x0 $y0 $x1 $y1] {
        lappend c [format %.3fum [expr {round($v * 200.0) / 200.0}]]
    }
    box values {*}$c
    paint $layer
}

# series straps (met1) between neighbouring heads; returns the exit side
proc rcomp_chain {plist side y_h0 lb head rw pitch x_s0} {
    for {set j 0} {$j < [llength $plist]} {incr j} {
        set i [lindex $plist $j]
        set side [expr {$side eq "bot" ? "top" : "bot"}]
        if {$j + 1 < [llength $plist]} {
            set i2 [lindex $plist [expr {$j + 1}]]
            set a [expr {min($i, $i2)}]
            set xa [expr {$x_s0 + $a * $pitch + $rw}]
            set xb [expr {$x_s0 + ($a + 1) * $pitch}]
            if {$side eq "bot"} {
                set h0 $y_h0
            } else {
                set h0 [expr {$y_h0 + $head + [lindex $lb $i]}]
            }
            rcomp_r metal1 $xa $h0 $xb [expr {$h0 + $head}]
        }
    }
    return $side
}
proc rcomp_via {x y} {
    # via1 on a head, met2 above
    rcomp_r metal1 [expr {$x - 0.36}] [expr {$y - 0.46}] \
        [expr {$x + 0.36}] [expr {$y + 0.46}]
    rcomp_r via1 [expr {$x - 0.3}] [expr {$y - 0.4}] \
        [expr {$x + 0.3}] [expr {$y + 0.4}]
}

# Geometry shared by rcomp_draw and rcomp_pins (all in um).
proc rcomp_geom {n_r1 n_sh l_r1 l_sh m1_wf m1_nf} {
    global rcomp_rules
    dict with rcomp_rules {}
    set g [dict create]
    set n [expr {$n_r1 + $n_sh + 2}]
    set k_l [expr {($n_r1 + 1) / 2}]
    set k_r [expr {$n_r1 - $k_l}]
    # positions in the row: dummy, R1 left part, shunt, R1 right part, dummy
    set lb_r [expr {$l_r1 - $dl}]
    set lb_s [expr {$l_sh - $dl}]
    set x_s0 1.8
    set y_h0 2.6
    set xr [expr {$x_s0 + ($n - 1) * $pitch + $rw}]
    set y_heads [expr {$y_h0 + 2 * $head + max($lb_r, $lb_s)}]
    set y_rt [expr {$y_heads + 1.0}]
    # M1: the generator's cell, fixed box placed at (m1x, m1y)
    set m1p [expr {1.0 + 0.29}]
    set m1t [expr {$m1_nf * $m1p + 0.29}]
    set m1x [expr {$xr + 4.1}]
    set m1y 2.2
    set cx [expr {$m1x + $m1t / 2.0 + 0.425}]
    set cy [expr {$m1y + $m1_wf / 2.0 + 0.63}]
    set xright [expr {$cx + $m1t / 2.0 + 0.425 + 0.265}]
    set ypad [expr {max($y_rt + 0.2, $cy + $m1_wf / 2.0 + 0.9) + 0.3}]
    set ytop [expr {$ypad + $pad}]
    set xm0 [expr {$xr + 2.0}]
    set pins {}
    foreach {name x0 y0 x1 y1} [list \
        TOP 0.0 $ypad $pad $ytop \
        MID $xm0 $ypad [expr {$xm0 + $pad}] $ytop \
        VQ [expr {$cx - $pad / 2.0}] $ypad [expr {$cx + $pad / 2.0}] $ytop \
        VSS 0.0 0.0 $xright $rail] {
        set r [list $name met2]
        foreach v [list $x0 $y0 $x1 $y1] { lappend r [format %.3f $v] }
        lappend pins $r
    }
    dict set g pins $pins
    foreach v {n k_l k_r lb_r lb_s x_s0 y_h0 xr y_rt m1p m1t m1x m1y cx cy \
               xright ypad ytop xm0} {
        dict set g $v [set $v]
    }
    return $g
}

proc rcomp_draw {{n_r1 8} {n_sh 2} {l_r1 6.5} {l_sh 6.5} {m1_wf 10} {m1_nf 9}} {
    global rcomp_rules rcomp_args
    dict with rcomp_rules {}
    set rcomp_args [list $n_r1 $n_sh $l_r1 $l_sh $m1_wf $m1_nf]
    set g [rcomp_geom {*}$rcomp_args]
    dict with g {}

    load rcomp
    box values 0 0 0 0
    select clear

    # --- the row: one body length per position ---------------------------
    # Ten equal segments in one row, one pitch apart, all heads at one height:
    # R1 split into two halves on either side of the shunt, so that R1 and
    # RSH share one centroid and one gradient; a dummy segment at each end
    # gives the outer segments the same neighbours as the inner ones.
    set lb {}
    set role {}
    for {set i 0} {$i < $n} {incr i} {
        if {$i == 0 || $i == $n - 1} {
            lappend lb $lb_r; lappend role dummy
        } elseif {$i <= $k_l} {
            lappend lb $lb_r; lappend role r1
        } elseif {$i <= $k_l + $n_sh} {
            lappend lb $lb_s; lappend role rsh
        } else {
            lappend lb $lb_r; lappend role r1
        }
    }
    for {set i 0} {$i < $n} {incr i} {
        set x0 [expr {$x_s0 + $i * $pitch}]
        set x1 [expr {$x0 + $rw}]
        set b [lindex $lb $i]
        set yb0 [expr {$y_h0 + $head}]
        set yb1 [expr {$yb0 + $b}]
        rcomp_r xhrpoly $x0 $yb0 $x1 $yb1
        foreach {h0} [list $y_h0 $yb1] {
            set h1 [expr {$h0 + $head}]
            rcomp_r xpc $x0 $h0 $x1 $h1
            rcomp_r metal1 $x0 $h0 $x1 $h1
            rcomp_r viali [expr {$x0 + 0.08}] [expr {$h0 + 0.085}] \
                [expr {$x1 - 0.08}] [expr {$h1 - 0.085}]
        }
    }

    # head centre (y) of position i, side bot|top
    set hy [list]
    for {set i 0} {$i < $n} {incr i} {
        lappend hy [list [expr {$y_h0 + $head / 2.0}] \
            [expr {$y_h0 + 1.5 * $head + [lindex $lb $i]}]]
    }
    set xc {}
    for {set i 0} {$i < $n} {incr i} {
        lappend xc [expr {$x_s0 + $i * $pitch + $rw / 2.0}]
    }

    set sidx {bot 0 top 1}

    # R1 left half: enters at position 1, leaves at position k_l on the bottom
    set left {}
    for {set i 1} {$i <= $k_l} {incr i} { lappend left $i }
    set sL [expr {$k_l % 2 == 0 ? "bot" : "top"}]
    rcomp_chain $left $sL $y_h0 $lb $head $rw $pitch $x_s0
    # R1 right half: enters next to the shunt on the bottom, runs outwards
    set r0 [expr {$k_l + $n_sh + 1}]
    set right {}
    for {set i $r0} {$i <= $n - 2} {incr i} { lappend right $i }
    set eR [rcomp_chain $right bot $y_h0 $lb $head $rw $pitch $x_s0]
    # shunt: from its outer-right segment (top head, MID) leftwards to VSS
    set s0 [expr {$k_l + $n_sh}]
    set shunt {}
    for {set i $s0} {$i > $k_l} {incr i -1} { lappend shunt $i }
    set eS [rcomp_chain $shunt top $y_h0 $lb $head $rw $pitch $x_s0]

    # --- VSS on the heads: both heads of each dummy, the shunt's last one --
    set vss [list [list 0 bot] [list 0 top] [list [expr {$n - 1}] bot] \
        [list [expr {$n - 1}] top] [list [expr {$k_l + 1}] $eS]]
    foreach v $vss {
        lassign $v i s
        set x0 [expr {$x_s0 + $i * $pitch}]
        set x1 [expr {$x0 + $rw}]
        if {$s eq "bot"} {
            rcomp_r metal1 $x0 $rail $x1 $y_h0
        } else {
            set ht [expr {$y_h0 + 2 * $head + [lindex $lb $i]}]
            rcomp_r metal1 $x0 $ht $x1 [expr {$y_rt + 0.2}]
        }
    }

    # --- guard ring of the row (psub taps, VSS) --------------------------
    set gx0 0.3
    set gx1 [expr {$xr + 1.5}]
    set gy0 0.665
    set gy1 [expr {$y_rt + 0.17}]
    set t 0.17
    foreach layer {locali psubdiff} {
        rcomp_r $layer $gx0 $gy0 [expr {$gx0 + $t}] $gy1
        rcomp_r $layer [expr {$gx1 - $t}] $gy0 $gx1 $gy1
        rcomp_r $layer $gx0 $y_rt $gx1 $gy1
    }
    rcomp_r psubdiffcont $gx0 [expr {$gy0 + 0.34}] [expr {$gx0 + $t}] [expr {$gy1 - 0.34}]
    rcomp_r psubdiffcont [expr {$gx1 - $t}] [expr {$gy0 + 0.34}] $gx1 [expr {$gy1 - 0.34}]
    rcomp_r psubdiffcont [expr {$gx0 + 0.48}] $y_rt [expr {$gx1 - 0.48}] $gy1
    rcomp_r metal1 $gx0 [expr {$y_rt - 0.03}] $gx1 [expr {$y_rt + 0.2}]
    rcomp_r viali [expr {$gx0 + 0.48}] $y_rt [expr {$gx1 - 0.48}] $gy1

    # --- M1: nfet_01v8, m1_nf fingers of m1_wf/1 beside the row -----------
    # One multi-finger device from the kit's generator (one device a finger
    # in the extraction), in its own substrate guard ring; sources and
    # drains alternate, so each finger sees the same drain-to-source layout.
    set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set p w $m1_wf
    dict set p l 1
    dict set p nf $m1_nf
    dict set p guard 1
    dict set p botc 0
    dict set p topc 1
    box values [format %.3fum $m1x] [format %.3fum $m1y] \
        [format %.3fum $m1x] [format %.3fum $m1y]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 M1 {*}$p
    select cell M1
    set bb [box values]
    set cxi [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0 * 0.005}]
    set cyi [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0 * 0.005}]
    select clear
    if {abs($cxi - $cx) > 0.006 || abs($cyi - $cy) > 0.006} {
        error "rcomp: M1 placed at ($cxi, $cyi), expected ($cx, $cy)"
    }
    set hw [expr {$m1_wf / 2.0}]
    set dbot [expr {$cy - $hw - 0.155}]
    for {set k 0} {$k <= $m1_nf} {incr k} {
        set x [expr {$cx - $m1t / 2.0 + 0.145 + $k * $m1p}]
        if {$k % 2 == 0} {
            # source column: met1 down to the rail, tied to the ring on the way
            rcomp_r metal1 [expr {$x - 0.115}] $rail [expr {$x + 0.115}] $dbot
            rcomp_r viali [expr {$x - 0.085}] [expr {$cy - $hw - 0.715}] \
                [expr {$x + 0.085}] [expr {$cy - $hw - 0.545}]
        } else {
            # drain column: via1 to the MID strap
            rcomp_r metal1 [expr {$x - 0.16}] [expr {$cy - 0.46}] \
                [expr {$x + 0.16}] [expr {$cy + 0.46}]
            rcomp_r via1 [expr {$x - 0.13}] [expr {$cy - 0.4}] \
                [expr {$x + 0.13}] [expr {$cy + 0.4}]
            set xdl $x
        }
    }
    # gate strap over the top gate contacts, via1 to the VQ pad
    set g0 [expr {$cx - $m1t / 2.0 + 0.29 + 0.02}]
    set g1 [expr {$cx + $m1t / 2.0 - 0.29 - 0.02}]
    rcomp_r metal1 $g0 [expr {$cy + $hw + 0.005}] $g1 [expr {$cy + $hw + 0.235}]
    rcomp_r metal1 [expr {$cx - 0.19}] [expr {$cy + $hw + 0.005}] \
        [expr {$cx + 0.19}] [expr {$cy + $hw + 0.39}]
    rcomp_r via1 [expr {$cx - 0.13}] [expr {$cy + $hw + 0.07}] \
        [expr {$cx + 0.13}] [expr {$cy + $hw + 0.33}]
    rcomp_r metal2 [expr {$cx - 0.25}] [expr {$cy + $hw + 0.04}] \
        [expr {$cx + 0.25}] $ypad

    # --- met2 nets -------------------------------------------------------
    # TOP: track along the left edge to the first R1 segment
    set yT [lindex $hy 1 [dict get $sidx $sL]]
    rcomp_via [lindex $xc 1] $yT
    rcomp_r metal2 0 [expr {$yT - 0.5}] [expr {[lindex $xc 1] + 0.5}] [expr {$yT + 0.5}]
    rcomp_r metal2 0 [expr {$yT - 0.5}] $pad $ypad
    # R1 halves joined under the shunt (bottom heads)
    set yB [lindex $hy 0 0]
    rcomp_via [lindex $xc $k_l] $yB
    rcomp_via [lindex $xc $r0] $yB
    rcomp_r metal2 [expr {[lindex $xc $k_l] - 0.5}] [expr {$yB - 0.5}] \
        [expr {[lindex $xc $r0] + 0.5}] [expr {$yB + 0.5}]
    # MID: track between the row and M1; R1's end, the shunt's top, M1's drains
    set yR [lindex $hy [expr {$n - 2}] [dict get $sidx $eR]]
    set yS [lindex $hy $s0 1]
    rcomp_via [lindex $xc [expr {$n - 2}]] $yR
    rcomp_via [lindex $xc $s0] $yS
    rcomp_r metal2 [expr {[lindex $xc [expr {$n - 2}]] - 0.5}] [expr {$yR - 0.5}] \
        $xm0 [expr {$yR + 0.5}]
    rcomp_r metal2 [expr {[lindex $xc $s0] - 0.5}] [expr {$yS - 0.5}] \
        $xm0 [expr {$yS + 0.5}]
    set ym0 [expr {min($yR, $yS, $cy) - 0.5}]
    rcomp_r metal2 $xm0 $ym0 [expr {$xm0 + $pad}] $ypad
    rcomp_r metal2 $xm0 [expr {$cy - 0.5}] [expr {$xdl + 0.2}] [expr {$cy + 0.5}]

    # --- VSS rail along the bottom edge, tapped ---------------------------
    rcomp_r metal1 0 0 $xright $rail
    rcomp_r metal2 0 0 $xright $rail
    rcomp_r via1 0.2 0.2 [expr {$xright - 0.2}] [expr {$rail - 0.2}]
    rcomp_r locali $gx0 $gy0 [expr {$xright - 0.3}] [expr {$gy0 + $t}]
    rcomp_r psubdiff $gx0 $gy0 [expr {$xright - 0.3}] [expr {$gy0 + $t}]
    rcomp_r psubdiffcont [expr {$gx0 + 0.48}] $gy0 [expr {$xright - 0.78}] [expr {$gy0 + $t}]
    rcomp_r viali [expr {$gx0 + 0.48}] $gy0 [expr {$xright - 0.78}] [expr {$gy0 + $t}]

    # --- pads and labels ---------------------------------------------------
    foreach pin [dict get $g pins] {
        lassign $pin name layer x0 y0 x1 y1
        rcomp_r metal2 $x0 $y0 $x1 $y1
        box values [format %.3fum $x0] [format %.3fum $y0] \
            [format %.3fum $x1] [format %.3fum $y1]
        label $name c metal2
    }
    select clear
    box values 0 0 0 0
    return rcomp
}

proc rcomp_pins {} {
    global rcomp_args
    return [dict get [rcomp_geom {*}$rcomp_args] pins]
}
