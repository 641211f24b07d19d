# Bias region of the compensated ring

# Place a transistor by the lower-left corner of its outline (um)
proc bias_mos {kind name x0 y0 w l nf} {
    global bias_geo
    device $kind $name $x0 $y0 w $w l $l nf $nf m 1 guard 1 viasrc 0 viadrn 0 viagate 0
    set pitch [expr {$l + 0.38}]
    set half [expr {$w / 2.0}]
    set bias_geo($name) [list [expr {$x0 + $nf * $pitch / 2.0 + 0.51}] \
        [expr {$y0 + $half + 0.59}] $pitch $nf $half $y0]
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

# Return the height of a strap inside the diffusion (hi, lo) or above it (gate)
# The hi strap keeps 0.24 um of metal2 to the gate strap, the wide-line spacing of M2.e.
proc bias_y {name where} {
    lassign $::bias_geo($name) cx cy pitch nf half
    switch $where {
        hi {return [expr {$cy + $half - 0.32}]}
        lo {return [expr {$cy - $half + 0.32}]}
        gate {return [expr {$cy + $half + 0.22}]}
        mid {return $cy}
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

# Tie the sources to the metal1 rail under the guard ring
# Bottom gate contacts sit between the columns, so each source drops on metal2.
proc bias_tie {name} {
    lassign $::bias_geo($name) cx cy pitch nf half y0
    set lo [bias_y $name lo]
    bias_strap $name 1 $lo
    for {set k 1} {$k <= $nf} {incr k 2} {
        set x [bias_col $name $k]
        rect metal2 [expr {$x - 0.2}] [expr {$y0 - 0.45}] [expr {$x + 0.2}] $lo
        bias_via 1 $x [expr {$y0 - 0.25}]
    }
}

# Tie the source of a one-finger device to the right side of its guard ring
proc bias_side_tie {name} {
    lassign $::bias_geo($name) cx cy pitch nf half
    set x [bias_col $name 1]
    set r [expr {min(0.2, $half - 0.07)}]
    rect metal1 [expr {$x - 0.13}] [expr {$cy - $r}] [expr {$cx + $pitch / 2.0 + 0.5}] [expr {$cy + $r}]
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

    # Grow the bottom gate contacts to the minimum metal1 area (M1.d)
    # They stay apart, because a long line at 0.21 um from the widened guard ring fails M1.e.
    set bottom [expr {$cy - $half - 0.22}]
    if {$pitch < 1.0} {
        if {$nf * $pitch <= 1.1} {
            rect metal1 [expr {min($first - 0.13, $cx - 0.3)}] [expr {$bottom - 0.11}] \
                [expr {max($last + 0.13, $cx + 0.3)}] [expr {$bottom + 0.11}]
        } else {
            set pad [expr {min($pitch - 0.18, 0.5) / 2.0}]
            for {set j 0} {$j < $nf} {incr j} {
                set x [expr {$first + $j * $pitch}]
                rect metal1 [expr {$x - $pad}] [expr {$bottom - 0.11}] [expr {$x + $pad}] [expr {$bottom + 0.11}]
            }
        }
    }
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
    set width 97.0
    set height 60.5

    # Place the tail bias, mirror and converter along the bottom edge
    set yA 1.5
    bias_mos sg13_lv_pmos xmd1 5.0 $yA 4 0.26 16
    bias_mos sg13_lv_pmos xmd2 16.86 $yA 4 0.26 16
    bias_mos sg13_lv_nmos xmd3 34.0 $yA 2 0.26 16
    bias_mos sg13_lv_nmos xmb0 46.26 $yA 2 0.5 2
    bias_mos sg13_lv_nmos xmb1 49.64 $yA 2 0.5 2
    bias_mos sg13_lv_nmos xmv_0 53.32 $yA 4 0.26 23
    bias_mos sg13_lv_nmos xmv_1 69.66 $yA 4 0.26 23
    bias_rppd xrv 89.1 $yA 0.5 1.57

    # Tie the row's sources and guard rings to vddr and vss
    rect metal1 1.6 1.0 28.3 1.58
    rect metal1 33.8 1.0 95.0 1.58
    foreach name {xmd1 xmd2 xmd3 xmb0 xmb1} {
        bias_tie $name
    }

    # Strap the row's drains and gates
    set hi4 [bias_y xmd1 hi]
    set gate4 [bias_y xmd1 gate]
    set hi2 [bias_y xmd3 hi]
    set gate2 [bias_y xmd3 gate]
    bias_strap xmd1 0 $hi4
    bias_strap xmd2 0 $hi4 "" 42.5
    bias_strap xmd3 0 $hi2
    bias_strap xmb0 0 $hi2
    bias_strap xmb1 0 $hi2
    bias_strap xmv_0 0 $hi4 "" 84.55
    bias_strap xmv_1 0 $hi4
    bias_strap xmv_0 1 [bias_y xmv_0 lo] "" 90.1
    bias_strap xmv_1 1 [bias_y xmv_1 lo]
    bias_gate xmd1 5.63 27.85
    bias_gate xmd2 5.63 27.85
    bias_gate xmd3 34.63 44.63
    bias_gate xmb0 46.9 51.8
    bias_gate xmb1 46.9 51.8
    bias_gate xmv_0 53.95 96.6
    bias_gate xmv_1 53.95 96.6

    # Run pbias along the row on metal3
    rect metal3 5.3 7.2 86.5 7.6
    foreach x {7.43 13.83} {
        bias_wire metal3 $x $hi4 $x 7.4
        bias_via 2 $x $hi4
        bias_via 2 $x $gate4 0.2
    }
    foreach x {19.93 25.05} {
        bias_wire metal3 $x $gate4 $x 7.4
        bias_via 2 $x $gate4 0.2
    }
    bias_wire metal3 51.03 $hi2 51.03 7.4
    bias_via 2 51.03 $hi2
    foreach x {57.03 62.15 67.27 73.37 78.49 83.61} {
        bias_wire metal3 $x $hi4 $x 7.4
        bias_via 2 $x $hi4
    }

    # Join nbias from xmd2 to the diode xmd3
    foreach x {37.71 41.55} {
        bias_wire metal3 $x $hi2 $x $hi4
        bias_via 2 $x $hi2
        bias_via 2 $x $gate2 0.2
        bias_via 2 $x $hi4
    }

    # Close the mirror diode xmb0
    bias_wire metal3 47.65 $hi2 47.65 $gate2
    bias_via 2 47.65 $hi2
    bias_via 2 47.65 $gate2 0.2

    # Degenerate the converter through xrv to vss
    rect metal2 89.73 4.1 91.3 4.5
    rect metal1 90.64 4.1 91.4 4.5
    bias_via 1 91.1 4.3

    # Place the reference row
    set yB 8.8
    bias_rppd xrt 4.5 $yB 0.5 1.70
    bias_mos sg13_lv_nmos xmt1 7.0 $yB 4 0.26 15
    bias_mos sg13_lv_nmos xmt2_0 19.12 $yB 4 0.26 33
    bias_mos sg13_lv_nmos xmt2_1 41.86 $yB 4 0.26 33
    bias_mos sg13_lv_nmos xmt2_2 64.6 $yB 4 0.26 33
    rect metal1 0.3 8.3 95.0 8.88
    bias_tie xmt1

    # Strap the reference row
    set hiB [bias_y xmt1 hi]
    set loB [bias_y xmt1 lo]
    set gateB [bias_y xmt1 gate]
    bias_strap xmt1 0 $hiB "" 18.57
    bias_gate xmt1 6.36 16.99
    foreach name {xmt2_0 xmt2_1 xmt2_2} {
        bias_strap $name 0 $loB 19.43 85.79
        bias_strap $name 1 $hiB 20.07 86.43
        bias_gate $name 18.17 86.2
    }
    foreach x {22.83 30.51 38.19 45.57 53.25 60.93 68.31 75.99 83.67} {
        bias_wire metal3 $x 7.4 $x $loB
        bias_via 2 $x $loB
    }

    # Cross tb and ta between xmt1 and xmt2
    bias_wire metal3 18.37 $hiB 18.37 $gateB
    bias_via 2 18.37 $hiB
    bias_via 2 18.37 $gateB 0.2
    set jog [expr {$gateB + 0.7}]
    bias_wire metal3 16.47 $gateB 16.47 $jog
    bias_via 2 16.47 $gateB 0.2
    bias_wire metal3 16.47 $jog 20.91 $jog
    bias_wire metal3 20.91 $hiB 20.91 $jog
    bias_via 2 20.91 $hiB

    # Connect xrt between ta and vss
    rect metal2 5.13 11.53 6.76 11.93
    bias_wire metal3 6.56 11.73 6.56 $gateB
    bias_via 2 6.56 11.73
    bias_via 2 6.56 $gateB 0.2
    rect metal2 4.0 9.35 5.49 9.75
    rect metal1 3.9 9.35 4.58 9.75
    bias_via 1 4.15 9.55

    # Place the start-up and the loop load of the reference
    set yC 16.0
    bias_mos sg13_lv_pmos xmt3 34.0 $yC 4 0.5 2
    bias_mos sg13_lv_pmos xmt5 37.38 $yC 1 0.13 1
    bias_mos sg13_lv_pmos xmt4 39.51 $yC 0.3 10 1
    rect metal1 1.6 15.5 39.2 16.08
    rect metal1 39.0 15.3 51.0 15.66
    bias_tie xmt3
    bias_side_tie xmt5
    bias_side_tie xmt4

    # Keep the rail off the guard ring of xmt4 and join that ring at its side
    # A widened ring at 0.21 um from the long bottom gate contact of xmt4 fails M1.e.
    rect metal1 38.9 [expr {[bias_y xmt4 mid] - 0.1}] 39.55 [expr {[bias_y xmt4 mid] + 0.1}]

    # Gate xmt3 from pbias and xmt5 from holdb
    bias_gate xmt3 32.55 36.03
    stack 2 4 32.75 [bias_y xmt3 gate]
    set holdb [bias_y xmt5 gate]
    bias_gate xmt5 1.1 38.345 38.145
    bias_via 2 1.3 $holdb 0.2

    # Tie the gate of xmt4 to vss through the guard ring of xmt2
    set gate [bias_y xmt4 gate]
    bias_gate xmt4 48.8 51.9 49.21
    rect metal2 51.5 14.3 51.9 [expr {$gate + 0.1}]
    bias_via 1 51.7 14.5
    rect metal1 51.5 13.9 51.9 14.7

    # Collect tb from xmt2, xmt3, xmt4 and xmt5
    # The drain of xmt4 is too short for a via, so its contact is widened over the channel.
    set mid [bias_y xmt4 mid]
    rect metal1 39.89 [expr {$mid - 0.11}] 40.72 [expr {$mid + 0.11}]
    bias_via 1 40.47 $mid 0.2
    bias_via 1 37.89 16.9
    rect metal2 37.35 16.6 40.7 17.05
    set tbx 37.55
    set hiC [bias_y xmt3 hi]
    bias_strap xmt3 0 $hiC "" 37.75
    bias_wire metal3 $tbx $gateB $tbx 24.6
    bias_via 2 $tbx $gateB 0.2
    bias_via 2 $tbx 16.75
    bias_via 2 $tbx $hiC

    # Hold tb and ibias with their capacitors
    device cap_cmim xctb 39.0 21.5 w 5 l 5
    bias_via 3 $tbx 24.6 0.4
    bias_top $tbx 24.6 36.8 23.6 41.5 25.6
    device cap_cmim xcib 75.0 16.5 w 10 l 10
    bias_top 73.6 22.0 72.6 21.0 77.5 23.0
    bias_via 3 73.6 22.0 0.4

    # Take ibias up to its capacitor and out to the right edge
    stack 2 4 49.34 $gate2
    bias_wire metal4 49.34 $gate2 49.34 22.0
    bias_wire metal4 49.34 22.0 73.6 22.0
    rect metal3 73.4 21.75 $width 22.25

    # Join the vss bottom plates and tie them to the vss trunk
    rect metal5 45.1 24.5 75.1 25.5
    bias_bottom 94.75 22.0 86.1 21.5 95.2 22.5

    # Place the divider and the null-sample switches near the top edge
    set yD 51.5
    bias_mos sg13_lv_pmos xmsp 4.5 $yD 4 0.13 2
    bias_mos sg13_lv_nmos xmsn 8.54 $yD 4 0.13 1
    bias_mos sg13_lv_nmos xmnsi 10.67 $yD 0.5 0.13 1
    bias_mos sg13_lv_pmos xmpsi 23.5 $yD 1 0.13 1
    bias_rppd xrs2 12.8 41.7 2 14
    bias_rppd xrs1 16.52 44.7 2 11
    bias_side_tie xmnsi
    bias_side_tie xmpsi

    # Bridge the vss guard rings of the switches and the divider
    rect metal1 10.1 51.42 10.65 51.58
    rect metal1 12.2 51.42 12.8 51.58
    rect metal1 15.95 48.0 16.5 48.4

    # Tie the body of xmsp to the vddr trunk
    rect metal1 3.5 53.8 4.5 54.2
    stack 1 4 3.7 54.0

    # Join vn on the switch drains
    set hiD [bias_y xmsn hi]
    set loD [bias_y xmsn lo]
    set gateD [bias_y xmsn gate]
    bias_strap xmsp 0 $loD
    rect metal2 4.81 [expr {$loD - 0.2}] 9.25 [expr {$loD + 0.2}]
    bias_via 1 9.05 $loD
    stack 2 4 7.54 $loD

    # Join vs on the switch sources and the divider top
    set vsy 57.2
    rect metal2 5.7 56.75 19.1 57.65
    foreach {x xv} {5.52 6.3 9.56 10.1} {
        bias_via 1 $x $hiD
        rect metal2 [expr {$x - 0.2}] [expr {$hiD - 0.2}] [expr {$xv + 0.2}] [expr {$hiD + 0.2}]
        bias_wire metal3 $xv $hiD $xv $vsy
        bias_via 2 $xv $hiD
        bias_via 2 $xv $vsy
    }

    # Drive nsb from the inverter to the gate of xmsp
    set nsb 51.0
    bias_via 1 11.18 [bias_y xmnsi mid]
    rect metal2 10.98 [expr {$nsb - 0.2}] 11.38 [expr {[bias_y xmnsi mid] + 0.13}]
    bias_via 1 24.01 52.5
    rect metal2 23.81 [expr {$nsb - 0.2}] 24.21 52.63
    rect metal2 4.3 [expr {$nsb - 0.2}] 24.21 [expr {$nsb + 0.2}]
    bias_gate xmsp 4.3 6.0
    bias_wire metal3 4.5 $nsb 4.5 $gateD
    bias_via 2 4.5 $nsb
    bias_via 2 4.5 $gateD 0.2

    # Gather null_sample on metal3 and take it to the right edge
    bias_gate xmsn 9.1 12.6 9.305
    bias_gate xmnsi 11.2 12.6 11.435
    bias_gate xmpsi 24.05 25.9 24.265
    bias_wire metal3 12.4 50.2 12.4 $gateD
    bias_via 2 12.4 [bias_y xmnsi gate] 0.2
    bias_via 2 12.4 $gateD 0.2
    # Run null_sample below the divider capacitors, whose vs plate it would otherwise kick
    bias_wire metal3 25.7 33.0 25.7 [bias_y xmpsi gate]
    bias_via 2 25.7 [bias_y xmpsi gate] 0.2
    rect metal3 12.2 49.95 25.9 50.45
    rect metal3 25.5 32.75 $width 33.25

    # Supply xmpsi from vdd
    rect metal1 24.95 52.4 26.7 52.8
    bias_via 1 26.5 52.6
    rect metal2 26.3 30.4 26.7 52.8
    bias_via 2 26.5 30.6

    # Connect the divider ends to vddr and vss
    rect metal2 2.3 45.25 19.01 45.65
    stack 2 4 2.5 45.45
    rect metal2 0.4 42.25 14.36 42.65
    bias_via 1 0.6 42.45
    rect metal1 12.2 42.25 12.88 42.65
    bias_via 1 12.45 42.45

    # Hold vn on xch and xchd
    device cap_cmim xchd 9.0 20.5 w 8.27 l 8.27
    bias_top 7.54 25.2 6.54 24.2 11.0 26.2
    device cap_cmim xch 3.2 33.6 w 24.7 l 24.7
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
    bias_top 34.0 $vsy 33.3 [expr {$vsy - 1.0}] 37.5 [expr {$vsy + 1.0}]
    bias_via 3 34.0 $vsy 0.4
    bias_bottom 55.3 $vsy 55.0 [expr {$vsy - 0.5}] 56.1 [expr {$vsy + 0.5}]
    bias_via 3 55.3 $vsy 0.4
    stack 2 4 12.3 $vsy
    rect metal3 12.1 [expr {$vsy - 0.2}] 55.5 [expr {$vsy + 0.2}]
    rect metal4 12.05 [expr {$vsy - 0.2}] 12.55 $height

    # Feed the top plate of xcs1 from vddr and join the vss plates
    stack 1 4 47.5 15.46
    bias_wire metal4 47.5 15.46 47.5 35.9
    bias_wire metal4 47.5 35.9 60.0 35.9
    bias_top 60.0 35.9 59.0 34.9 61.0 39.5
    rect metal5 41.5 27.6 42.5 40.9

    # Run the vss trunk on the right and the vss strap on the left
    rect metal4 94.0 0 96.0 $height
    foreach y {1.29 8.59} {
        stack 1 4 94.75 $y
    }
    rect metal1 0.3 8.3 0.9 42.65

    # Run the vddr trunk on the left
    rect metal4 1.5 0 3.5 $height
    foreach y {1.29 15.79} {
        stack 1 4 2.0 $y
        stack 1 4 3.0 $y
    }

    # Run pbias and nbias up through the region
    rect metal4 29.6 0 30.1 $height
    stack 2 4 29.85 $hi4
    rect metal4 32.5 0 33.0 $height
    bias_via 3 32.75 7.4 0.4

    # Bring vctrl out on the right edge
    bias_via 2 96.3 $gate4 0.2

    # Label the edge pins
    set top [expr {$height - 1.0}]
    set pins {}
    foreach {net layer x1 y1 x2 y2} [list \
        vddr metal4 1.5 0 3.5 1.0 \
        nbias metal4 29.6 0 30.1 1.0 \
        pbias metal4 32.5 0 33.0 1.0 \
        vss metal4 94.0 0 96.0 1.0 \
        vddr metal4 1.5 $top 3.5 $height \
        vn metal4 7.29 $top 7.79 $height \
        vs metal4 12.05 $top 12.55 $height \
        nbias metal4 29.6 $top 30.1 $height \
        pbias metal4 32.5 $top 33.0 $height \
        vss metal4 94.0 $top 96.0 $height \
        vss metal3 0 7.59 1.2 9.59 \
        holdb metal3 0 [expr {$holdb - 0.25}] 1.5 [expr {$holdb + 0.25}] \
        vdd metal3 0 29.6 1.2 31.6 \
        vddr metal3 0 38.0 3.5 40.0 \
        vctrl metal3 95.8 [expr {$gate4 - 0.25}] $width [expr {$gate4 + 0.25}] \
        ibias metal3 96.0 21.75 $width 22.25 \
        null_sample metal3 96.0 32.75 $width 33.25] {
        pin $layer $net $x1 $y1 $x2 $y2
        lappend pins [list $net $layer $x1 $y1 $x2 $y2]
    }
    stack 1 3 0.6 8.59
    bias_via 3 2.5 39.0 0.4

    return $pins
}
