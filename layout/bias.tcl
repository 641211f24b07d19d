# Bias region of the compensated ring

# Place a transistor by the lower-left corner of its outline (um)
# The gate contacts are drawn on top only (botc 0), which lets a source column run down to the
# guard ring in metal1. The generator then shifts the diffusion 0.095 um down from the centre.
proc bias_mos {kind name x0 y0 w l nf} {
    global bias_geo
    device $kind $name $x0 $y0 w $w l $l nf $nf m 1 guard 1 botc 0 viasrc 0 viadrn 0 viagate 0
    set pitch [expr {$l + 0.38}]
    set half [expr {$w / 2.0}]
    set bias_geo($name) [list [expr {$x0 + $nf * $pitch / 2.0 + 0.51}] \
        [expr {$y0 + $half + 0.495}] $pitch $nf $half]
    return [expr {$x0 + $nf * $pitch + 1.02}]
}

# Place an rppd resistor by the lower-left corner of its outline and note its EXTBlock (um)
# Magic writes no EXTBlock (GDS 111/0), so the GDS writer adds bias_extblock after the fact.
proc bias_rppd {name x0 y0 w l} {
    global bias_extblock
    device rppd $name $x0 $y0 w $w l $l bar 0
    set cx [expr {$x0 + $w / 2.0 + 0.56}]
    set cy [expr {$y0 + $l / 2.0 + 0.99}]
    lappend bias_extblock [list [expr {$cx - $w / 2.0 - 0.18}] [expr {$cy - $l / 2.0 - 0.61}] \
        [expr {$cx + $w / 2.0 + 0.18}] [expr {$cy + $l / 2.0 + 0.61}]]
}

# Return the x of a diffusion column (even columns are drains)
proc bias_col {name k} {
    lassign $::bias_geo($name) cx cy pitch nf half
    return [expr {$cx + ($k - $nf / 2.0) * $pitch}]
}

# Return a strap height: hi and lo inside the diffusion, gate above it
proc bias_y {name where} {
    lassign $::bias_geo($name) cx cy pitch nf half
    switch $where {
        hi {return [expr {$cy + $half - 0.385}]}
        lo {return [expr {$cy - $half + 0.2}]}
        gate {return [expr {$cy + $half + 0.125}]}
        mid {return [expr {$cy - 0.095}]}
    }
}

# Paint a square via cut area centred at x y
proc bias_via {level x y {size 0.26}} {
    set r [expr {$size / 2.0}]
    rect via$level [expr {$x - $r}] [expr {$y - $r}] [expr {$x + $r}] [expr {$y + $r}]
}

# Paint a wire of the given width along a horizontal or vertical line
proc bias_wire {layer x1 y1 x2 y2 {width 0.4}} {
    set r [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $r}] [expr {min($y1, $y2) - $r}] \
        [expr {max($x1, $x2) + $r}] [expr {max($y1, $y2) + $r}]
}

# Strap every drain (parity 0) or source (parity 1) column on metal2
proc bias_strap {name parity y {x1 ""} {x2 ""}} {
    lassign $::bias_geo($name) cx cy pitch nf half
    set xs {}
    for {set k $parity} {$k <= $nf} {incr k 2} {
        lappend xs [bias_col $name $k]
    }
    set left [expr {[lindex $xs 0] - 0.2}]
    set right [expr {[lindex $xs end] + 0.2}]
    if {$x1 ne ""} {set left [expr {min($left, $x1)}]}
    if {$x2 ne ""} {set right [expr {max($right, $x2)}]}
    rect metal2 $left [expr {$y - 0.2}] $right [expr {$y + 0.2}]
    foreach x $xs {
        bias_via 1 $x $y
    }
}

# Tie the source columns to the guard ring below them in metal1
proc bias_tie {name} {
    lassign $::bias_geo($name) cx cy pitch nf half
    for {set k 1} {$k <= $nf} {incr k 2} {
        set x [bias_col $name $k]
        rect metal1 [expr {$x - 0.13}] [expr {$cy - $half - 0.5}] [expr {$x + 0.13}] [expr {$cy - $half}]
    }
}

# Join the gate contacts in metal1 and strap them on metal2 from x1 to x2
proc bias_gate {name x1 x2 {vias ""}} {
    lassign $::bias_geo($name) cx cy pitch nf half
    set y [bias_y $name gate]
    set first [expr {$cx + (0.5 - $nf / 2.0) * $pitch}]
    set last [expr {$cx + ($nf / 2.0 - 0.5) * $pitch}]
    if {$vias eq ""} {
        for {set j 0} {$j < $nf} {incr j} {
            set x [expr {$first + $j * $pitch}]
            if {$x >= $x1 + 0.15 && $x <= $x2 - 0.15} {lappend vias $x}
        }
    }
    set left [expr {min($first - 0.13, $cx - 0.25)}]
    set right [expr {max($last + 0.13, $cx + 0.25)}]
    foreach x $vias {
        set left [expr {min($left, $x - 0.25)}]
        set right [expr {max($right, $x + 0.25)}]
    }
    rect metal1 $left [expr {$y - 0.11}] $right [expr {$y + 0.11}]
    rect metal2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    foreach x $vias {
        bias_via 1 $x $y 0.2
    }
}

# Bring a capacitor's top plate out on TopMetal1 and down to a metal4 pad at x y
proc bias_top {x y x1 y1 x2 y2} {
    rect metal6 $x1 $y1 $x2 $y2
    bias_via 5 $x $y 0.62
    bias_via 4 $x $y 0.4
}

# Bring a capacitor's bottom plate out on a metal5 tab and down to a metal4 pad at x y
proc bias_bottom {x y x1 y1 x2 y2} {
    rect metal5 $x1 $y1 $x2 $y2
    bias_via 4 $x $y 0.4
}

proc draw_bias {} {
    global bias_extblock
    set bias_extblock {}
    set width 92.0
    set height 60.5

    # Place the tail bias, mirror and converter along the bottom edge
    set yA 1.5
    bias_mos sg13_lv_pmos xmd1 5.0 $yA 4 0.26 16
    bias_mos sg13_lv_pmos xmd2 16.76 $yA 4 0.26 16
    bias_mos sg13_lv_nmos xmd3 34.0 $yA 2 0.26 16
    bias_mos sg13_lv_nmos xmb0 46.26 $yA 2 0.5 2
    bias_mos sg13_lv_nmos xmb1 49.54 $yA 2 0.5 2
    bias_mos sg13_lv_nmos xmv_0 53.32 $yA 4 0.26 23
    bias_mos sg13_lv_nmos xmv_1 69.56 $yA 4 0.26 23
    bias_rppd xrv 86.6 $yA 0.5 1.57
    set xrv 87.41
    set yrv [expr {$yA + 1.775}]

    # Tie the row's bodies and sources to its rails
    foreach name {xmd1 xmd2 xmd3 xmb0 xmb1} {
        bias_tie $name
    }
    rect metal1 1.6 1.0 28.2 1.58
    rect metal1 33.8 1.0 90.0 1.58

    # Strap the row's drains, sources and gates
    bias_strap xmd1 0 5.61
    bias_strap xmd2 0 5.61 "" 42.5
    bias_strap xmd3 0 3.61
    bias_strap xmb0 0 3.61
    bias_strap xmb1 0 3.61
    bias_strap xmv_0 0 5.61 "" 84.35
    bias_strap xmv_1 0 5.61
    bias_strap xmv_0 1 2.195 "" 87.6
    bias_strap xmv_1 1 2.195 "" 87.6
    bias_gate xmd1 5.63 27.75
    bias_gate xmd2 5.63 27.75
    bias_gate xmd3 34.63 44.63
    bias_gate xmb0 46.9 51.7
    bias_gate xmb1 46.9 51.7
    bias_gate xmv_0 53.95 91.6
    bias_gate xmv_1 53.95 91.6

    # Run pbias along the row on metal3
    rect metal3 5.3 7.2 86.3 7.6
    foreach x {7.43 13.83} {
        bias_wire metal3 $x 5.61 $x 7.4
        bias_via 2 $x 5.61
        bias_via 2 $x 6.12 0.2
    }
    foreach x {19.83 24.95} {
        bias_wire metal3 $x 6.12 $x 7.4
        bias_via 2 $x 6.12 0.2
    }
    bias_wire metal3 50.93 3.61 50.93 7.4
    bias_via 2 50.93 3.61
    foreach x {57.03 62.15 67.27 73.27 78.39 83.51} {
        bias_wire metal3 $x 5.61 $x 7.4
        bias_via 2 $x 5.61
    }

    # Join nbias from xmd2 to the diode xmd3
    foreach x {37.71 41.55} {
        bias_wire metal3 $x 3.61 $x 5.61
        bias_via 2 $x 3.61
        bias_via 2 $x 4.12 0.2
        bias_via 2 $x 5.61
    }

    # Close the mirror diode xmb0
    bias_wire metal3 47.65 3.61 47.65 4.12
    bias_via 2 47.65 3.61
    bias_via 2 47.65 4.12 0.2

    # Degenerate the converter through xrv to vss
    rect metal2 [expr {$xrv - 0.18}] 4.1 88.8 4.5
    rect metal1 88.14 4.1 88.9 4.5
    bias_via 1 88.6 4.3

    # Place the reference row
    set yB 8.8
    bias_rppd xrt 4.5 $yB 0.5 1.70
    bias_mos sg13_lv_nmos xmt1 7.0 $yB 4 0.26 15
    bias_mos sg13_lv_nmos xmt2_0 19.12 $yB 4 0.26 33
    bias_mos sg13_lv_nmos xmt2_1 41.76 $yB 4 0.26 33
    bias_mos sg13_lv_nmos xmt2_2 64.40 $yB 4 0.26 33
    bias_tie xmt1
    rect metal1 0.3 8.3 90.0 8.88

    # Strap the reference row
    bias_strap xmt1 0 12.91 "" 18.57
    bias_gate xmt1 6.36 16.99
    foreach name {xmt2_0 xmt2_1 xmt2_2} {
        bias_strap $name 0 9.495 19.43 85.59
        bias_strap $name 1 12.91 20.07 86.23
    }
    bias_gate xmt2_0 18.17 85.95
    bias_gate xmt2_1 18.17 85.95
    bias_gate xmt2_2 18.17 85.95
    foreach x {22.83 30.51 38.19 45.47 53.15 60.83 68.11 75.79 83.47} {
        bias_wire metal3 $x 7.4 $x 9.495
        bias_via 2 $x 9.495
    }

    # Cross tb and ta between xmt1 and xmt2
    bias_wire metal3 18.37 12.91 18.37 13.42
    bias_via 2 18.37 12.91
    bias_via 2 18.37 13.42 0.2
    bias_wire metal3 16.47 13.42 16.47 14.12
    bias_via 2 16.47 13.42 0.2
    bias_wire metal3 16.47 14.12 20.91 14.12
    bias_wire metal3 20.91 12.91 20.91 14.12
    bias_via 2 20.91 12.91

    # Connect xrt between ta and vss
    rect metal2 5.13 11.53 6.76 11.93
    bias_wire metal3 6.56 11.73 6.56 13.42
    bias_via 2 6.56 11.73
    bias_via 2 6.56 13.42 0.2
    rect metal2 4.0 9.35 5.49 9.75
    rect metal1 3.9 9.35 4.58 9.75
    bias_via 1 4.15 9.55

    # Place the start-up and the loop load of the reference
    set yC 16.0
    bias_mos sg13_lv_pmos xmt3 34.0 $yC 4 0.5 2
    bias_mos sg13_lv_pmos xmt5 37.28 $yC 1 0.13 1
    bias_mos sg13_lv_pmos xmt4 39.31 $yC 0.3 10 1
    foreach name {xmt3 xmt5 xmt4} {
        bias_tie $name
    }
    rect metal1 1.6 15.5 50.8 16.08

    # Gate xmt3 from pbias and xmt5 from holdb
    bias_gate xmt3 32.55 36.03
    stack 2 4 32.75 20.62
    bias_gate xmt5 1.1 38.245 38.045
    bias_via 2 1.3 17.62 0.2

    # Tie the gate of xmt4 to vss through the guard ring of xmt2
    bias_gate xmt4 48.8 51.7 49.01
    rect metal2 51.3 14.3 51.7 17.02
    bias_via 1 51.5 14.5
    rect metal1 51.3 13.75 51.7 14.7

    # Collect tb from xmt2, xmt3, xmt4 and xmt5
    bias_strap xmt3 0 20.11 "" 37.75
    rect metal1 39.69 16.26 40.45 16.66
    bias_via 1 40.1 16.46
    bias_via 1 37.79 16.7
    rect metal2 37.35 16.26 40.3 16.9
    bias_wire metal3 37.55 13.42 37.55 24.6
    bias_via 2 37.55 13.42 0.2
    bias_via 2 37.55 16.4
    bias_via 2 37.55 20.11

    # Hold tb and ibias with their capacitors
    device cap_cmim xctb 39.0 21.5 w 5 l 5
    bias_via 3 37.55 24.6 0.4
    bias_top 37.55 24.6 36.8 23.6 41.5 25.6
    device cap_cmim xcib 75.0 16.5 w 10 l 10
    bias_top 73.6 22.0 72.6 21.0 77.5 23.0
    bias_via 3 73.6 22.0 0.4

    # Take ibias up to its capacitor and out to the right edge
    stack 2 4 49.29 4.12
    bias_wire metal4 49.29 4.12 49.29 22.0
    bias_wire metal4 49.29 22.0 73.6 22.0
    rect metal3 73.4 21.75 $width 22.25

    # Join the vss bottom plates and tie them to the vss trunk
    rect metal5 45.1 24.5 75.1 25.5
    bias_bottom 89.75 22.0 86.1 21.5 90.2 22.5

    # Place the divider and the null-sample switches near the top edge
    set yD 51.5
    bias_mos sg13_lv_pmos xmsp 4.5 $yD 4 0.13 2
    bias_mos sg13_lv_nmos xmsn 8.54 $yD 4 0.13 1
    bias_mos sg13_lv_nmos xmnsi 10.57 $yD 0.5 0.13 1
    bias_mos sg13_lv_pmos xmpsi 23.5 $yD 1 0.13 1
    bias_rppd xrs2 12.6 41.5 2 14
    bias_rppd xrs1 16.22 44.5 2 11
    bias_tie xmnsi
    bias_tie xmpsi

    # Bridge the vss guard rings of the switches and the divider
    rect metal1 10.1 51.42 10.55 51.58
    rect metal1 12.1 51.42 12.6 51.58
    rect metal1 15.75 48.0 16.2 48.4

    # Tie the body of xmsp to the vddr trunk
    rect metal1 3.5 53.8 4.5 54.2
    stack 1 4 3.7 54.0

    # Join vn on the switch drains
    bias_strap xmsp 0 52.195
    rect metal2 4.81 51.995 9.25 52.395
    bias_via 1 9.05 52.195
    stack 2 4 7.54 52.195

    # Join vs on the switch sources and the divider top
    rect metal2 5.7 56.6 18.8 57.6
    bias_via 1 5.52 55.61
    rect metal2 5.32 55.41 6.5 55.81
    bias_wire metal3 6.3 55.61 6.3 57.1
    bias_via 2 6.3 55.61
    bias_via 2 6.3 57.1
    bias_via 1 9.56 55.61
    rect metal2 9.36 55.41 10.3 55.81
    bias_wire metal3 10.1 55.61 10.1 57.1
    bias_via 2 10.1 55.61
    bias_via 2 10.1 57.1

    # Drive nsb from the inverter to the gate of xmsp
    bias_via 1 11.08 52.15
    rect metal2 10.95 50.8 11.21 52.28
    bias_via 1 24.01 52.3
    rect metal2 23.88 50.8 24.14 52.43
    rect metal2 4.3 50.8 24.21 51.2
    bias_gate xmsp 4.3 6.0
    bias_wire metal3 4.5 51.0 4.5 56.12
    bias_via 2 4.5 51.0
    bias_via 2 4.5 56.12 0.2

    # Gather null_sample on metal3 and take it to the right edge
    bias_gate xmsn 9.1 12.5 9.305
    bias_gate xmnsi 11.1 12.5 11.335
    bias_gate xmpsi 24.05 25.9 24.265
    bias_wire metal3 12.3 50.2 12.3 56.12
    bias_via 2 12.3 52.62 0.2
    bias_via 2 12.3 56.12 0.2
    bias_wire metal3 25.7 50.2 25.7 53.12
    bias_via 2 25.7 53.12 0.2
    rect metal3 12.1 49.95 $width 50.45

    # Supply xmpsi from vdd
    rect metal1 24.95 52.2 26.7 52.6
    bias_via 1 26.5 52.4
    rect metal2 26.3 30.4 26.7 52.6
    bias_via 2 26.5 30.6

    # Connect the divider ends to vddr and vss
    rect metal2 2.3 45.05 18.71 45.45
    stack 2 4 2.5 45.25
    rect metal2 0.4 42.05 14.16 42.45
    bias_via 1 0.6 42.25
    rect metal1 12.0 42.05 12.68 42.45
    bias_via 1 12.25 42.25

    # Hold vn on xch and xchd
    device cap_cmim xchd 9.0 20.5 w 8.27 l 8.27
    bias_top 7.54 25.2 6.54 24.2 11.0 26.2
    device cap_cmim xch 4.2 33.6 w 24.7 l 24.7
    bias_top 7.54 32.2 6.54 31.2 9.0 35.6
    rect metal4 7.29 24.95 7.79 $height

    # Tie the bottom plates of xchd to vdd and xch to vss
    bias_bottom 14.0 30.6 13.5 29.9 14.5 30.9
    bias_via 3 14.0 30.6 0.4
    rect metal3 0 30.35 26.7 30.85
    bias_bottom 25.0 32.6 24.5 32.3 25.5 33.7
    stack 2 4 25.0 32.6
    rect metal2 0.4 32.4 25.2 32.8
    bias_via 1 0.6 32.6

    # Place the divider capacitors on the right of pbias and nbias
    device cap_cmim xcs2 35.0 40.8 w 17.5 l 17.5
    device cap_cmim xcs1 56.0 37.3 w 21 l 21
    bias_top 34.0 57.1 33.3 56.1 37.5 58.1
    bias_via 3 34.0 57.1 0.4
    bias_bottom 55.3 57.1 55.0 56.6 56.1 57.6
    bias_via 3 55.3 57.1 0.4
    stack 2 4 12.3 57.1
    rect metal3 12.1 56.9 55.5 57.3
    rect metal4 12.05 56.9 12.55 $height

    # Feed the top plate of xcs1 from vddr and join the vss plates
    stack 1 4 47.5 15.79
    bias_wire metal4 47.5 15.79 47.5 35.9
    bias_wire metal4 47.5 35.9 60.0 35.9
    bias_top 60.0 35.9 59.0 34.9 61.0 39.5
    rect metal5 41.5 27.6 42.5 40.9

    # Run the vss trunk on the right and the vss strap on the left
    rect metal4 89.0 0 90.5 $height
    foreach y {1.29 8.59} {
        stack 1 4 89.75 $y
    }
    rect metal1 0.3 8.3 0.9 42.45

    # Run the vddr trunk on the left
    rect metal4 1.5 0 3.5 $height
    foreach y {1.29 15.79} {
        stack 1 4 2.0 $y
        stack 1 4 3.0 $y
    }

    # Run pbias and nbias up through the region
    rect metal4 31.0 0 31.5 $height
    stack 2 4 31.25 5.61
    rect metal4 32.5 0 33.0 $height
    bias_via 3 32.75 7.4 0.4

    # Bring vctrl out on the right edge
    bias_via 2 91.3 6.12 0.2

    # Label the edge pins
    set pins {}
    foreach {net layer x1 y1 x2 y2} [list \
        vddr metal4 1.5 0 3.5 1.0 \
        nbias metal4 31.0 0 31.5 1.0 \
        pbias metal4 32.5 0 33.0 1.0 \
        vss metal4 89.0 0 90.5 1.0 \
        vddr metal4 1.5 [expr {$height - 1.0}] 3.5 $height \
        vn metal4 7.29 [expr {$height - 1.0}] 7.79 $height \
        vs metal4 12.05 [expr {$height - 1.0}] 12.55 $height \
        nbias metal4 31.0 [expr {$height - 1.0}] 31.5 $height \
        pbias metal4 32.5 [expr {$height - 1.0}] 33.0 $height \
        vss metal4 89.0 [expr {$height - 1.0}] 90.5 $height \
        vss metal3 0 7.59 1.2 9.59 \
        holdb metal3 0 17.37 1.5 17.87 \
        vdd metal3 0 29.6 1.2 31.6 \
        vddr metal3 0 38.0 3.5 40.0 \
        vctrl metal3 90.8 5.87 $width 6.37 \
        ibias metal3 91.0 21.75 $width 22.25 \
        null_sample metal3 91.0 49.95 $width 50.45] {
        pin $layer $net $x1 $y1 $x2 $y2
        lappend pins [list $net $layer $x1 $y1 $x2 $y2]
    }
    stack 1 3 0.6 8.59
    bias_via 3 2.5 39.0 0.4

    return $pins
}
