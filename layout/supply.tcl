# Supply column of the ring

# Place a transistor with its guard ring, centred on its diffusion
# The generator puts the lower-left corner of the cell at the box, not its centre, so the cell
# is shifted by half its size. A lone gate pad is below the Metal1 area minimum, so each row
# of pads gets a bar, or with "split" fingers each pad grows outward.
proc supply_fet {kind name x y w nf {l 0.13} {gates joined}} {
    set pitch [expr {$l + 0.38}]
    set half_width [expr {$nf * $pitch / 2.0 + 0.51}]
    set half_height [expr {$w / 2.0 + 0.59}]
    device $kind $name [expr {$x - $half_width}] [expr {$y - $half_height}] w $w l $l nf $nf m 1 \
        guard 1 viasrc 0 viadrn 0 viagate 0
    if {$l > 1} {
        return
    }
    set first [expr {$x - ($nf - 1) * $pitch / 2.0}]
    set last [expr {$x + ($nf - 1) * $pitch / 2.0}]
    foreach pad [list [expr {$y + $w / 2.0 + 0.22}] [expr {$y - $w / 2.0 - 0.22}]] {
        set y1 [expr {$pad - 0.105}]
        set y2 [expr {$pad + 0.105}]
        if {$nf == 1} {
            rect metal1 [expr {$x - 0.225}] $y1 [expr {$x + 0.225}] $y2
        } elseif {$gates eq "split"} {
            rect metal1 [expr {$first - 0.3}] $y1 [expr {$first + 0.145}] $y2
            rect metal1 [expr {$last - 0.145}] $y1 [expr {$last + 0.3}] $y2
        } else {
            rect metal1 [expr {$first - 0.13}] $y1 [expr {$last + 0.13}] $y2
        }
    }
}

# Paint a via with its pads
proc supply_via {level x y {width 0.29} {height 0.21}} {
    set upper [expr {$level + 1}]
    set x1 [expr {$x - $width / 2.0}]
    set y1 [expr {$y - $height / 2.0}]
    set x2 [expr {$x + $width / 2.0}]
    set y2 [expr {$y + $height / 2.0}]
    rect metal$level $x1 $y1 $x2 $y2
    rect metal$upper $x1 $y1 $x2 $y2
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Paint a via array with its metals
proc supply_array {level x1 y1 x2 y2} {
    set upper [expr {$level + 1}]
    rect metal$level $x1 $y1 $x2 $y2
    rect metal$upper $x1 $y1 $x2 $y2
    rect via$level $x1 $y1 $x2 $y2
}

# Drop vias on the source and drain columns
proc supply_columns {x nf even_y1 even_y2 odd_y1 odd_y2} {
    for {set k 0} {$k <= $nf} {incr k} {
        set column [expr {$x + ($k - $nf / 2.0) * 0.51}]
        if {$k % 2 == 0} {
            rect via1 [expr {$column - 0.1}] $even_y1 [expr {$column + 0.1}] $even_y2
        } else {
            rect via1 [expr {$column - 0.1}] $odd_y1 [expr {$column + 0.1}] $odd_y2
        }
    }
}

# Tap a guard ring to metal2
proc supply_ring_tap {x nf y1 y2} {
    set edge [expr {$nf * 0.255 + 0.15}]
    foreach side {-1 1} {
        set bar [expr {$x + $side * ($edge + 0.38)}]
        rect metal1 [expr {$bar - 0.13}] $y1 [expr {$bar + 0.13}] $y2
        rect metal2 [expr {$bar - 0.13}] [expr {$y1 - 0.05}] [expr {$bar + 0.13}] [expr {$y2 + 0.05}]
        rect via1 [expr {$bar - 0.1}] $y1 [expr {$bar + 0.1}] $y2
    }
}

# Draw an inverter, nmos left of pmos
# The gates meet on a metal2 line just above the tops of the diffusions (y), which runs left
# to x_in, and the drains on a line just below.
proc supply_inverter {nname pname x y wn wp {x_in ""}} {
    if {$x_in eq ""} {
        set x_in [expr {$x - 1.6}]
    }
    set xp [expr {$x + 2.64}]
    supply_fet sg13_lv_nmos $nname $x [expr {$y - $wn / 2.0}] $wn 1
    supply_fet sg13_lv_pmos $pname $xp [expr {$y - $wp / 2.0}] $wp 1

    # join the gates
    set gate [expr {$y + 0.22}]
    supply_via 1 $x $gate 0.45 0.21
    supply_via 1 $xp $gate 0.45 0.21
    rect metal2 $x_in [expr {$gate - 0.105}] [expr {$xp + 0.225}] [expr {$gate + 0.105}]

    # join the drains
    set drain [expr {$y - 0.25}]
    supply_via 1 [expr {$x - 0.255}] $drain 0.26 0.2
    supply_via 1 [expr {$xp - 0.255}] $drain 0.26 0.2
    rect metal2 [expr {$x - 0.405}] [expr {$drain - 0.1}] [expr {$xp - 0.105}] [expr {$drain + 0.1}]

    # tie the sources to the guard rings
    rect metal1 [expr {$x + 0.255}] [expr {$y - $wn / 2.0 - 0.08}] [expr {$x + 0.76}] [expr {$y - $wn / 2.0 + 0.08}]
    rect metal1 [expr {$xp + 0.255}] [expr {$y - $wp / 2.0 - 0.08}] [expr {$xp + 0.76}] [expr {$y - $wp / 2.0 + 0.08}]
    return $xp
}

# Run a metal1 rail along a guard bar
proc supply_rail {x side edge y1 y2} {
    if {$side eq "left"} {
        rect metal1 [expr {$x - $edge - 0.7}] $y1 [expr {$x - $edge - 0.28}] $y2
        return [expr {$x - $edge - 0.49}]
    }
    rect metal1 [expr {$x + $edge + 0.28}] $y1 [expr {$x + $edge + 0.7}] $y2
    return [expr {$x + $edge + 0.49}]
}

# Step from a drain line up to a gate line
proc supply_step {x y} {
    rect metal2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.575}]
}

# Label an edge pin and list it
proc supply_pin {listname net layer x1 y1 x2 y2} {
    upvar $listname pins
    pin $layer $net $x1 $y1 $x2 $y2
    set box {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend box [expr {round($value * 1000) / 1000.0}]
    }
    lappend pins [list $net $layer {*}$box]
}

proc draw_supply {} {
    set pins {}
    set width 57.0
    set height 61.0

    # Fix the cell outline
    # Straps stay 0.5 um inside it, so that only the pins touch its edges.
    property FIXED_BBOX "0 0 $width $height"

    # Place the header legs
    # Even columns are sources on vdd and odd ones drains on vddr. The drain halves of the two
    # legs face each other, so one vddr plate covers both, right under the plates of xcd.
    set xh 44.4
    set lower 8.6
    set upper 17.6
    supply_fet sg13_lv_pmos xmh1 $xh $lower 5 40
    supply_fet sg13_lv_pmos xmh2 $xh $upper 5 40
    supply_columns $xh 40 [expr {$lower - 2.3}] [expr {$lower - 0.3}] [expr {$lower + 0.3}] [expr {$lower + 2.28}]
    supply_columns $xh 40 [expr {$upper + 0.3}] [expr {$upper + 2.28}] [expr {$upper - 2.28}] [expr {$upper - 0.3}]
    supply_ring_tap $xh 40 [expr {$lower - 2.3}] [expr {$lower - 0.3}]
    supply_ring_tap $xh 40 [expr {$upper + 0.3}] [expr {$upper + 2.28}]
    rect metal2 [expr {$xh - 10.9}] [expr {$lower - 2.43}] [expr {$xh + 10.9}] [expr {$lower - 0.2}]
    rect metal2 [expr {$xh - 9.9}] [expr {$lower + 0.2}] [expr {$xh + 9.9}] [expr {$lower + 2.36}]
    rect metal2 [expr {$xh - 9.9}] [expr {$upper - 2.36}] [expr {$xh + 9.9}] [expr {$upper - 0.2}]
    rect metal2 [expr {$xh - 10.9}] [expr {$upper + 0.2}] [expr {$xh + 10.9}] [expr {$upper + 2.33}]

    # Wire the header gates
    set pdbuf [expr {$lower + 2.72}]
    set stepg [expr {$upper + 2.72}]
    rect metal2 17.8 [expr {$pdbuf - 0.105}] [expr {$xh + 10.0}] [expr {$pdbuf + 0.105}]
    rect metal2 27.25 [expr {$stepg - 0.105}] [expr {$xh + 10.0}] [expr {$stepg + 0.105}]
    for {set k -19} {$k <= 19} {incr k 2} {
        supply_via 1 [expr {$xh + $k * 0.51}] $pdbuf
        supply_via 1 [expr {$xh + $k * 0.51}] $stepg
    }

    # Spread vddr over both drains
    set right [expr {$width - 1.0}]
    supply_array 2 [expr {$xh - 9.7}] [expr {$lower + 0.4}] [expr {$xh + 9.7}] [expr {$lower + 2.18}]
    supply_array 2 [expr {$xh - 9.7}] [expr {$upper - 2.18}] [expr {$xh + 9.7}] [expr {$upper - 0.4}]
    rect metal3 33.9 [expr {$lower + 0.2}] $right [expr {$upper - 0.2}]
    supply_array 3 34.1 [expr {$lower + 0.4}] [expr {$right - 0.2}] [expr {$upper - 0.4}]
    rect metal4 33.9 [expr {$lower + 0.2}] $right [expr {$upper - 0.2}]
    supply_pin pins vddr metal3 $right 10.0 $width 14.0

    # Feed vdd under and over the header
    supply_array 2 [expr {$xh - 10.7}] [expr {$lower - 2.23}] [expr {$xh + 10.7}] [expr {$lower - 0.4}]
    supply_array 2 [expr {$xh - 10.7}] [expr {$upper + 0.4}] [expr {$xh + 10.7}] [expr {$upper + 2.13}]
    rect metal3 31.0 [expr {$lower - 2.43}] [expr {$xh + 10.9}] [expr {$lower - 0.2}]
    rect metal3 31.0 [expr {$lower - 2.43}] 33.0 [expr {$upper + 2.43}]
    rect metal3 0.0 [expr {$upper + 0.2}] $right [expr {$upper + 2.43}]
    supply_array 3 3.2 [expr {$upper + 0.4}] 50.3 [expr {$upper + 2.23}]
    rect metal4 3.0 [expr {$upper + 0.2}] 50.5 [expr {$upper + 2.43}]
    supply_pin pins vdd metal3 0.0 [expr {$upper + 0.2}] 0.5 [expr {$upper + 2.43}]

    # Run vss along the bottom and up the left side
    rect metal3 0.0 0.5 $width 3.5
    supply_array 3 0.7 0.7 [expr {$width - 0.7}] 3.3
    rect metal4 0.5 0.5 [expr {$width - 0.5}] 3.5
    rect metal4 0.5 0.5 2.5 32.0
    supply_pin pins vss metal3 0.0 0.5 0.5 3.5
    supply_pin pins vss metal3 [expr {$width - 0.5}] 0.5 $width 3.5

    # Place the sink
    # xmk1 takes pdbuf on its upper gate bar, in line with the header's, and xmk2 takes
    # cal_step on its lower bar. Even columns are on sink.
    set xk1 28.2
    set xk2 22.0
    set yk 8.95
    supply_fet sg13_lv_pmos xmk1 $xk1 $yk 4.3 5
    supply_fet sg13_lv_nmos xmk2 $xk2 $yk 4.3 5
    supply_columns $xk1 5 7.0 8.6 9.3 10.9
    supply_columns $xk2 5 7.0 8.6 9.3 10.9
    rect metal2 [expr {$xk2 - 1.4}] 6.93 [expr {$xk1 + 1.4}] 8.7
    supply_ring_tap $xk1 5 9.3 10.9
    supply_ring_tap $xk2 5 9.3 10.9
    rect metal2 [expr {$xk1 - 1.99}] 9.2 [expr {$xh - 9.0}] 10.95
    rect metal2 [expr {$xk2 - 2.3}] 9.2 [expr {$xk2 + 1.99}] 10.95
    for {set k -2} {$k <= 2} {incr k 2} {
        supply_via 1 [expr {$xk1 + $k * 0.51}] $pdbuf
    }

    # Ground the sink
    supply_via 2 [expr {$xk2 - 2.1}] 10.0
    rect metal3 [expr {$xk2 - 2.4}] 3.0 [expr {$xk2 - 1.8}] 10.2

    # Place the clamp
    set xz 9.0
    set yz 13.5
    supply_fet sg13_lv_nmos xmz $xz $yz 1 1
    stack 1 4 [expr {$xz - 0.255}] $yz
    rect metal1 [expr {$xz + 0.255}] [expr {$yz - 0.08}] [expr {$xz + 0.76}] [expr {$yz + 0.08}]
    rect metal1 1.0 11.7 [expr {$xz - 0.685}] 12.1
    rect metal1 [expr {$xz - 1.1}] 11.7 [expr {$xz - 0.685}] [expr {$yz}]
    stack 1 4 1.5 11.9

    # Bring vddr to the left edge
    rect metal4 4.4 12.5 34.0 14.5
    stack 3 4 4.6 13.5
    rect metal3 0.0 12.5 4.8 14.5
    supply_pin pins vddr metal3 0.0 12.5 0.5 14.5

    # Place the decoupling capacitor
    # Four 20 um units abut on their vss bottom plates. One TopMetal1 sheet takes the top
    # plates to a Metal5 island that drops straight onto the vddr plate.
    set island 53.6
    set unit 0
    foreach xc {21.1 42.3} {
        foreach yc {11.6 32.8} {
            device cap_cmim xcd_$unit [expr {$xc - 10.6}] [expr {$yc - 10.6}] w 20 l 20
            incr unit
        }
    }
    supply_array 4 11.0 1.2 52.4 3.3
    rect metal5 $island 9.0 55.6 17.0
    supply_array 4 [expr {$island + 0.2}] 9.2 55.4 16.8
    supply_array 5 [expr {$island + 0.2}] 9.2 55.4 16.8
    rect metal6 11.0 1.6 [expr {$island + 2.4}] 42.8

    # Run vddr up the right side
    rect metal4 54.0 [expr {$lower + 0.2}] 56.0 [expr {$height - 0.7}]

    # Lay out the vdd logic row
    # nmos rails rise to the vss strap above the row. pmos rails fall to the vdd strap below
    # it, or over the header onto its guard ring, which is on vdd.
    set row 27.0
    set gate [expr {$row + 0.22}]
    set drain [expr {$row - 0.25}]
    set vss_strap 31.0
    set vdd_strap [expr {$upper + 1.6}]
    set ring_top [expr {$upper + 3.01}]

    # Buffer pd
    set xp [supply_inverter xmnipd1 xmpipd1 7.0 $row 0.5 1]
    rect metal2 [expr {$xp - 0.105}] [expr {$drain - 0.1}] 11.65 [expr {$drain + 0.1}]
    supply_step 11.55 $drain
    set xp [supply_inverter xmnipd2 xmpipd2 13.4 $row 2 4 11.45]
    rect metal2 [expr {$xp - 0.105}] [expr {$drain - 0.1}] 18.0 [expr {$drain + 0.1}]
    rect metal2 17.8 [expr {$pdbuf - 0.105}] 18.0 [expr {$drain + 0.1}]
    foreach {x wn xp wp} {7.0 0.5 9.64 1 13.4 2 16.04 4} {
        stack 1 3 [supply_rail $x left 0.405 [expr {$row - $wn - 0.67}] [expr {$vss_strap + 0.2}]] $vss_strap
        stack 1 3 [supply_rail $xp right 0.405 [expr {$vdd_strap - 0.2}] [expr {$row + 0.67}]] $vdd_strap
    }

    # Draw the step logic
    # xmns1 and xmns2 are two fingers sharing their drain, as are xmps1 and xmps2 sharing nor1.
    # pd drives the left fingers from the upper pads and cal_step the right ones from the lower.
    set xn 21.0
    set xp 24.15
    supply_fet sg13_lv_nmos xmns1 $xn [expr {$row - 0.25}] 0.5 2 0.13 split
    supply_fet sg13_lv_pmos xmps1 $xp [expr {$row - 0.5}] 1 2 0.13 split
    supply_via 1 [expr {$xn - 0.255}] $gate
    supply_via 1 [expr {$xp - 0.255}] $gate
    rect metal2 18.9 [expr {$gate - 0.105}] [expr {$xp - 0.11}] [expr {$gate + 0.105}]
    set lower_n [expr {$row - 0.72}]
    set lower_p [expr {$row - 1.22}]
    supply_via 1 [expr {$xn + 0.255}] $lower_n
    supply_via 1 [expr {$xp + 0.255}] $lower_p
    rect metal2 18.9 [expr {$lower_n - 0.105}] 22.7 [expr {$lower_n + 0.105}]
    rect metal2 22.5 [expr {$lower_p - 0.105}] 22.7 [expr {$lower_n + 0.105}]
    rect metal2 22.5 [expr {$lower_p - 0.105}] [expr {$xp + 0.4}] [expr {$lower_p + 0.105}]
    supply_via 1 $xn $drain 0.26 0.2
    supply_via 1 [expr {$xp + 0.51}] $drain 0.26 0.2
    rect metal2 [expr {$xn - 0.15}] [expr {$drain - 0.1}] 26.1 [expr {$drain + 0.1}]
    supply_step 26.0 $drain
    rect metal1 [expr {$xn - 1.0}] [expr {$row - 0.33}] [expr {$xn - 0.51}] [expr {$row - 0.17}]
    rect metal1 [expr {$xn + 0.51}] [expr {$row - 0.33}] [expr {$xn + 1.0}] [expr {$row - 0.17}]
    rect metal1 [expr {$xp - 1.0}] [expr {$row - 0.58}] [expr {$xp - 0.51}] [expr {$row - 0.42}]
    stack 1 3 [supply_rail $xn left 0.66 [expr {$row - 1.17}] [expr {$vss_strap + 0.2}]] $vss_strap
    stack 1 3 [supply_rail $xp right 0.66 [expr {$vdd_strap - 0.2}] [expr {$row + 0.67}]] $vdd_strap
    set xp [supply_inverter xmnist xmpist 27.7 $row 2 4 25.9]
    rect metal2 27.25 [expr {$stepg - 0.105}] 27.45 [expr {$drain + 0.1}]
    stack 1 3 [supply_rail 27.7 left 0.405 [expr {$row - 2.67}] [expr {$vss_strap + 0.2}]] $vss_strap
    stack 1 3 [supply_rail $xp right 0.405 [expr {$vdd_strap - 0.2}] [expr {$row + 0.67}]] $vdd_strap

    # Draw the hold delay
    # The gate contact of xmpx runs its whole length, too close to its drain pad for a metal2
    # line, so its gate is reached on metal3 at the far end.
    set xn 33.5
    set xp [expr {$xn + 5.075}]
    supply_fet sg13_lv_nmos xmnx $xn [expr {$row - 0.5}] 1 1
    supply_fet sg13_lv_pmos xmpx $xp [expr {$row - 0.15}] 0.3 1 5
    supply_via 1 $xn $gate 0.45 0.21
    rect metal2 31.9 [expr {$gate - 0.105}] 34.945 [expr {$gate + 0.105}]
    supply_via 2 34.8 $gate
    supply_via 1 [expr {$xp + 2.2}] $gate
    supply_via 2 [expr {$xp + 2.2}] $gate
    rect metal2 [expr {$xp + 1.85}] [expr {$gate - 0.105}] [expr {$xp + 2.55}] [expr {$gate + 0.105}]
    rect metal3 34.655 [expr {$gate - 0.105}] [expr {$xp + 2.345}] [expr {$gate + 0.105}]
    supply_via 1 [expr {$xn - 0.255}] $drain 0.26 0.2
    supply_via 1 [expr {$xp - 2.69}] [expr {$row - 0.15}] 0.45 0.21
    rect metal2 [expr {$xn - 0.405}] [expr {$drain - 0.1}] 43.3 [expr {$drain + 0.1}]
    rect metal1 [expr {$xn + 0.255}] [expr {$row - 0.58}] [expr {$xn + 0.76}] [expr {$row - 0.42}]
    rect metal1 [expr {$xp + 2.69}] [expr {$row - 0.23}] [expr {$xp + 3.2}] [expr {$row - 0.07}]
    stack 1 3 [supply_rail $xn left 0.405 [expr {$row - 1.67}] [expr {$vss_strap + 0.2}]] $vss_strap
    supply_rail $xp right 2.84 $ring_top [expr {$row + 0.37}]
    rect metal2 42.4 $drain 42.6 45.6
    supply_step 43.2 $drain
    set xp [supply_inverter xmnih1 xmpih1 45.0 $row 0.5 1 43.1]
    rect metal2 [expr {$xp - 0.105}] [expr {$drain - 0.1}] 49.65 [expr {$drain + 0.1}]
    supply_step 49.55 $drain
    stack 1 3 [supply_rail 45.0 left 0.405 [expr {$row - 1.17}] [expr {$vss_strap + 0.2}]] $vss_strap
    supply_rail $xp right 0.405 $ring_top [expr {$row + 0.67}]
    supply_via 2 49.55 $drain
    rect metal3 49.405 21.25 49.695 [expr {$drain + 0.105}]
    rect metal3 49.405 21.25 $width 21.75
    supply_pin pins hold metal3 [expr {$width - 0.5}] 21.25 $width 21.75
    set xp [supply_inverter xmnih2 xmpih2 51.4 $row 0.5 1 49.45]
    rect metal2 [expr {$xp - 0.105}] [expr {$drain - 0.1}] 56.4 [expr {$drain + 0.1}]
    supply_via 2 56.2 $drain
    rect metal3 56.055 [expr {$drain - 0.25}] $width [expr {$drain + 0.25}]
    supply_pin pins holdb metal3 [expr {$width - 0.5}] [expr {$drain - 0.25}] $width [expr {$drain + 0.25}]
    stack 1 3 [supply_rail 51.4 left 0.405 [expr {$row - 1.17}] [expr {$vss_strap + 0.2}]] $vss_strap
    supply_rail $xp right 0.405 $ring_top [expr {$row + 0.67}]

    # Bring vdd to the right edge
    rect metal4 50.5 [expr {$upper + 0.3}] 52.5 25.0
    supply_array 3 50.7 [expr {$upper + 0.5}] 52.3 [expr {$upper + 2.0}]
    supply_array 3 50.7 23.2 52.3 24.8
    rect metal3 50.5 23.0 $width 25.0
    supply_pin pins vdd metal3 [expr {$width - 0.5}] 23.0 $width 25.0

    # Place the hold capacitor
    # hx climbs to it on metal2, because metal4 under the plates of xcd would add 5 fF.
    device cap_cmim xchx 36.2 44.2 w 4 l 4
    rect metal5 42.0 44.8 43.6 48.8
    rect metal6 37.0 44.6 44.0 49.0
    rect via5 42.2 45.0 43.4 48.6
    supply_via 2 42.5 45.5 0.29 0.5
    supply_via 3 42.5 45.5 0.29 0.5
    supply_via 4 42.5 45.5 0.29 0.5
    rect metal5 34.8 44.2 36.2 49.4
    rect via4 35.1 44.4 35.9 49.2
    rect metal4 35.0 30.2 36.0 49.3
    supply_array 3 35.1 30.3 35.9 31.7

    # Route pd and cal_step
    set calstep [expr {$yk - 2.37}]
    set pd_bus 28.5
    set cal_bus 21.4
    supply_via 1 [expr {$xk2 - 1.02}] $calstep
    rect metal2 2.9 [expr {$calstep - 0.105}] [expr {$xk2 - 0.875}] [expr {$calstep + 0.105}]
    rect metal2 2.9 [expr {$calstep - 0.105}] 3.1 [expr {$cal_bus + 0.15}]
    supply_via 2 3.0 $cal_bus
    rect metal3 0.0 [expr {$cal_bus - 0.15}] 19.195 [expr {$cal_bus + 0.15}]
    supply_via 2 19.05 $lower_n
    rect metal3 18.905 [expr {$cal_bus - 0.15}] 19.195 [expr {$lower_n + 0.105}]
    supply_pin pins cal_step metal3 0.0 [expr {$cal_bus - 0.25}] 0.5 [expr {$cal_bus + 0.25}]
    supply_via 1 $xz [expr {$yz + 0.72}] 0.45 0.21
    rect metal2 3.9 [expr {$yz + 0.615}] [expr {$xz + 0.225}] [expr {$yz + 0.825}]
    rect metal2 3.9 [expr {$yz + 0.615}] 4.1 [expr {$pd_bus + 0.15}]
    supply_via 2 4.0 $pd_bus
    rect metal3 0.0 [expr {$pd_bus - 0.15}] 32.195 [expr {$pd_bus + 0.15}]
    foreach x {5.55 19.05 32.05} {
        supply_via 2 $x $gate
        rect metal3 [expr {$x - 0.145}] [expr {$gate - 0.105}] [expr {$x + 0.145}] $pd_bus
    }
    supply_pin pins pd metal3 0.0 [expr {$pd_bus - 0.25}] 0.5 [expr {$pd_bus + 0.25}]

    # Run vss between the logic rows
    rect metal3 0.5 [expr {$vss_strap - 1.0}] $width [expr {$vss_strap + 1.0}]
    supply_array 3 0.7 [expr {$vss_strap - 0.8}] 2.3 [expr {$vss_strap + 0.8}]
    supply_pin pins vss metal3 [expr {$width - 0.5}] [expr {$vss_strap - 1.0}] $width [expr {$vss_strap + 1.0}]

    # Draw the code and trial drivers
    # The b output climbs to a metal3 line above its row, and the s output leaves at the
    # height of the row's drain line.
    set xb 8.0
    set xs 14.4
    set rows {code0 code1 code2 code3 code4 trial}
    set first 34.5
    set pitch 4.2
    set top [expr {$height - 1.5}]
    for {set i 0} {$i < 6} {incr i} {
        set net [lindex $rows $i]
        set y [expr {$first + $i * $pitch}]
        set in [expr {$y + 0.22}]
        set out [expr {$y - 0.25}]
        set climb [expr {$y + 1.5}]
        set xp [supply_inverter xmni${net}b xmpi${net}b $xb $y 0.5 1]
        rect metal2 [expr {$xp - 0.105}] [expr {$out - 0.1}] 12.65 [expr {$out + 0.1}]
        supply_step 12.55 $out
        set xp [supply_inverter xmni${net}s xmpi${net}s $xs $y 1 2 12.45]
        rect metal2 [expr {$xp - 0.105}] [expr {$out - 0.1}] 19.1 [expr {$out + 0.1}]

        # take the input from the left edge
        supply_via 2 6.55 $in
        rect metal3 0.0 [expr {$in - 0.15}] 6.695 [expr {$in + 0.15}]
        supply_pin pins $net metal3 0.0 [expr {$in - 0.25}] 0.5 [expr {$in + 0.25}]

        # send both outputs right
        supply_via 2 12.05 $out
        rect metal3 11.905 [expr {$out - 0.105}] 12.195 [expr {$climb + 0.15}]
        rect metal3 11.905 [expr {$climb - 0.15}] $width [expr {$climb + 0.15}]
        supply_pin pins ${net}b metal3 [expr {$width - 0.5}] [expr {$climb - 0.25}] $width [expr {$climb + 0.25}]
        supply_via 2 18.95 $out
        rect metal3 18.805 [expr {$out - 0.15}] $width [expr {$out + 0.15}]
        supply_pin pins ${net}s metal3 [expr {$width - 0.5}] [expr {$out - 0.25}] $width [expr {$out + 0.25}]
    }
    set last [expr {$first + 5 * $pitch}]
    stack 1 3 [supply_rail $xb left 0.405 [expr {$vss_strap - 0.2}] [expr {$last + 0.67}]] $vss_strap
    stack 1 3 [supply_rail $xs left 0.405 [expr {$vss_strap - 0.2}] [expr {$last + 0.67}]] $vss_strap
    stack 1 3 [supply_rail [expr {$xb + 2.64}] right 0.405 [expr {$first - 1.67}] [expr {$top + 0.2}]] $top
    stack 1 3 [supply_rail [expr {$xs + 2.64}] right 0.405 [expr {$first - 2.67}] [expr {$top + 0.2}]] $top
    rect nwell [expr {$xb + 1.415}] [expr {$first - 2.05}] [expr {$xb + 3.865}] [expr {$last + 1.05}]
    rect nwell [expr {$xs + 1.415}] [expr {$first - 3.05}] [expr {$xs + 3.865}] [expr {$last + 1.05}]

    # Run vddr along the top
    rect metal3 7.0 [expr {$top - 1.0}] $width [expr {$top + 1.0}]
    supply_array 3 54.2 [expr {$top - 0.8}] 55.8 [expr {$top + 0.8}]
    supply_pin pins vddr metal3 [expr {$width - 0.5}] [expr {$top - 1.0}] $width [expr {$top + 1.0}]

    return $pins
}
