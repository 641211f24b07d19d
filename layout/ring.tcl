# Compensated ring layout

# Common procedures
# Draw a kit device from its generator, the lower-left corner of its outline at x y (um)
proc device {kind name x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$kind $name {*}$args
}

# Paint one layer over a rectangle (um)
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Stack vias between two metals, centred at x y (um)
# Each pad is 0.4 um square, so every cut has its end-cap enclosure and every metal its minimum area.
proc stack {from to x y} {
    set x1 [expr {$x - 0.2}]
    set y1 [expr {$y - 0.2}]
    set x2 [expr {$x + 0.2}]
    set y2 [expr {$y + 0.2}]
    for {set level $from} {$level < $to} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

# Label a port on a metal rectangle (um)
proc pin {layer net x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net FreeSans 0.2um 0 0 0 c $layer
    port make
}

# ----------------------------------------------------------------------
# Core region: four stages, band banks, hold devices
# Set the floorplan in um
set core_geo [dict create \
    yb 5.0 pair 36.8 xb 11.0 xs 32.0 xc 68.15 \
    vddr_x {0.4 3.4} vss_x {4.4 7.4} nbias_x 8.65 pbias_x 10.15 \
    pbias_y 17.8 nbias_y 19.0]

# Set the rails in stage coordinates, gap centre at 9.2
set core_yg 9.2
set core_rails {vss {0.3 2.43} vddr {2.73 4.1} vddr {14.3 15.67} vss {15.97 16.67}}

# Order the channel tracks from left to right
# Neighbouring tracks carry nodes 45 or 90 degrees apart where the stage lines allow it,
# so that little of their coupling is doubled by opposite swings.
set core_tracks {r3p r3n r2p r0n r2n r0p r1n r1p}
set core_offsets {-7.3 -4.5 -2.7 -0.9 0.9 2.7 4.5 7.3}

# Find the track x of a ring node
proc core_track {net} {
    set i [lsearch $::core_tracks $net]
    return [expr {[dict get $::core_geo xc] + [lindex $::core_offsets $i]}]
}

# Cover a quarter of each row column with contacts
# Short metal1 columns keep the node's drains away from the source and guard metal beside them.
set core_cover 25

# Collect the highest line of each ring node
# Both r0 tracks end at the height of the longer, so that r0p keeps its share of the load.
set core_span {}
set core_least 18.32

# Start with no transform (origin and signs)
set core_t {0 0 1 1}

# Map a point through the current transform
proc core_x {x} {
    lassign $::core_t ox oy sx sy
    return [expr {$ox + $sx * $x}]
}
proc core_y {y} {
    lassign $::core_t ox oy sx sy
    return [expr {$oy + $sy * $y}]
}

# Paint a rectangle in local coordinates
proc core_rect {layer x1 y1 x2 y2} {
    set a [core_x $x1]
    set b [core_x $x2]
    set c [core_y $y1]
    set d [core_y $y2]
    rect $layer [expr {min($a, $b)}] [expr {min($c, $d)}] [expr {max($a, $b)}] [expr {max($c, $d)}]
}

# Stack vias in local coordinates
proc core_stack {from to x y} {
    stack $from $to [core_x $x] [core_y $y]
}

# Place a minimum via1 cut, metals supplied by the caller
proc core_via1 {x y} {
    core_rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Place a transistor centred in local coordinates
# The generator puts the cell's lower-left corner at the box, not its centre.
proc core_mos {kind name x y w l nf args} {
    set hx [expr {$nf / 2.0 * ($l + 0.38) + 0.51}]
    set hy [expr {$w / 2.0 + 0.59}]
    device $kind $name [expr {[core_x $x] - $hx}] [expr {[core_y $y] - $hy}] w $w l $l nf $nf m 1 guard 1 \
        viasrc 0 viadrn 0 viagate 0 {*}$args
}

# Place a MIM capacitor centred in local coordinates
proc core_cap {name x y w l} {
    device cap_cmim $name [expr {[core_x $x] - $w / 2.0 - 0.6}] [expr {[core_y $y] - $l / 2.0 - 0.6}] w $w l $l wmin 1.0 lmin 1.0
}

# Find the x of a source or drain column
proc core_col {x l nf i} {
    return [expr {$x + ($i - $nf / 2.0) * ($l + 0.38)}]
}

# Draw the gate strap and return the height of its via
# A lone pad on the other side is under the metal1 minimum area, so those pads are joined, or in
# the stage rows each grows inward, which keeps the gate off the guard ring beside it.
proc core_gate {x y w l nf side {far joined}} {
    set p [expr {$l + 0.38}]
    set lo [expr {ceil(($w / 2.0 + 0.115) / 0.005 - 0.01) * 0.005}]
    set hi [expr {$lo + 0.21}]
    set first [expr {$x + (0.5 - $nf / 2.0) * $p}]
    set last [expr {$x + ($nf / 2.0 - 0.5) * $p}]
    core_rect metal1 [expr {$first - 0.3}] [expr {$y + $side * $lo}] [expr {$last + 0.3}] [expr {$y + $side * $hi}]
    set pad [expr {round(($w / 2.0 + 0.14) / 0.005) * 0.005}]
    if {$far eq "joined"} {
        set reach [expr {$nf == 1 ? 0.3 : 0.13}]
        core_rect metal1 [expr {$first - $reach}] [expr {$y - $side * $pad}] [expr {$last + $reach}] [expr {$y - $side * ($pad + 0.16)}]
    } else {
        # Grow each far pad inward over its finger to the metal1 area minimum
        for {set i 0} {$i < $nf} {incr i} {
            set gx [expr {$first + $i * $p}]
            core_rect metal1 [expr {$gx - 0.13}] [expr {$y - $side * ($pad - 0.2)}] [expr {$gx + 0.13}] [expr {$y - $side * ($pad + 0.16)}]
        }
    }
    return [expr {$y + $side * ($lo + $hi) / 2.0}]
}

# Tie a gate strap to the guard ring beside it
proc core_gate_tie {x y w side} {
    set yg [expr {$y + $side * ($w / 2.0 + 0.22)}]
    set ring [expr {$y + $side * ($w / 2.0 + 0.55)}]
    core_rect metal1 [expr {$x - 0.13}] $yg [expr {$x + 0.13}] $ring
}

# Bridge outer source columns to the side bars of the guard ring
proc core_bridge {x y l nf cols} {
    set p [expr {$l + 0.38}]
    foreach i $cols {
        set cx [core_col $x $l $nf $i]
        if {$i == 0} {
            set bar [expr {$x - $nf / 2.0 * $p - 0.47}]
        } else {
            set bar [expr {$x + $nf / 2.0 * $p + 0.47}]
        }
        core_rect metal1 [expr {min($cx, $bar)}] [expr {$y - 0.1}] [expr {max($cx, $bar)}] [expr {$y + 0.1}]
    }
}

# Connect the outboard corner of a guard ring to a rail
proc core_corner {x y w l nf side rail_y direct} {
    set p [expr {$l + 0.38}]
    set cx [expr {$x - $nf / 2.0 * $p - 0.51}]
    set cy [expr {$y - $side * ($w / 2.0 + 0.59)}]
    if {$direct} {
        core_stack 1 3 $cx $cy
        return
    }
    core_stack 1 2 $cx $cy
    core_rect metal2 [expr {$cx - 0.2}] [expr {min($cy, $rail_y)}] [expr {$cx + 0.2}] [expr {max($cy, $rail_y)}]
    core_stack 2 3 $cx $rail_y
}

# Run a gate escape on metal2 from the strap via to a height
proc core_escape {x yg target} {
    core_via1 $x $yg
    core_rect metal2 [expr {$x - 0.15}] [expr {min($yg - 0.1, $target)}] [expr {$x + 0.15}] [expr {max($yg + 0.1, $target)}]
}

# Draw one row of a stage (side +1 for the row below the gap)
proc core_row {stage row nets dummy_gate} {
    global core_yg
    set side [expr {$row eq "op" ? 1 : -1}]
    set yc [expr {$core_yg - $side * 3.62}]
    set yout [expr {$yc - $side * 0.3}]
    set ysrc [expr {$yc + $side * 0.5}]
    set yline [expr {$core_yg - $side * 0.95}]
    set ylatch [expr {$core_yg - $side * 1.55}]
    set yhold [expr {$core_yg - $side * 0.35}]
    set near [expr {$core_yg - $side * 5.97}]
    set far [expr {$core_yg - $side * 7.27}]
    if {$row eq "op"} {
        set names {xmp1 xmp3 xmn3 xmn1}
        set dp [expr {$stage == 0 ? "xmypr0p" : "xmypr${stage}p"}]
        set dn [expr {$stage == 0 ? "xmhn" : "xmynr${stage}p"}]
    } else {
        set names {xmp2 xmp4 xmn4 xmn2}
        set dp [expr {$stage == 0 ? "xmhp" : "xmypr${stage}n"}]
        set dn [expr {$stage == 0 ? "xmynr0n" : "xmynr${stage}n"}]
    }
    lassign $names main_p latch_p latch_n main_n

    # List the devices as name, kind, x, w, nf, source role and gate use
    set devices [list \
        [list xs${stage}_$main_p sg13_lv_pmos 8.71 2.925 4 strap line] \
        [list $dp sg13_lv_pmos 11.82 3.0 2 body dummy] \
        [list xs${stage}_$latch_p sg13_lv_pmos 14.42 2.6 2 strap latch] \
        [list xs${stage}_$latch_n sg13_lv_nmos 17.965 2.6 1 strap latch] \
        [list $dn sg13_lv_nmos 20.31 3.0 1 body dummy] \
        [list xs${stage}_$main_n sg13_lv_nmos 22.91 2.925 2 strap line]]

    foreach dev $devices {
        lassign $dev name kind x w nf role gate
        set l 0.13
        core_mos $kind $name $x $yc $w $l $nf diffcov $::core_cover

        # Tie drains to the output line and sources to their strap or the ring
        if {$nf == 1} {
            set dcols {0}
            set scols {1}
        } else {
            set dcols {}
            set scols {}
            for {set i 0} {$i <= $nf} {incr i} {
                if {$i % 2} { lappend dcols $i } else { lappend scols $i }
            }
        }
        foreach i $dcols {
            core_stack 1 3 [core_col $x $l $nf $i] $yout
        }
        if {$role eq "strap"} {
            foreach i $scols {
                core_stack 1 2 [core_col $x $l $nf $i] $ysrc
            }
        } else {
            core_bridge $x $yc $l $nf $scols
        }

        # Route the gate
        set yg [core_gate $x $yc $w $l $nf $side apart]
        switch $gate {
            line {
                core_escape $x $yg $yline
                core_stack 2 3 $x $yline
            }
            latch {
                core_escape $x $yg $ylatch
            }
            dummy {
                if {$dummy_gate eq "ring"} {
                    core_gate_tie $x $yc $w $side
                } elseif {($kind eq "sg13_lv_nmos") == ($row eq "op")} {
                    core_escape $x $yg $yhold
                    core_stack 2 4 $x $yhold
                } else {
                    core_gate_tie $x $yc $w $side
                }
            }
        }

        # Tie the guard ring to its rail
        if {$kind eq "sg13_lv_pmos"} {
            core_corner $x $yc $w $l $nf $side $near 1
        } else {
            core_corner $x $yc $w $l $nf $side $far 0
        }
    }

    # Run top from the p tail and bot to the n tail, on the far side of their pads from the drains
    set edge [expr {$ysrc + $side * 0.2}]
    core_rect metal2 [expr {3.55 - 1.92 - 0.2}] $ysrc [expr {14.42 + 0.51 + 0.2}] $edge
    core_rect metal2 [expr {17.965 + 0.255 - 0.2}] $ysrc [expr {26.28 + 0.64 + 0.2}] $edge

    # Join the latch gates across the gap
    core_rect metal2 [expr {14.42 - 0.15}] [expr {$ylatch - 0.15}] [expr {17.965 + 0.15}] [expr {$ylatch + 0.15}]
}

# Draw a tail device spanning both rows
proc core_tail {kind name x rail_near rail_far bias_y} {
    global core_yg
    set w 7.5
    set l 0.26
    set nf [expr {$kind eq "sg13_lv_pmos" ? 8 : 4}]
    core_mos $kind $name $x $core_yg $w $l $nf

    # Tie drains to both row straps and sources to the ring
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [core_col $x $l $nf $i]
        if {$i % 2} {
            core_stack 1 2 $cx [expr {$core_yg - 3.12}]
            core_stack 1 2 $cx [expr {$core_yg + 3.12}]
        } else {
            core_stack 1 2 $cx $core_yg
        }
    }
    set half [expr {$nf / 2.0 * ($l + 0.38) + 0.51}]
    core_bridge $x $core_yg $l $nf [list 0 $nf]
    core_rect metal2 [core_col $x $l $nf 0] [expr {$core_yg - 0.2}] [core_col $x $l $nf $nf] [expr {$core_yg + 0.2}]

    # Take the gate to its bias line
    set yg [core_gate $x $core_yg $w $l $nf 1]
    core_escape $x $yg $bias_y
    core_stack 2 3 $x $bias_y

    # Tie the ring corners to the rails on both sides
    set cx [expr {$x - $half}]
    foreach side {1 -1} rails [list [lindex $rail_near 0] [lindex $rail_near 1]] {
        set cy [expr {$core_yg - $side * ($w / 2.0 + 0.59)}]
        set ry [expr {$kind eq "sg13_lv_pmos" ? $rails : [lindex $rail_far [expr {$side == 1 ? 0 : 1}]]}]
        core_stack 1 2 $cx $cy
        core_rect metal2 [expr {$cx - 0.2}] [expr {min($cy, $ry)}] [expr {$cx + 0.2}] [expr {max($cy, $ry)}]
        core_stack 2 3 $cx $ry
    }
}

# Draw one stage with its lines into the channel
proc core_stage {stage ox oy sx sy nets} {
    global core_geo core_yg core_tracks
    set ::core_t [list $ox $oy $sx $sy]
    lassign $nets op on ip in
    set pbias [expr {$sy > 0 ? [dict get $core_geo pbias_y] : 36.8 - [dict get $core_geo pbias_y]}]
    set nbias [expr {$sy > 0 ? [dict get $core_geo nbias_y] : 36.8 - [dict get $core_geo nbias_y]}]
    set dummy [expr {$stage == 0 ? "hold" : "ring"}]

    # Place the rows and tails
    core_row $stage op $nets $dummy
    core_row $stage on $nets $dummy
    core_tail sg13_lv_pmos xs${stage}_xmpt 3.55 {3.23 15.17} {} $pbias
    core_tail sg13_lv_nmos xs${stage}_xmnt 26.28 {} {1.93 16.47} $nbias

    # Jump the latch lines to the other row's output on metal4
    # The two jumps carry opposite phases, so they sit 1.8 um apart.
    set ylow [expr {$core_yg - 1.55}]
    set yhigh [expr {$core_yg + 1.55}]
    foreach x {15.3 17.4} from [list $ylow $yhigh] to [list [expr {$core_yg + 3.92}] [expr {$core_yg - 3.92}]] {
        core_stack 2 4 $x $from
        core_rect metal4 [expr {$x - 0.15}] [expr {min($from, $to) - 0.2}] [expr {$x + 0.15}] [expr {max($from, $to) + 0.2}]
        core_stack 3 4 $x $to
    }

    # Run the lines to the tracks and the outputs out to the banks
    foreach net [list $op $on $ip $in] y [list [expr {$core_yg - 3.92}] [expr {$core_yg + 3.92}] \
            [expr {$core_yg - 0.95}] [expr {$core_yg + 0.95}]] kind {out out in in} {
        set xt [core_track $net]
        set xl [expr {$sx * ($xt - $ox)}]
        set end [expr {$xl + 0.2}]
        set start [expr {$kind eq "out" ? -1.8 : 8.51}]
        set half 0.1
        core_rect metal3 $start [expr {$y - $half}] $end [expr {$y + $half}]
        core_stack 3 4 $xl $y
        set reach [expr {[dict exists $::core_span $net] ? [dict get $::core_span $net] : 0}]
        dict set ::core_span $net [expr {max($reach, [core_y $y] + 0.2)}]
    }
}

# Draw one band bank (local y from 0 to 9.2, line entering at 5.28)
# The TopMetal1 strap crosses the plates 2.8 um in from the bank's outer edge, away from the
# strap of the bank beside it.
proc core_bank {name ox oy sx sy} {
    set ::core_t [list $ox $oy $sx $sy]

    # List each plate with its switch width and fingers
    set caps {
        {xc3 3.7 7.4 3.35 2.0 2}
        {xc2 3.7 3.7 8.85 1.0 2}
        {xc1 1.85 3.7 13.425 0.5 2}
        {xc0 1.65 1.65 16.975 0.5 1}}
    foreach cap $caps {
        lassign $cap cname w l x sw snf
        set k [string index $cname end]
        set vx [expr {$x - $w / 2.0 - 0.3}]
        set base [expr {max(0.9, 4.6 - $l)}]
        core_cap ${name}_$cname $x [expr {$base + $l / 2.0}] $w $l
        if {$base + $l + 0.6 < 4.9} {
            core_rect metal5 [expr {$vx - 0.3}] [expr {$base + $l + 0.1}] [expr {$vx + 0.3}] 4.9
        }

        # Take the bottom plate down to the switch drain
        core_stack 2 5 $vx 4.6
        core_rect metal2 [expr {$vx - 0.15}] 4.4 [expr {$vx + 0.15}] 7.1

        # Place the switch, source to the ring and gate up to the band line
        set sx0 [expr {$snf == 1 ? $vx + 0.255 : $vx}]
        core_mos sg13_lv_nmos ${name}_xm$k $sx0 7.0 $sw 0.13 $snf
        core_via1 $vx 7.0
        if {$snf == 1} {
            core_bridge $sx0 7.0 0.13 1 {1}
        } else {
            core_bridge $sx0 7.0 0.13 2 {0 2}
        }
        set yg [core_gate $sx0 7.0 $sw 0.13 $snf 1]
        core_escape $sx0 $yg 8.8
        core_rect metal2 [expr {$vx - 1.0}] 8.4 [expr {$sx0 + 0.15}] 8.8
        core_stack 2 4 [expr {$vx - 0.8}] 8.6

        # Tie the guard ring to the vss rail
        set cx [expr {$vx + 1.02}]
        set cy [expr {7.0 - ($sw / 2.0 + 0.59)}]
        core_stack 1 2 $cx $cy
        core_rect metal2 [expr {$cx - 0.2}] 1.93 [expr {$cx + 0.2}] $cy
        core_stack 2 3 $cx 1.93
    }

    # Join the top plates on TopMetal1 to the node pad
    core_stack 3 5 19.4 5.28
    core_rect metal5 19.09 3.27 19.71 5.48
    core_rect via5 19.09 3.27 19.71 3.89
    core_rect metal6 1.7 2.76 20.22 4.4
}

# Run a rail across the core on metal3, dropping to metal2 under the node tracks
proc core_rail {x1 x2 y1 y2} {
    set xc [dict get $::core_geo xc]
    set left [expr {$xc - 8.15}]
    set right [expr {$xc + 8.15}]
    rect metal3 $x1 $y1 $left $y2
    rect metal3 $right $y1 $x2 $y2
    rect metal2 [expr {$left - 0.6}] $y1 [expr {$right + 0.6}] $y2
    for {set y [expr {$y1 + 0.3}]} {$y + 0.2 <= $y2 + 0.001} {set y [expr {$y + 0.6}]} {
        stack 2 3 [expr {$left - 0.3}] $y
        stack 2 3 [expr {$right + 0.3}] $y
    }
}

# Label an edge pin and return its entry, rounded to the grid
proc core_pin {net layer x1 y1 x2 y2} {
    set box {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend box [expr {round($value * 200) / 200.0}]
    }
    pin $layer $net {*}$box
    return [list $net $layer {*}$box]
}

# Draw the whole core and return its edge pins
proc draw_core {} {
    global core_geo core_rails core_tracks
    dict with core_geo {}
    set width [expr {2 * $xc}]
    set top [expr {$yb + $pair}]
    set pins {}

    # Place stage 0 lower left, 1 lower right, 2 upper right and 3 upper left
    core_stage 0 $xs $yb 1 1 {r0p r0n r3n r3p}
    core_stage 1 [expr {$width - $xs}] $yb -1 1 {r1p r1n r0p r0n}
    core_stage 2 [expr {$width - $xs}] $top -1 -1 {r2p r2n r1p r1n}
    core_stage 3 $xs $top 1 -1 {r3p r3n r2p r2n}

    # Place the band banks beside their stages
    set left $xb
    set right [expr {$width - $xb}]
    foreach name {xbr0p xbr0n xbr3n xbr3p} oy [list $yb [expr {$yb + 18.4}] [expr {$yb + 18.4}] $top] sy {1 -1 1 -1} {
        core_bank $name $left $oy 1 $sy
    }
    foreach name {xbr1p xbr1n xbr2n xbr2p} oy [list $yb [expr {$yb + 18.4}] [expr {$yb + 18.4}] $top] sy {1 -1 1 -1} {
        core_bank $name $right $oy -1 $sy
    }
    set ::core_t {0 0 1 1}

    # Run the ring node tracks from their highest line down to the bottom edge
    foreach net $core_tracks {
        set x [core_track $net]
        set reach [expr {max([dict get $::core_span $net], $::core_least)}]
        rect metal4 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $reach
        lappend pins [core_pin $net metal4 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 1.0]
    }

    # Run the band lines in both bank columns and join them along the bottom
    set band_top [expr {$top - 8.6 + 0.2}]
    foreach band {0 1 2 3} vx {15.85 12.2 6.7 1.2} {
        set xl [expr {$left + $vx - 0.8}]
        set xr [expr {$right - $vx + 0.8}]
        set yl [expr {0.45 + 0.6 * $band}]
        rect metal4 [expr {$xl - 0.15}] 0 [expr {$xl + 0.15}] $band_top
        rect metal4 [expr {$xr - 0.15}] [expr {$yl - 0.2}] [expr {$xr + 0.15}] $band_top
        rect metal3 [expr {$xl - 0.2}] [expr {$yl - 0.15}] [expr {$xr + 0.2}] [expr {$yl + 0.15}]
        stack 3 4 $xl $yl
        stack 3 4 $xr $yl
        lappend pins [core_pin band$band metal4 [expr {$xl - 0.25}] 0 [expr {$xl + 0.25}] 1.0]
    }

    # Take the hold lines from stage 0 down and out to the left edge
    foreach net {hold holdb} yl {8.85 9.55} xd {20.31 11.82} ye {3.0 4.5} {
        set xdrop [expr {$xs + $xd}]
        rect metal4 [expr {$xdrop - 0.15}] [expr {$ye - 0.2}] [expr {$xdrop + 0.15}] [expr {$yb + $yl + 0.2}]
        stack 3 4 $xdrop $ye
        rect metal3 0 [expr {$ye - 0.15}] [expr {$xdrop + 0.2}] [expr {$ye + 0.15}]
        lappend pins [core_pin $net metal3 0 [expr {$ye - 0.25}] 1.0 [expr {$ye + 0.25}]]
    }

    # Run the supply rails across the core and the straps at both sides
    set rail_lo [expr {$yb + 0.3}]
    set rail_hi [expr {$top - 0.3}]
    foreach {net span} $core_rails {
        lassign $span y1 y2
        foreach {a b} [list [expr {$yb + $y1}] [expr {$yb + $y2}] [expr {$top - $y2}] [expr {$top - $y1}]] {
            set strap [dict get $core_geo ${net}_x]
            lassign $strap s1 s2
            core_rail $s1 [expr {$width - $s1}] $a $b
            foreach x [list [expr {$s1 + 0.8}] [expr {$s2 - 0.8}] [expr {$width - $s1 - 0.8}] [expr {$width - $s2 + 0.8}]] {
                stack 3 4 $x [expr {($a + $b) / 2.0}]
            }
        }
    }
    foreach net {vddr vss} {
        lassign [dict get $core_geo ${net}_x] s1 s2
        rect metal4 $s1 $rail_lo $s2 $top
        rect metal4 [expr {$width - $s2}] $rail_lo [expr {$width - $s1}] $rail_hi
        lappend pins [core_pin $net metal4 $s1 [expr {$top - 1.0}] $s2 $top]
    }

    # Add the supply pins on the left edge
    foreach net {vddr vss} y1 {5.0 9.0} {
        lassign [dict get $core_geo ${net}_x] s1 s2
        set a [expr {$yb + $y1}]
        set b [expr {$a + 2.0}]
        rect metal3 0 $a $s2 $b
        foreach x [list [expr {$s1 + 0.8}] [expr {$s2 - 0.8}]] {
            foreach y [list [expr {$a + 0.6}] [expr {$b - 0.6}]] {
                stack 3 4 $x $y
            }
        }
        lappend pins [core_pin $net metal3 0 $a 1.0 $b]
    }

    # Run the tail bias lines and their straps from the top edge
    foreach net {pbias nbias} x [list $pbias_x $nbias_x] y [list $pbias_y $nbias_y] tail {3.55 26.28} {
        set yl [expr {$yb + $y}]
        set xe [expr {$width - $xs - $tail}]
        rect metal3 [expr {$x - 0.2}] [expr {$yl - 0.2}] [expr {$xe + 0.2}] [expr {$yl + 0.2}]
        stack 3 4 $x $yl
        rect metal4 [expr {$x - 0.25}] [expr {$yl - 0.2}] [expr {$x + 0.25}] $top
        lappend pins [core_pin $net metal4 [expr {$x - 0.25}] [expr {$top - 1.0}] [expr {$x + 0.25}] $top]
    }
    return $pins
}

# ----------------------------------------------------------------------
# Supply region: header, decoupling, sink and logic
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

# ----------------------------------------------------------------------
# Bias region: converter, reference, tail bias, divider and null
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

# Place an rppd resistor by the lower-left corner of its outline (um)
proc bias_rppd {name x0 y0 w l} {
    device rppd $name $x0 $y0 w $w l $l bar 0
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

# ----------------------------------------------------------------------
# Legs region: compensation legs, steering and mirror
# Set the row heights and channels (um)
array set legs_y {
    q 3.0 p 7.6 s 15.6 u 22.1
    sink 2.6 mirror 8.4
    channel 25.8 pin 35.0
    sa 31.9 sb 32.5 da 33.1 db 33.7
    res 34.3
}

# Set the spines and the bottom pins (um)
array set legs_x {
    vddr 1.2 pbias 27.5 mir 40.7
    nbias 47.6 vn 49.1 vs 50.6 vss 52.85
    start 55.0 unit 4.4 gap 1.6
}

proc legs_um {value} {
    return [format %.3fum $value]
}

# Place a kit device with its own origin at cx cy
# The generator puts the lower-left corner of the fixed box at the box position, so the cell is moved after.
proc legs_place {kind name cx cy args} {
    device $kind $name 0 0 {*}$args
    select cell $name
    set fixed [cellname property [instance list celldef] FIXED_BBOX]
    set dx [expr {$cx + [lindex $fixed 0]}]
    set dy [expr {$cy + [lindex $fixed 1]}]
    if {$dx > 0} {move e [legs_um $dx]} elseif {$dx < 0} {move w [legs_um [expr {-$dx}]]}
    if {$dy > 0} {move n [legs_um $dy]} elseif {$dy < 0} {move s [legs_um [expr {-$dy}]]}
    select clear
}

proc legs_mos {kind name cx cy w l nf} {
    legs_place $kind $name $cx $cy w $w l $l nf $nf m 1 guard 1 topc 1 botc 1 \
        viasrc 0 viadrn 0 viagate 0
}

# Label an edge pin and give it back as net, layer and corners
proc legs_pin {net layer x1 y1 x2 y2} {
    set corners [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 1000) / 1000.0}}]
    pin $layer $net {*}$corners
    return [list $net $layer {*}$corners]
}

proc legs_box {layer cx cy w h} {
    rect $layer [expr {$cx - $w / 2.0}] [expr {$cy - $h / 2.0}] \
        [expr {$cx + $w / 2.0}] [expr {$cy + $h / 2.0}]
}

# Stack vias from metal A to metal B over a column
proc legs_tower {from to x y {w 0.26} {h 0.6}} {
    for {set level $from} {$level < $to} {incr level} {
        legs_box via$level $x $y $w $h
    }
}

proc legs_columns {cx l nf} {
    set pitch [expr {$l + 0.38}]
    set result {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend result [expr {$cx + ($j - $nf / 2.0) * $pitch}]
    }
    return $result
}

proc legs_fingers {cx l nf} {
    set pitch [expr {$l + 0.38}]
    set result {}
    for {set j 0} {$j < $nf} {incr j} {
        lappend result [expr {$cx + ($j + 0.5 - $nf / 2.0) * $pitch}]
    }
    return $result
}

# Join the gate pads on metal1, top and bottom
# Each strip is at least 0.45 um long, so a lone pad meets the metal1 area rule.
proc legs_strips {cx cy w l nf} {
    set fingers [legs_fingers $cx $l $nf]
    set x1 [expr {[lindex $fingers 0] - 0.225}]
    set x2 [expr {[lindex $fingers end] + 0.225}]
    foreach sign {1 -1} {
        set y [expr {$cy + $sign * ($w / 2.0 + 0.22)}]
        rect metal1 $x1 [expr {$y - 0.105}] $x2 [expr {$y + 0.105}]
    }
}

# Take a gate pad up to metal2, or metal3
proc legs_gate {x y top} {
    legs_box via1 $x $y 0.45 0.21
    legs_box metal2 $x $y 0.75 0.21
    if {$top >= 3} {
        legs_box via2 $x $y 0.45 0.21
    }
}

# Draw one unit of a leg: the two sides of the pair, their tails, switches and resistor
# A flipped unit puts side b on the left. Return the x of the sa, sb, da and db lines.
proc legs_unit {tag xu trial flip} {
    global legs_y
    if {$trial} {
        set qw 0.675; set pw 2; set rl 41.5
    } else {
        set qw 1.35; set pw 4; set rl 20.7
    }
    set xm [expr {$xu + 2.2}]
    set xb [expr {$xu + 3.3}]
    set order [expr {$flip ? {b a} : {a b}}]

    # Stand the trial resistor beside its unit and the others in a row above the units
    if {$trial} {
        set xr [expr {$xb + 2.25}]
        set rbot [expr {$legs_y(q) + 1.2}]
        set rc [expr {$rbot + $rl / 2.0 + 0.24}]
        set ring $legs_y(u)
    } else {
        set xr $xm
        set rc [expr {$legs_y(res) + $rl / 2.0 + 1.14}]
        set rbot [expr {$rc - $rl / 2.0 - 0.24}]
        set ring [expr {$legs_y(res) + 0.2}]
    }
    set rtop [expr {$rc + $rl / 2.0 + 0.24}]

    foreach side $order sign {1 -1} xc [list [expr {$xu + 1.1}] [expr {$xu + 3.3}]] {
        set up [expr {$side eq "a" ? 1 : -1}]
        set inner [expr {$xc + $sign * 0.32}]
        set lines(s$side) $inner
        set lines(d$side) [expr {$xc - $sign * 0.2875}]
        set outer [expr {$xc - $sign * 0.32}]
        set inner13 [expr {$xc + $sign * 0.255}]
        set outer13 [expr {$xc - $sign * 0.255}]

        # Draw the tail
        set yq [expr {$legs_y(q) - 0.895 + $qw / 2.0 + 0.22}]
        legs_mos sg13_lv_nmos xq$side$tag $xc $yq $qw 0.26 1
        legs_strips $xc $yq $qw 0.26 1
        legs_gate $xc [expr {$legs_y(q) - 0.895}] 3
        if {$trial} {
            legs_tower 1 2 $inner $yq 0.26 0.4
            legs_tower 2 4 $inner [expr {$legs_y(q) - 0.1}]
        } else {
            legs_tower 1 4 $inner $yq
        }
        set x1 [expr {$xc - $sign * 0.91}]
        set x2 [expr {$xc - $sign * 0.30}]
        rect metal1 [expr {min($x1, $x2)}] [expr {$yq - 0.2}] [expr {max($x1, $x2)}] [expr {$yq + 0.2}]

        # Draw the pair device, gated on top for a and at the bottom for b
        set yp [expr {$legs_y(p) + $up * (2.0 - $pw / 2.0)}]
        legs_mos sg13_lv_nmos xp$side$tag $xc $yp $pw 0.26 1
        legs_strips $xc $yp $pw 0.26 1
        legs_gate $xc [expr {$legs_y(p) + $up * 2.22}] 3
        legs_tower 1 4 $outer $yp
        legs_tower 1 4 $inner $yp

        # Draw the switch to the sign steering
        legs_mos sg13_lv_nmos xs$side$tag $xc $legs_y(s) 4 0.13 1
        legs_strips $xc $legs_y(s) 4 0.13 1
        legs_gate $xc [expr {$legs_y(s) + 2.22}] 3
        legs_tower 1 4 $outer13 [expr {$legs_y(s) - 1.6}]
        if {($side eq "a") != $trial} {
            legs_tower 1 3 $inner13 [expr {$legs_y(s) - 0.5}]
        } else {
            legs_tower 1 3 $inner13 [expr {$legs_y(s) + 0.6}]
        }

        # Draw the switch to the dump
        legs_mos sg13_lv_nmos xu$side$tag $xc $legs_y(u) 4 0.13 1
        legs_strips $xc $legs_y(u) 4 0.13 1
        legs_gate $xc [expr {$legs_y(u) + 2.22}] 3
        legs_tower 1 4 $outer13 [expr {$legs_y(u) - 1.6}]
        legs_tower 1 3 $inner13 [expr {$legs_y(u) + 0.3}]

        # Run the drain and source lines up to the straps and the resistor
        set x1 [expr {$xc - $sign * 0.45}]
        set x2 [expr {$xc - $sign * 0.125}]
        rect metal4 [expr {min($x1, $x2)}] [expr {$yp - 0.3}] [expr {max($x1, $x2)}] \
            [expr {$legs_y(d$side) + 0.15}]
        set x1 [expr {$xc + $sign * 0.19}]
        set x2 [expr {$xc + $sign * 0.45}]
        rect metal4 [expr {min($x1, $x2)}] [expr {$legs_y(q) - 0.4}] [expr {max($x1, $x2)}] \
            [expr {$rtop + 0.2}]
    }

    # Place the degeneration resistor between the two sources
    legs_place rppd xrd$tag $xr $rc w 0.5 l $rl bar 0
    legs_box via2 $xr $rbot 0.4 0.4
    legs_box via2 $xr $rtop 0.4 0.4
    foreach net {sa sb} y [list $rbot $rtop] {
        set x $lines($net)
        rect metal3 [expr {min($xr, $x) - 0.2}] [expr {$y - 0.2}] [expr {max($xr, $x) + 0.2}] [expr {$y + 0.2}]
        legs_box via3 $x $y 0.26 0.4
    }

    # Tie every guard ring of the unit together
    rect metal1 [expr {$xm - 0.3}] [expr {$legs_y(q) - 0.3}] [expr {$xm + 0.3}] $ring
    if {$trial} {
        rect metal1 [expr {$xb + 0.78}] [expr {$ring - 0.3}] [expr {$xr - 0.75}] [expr {$ring + 0.3}]
    }
    return [list $lines(sa) $lines(sb) $lines(da) $lines(db)]
}

# Draw one leg of n units and strap the units together
# Every other unit is flipped, so a gradient across the row cancels in the pairs of each leg.
proc legs_leg {index xs n trial last} {
    global legs_y legs_x
    set columns {}
    for {set j 0} {$j < $n} {incr j} {
        if {$n > 1} {set tag ${index}_$j} else {set tag $index}
        lappend columns [legs_unit $tag [expr {$xs + $j * $legs_x(unit)}] $trial [expr {$j % 2}]]
    }
    set xb0 [expr {$xs + 3.3}]
    set span [expr {($n - 1) * $legs_x(unit)}]

    # Strap the units in parallel
    if {$n > 1} {
        foreach net {sa sb da db} k {0 1 2 3} {
            set y $legs_y($net)
            set xlist [lsort -real [lmap unit $columns {lindex $unit $k}]]
            rect metal3 [expr {[lindex $xlist 0] - 0.13}] [expr {$y - 0.15}] \
                [expr {[lindex $xlist end] + 0.13}] [expr {$y + 0.15}]
            foreach x $xlist {
                legs_box via3 $x $y 0.26 0.3
            }
        }
    }

    # Join the switch gates of the leg
    set xend [expr {$xb0 + $span + 0.375}]
    foreach row {s u} drop {1.4 0.7} {
        set y [expr {$legs_y($row) + 2.22}]
        rect metal3 [expr {$xs - $drop - 0.2}] [expr {$y - 0.15}] $xend [expr {$y + 0.15}]
    }

    # Bridge the guard rings to the next unit, in the tail and dump rows
    for {set j 0} {$j < $n - $last} {incr j} {
        set xb [expr {$xb0 + $j * $legs_x(unit)}]
        set xnext [expr {$xb + 1.1 + ($j == $n - 1 ? $legs_x(gap) : 0) + 1.1}]
        rect metal1 [expr {$xb + 0.78}] [expr {$legs_y(q) - 0.3}] [expr {$xnext - 0.78}] [expr {$legs_y(q) + 0.1}]
        rect metal1 [expr {$xb + 0.72}] [expr {$legs_y(u) - 0.3}] [expr {$xnext - 0.72}] [expr {$legs_y(u) + 0.3}]
    }
}

# Bring one switch code from its left pin to the drop of its leg
proc legs_code {net index xdrop ytarget} {
    global legs_y
    set yc [expr {$legs_y(channel) + 0.6 * $index}]
    set yp [expr {$legs_y(pin) + 1.5 * $index}]
    set xj [expr {2.2 + 0.6 * $index}]
    set edge [legs_pin $net metal3 0 [expr {$yp - 0.25}] 0.5 [expr {$yp + 0.25}]]
    rect metal3 0 [expr {$yp - 0.15}] [expr {$xj + 0.2}] [expr {$yp + 0.15}]
    legs_tower 3 4 $xj $yp 0.4 0.4
    rect metal4 [expr {$xj - 0.15}] $yc [expr {$xj + 0.15}] $yp
    legs_tower 3 4 $xj $yc 0.4 0.4
    rect metal3 [expr {$xj - 0.2}] [expr {$yc - 0.15}] [expr {$xdrop + 0.2}] [expr {$yc + 0.15}]
    rect metal2 [expr {$xdrop - 0.15}] $ytarget [expr {$xdrop + 0.15}] $yc
    legs_box via2 $xdrop $yc 0.4 0.4
    legs_box via2 $xdrop $ytarget 0.4 0.4
    return $edge
}

# Draw a multi-finger nmos with drains to metal3 and sources to metal3 or metal2
proc legs_bank {name cx cy w l nf dy sy stop gatey} {
    legs_mos sg13_lv_nmos $name $cx $cy $w $l $nf
    legs_strips $cx $cy $w $l $nf
    set j 0
    foreach x [legs_columns $cx $l $nf] {
        if {$j % 2 == 0} {
            legs_tower 1 3 $x [expr {$cy + $dy}]
        } else {
            legs_tower 1 $stop $x [expr {$cy + $sy}]
        }
        incr j
    }
    set fingers [legs_fingers $cx $l $nf]
    legs_gate [lindex $fingers 0] [expr {$cy + $gatey}] 3
    legs_gate [lindex $fingers end] [expr {$cy + $gatey}] 3
    return [legs_columns $cx $l $nf]
}

# Draw a switch of the sign steering
proc legs_steer {name cx dy sy gatey spine} {
    global legs_y
    set y $legs_y(s)
    set columns [legs_bank $name $cx $y 4 0.13 8 $dy $sy 3 $gatey]
    set x1 [expr {min([lindex $columns 1] - 0.13, $spine - 0.25)}]
    set x2 [expr {max([lindex $columns 7] + 0.13, $spine + 0.25)}]
    rect metal3 $x1 [expr {$y + $sy - 0.15}] $x2 [expr {$y + $sy + 0.15}]
    legs_box via3 $spine [expr {$y + $sy}] 0.4 0.3
}

# Draw a tail sink of the mirror
proc legs_sink {name cx spine} {
    global legs_y
    set y $legs_y(sink)
    set columns [legs_bank $name $cx $y 1.35 0.26 16 0.2 -0.2 2 0.895]
    rect metal3 [expr {[lindex $columns 0] - 0.13}] [expr {$y + 0.05}] \
        [expr {[lindex $columns end] + 0.13}] [expr {$y + 0.35}]
    legs_box via3 $spine [expr {$y + 0.2}] 0.4 0.3

    # Tie the sources to the guard ring, through a strap below the device
    set ring [expr {$cx - 5.63}]
    set low [expr {$y - 1.55}]
    foreach x [lrange $columns 1 end-1] j {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        if {$j % 2} {
            rect metal2 [expr {$x - 0.13}] $low [expr {$x + 0.13}] [expr {$y - 0.2}]
        }
    }
    rect metal2 [expr {$ring - 0.15}] [expr {$low - 0.15}] [expr {[lindex $columns end-1] + 0.13}] [expr {$low + 0.15}]
    rect metal2 [expr {$ring - 0.15}] $low [expr {$ring + 0.15}] [expr {$y - 0.2}]
    legs_box via1 $ring [expr {$y - 0.4}] 0.3 0.4
}

proc legs_pmos {name cx cy l nf} {
    legs_mos sg13_lv_pmos $name $cx $cy 4 $l $nf
    legs_strips $cx $cy 4 $l $nf
    return [legs_columns $cx $l $nf]
}

# Join a gate strip to the drain pad below it
proc legs_diode {x ygate ypad} {
    legs_box via1 $x $ygate 0.45 0.21
    rect metal2 [expr {$x - 0.13}] $ypad [expr {$x + 0.13}] [expr {$ygate + 0.105}]
}

# Strap the sources to the guard ring and the vddr spine
proc legs_supply {xlast y ring} {
    global legs_x
    rect metal2 1.0 [expr {$y - 0.15}] $xlast [expr {$y + 0.15}]
    legs_box via1 $ring $y 0.3 0.4
    legs_tower 2 4 $legs_x(vddr) $y 0.4 0.4
}

proc draw_legs {} {
    global legs_y legs_x
    set pins {}

    # Draw legs 0 to 3 and the trial leg
    set xs $legs_x(start)
    set starts {}
    foreach index {0 1 2 3 t} n {1 2 4 8 1} {
        lappend starts $xs
        legs_leg $index $xs $n [expr {$index eq "t"}] [expr {$index eq "t"}]
        set last [expr {$xs + ($n - 1) * $legs_x(unit)}]
        set xs [expr {$xs + $n * $legs_x(unit) + $legs_x(gap)}]
    }
    set xend [expr {$last + 3.3 + 0.5}]

    # Route the switch codes
    foreach net {code0s code1s code2s code3s trials code0b code1b code2b code3b trialb} \
            index {0 1 2 3 4 5 6 7 8 9} {
        set leg [expr {$index % 5}]
        if {$index < 5} {
            set drop [expr {[lindex $starts $leg] - 1.4}]
            set target [expr {$legs_y(s) + 2.22}]
        } else {
            set drop [expr {[lindex $starts $leg] - 0.7}]
            set target [expr {$legs_y(u) + 2.22}]
        }
        lappend pins [legs_code $net $index $drop $target]
    }

    # Run the tracks along the rows
    set yn [expr {$legs_y(q) - 0.895}]
    set yvn [expr {$legs_y(p) - 2.22}]
    set yvs [expr {$legs_y(p) + 2.22}]
    rect metal3 [expr {$legs_x(nbias) - 0.25}] [expr {$yn - 0.15}] $xend [expr {$yn + 0.15}]
    rect metal3 [expr {$legs_x(vn) - 0.25}] [expr {$yvn - 0.15}] $xend [expr {$yvn + 0.15}]
    rect metal3 [expr {$legs_x(vs) - 0.25}] [expr {$yvs - 0.15}] $xend [expr {$yvs + 0.15}]
    set yca [expr {$legs_y(s) - 0.5}]
    set ycb [expr {$legs_y(s) + 0.6}]
    set ydump [expr {$legs_y(u) + 0.3}]
    set xp $legs_x(pbias)
    set xq $legs_x(mir)
    rect metal3 [expr {$xp - 5.5}] [expr {$yca - 0.15}] $xend [expr {$yca + 0.15}]
    rect metal3 [expr {$xp + 1.1}] [expr {$ycb - 0.15}] $xend [expr {$ycb + 0.15}]
    rect metal3 2.8 [expr {$ydump - 0.15}] $xend [expr {$ydump + 0.15}]

    # Draw the sign steering
    set code4b [expr {$legs_y(s) + 2.22}]
    set code4s [expr {$legs_y(s) - 2.22}]
    legs_steer xmxa1 [expr {$xp - 3.3}] -0.5 1.45 2.22 $xp
    legs_steer xmxb2 [expr {$xp + 3.3}] 0.6 -1.45 -2.22 $xp
    legs_steer xmxa2 [expr {$xq - 3.3}] -0.5 1.45 -2.22 $xq
    legs_steer xmxb1 [expr {$xq + 3.3}] 0.6 -1.45 2.22 $xq
    rect metal3 0 [expr {$code4b - 0.15}] [expr {$xq + 5.5}] [expr {$code4b + 0.15}]
    rect metal3 0 [expr {$code4s - 0.15}] [expr {$xq - 1.1}] [expr {$code4s + 0.15}]
    lappend pins [legs_pin code4b metal3 0 [expr {$code4b - 0.25}] 0.5 [expr {$code4b + 0.25}]]
    lappend pins [legs_pin code4s metal3 0 [expr {$code4s - 0.25}] 0.5 [expr {$code4s + 0.25}]]
    foreach x1 [list [expr {$xp - 0.8}] [expr {$xp + 5.8}] [expr {$xq - 0.8}]] {
        rect metal1 $x1 [expr {$legs_y(s) - 0.2}] [expr {$x1 + 1.6}] [expr {$legs_y(s) + 0.2}]
    }
    rect metal1 [expr {$xq + 5.8}] [expr {$legs_y(s) - 0.2}] [expr {$legs_x(start) + 0.4}] [expr {$legs_y(s) + 0.2}]

    # Draw the speed-up sinks
    legs_sink xmsq $legs_x(pbias) $legs_x(pbias)
    legs_sink xmsm $legs_x(mir) $legs_x(mir)
    set ysink [expr {$legs_y(sink) + 0.895}]
    rect metal3 [expr {$legs_x(pbias) - 5.3}] [expr {$ysink - 0.15}] [expr {$legs_x(nbias) + 0.25}] [expr {$ysink + 0.15}]
    rect metal1 [expr {$xp + 5.6}] [expr {$legs_y(sink) - 0.2}] [expr {$xq - 5.6}] [expr {$legs_y(sink) + 0.2}]
    rect metal1 [expr {$xq + 5.6}] 2.7 [expr {$legs_x(start) + 0.35}] 3.1

    # Draw the current mirror, both halves interleaved in one device
    set ym $legs_y(mirror)
    set columns [legs_pmos xmm 24.1 $ym 0.5 48]
    set j 0
    foreach x $columns {
        switch [expr {$j % 4}] {
            0 {
                legs_tower 1 2 $x [expr {$ym + 1.3}]
                if {$j > 0 && $j < 48} {
                    legs_diode $x [expr {$ym + 2.22}] [expr {$ym + 1.3}]
                }
            }
            2 {legs_tower 1 3 $x [expr {$ym + 0.3}]}
            default {legs_tower 1 2 $x [expr {$ym - 1.3}]}
        }
        incr j
    }
    rect metal2 [lindex $columns 0] [expr {$ym + 1.15}] [lindex $columns end] [expr {$ym + 1.45}]
    rect metal3 [lindex $columns 2] [expr {$ym + 0.15}] [lindex $columns end-2] [expr {$ym + 0.45}]
    legs_supply [lindex $columns end-1] [expr {$ym - 1.3}] 2.47
    legs_tower 2 4 $legs_x(mir) [expr {$ym + 1.3}] 0.4 0.4
    legs_box via3 $legs_x(pbias) [expr {$ym + 0.3}] 0.4 0.3

    # Draw the dump for the legs that are off
    set yd $legs_y(u)
    set columns [legs_pmos xmdu 13.2 $yd 0.26 32]
    set j 0
    foreach x $columns {
        if {$j % 2 == 0} {
            legs_tower 1 3 $x [expr {$yd + 0.3}]
            if {$j % 4 == 2} {
                legs_diode $x [expr {$yd + 2.22}] [expr {$yd + 0.3}]
            }
        } else {
            legs_tower 1 2 $x [expr {$yd - 1.3}]
        }
        incr j
    }
    legs_supply [lindex $columns end-1] [expr {$yd - 1.3}] 2.45

    # Run the spines to the bottom edge
    set top [expr {$legs_y(s) + 1.65}]
    rect metal4 [expr {$legs_x(pbias) - 0.25}] 0 [expr {$legs_x(pbias) + 0.25}] $top
    rect metal4 [expr {$legs_x(mir) - 0.25}] [expr {$legs_y(sink) - 0.1}] [expr {$legs_x(mir) + 0.25}] $top
    rect metal4 [expr {$legs_x(vddr) - 0.25}] 0 [expr {$legs_x(vddr) + 0.25}] [expr {$yd - 1.1}]
    foreach net {nbias vn vs} y [list $yn $yvn $yvs] {
        set x $legs_x($net)
        rect metal4 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] [expr {$y + 0.2}]
        legs_box via3 $x $y 0.4 0.3
    }
    legs_box via3 $legs_x(nbias) $ysink 0.4 0.3
    rect metal4 [expr {$legs_x(nbias) - 0.25}] 0 [expr {$legs_x(nbias) + 0.25}] [expr {$ysink + 0.2}]
    set x $legs_x(vss)
    rect metal4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 3.1
    legs_tower 1 4 $x 2.9 0.4 0.4

    # Bring power to the left edge
    set ylow [expr {$legs_y(sink) - 1.55}]
    legs_tower 2 3 1.0 $ylow 0.4 0.4
    rect metal2 0.8 [expr {$ylow - 0.15}] [expr {$legs_x(pbias) - 5.6}] [expr {$ylow + 0.15}]
    set yv [expr {$ym - 1.3}]
    lappend pins [legs_pin vddr metal3 0 [expr {$yv - 1.0}] 1.45 [expr {$yv + 1.0}]]
    lappend pins [legs_pin vss metal3 0 0.05 1.2 2.05]

    # Label the pins at the bottom edge
    foreach net {pbias nbias vn vs} {
        set x $legs_x($net)
        lappend pins [legs_pin $net metal4 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.6]
    }
    lappend pins [legs_pin vddr metal4 0.2 0 2.2 0.6]
    lappend pins [legs_pin vss metal4 [expr {$legs_x(vss) - 1.0}] 0 [expr {$legs_x(vss) + 1.0}] 0.6]
    return $pins
}

# ----------------------------------------------------------------------
# Top cell
# Find a region's edge pin of a net on one side, in the top cell's um
# Left and right pins are on metal3, top and bottom pins on metal4.
proc edge_pin {region net side {which 0}} {
    global pins origin size
    lassign $origin($region) ox oy
    lassign $size($region) width height
    set key [expr {$side in {left right} ? 3 : 2}]
    set found {}
    foreach pin [lsort -real -index $key $pins($region)] {
        lassign $pin name layer x1 y1 x2 y2
        if {$name ne $net} {
            continue
        }
        set on [dict create \
            left [expr {$layer eq "metal3" && abs($x1) < 1e-3}] \
            right [expr {$layer eq "metal3" && abs($x2 - $width) < 1e-3}] \
            bottom [expr {$layer eq "metal4" && abs($y1) < 1e-3}] \
            top [expr {$layer eq "metal4" && abs($y2 - $height) < 1e-3}]]
        if {[dict get $on $side]} {
            lappend found [list [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]]
        }
    }
    if {$which >= [llength $found]} {
        error "region $region has no $side pin $which for $net"
    }
    return [lindex $found $which]
}

# Join two pins on vertical edges: metal3 across to a metal4 track at x
proc join_across {a b x {width ""}} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    if {$width eq ""} {
        set width [expr {min($ay2 - $ay1, $by2 - $by1)}]
    }
    set half [expr {$width / 2.0}]
    set ya [expr {($ay1 + $ay2) / 2.0}]
    set yb [expr {($by1 + $by2) / 2.0}]
    rect metal3 [expr {min($ax1, $x - $half)}] [expr {$ya - $half}] [expr {max($ax2, $x + $half)}] [expr {$ya + $half}]
    rect metal3 [expr {min($bx1, $x - $half)}] [expr {$yb - $half}] [expr {max($bx2, $x + $half)}] [expr {$yb + $half}]
    rect metal4 [expr {$x - $half}] [expr {min($ya, $yb) - $half}] [expr {$x + $half}] [expr {max($ya, $yb) + $half}]
    rect via3 [expr {$x - $half}] [expr {$ya - $half}] [expr {$x + $half}] [expr {$ya + $half}]
    rect via3 [expr {$x - $half}] [expr {$yb - $half}] [expr {$x + $half}] [expr {$yb + $half}]
}

# Join two pins on horizontal edges: metal4 along to a metal3 track at y
proc join_along {a b y {width ""}} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    if {$width eq ""} {
        set width [expr {min($ax2 - $ax1, $bx2 - $bx1)}]
    }
    set half [expr {$width / 2.0}]
    set xa [expr {($ax1 + $ax2) / 2.0}]
    set xb [expr {($bx1 + $bx2) / 2.0}]
    rect metal4 [expr {$xa - $half}] [expr {min($ay1, $y - $half)}] [expr {$xa + $half}] [expr {max($ay2, $y + $half)}]
    rect metal4 [expr {$xb - $half}] [expr {min($by1, $y - $half)}] [expr {$xb + $half}] [expr {max($by2, $y + $half)}]
    rect metal3 [expr {min($xa, $xb) - $half}] [expr {$y - $half}] [expr {max($xa, $xb) + $half}] [expr {$y + $half}]
    rect via3 [expr {$xa - $half}] [expr {$y - $half}] [expr {$xa + $half}] [expr {$y + $half}]
    rect via3 [expr {$xb - $half}] [expr {$y - $half}] [expr {$xb + $half}] [expr {$y + $half}]
}

# Join two facing pins straight across a channel, over the width they share
proc join_straight {layer a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    if {$layer eq "metal3"} {
        rect $layer [expr {min($ax1, $bx1)}] [expr {max($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {min($ay2, $by2)}]
    } else {
        rect $layer [expr {max($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {min($ax2, $bx2)}] [expr {max($ay2, $by2)}]
    }
}

# Label a region's edge pin as a port of the ring
proc port_at {region net side} {
    lassign [edge_pin $region $net $side] x1 y1 x2 y2
    set layer [expr {$side in {left right} ? "metal3" : "metal4"}]
    pin $layer $net $x1 $y1 $x2 $y2
}

drc off
snap internal

# Draw each region in its own cell
foreach region {core supply bias legs} {
    load ring_$region -silent
    set pins($region) [draw_$region]
    select top cell
    lassign [box values] x1 y1 x2 y2
    set size($region) [list $x2 $y2]
    puts "region ring_$region: $x1 $y1 $x2 $y2"
}

# Place the regions
# The supply column sits left of the stack of core, bias and legs. The core is at the bottom edge,
# where the ring nodes leave for the phase buffers, and the bias region sits right above it so
# that pbias and nbias cross only one short channel to the stages' tails.
set column 26.0
set channel_a 7.0
set channel_b 9.5
set stack_x [expr {[lindex $size(supply) 0] + $column}]
set middle_row [expr {[lindex $size(core) 1] + $channel_a}]
set top_row [expr {$middle_row + [lindex $size(bias) 1] + $channel_b}]
set origin(supply) {0 0}
set origin(core) [list $stack_x 0]
set origin(bias) [list $stack_x $middle_row]
set origin(legs) [list $stack_x $top_row]
load ring -silent
foreach region {core supply bias legs} {
    lassign $origin($region) x y
    getcell ring_$region child 0 0 parent ${x}um ${y}um
}
set right [expr {$stack_x + max([lindex $size(core) 0], [lindex $size(legs) 0], [lindex $size(bias) 0])}]

# Join the core and the bias region
set y0 [lindex $size(core) 1]
join_straight metal4 [edge_pin core vddr top] [edge_pin bias vddr bottom]
join_along [edge_pin core pbias top] [edge_pin bias pbias bottom] [expr {$y0 + 1.5}]
join_along [edge_pin core nbias top] [edge_pin bias nbias bottom] [expr {$y0 + 3.0}]
join_along [edge_pin core vss top] [edge_pin bias vss bottom] [expr {$y0 + 5.0}] 2.0

# Join the bias region and the legs
set y0 [expr {$middle_row + [lindex $size(bias) 1]}]
join_straight metal4 [edge_pin bias vddr top] [edge_pin legs vddr bottom]
join_along [edge_pin bias pbias top] [edge_pin legs pbias bottom] [expr {$y0 + 1.5}]
join_along [edge_pin bias nbias top] [edge_pin legs nbias bottom] [expr {$y0 + 3.0}]
join_along [edge_pin bias vn top] [edge_pin legs vn bottom] [expr {$y0 + 4.5}]
join_along [edge_pin bias vs top] [edge_pin legs vs bottom] [expr {$y0 + 6.0}]
join_along [edge_pin bias vss top] [edge_pin legs vss bottom] [expr {$y0 + 8.0}] 2.0

# Join the supply column to the stack through the column channel
# Tracks run from left to right in an order where no net's stub crosses another's on metal3.
set x [expr {[lindex $size(supply) 0] + 1.5}]
join_straight metal3 [edge_pin supply vddr right] [edge_pin core vddr left]
join_across [edge_pin supply vss right] [edge_pin core vss left] $x 2.0
set x [expr {$x + 2.0}]
foreach net {code0s code0b code1s code1b code2s code2b code3s code3b code4s code4b trials trialb} {
    join_across [edge_pin supply $net right] [edge_pin legs $net left] $x
    set x [expr {$x + 1.0}]
}
set x [expr {$x + 0.5}]
join_across [edge_pin supply hold right] [edge_pin core hold left] $x
set x [expr {$x + 1.0}]
join_across [edge_pin supply holdb right] [edge_pin core holdb left] $x
join_across [edge_pin supply holdb right] [edge_pin bias holdb left] $x
set x [expr {$x + 2.0}]
join_across [edge_pin supply vdd right] [edge_pin bias vdd left] $x 2.0
set x [expr {$x + 2.5}]
join_across [edge_pin supply vss right 1] [edge_pin bias vss left] $x 2.0
join_across [edge_pin supply vss right 1] [edge_pin legs vss left] $x 2.0
set x [expr {$x + 2.5}]
join_across [edge_pin supply vddr right 1] [edge_pin bias vddr left] $x 2.0
join_across [edge_pin supply vddr right 1] [edge_pin legs vddr left] $x 2.0

# Bring the bias region's inputs out to the right edge
foreach net {vctrl ibias null_sample} {
    lassign [edge_pin bias $net right] x1 y1 x2 y2
    rect metal3 $x1 $y1 $right $y2
    pin metal3 $net [expr {$right - 1.0}] $y1 $right $y2
}

# Label the ports
foreach net {vdd pd cal_step code0 code1 code2 code3 code4 trial vddr vss} {
    port_at supply $net left
}
foreach net {r0p r0n r1p r1n r2p r2n r3p r3n band0 band1 band2 band3} {
    port_at core $net bottom
}

# Write the GDS
select top cell
writeall force
gds write ring.gds

# Mark the supplies
# A router takes a pin as a signal unless its use says otherwise. The port command needs a box.
select top cell
foreach {net use} {vdd power vddr power vss ground} {
    if {[port $net index] ne ""} {
        port $net use $use
        port $net class inout
    }
}

# Write the LEF abstract
lef write
quit -noprompt
