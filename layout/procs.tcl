# Layout procedures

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
