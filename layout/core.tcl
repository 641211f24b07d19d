# Ring core layout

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

# Extend some lines past their track as open stubs (stage, net, end x from the centre)
# The nodes whose tracks lie near the channel's sides get these, so that every node carries
# about the same length of line in the channel.
set core_reach {
    {1 r1p 3.15} {2 r1p -2.25} {1 r1n -0.45} {2 r1n 1.35}
    {0 r3p -1.35} {3 r3p -3.15} {0 r3n 0.2} {3 r3n 0.2}}

# Find the track x of a ring node
proc core_track {net} {
    set i [lsearch $::core_tracks $net]
    return [expr {[dict get $::core_geo xc] + [lindex $::core_offsets $i]}]
}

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
proc core_mos {kind name x y w l nf} {
    set hx [expr {$nf / 2.0 * ($l + 0.38) + 0.51}]
    set hy [expr {$w / 2.0 + 0.59}]
    device $kind $name [expr {[core_x $x] - $hx}] [expr {[core_y $y] - $hy}] w $w l $l nf $nf m 1 guard 1 \
        viasrc 0 viadrn 0 viagate 0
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
# The pads on the other side are only joined, because a lone pad is under the metal1 minimum area.
proc core_gate {x y w l nf side} {
    set p [expr {$l + 0.38}]
    set lo [expr {ceil(($w / 2.0 + 0.115) / 0.005 - 0.01) * 0.005}]
    set hi [expr {$lo + 0.21}]
    set first [expr {$x + (0.5 - $nf / 2.0) * $p}]
    set last [expr {$x + ($nf / 2.0 - 0.5) * $p}]
    core_rect metal1 [expr {$first - 0.3}] [expr {$y + $side * $lo}] [expr {$last + 0.3}] [expr {$y + $side * $hi}]
    set pad [expr {round(($w / 2.0 + 0.14) / 0.005) * 0.005}]
    set reach [expr {$nf == 1 ? 0.3 : 0.13}]
    core_rect metal1 [expr {$first - $reach}] [expr {$y - $side * $pad}] [expr {$last + $reach}] [expr {$y - $side * ($pad + 0.16)}]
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
    set ysrc [expr {$yc + $side * 0.6}]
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
        core_mos $kind $name $x $yc $w $l $nf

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
        set yg [core_gate $x $yc $w $l $nf $side]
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

    # Run top from the p tail and bot to the n tail
    core_rect metal2 [expr {3.55 - 1.92 - 0.2}] [expr {$ysrc - 0.2}] [expr {14.42 + 0.51 + 0.2}] [expr {$ysrc + 0.2}]
    core_rect metal2 [expr {17.965 + 0.255 - 0.2}] [expr {$ysrc - 0.2}] [expr {26.28 + 0.64 + 0.2}] [expr {$ysrc + 0.2}]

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
            core_stack 1 2 $cx [expr {$core_yg - 3.02}]
            core_stack 1 2 $cx [expr {$core_yg + 3.02}]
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
    set ylow [expr {$core_yg - 1.55}]
    set yhigh [expr {$core_yg + 1.55}]
    core_stack 2 4 16.0 $ylow
    core_rect metal4 15.85 [expr {$ylow - 0.2}] 16.15 [expr {$core_yg + 3.92 + 0.2}]
    core_stack 3 4 16.0 [expr {$core_yg + 3.92}]
    core_stack 2 4 16.7 $yhigh
    core_rect metal4 16.55 [expr {$core_yg - 3.92 - 0.2}] 16.85 [expr {$yhigh + 0.2}]
    core_stack 3 4 16.7 [expr {$core_yg - 3.92}]

    # Run the lines to the tracks and the outputs out to the banks
    foreach net [list $op $on $ip $in] y [list [expr {$core_yg - 3.92}] [expr {$core_yg + 3.92}] \
            [expr {$core_yg - 0.95}] [expr {$core_yg + 0.95}]] kind {out out in in} {
        set xt [core_track $net]
        set xl [expr {$sx * ($xt - $ox)}]
        set end [expr {$xl + 0.2}]
        foreach reach $::core_reach {
            lassign $reach rs rn rx
            if {$rs == $stage && $rn eq $net} {
                set end [expr {$sx * ([dict get $core_geo xc] + $rx - $ox)}]
            }
        }
        set start [expr {$kind eq "out" ? -1.8 : 8.51}]
        set half [expr {$kind eq "out" ? 0.2 : 0.15}]
        core_rect metal3 $start [expr {$y - $half}] $end [expr {$y + $half}]
        core_stack 3 4 $xl $y
    }
}

# Draw one band bank (local y from 0 to 9.2, line entering at 5.28)
# The TopMetal1 strap runs along the bank's outer edge, so the straps of a node pair sit far apart.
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
        core_cap ${name}_$cname $x [expr {0.9 + $l / 2.0}] $w $l
        if {$l + 1.5 < 4.9} {
            core_rect metal5 [expr {$vx - 0.3}] [expr {$l + 1.0}] [expr {$vx + 0.3}] 4.9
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
    core_rect metal5 19.09 1.41 19.71 5.48
    core_rect via5 19.09 1.41 19.71 2.03
    core_rect metal6 1.7 0.9 20.22 2.54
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

    # Run the ring node tracks down to the bottom edge
    set track_top [expr {$top - 5.28 + 0.2}]
    foreach net $core_tracks {
        set x [core_track $net]
        rect metal4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $track_top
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
            rect metal3 $s1 $a [expr {$width - $s1}] $b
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
