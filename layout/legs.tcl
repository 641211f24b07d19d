# Compensation legs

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
