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

# Draw an inverter with its output line and its rails to the supply straps
proc supply_stage {nname pname x y wn wp x_in x_out vss_strap vdd_strap} {
    set xp [supply_inverter $nname $pname $x $y $wn $wp $x_in]
    rect metal2 [expr {$xp - 0.105}] [expr {$y - 0.35}] $x_out [expr {$y - 0.15}]
    set bottom [expr {min($y - $wn - 0.67, $vss_strap - 0.2)}]
    set top [expr {max($y + 0.67, $vss_strap + 0.2)}]
    stack 1 3 [supply_rail $x left 0.405 $bottom $top] $vss_strap
    set bottom [expr {min($y - $wp - 0.67, $vdd_strap - 0.2)}]
    set top [expr {max($y + 0.67, $vdd_strap + 0.2)}]
    stack 1 3 [supply_rail $xp right 0.405 $bottom $top] $vdd_strap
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

# Draw the supply column into the edit cell and return its edge pins
proc draw_supply {} {
    set pins {}
    set width 35.0
    set height 88.0
    set right [expr {$width - 1.0}]

    # Fix the cell outline
    # Straps stay 0.5 um inside it, so that only the pins touch its edges.
    property FIXED_BBOX "0 0 $width $height"

    # Place the header legs
    # Even columns are sources on vdd and odd ones drains on vddr. The drain halves of the two
    # legs face each other, so one vddr plate covers both, right under the plates of xcd.
    set xh 17.6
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

    # Wire the header gates out to the right
    # pdbuf rises on metal2 at the edge and stepg on metal3 just inside it, so they never cross.
    set pdbuf [expr {$lower + 2.72}]
    set stepg [expr {$upper + 2.72}]
    set pdbuf_x 34.2
    set stepg_x 33.0
    rect metal2 [expr {$xh - 10.0}] [expr {$pdbuf - 0.105}] [expr {$pdbuf_x + 0.1}] [expr {$pdbuf + 0.105}]
    rect metal2 [expr {$xh - 10.0}] [expr {$stepg - 0.105}] [expr {$stepg_x + 0.145}] [expr {$stepg + 0.105}]
    for {set k -19} {$k <= 19} {incr k 2} {
        supply_via 1 [expr {$xh + $k * 0.51}] $pdbuf
        supply_via 1 [expr {$xh + $k * 0.51}] $stepg
    }
    supply_via 2 $stepg_x $stepg

    # Spread vddr over both drains
    supply_array 2 [expr {$xh - 9.7}] [expr {$lower + 0.4}] [expr {$xh + 9.7}] [expr {$lower + 2.18}]
    supply_array 2 [expr {$xh - 9.7}] [expr {$upper - 2.18}] [expr {$xh + 9.7}] [expr {$upper - 0.4}]
    rect metal3 0.0 12.5 7.0 14.5
    rect metal3 7.0 [expr {$lower + 0.2}] $right [expr {$upper - 0.2}]
    supply_array 3 7.2 [expr {$lower + 0.4}] [expr {$right - 0.2}] [expr {$upper - 0.4}]
    rect metal4 7.0 [expr {$lower + 0.2}] $right [expr {$upper - 0.2}]
    supply_pin pins vddr metal3 0.0 12.5 0.5 14.5
    supply_pin pins vddr metal3 $right 10.0 $width 14.0

    # Feed vdd under and over the header
    supply_array 2 [expr {$xh - 10.7}] [expr {$lower - 2.23}] [expr {$xh + 10.7}] [expr {$lower - 0.4}]
    supply_array 2 [expr {$xh - 10.7}] [expr {$upper + 0.4}] [expr {$xh + 10.7}] [expr {$upper + 2.13}]
    rect metal3 2.4 [expr {$lower - 2.43}] [expr {$xh + 10.9}] [expr {$lower - 0.2}]
    rect metal3 0.0 [expr {$upper + 0.2}] [expr {$xh + 10.9}] [expr {$upper + 2.43}]
    supply_array 3 2.6 [expr {$lower - 2.23}] 4.2 [expr {$lower - 0.4}]
    supply_array 3 2.6 [expr {$upper + 0.4}] 4.2 [expr {$upper + 2.23}]
    supply_pin pins vdd metal3 0.0 [expr {$upper + 0.2}] 0.5 [expr {$upper + 2.43}]

    # Run vss along the bottom
    rect metal3 0.0 0.5 $width 3.5
    supply_array 3 0.7 0.7 [expr {$width - 0.7}] 3.3
    rect metal4 0.5 0.5 [expr {$width - 0.5}] 3.5
    supply_pin pins vss metal3 0.0 0.5 0.5 3.5
    supply_pin pins vss metal3 [expr {$width - 0.5}] 0.5 $width 3.5

    # Place the decoupling capacitor
    # Four 20 um units stand in a column on their joined vss bottom plates. A TopMetal1 tab takes
    # the top plates to a Metal5 island that drops straight onto the vddr plate.
    for {set unit 0} {$unit < 4} {incr unit} {
        device cap_cmim xcd_$unit 1.8 [expr {1.0 + 21.2 * $unit}] w 20 l 20
    }
    supply_array 4 2.0 1.2 22.8 3.3
    rect metal5 23.8 9.0 25.8 17.0
    supply_array 4 24.0 9.2 25.6 16.8
    supply_array 5 24.0 9.2 25.6 16.8
    rect metal6 2.6 1.6 22.2 85.2
    rect metal6 22.0 8.6 26.3 17.4

    # Place the sink and the clamp
    # xmk1 takes pdbuf on its upper gate bar and xmk2 cal_step on its lower bar. Even columns
    # are on sink, odd ones on vddr or vss.
    set xz 8.0
    set yz 26.3
    set xk2 12.5
    set xk1 18.5
    set yk 26.5
    supply_fet sg13_lv_nmos xmz $xz $yz 1 1
    supply_fet sg13_lv_nmos xmk2 $xk2 $yk 4.3 5
    supply_fet sg13_lv_pmos xmk1 $xk1 $yk 4.3 5
    supply_columns $xk2 5 24.6 26.1 26.8 28.35
    supply_columns $xk1 5 24.6 26.1 26.8 28.35
    rect metal2 [expr {$xk2 - 1.4}] 24.5 [expr {$xk1 + 1.4}] 26.2
    supply_ring_tap $xk2 5 26.8 28.35
    supply_ring_tap $xk1 5 26.8 28.35
    rect metal2 [expr {$xk2 - 2.3}] 26.7 [expr {$xk2 + 1.99}] 28.45
    rect metal2 [expr {$xk1 - 1.99}] 26.7 21.2 28.45

    # join vss on metal3 to the riser
    set vss_sink 27.8
    supply_via 2 [expr {$xk2 - 2.1}] $vss_sink
    rect metal3 1.0 [expr {$vss_sink - 0.3}] [expr {$xk2 - 1.9}] [expr {$vss_sink + 0.3}]
    supply_array 3 1.0 [expr {$vss_sink - 0.25}] 1.5 [expr {$vss_sink + 0.25}]
    rect metal1 [expr {$xz + 0.255}] [expr {$yz - 0.08}] [expr {$xz + 0.76}] [expr {$yz + 0.08}]
    rect metal1 6.6 25.3 [expr {$xz - 0.685}] 25.7
    stack 1 3 6.8 25.5
    rect metal3 6.6 25.3 7.0 [expr {$vss_sink + 0.3}]

    # join vddr on metal4 to the trunk
    set vddr_sink 27.6
    supply_via 2 21.0 $vddr_sink 0.29 0.5
    supply_via 3 21.0 $vddr_sink 0.29 0.5
    stack 1 4 [expr {$xz - 0.255}] $yz
    rect metal4 [expr {$xz - 0.455}] [expr {$yz - 0.2}] [expr {$xz - 0.055}] [expr {$vddr_sink + 0.4}]
    rect metal4 [expr {$xz - 0.455}] [expr {$vddr_sink - 0.4}] 33.5 [expr {$vddr_sink + 0.4}]

    # take pdbuf and cal_step to their gates
    set pdbuf_sink [expr {$yk + 2.37}]
    for {set k -2} {$k <= 2} {incr k 2} {
        supply_via 1 [expr {$xk1 + $k * 0.51}] $pdbuf_sink
    }
    rect metal2 [expr {$xk1 - 1.2}] [expr {$pdbuf_sink - 0.105}] [expr {$pdbuf_x + 0.1}] [expr {$pdbuf_sink + 0.105}]
    set calstep_sink [expr {$yk - 2.37}]
    supply_via 1 [expr {$xk2 - 1.02}] $calstep_sink
    rect metal2 3.9 [expr {$calstep_sink - 0.105}] [expr {$xk2 - 0.875}] [expr {$calstep_sink + 0.105}]

    # Run the supply risers and straps
    # vss and vdd rise at the left edge and vddr at the right, and each row of logic takes its
    # supplies from the straps just below and above it.
    set strap_vdd_a 31.5
    set strap_vss_a 43.0
    set strap_vdd_b 51.5
    set strap_vss_b 54.6
    set strap_vddr [expr {$height - 1.5}]
    rect metal4 0.5 0.5 2.0 [expr {$strap_vss_b + 1.0}]
    rect metal4 2.4 [expr {$lower - 2.43}] 4.4 [expr {$strap_vdd_b + 1.0}]
    rect metal4 31.5 [expr {$lower + 0.2}] 33.5 [expr {$strap_vddr + 1.0}]
    foreach {net y x1 x2} [list vdd $strap_vdd_a 2.4 31.8 vss $strap_vss_a 0.5 31.0 \
        vdd $strap_vdd_b 2.4 $width vss $strap_vss_b 0.5 $width vddr $strap_vddr 7.0 $width] {
        rect metal3 $x1 [expr {$y - 1.0}] $x2 [expr {$y + 1.0}]
        switch $net {
            vss {supply_array 3 0.6 [expr {$y - 0.8}] 1.9 [expr {$y + 0.8}]}
            vdd {supply_array 3 2.6 [expr {$y - 0.8}] 4.2 [expr {$y + 0.8}]}
            vddr {supply_array 3 31.7 [expr {$y - 0.8}] 33.3 [expr {$y + 0.8}]}
        }
        if {$x2 == $width} {
            supply_pin pins $net metal3 [expr {$width - 0.5}] [expr {$y - 1.0}] $width [expr {$y + 1.0}]
        }
    }

    # Lay out the first logic row: step logic, then the pd buffer
    # nmos rails rise to the vss strap above the row and pmos rails fall to the vdd strap below.
    set row 39.5
    set gate [expr {$row + 0.22}]
    set drain [expr {$row - 0.25}]
    set pd_x 5.0
    set calstep_x 4.0
    set pd_bus [expr {$row + 1.5}]
    set cal_bus 33.5

    # Draw the step logic
    # xmns1 and xmns2 are two fingers sharing their drain, as are xmps1 and xmps2 sharing nor1.
    # pd drives the left fingers from the upper pads and cal_step the right ones from the lower.
    set xn 8.4
    set xp [expr {$xn + 3.15}]
    supply_fet sg13_lv_nmos xmns1 $xn [expr {$row - 0.25}] 0.5 2 0.13 split
    supply_fet sg13_lv_pmos xmps1 $xp [expr {$row - 0.5}] 1 2 0.13 split
    supply_via 1 [expr {$xn - 0.255}] $gate
    supply_via 1 [expr {$xp - 0.255}] $gate
    rect metal2 6.3 [expr {$gate - 0.105}] [expr {$xp - 0.11}] [expr {$gate + 0.105}]
    set lower_n [expr {$row - 0.72}]
    set lower_p [expr {$row - 1.22}]
    supply_via 1 [expr {$xn + 0.255}] $lower_n
    supply_via 1 [expr {$xp + 0.255}] $lower_p
    set bend [expr {$xn + 1.6}]
    rect metal2 6.3 [expr {$lower_n - 0.105}] [expr {$bend + 0.1}] [expr {$lower_n + 0.105}]
    rect metal2 [expr {$bend - 0.1}] [expr {$lower_p - 0.105}] [expr {$bend + 0.1}] [expr {$lower_n + 0.105}]
    rect metal2 [expr {$bend - 0.1}] [expr {$lower_p - 0.105}] [expr {$xp + 0.4}] [expr {$lower_p + 0.105}]
    supply_via 1 $xn $drain 0.26 0.2
    supply_via 1 [expr {$xp + 0.51}] $drain 0.26 0.2
    rect metal2 [expr {$xn - 0.15}] [expr {$drain - 0.1}] 13.5 [expr {$drain + 0.1}]
    supply_step 13.4 $drain
    rect metal1 [expr {$xn - 1.0}] [expr {$row - 0.33}] [expr {$xn - 0.51}] [expr {$row - 0.17}]
    rect metal1 [expr {$xn + 0.51}] [expr {$row - 0.33}] [expr {$xn + 1.0}] [expr {$row - 0.17}]
    rect metal1 [expr {$xp - 1.0}] [expr {$row - 0.58}] [expr {$xp - 0.51}] [expr {$row - 0.42}]
    stack 1 3 [supply_rail $xn left 0.66 [expr {$row - 1.17}] [expr {$strap_vss_a + 0.2}]] $strap_vss_a
    stack 1 3 [supply_rail $xp right 0.66 [expr {$strap_vdd_a - 0.2}] [expr {$row + 0.67}]] $strap_vdd_a
    supply_stage xmnist xmpist 15.1 $row 2 4 13.3 19.5 $strap_vss_a $strap_vdd_a

    # take stepg down the right side
    supply_via 2 19.35 $drain
    rect metal3 19.205 [expr {$row - 0.5}] [expr {$stepg_x + 0.145}] [expr {$row - 0.2}]
    rect metal3 [expr {$stepg_x - 0.145}] [expr {$stepg - 0.105}] [expr {$stepg_x + 0.145}] [expr {$row - 0.2}]

    # Buffer pd
    supply_stage xmnipd1 xmpipd1 21.4 $row 0.5 1 19.8 26.05 $strap_vss_a $strap_vdd_a
    supply_step 25.95 $drain
    supply_stage xmnipd2 xmpipd2 27.8 $row 2 4 25.85 [expr {$pdbuf_x + 0.1}] $strap_vss_a $strap_vdd_a
    rect metal2 [expr {$pdbuf_x - 0.1}] [expr {$pdbuf - 0.105}] [expr {$pdbuf_x + 0.1}] [expr {$drain + 0.1}]

    # Route pd and cal_step in from the left edge
    rect metal2 [expr {$calstep_x - 0.1}] [expr {$calstep_sink - 0.105}] [expr {$calstep_x + 0.1}] [expr {$cal_bus + 0.15}]
    supply_via 2 $calstep_x $cal_bus
    rect metal3 0.0 [expr {$cal_bus - 0.15}] 6.595 [expr {$cal_bus + 0.15}]
    supply_via 2 6.45 $lower_n
    rect metal3 6.305 [expr {$cal_bus - 0.15}] 6.595 [expr {$lower_n + 0.105}]
    supply_pin pins cal_step metal3 0.0 [expr {$cal_bus - 0.25}] 0.5 [expr {$cal_bus + 0.25}]
    set row_b 47.5
    supply_via 1 $xz [expr {$yz + 0.72}] 0.45 0.21
    rect metal2 [expr {$pd_x - 0.1}] [expr {$yz + 0.615}] [expr {$xz + 0.225}] [expr {$yz + 0.825}]
    rect metal2 [expr {$pd_x - 0.1}] [expr {$yz + 0.615}] [expr {$pd_x + 0.1}] [expr {$row_b + 0.325}]
    supply_via 2 $pd_x $pd_bus
    rect metal3 0.0 [expr {$pd_bus - 0.15}] 20.095 [expr {$pd_bus + 0.15}]
    foreach x {6.45 19.95} {
        supply_via 2 $x $gate
        rect metal3 [expr {$x - 0.145}] [expr {$gate - 0.105}] [expr {$x + 0.145}] $pd_bus
    }
    supply_pin pins pd metal3 0.0 [expr {$pd_bus - 0.25}] 0.5 [expr {$pd_bus + 0.25}]

    # Lay out the second logic row: the hold delay
    # nmos rails fall to the vss strap below the row and pmos rails rise to the vdd strap above.
    set row $row_b
    set gate [expr {$row + 0.22}]
    set drain [expr {$row - 0.25}]

    # Draw the hold delay
    # The gate contact of xmpx runs its whole length, too close to its drain pad for a metal2
    # line, so its gate is reached on metal3 at the far end.
    set xn 8.5
    set xp [expr {$xn + 5.075}]
    supply_fet sg13_lv_nmos xmnx $xn [expr {$row - 0.5}] 1 1
    supply_fet sg13_lv_pmos xmpx $xp [expr {$row - 0.15}] 0.3 1 5
    supply_via 1 $xn $gate 0.45 0.21
    rect metal2 [expr {$pd_x - 0.1}] [expr {$gate - 0.105}] [expr {$xn + 1.445}] [expr {$gate + 0.105}]
    supply_via 2 [expr {$xn + 1.3}] $gate
    supply_via 1 [expr {$xp + 2.2}] $gate
    supply_via 2 [expr {$xp + 2.2}] $gate
    rect metal2 [expr {$xp + 1.85}] [expr {$gate - 0.105}] [expr {$xp + 2.55}] [expr {$gate + 0.105}]
    rect metal3 [expr {$xn + 1.155}] [expr {$gate - 0.105}] [expr {$xp + 2.345}] [expr {$gate + 0.105}]
    supply_via 1 [expr {$xn - 0.255}] $drain 0.26 0.2
    supply_via 1 [expr {$xp - 2.69}] [expr {$row - 0.15}] 0.45 0.21
    rect metal2 [expr {$xn - 0.405}] [expr {$drain - 0.1}] 18.3 [expr {$drain + 0.1}]
    rect metal1 [expr {$xn + 0.255}] [expr {$row - 0.58}] [expr {$xn + 0.76}] [expr {$row - 0.42}]
    rect metal1 [expr {$xp + 2.69}] [expr {$row - 0.23}] [expr {$xp + 3.2}] [expr {$row - 0.07}]
    stack 1 3 [supply_rail $xn left 0.405 [expr {$strap_vss_a - 0.2}] [expr {$row + 0.67}]] $strap_vss_a
    stack 1 3 [supply_rail $xp right 2.84 [expr {$row - 0.97}] [expr {$strap_vdd_b + 0.2}]] $strap_vdd_b
    supply_step 18.2 $drain
    supply_stage xmnih1 xmpih1 20.0 $row 0.5 1 18.1 24.65 $strap_vss_a $strap_vdd_b
    supply_step 24.55 $drain
    supply_stage xmnih2 xmpih2 26.4 $row 0.5 1 24.45 34.4 $strap_vss_a $strap_vdd_b

    # send hold and holdb to the right edge
    supply_via 2 24.55 $drain
    set hold_y [expr {$row + 1.6}]
    rect metal3 24.405 [expr {$drain - 0.105}] 24.695 [expr {$hold_y + 0.15}]
    rect metal3 24.405 [expr {$hold_y - 0.15}] $width [expr {$hold_y + 0.15}]
    supply_pin pins hold metal3 [expr {$width - 0.5}] [expr {$hold_y - 0.25}] $width [expr {$hold_y + 0.25}]
    supply_via 2 34.2 $drain
    rect metal3 34.055 [expr {$drain - 0.25}] $width [expr {$drain + 0.25}]
    supply_pin pins holdb metal3 [expr {$width - 0.5}] [expr {$drain - 0.25}] $width [expr {$drain + 0.25}]

    # Place the hold capacitor
    # It stands right of the decoupling column, and hx reaches its island on metal4.
    device cap_cmim xchx 24.2 49.0 w 4 l 4
    supply_via 2 17.6 $drain 0.29 0.5
    supply_via 3 17.6 $drain 0.29 0.5
    rect metal4 17.455 [expr {$drain - 0.25}] 25.15 [expr {$drain + 0.25}]
    rect metal5 24.4 46.8 26.4 48.4
    supply_via 4 25.0 $drain 0.29 0.5
    rect via5 24.6 47.0 26.2 48.2
    rect metal6 24.1 46.6 28.6 53.4
    rect via4 28.9 49.2 29.3 49.8
    rect metal5 28.7 49.0 29.5 50.0
    rect metal4 28.8 [expr {$strap_vss_a - 0.8}] 29.4 50.0
    supply_array 3 28.9 [expr {$strap_vss_a - 0.8}] 29.3 [expr {$strap_vss_a + 0.8}]

    # Draw the code and trial drivers
    # The b output climbs to a metal3 line above its row, and the s output leaves at the
    # height of the row's drain line.
    set xb 8.0
    set xs 14.4
    set rows {code0 code1 code2 code3 code4 trial}
    set first 58.5
    set pitch 4.2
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
    stack 1 3 [supply_rail $xb left 0.405 [expr {$strap_vss_b - 0.2}] [expr {$last + 0.67}]] $strap_vss_b
    stack 1 3 [supply_rail $xs left 0.405 [expr {$strap_vss_b - 0.2}] [expr {$last + 0.67}]] $strap_vss_b
    stack 1 3 [supply_rail [expr {$xb + 2.64}] right 0.405 [expr {$first - 1.67}] [expr {$strap_vddr + 0.2}]] $strap_vddr
    stack 1 3 [supply_rail [expr {$xs + 2.64}] right 0.405 [expr {$first - 2.67}] [expr {$strap_vddr + 0.2}]] $strap_vddr
    rect nwell [expr {$xb + 1.415}] [expr {$first - 2.05}] [expr {$xb + 3.865}] [expr {$last + 1.05}]
    rect nwell [expr {$xs + 1.415}] [expr {$first - 3.05}] [expr {$xs + 3.865}] [expr {$last + 1.05}]

    return $pins
}
