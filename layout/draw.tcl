proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# vias with their metal pads
proc via1 {x y} {
    rect m1 [expr {$x-0.13}] [expr {$y-0.2}] [expr {$x+0.13}] [expr {$y+0.2}]
    rect m2 [expr {$x-0.14}] [expr {$y-0.2}] [expr {$x+0.14}] [expr {$y+0.2}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x-0.14}] [expr {$y-0.23}] [expr {$x+0.14}] [expr {$y+0.23}]
    rect m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc ring_via {x1 x2 y} {
    rect m1 [expr {$x1-0.06}] [expr {$y-0.13}] [expr {$x2+0.06}] [expr {$y+0.13}]
    rect m2 [expr {$x1-0.06}] [expr {$y-0.13}] [expr {$x2+0.06}] [expr {$y+0.13}]
    rect via1 $x1 [expr {$y-0.13}] $x2 [expr {$y+0.13}]
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# places a generator cell centred on x, y and returns its box in um
proc place {device name x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set b [box values]
    set scale [cif scale out]
    set dx [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 2.0 * $scale}]
    set dy [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 2.0 * $scale}]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    set b [box values]
    select clear
    return [lmap value $b {expr {$value * $scale}}]
}

proc track_pin {net x} {
    global track_min track_max
    if {![info exists track_min($net)] || $x < $track_min($net)} {set track_min($net) $x}
    if {![info exists track_max($net)] || $x > $track_max($net)} {set track_max($net) $x}
}

# metal2 riser from y0 to the net's track
proc riser {net x y0} {
    global track_y
    set y [expr {[dict get $track_y $net] + 0.25}]
    if {$y > $y0} {
        rect m2 [expr {$x-0.14}] $y0 [expr {$x+0.14}] [expr {$y+0.23}]
    } else {
        rect m2 [expr {$x-0.14}] [expr {$y-0.23}] [expr {$x+0.14}] $y0
    }
    via2 $x $y
    track_pin $net $x
}
