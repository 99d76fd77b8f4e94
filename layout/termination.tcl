drc off
load termination -silent
snap internal

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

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

# via1 along a guard ring side that the generator covers with metal1
proc ring_via {x1 x2 y} {
    rect m1 [expr {$x1-0.06}] [expr {$y-0.13}] [expr {$x2+0.06}] [expr {$y+0.13}]
    rect m2 [expr {$x1-0.06}] [expr {$y-0.13}] [expr {$x2+0.06}] [expr {$y+0.13}]
    rect via1 $x1 [expr {$y-0.13}] $x2 [expr {$y+0.13}]
}

# a generator cell centred on x, y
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
    select clear
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# channel tracks, metal3, one a net
set nets {cold leg0 leg1 leg2 vss trim0 trim1 trim2 trim0_b trim1_b trim2_b}
set track_y {}
set y 3.6
foreach net $nets {
    dict set track_y $net $y
    set y [expr {$y + 0.9}]
}
set channel_top $y
array set track_min {}
array set track_max {}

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

set rail_top -3.3
set rail_bottom -4.0

# resistor row above the channel: the 18 units and the three legs, each array closed by a dummy
# unit at both ends. the legs sit in their own array because they are shorter by the switch
# resistance, and both arrays share their upper edge, so that one bar joins the hot ends
set unit_pitch 1.89
set row_top [expr {$channel_top + 1.2 + 5.29 + 3.5}]
set hot_y {}
set x_array 0.0
foreach {name l side units} {
    base 3.5 left {dummy cold cold cold cold cold cold cold cold cold cold cold cold cold cold cold cold cold cold dummy}
    trim 2.8 right {dummy leg2 leg2 leg1 leg0 leg1 leg2 leg2 dummy}
} {
    set count [llength $units]
    set width [expr {2.54 + ($count - 1) * $unit_pitch}]
    set height [expr {5.29 + $l}]
    set xc [expr {$x_array + $width / 2}]
    set row_ring [expr {$row_top - $height}]
    set yc [expr {$row_ring + $height / 2}]
    place sky130_fd_pr__res_high_po_1p41 $name $xc $yc l $l nx $count viagt 100
    set low_end [expr {$row_ring + 1.65}]
    set high_end [expr {$row_ring + $height - 1.65}]
    set top_ring [expr {$row_ring + $height}]
    set hot_y [expr {$high_end}]
    set first_active {}
    for {set k 0} {$k < $count} {incr k} {
        set net [lindex $units $k]
        set x [expr {$x_array + 1.27 + $k * $unit_pitch}]
        if {$net eq "dummy"} {
            # both ends of a dummy on vss, so that it is a shorted unit
            rect m1 [expr {$x - 0.12}] $low_end [expr {$x + 0.12}] $high_end
            via1 $x $low_end
            riser vss $x $low_end
            continue
        }
        via1 $x $high_end
        via1 $x $low_end
        riser $net $x $low_end
        if {$first_active eq ""} {set first_active $x}
        set last_active $x
    }
    rect m2 [expr {$first_active - 0.3}] [expr {$high_end - 0.25}] [expr {$last_active + 0.3}] [expr {$high_end + 0.25}]
    lappend hot_spans $first_active $last_active

    # ring to vss along its upper side and down the outside of its outer end, clear of the hot bar
    ring_via [expr {$x_array + 0.3}] [expr {$x_array + $width - 0.3}] $top_ring
    if {$side eq "left"} {
        set xtie [expr {$x_array - 0.6}]
        rect m2 [expr {$xtie - 0.14}] [expr {$top_ring - 0.13}] [expr {$x_array + 0.5}] [expr {$top_ring + 0.13}]
    } else {
        set xtie [expr {$x_array + $width + 0.6}]
        rect m2 [expr {$x_array + $width - 0.5}] [expr {$top_ring - 0.13}] [expr {$xtie + 0.14}] [expr {$top_ring + 0.13}]
    }
    riser vss $xtie $top_ring
    set x_array [expr {$x_array + $width + 2.0}]
}
rect m2 [expr {[lindex $hot_spans 0] - 0.3}] [expr {$hot_y - 0.25}] [expr {[lindex $hot_spans end] + 0.3}] [expr {$hot_y + 0.25}]
set xresistor_end $x_array

# a single finger below the channel: drain and gate rise to their tracks, and the source either
# drops to the vss rail or, with the ring, rises outside the ring to its track
proc nmos {name w source drain gate x body} {
    global rail_top
    set p 0.44
    set ring 0.79
    set h [expr {$w / 2.0}]
    set xd [expr {$x - $p / 2}]
    set xs [expr {$x + $p / 2}]
    set gx [expr {$x + $ring + 0.45}]
    set ry [expr {-$h - 0.785}]
    place sky130_fd_pr__nfet_01v8 $name $x 0.0 w $w l 0.15 nf 1 viagb 100
    via1 $xd [expr {$h - 0.25}]
    riser $drain $xd [expr {$h - 0.25}]
    via1 $xs [expr {-$h + 0.25}]
    ring_via [expr {$x - $ring + 0.3}] [expr {$x + $ring - 0.3}] $ry
    rect m2 [expr {$xs - 0.14}] $ry [expr {$xs + 0.14}] [expr {-$h + 0.25}]
    if {$body eq "vss"} {
        rect m2 [expr {$x - 0.3}] $rail_top [expr {$x + 0.3}] $ry
    } else {
        set xtie [expr {$x - $ring - 0.45}]
        rect m2 [expr {$xtie - 0.14}] [expr {$ry - 0.13}] [expr {$x - $ring + 0.3}] [expr {$ry + 0.13}]
        riser $body $xtie $ry
    }
    set gy [expr {$h + 0.275}]
    rect m1 [expr {$x - 0.3}] [expr {-$gy - 0.115}] [expr {$x + 0.3}] [expr {-$gy + 0.115}]
    rect m1 [expr {$x - 0.145}] [expr {$gy - 0.115}] [expr {$gx + 0.15}] [expr {$gy + 0.115}]
    via1 $gx $gy
    riser $gate $gx $gy
}

# inverters' nmos on vss
set x [expr {$xresistor_end + 1.5}]
foreach bit {0 1 2} {
    nmos ninv$bit 1 vss trim${bit}_b trim$bit $x vss
    set x [expr {$x + 2.93}]
}
set xrail_end [expr {$x - 2.93 + 1.3}]
rect m2 [expr {$xresistor_end + 0.2}] $rail_bottom $xrail_end $rail_top
via2 [expr {$xresistor_end + 0.5}] [expr {[dict get $track_y vss] + 0.25}]
rect m2 [expr {$xresistor_end + 0.36}] $rail_top [expr {$xresistor_end + 0.64}] [expr {[dict get $track_y vss] + 0.25}]
track_pin vss [expr {$xresistor_end + 0.5}]

# switch nmos fingers in their own p-well over deep n-well, bodies and sources on the cold end
set xswitch_start [expr {$x + 3.5}]
set x $xswitch_start
foreach {bit fingers} {0 4 1 8 2 16} {
    for {set i 1} {$i <= $fingers} {incr i} {
        nmos nswitch${bit}_$i 4 cold leg$bit trim$bit $x cold
        set x [expr {$x + 2.93}]
    }
}
set xswitch_end [expr {$x - 2.93}]

# deep n-well under the switches, its n-well ring tied to the cold end at its left side
set dn_left [expr {$xswitch_start - 0.79 - 2.6}]
set dn_right [expr {$xswitch_end + 0.79 + 2.6}]
set dn_bottom -5.4
set dn_top 5.4
rect dnwell $dn_left $dn_bottom $dn_right $dn_top
rect nwell [expr {$dn_left - 0.4}] [expr {$dn_bottom - 0.4}] [expr {$dn_right + 0.4}] [expr {$dn_bottom + 1.03}]
rect nwell [expr {$dn_left - 0.4}] [expr {$dn_top - 1.03}] [expr {$dn_right + 0.4}] [expr {$dn_top + 0.4}]
rect nwell [expr {$dn_left - 0.4}] [expr {$dn_bottom - 0.4}] [expr {$dn_left + 1.03}] [expr {$dn_top + 0.4}]
rect nwell [expr {$dn_right - 1.03}] [expr {$dn_bottom - 0.4}] [expr {$dn_right + 0.4}] [expr {$dn_top + 0.4}]
rect pwell [expr {$dn_left + 1.03}] [expr {$dn_bottom + 1.03}] [expr {$dn_right - 1.03}] [expr {$dn_top - 1.03}]
set tap_x [expr {$dn_left + 0.315}]
rect nsubdiff [expr {$tap_x - 0.25}] -1.0 [expr {$tap_x + 0.25}] 1.0
rect nsubdiffcont [expr {$tap_x - 0.085}] -0.8 [expr {$tap_x + 0.085}] 0.8
rect locali [expr {$tap_x - 0.17}] -0.9 [expr {$tap_x + 0.17}] 0.9
rect viali [expr {$tap_x - 0.085}] -0.7 [expr {$tap_x + 0.085}] 0.7
rect m1 [expr {$tap_x - 0.17}] -0.8 [expr {$tap_x + 0.17}] 0.8
via1 $tap_x 0.3
riser cold $tap_x 0.3

# pmos row above the channel, after the nmos row
set p_row [expr {$channel_top + 3.9}]
proc pmos {name w source drain gate x} {
    global p_row
    set p 0.44
    set ring 0.79
    set h [expr {$w / 2.0}]
    set xd [expr {$x - $p / 2}]
    set xs [expr {$x + $p / 2}]
    set gx [expr {$x + $ring + 0.45}]
    set ty [expr {$p_row + $h + 0.83}]
    place sky130_fd_pr__pfet_01v8 $name $x $p_row w $w l 0.15 nf 1 viagt 100
    set low [expr {$p_row - $h + 0.25}]
    via1 $xd $low
    riser $drain $xd $low
    ring_via [expr {$x - $ring + 0.3}] [expr {$x + $ring - 0.3}] $ty
    rect m1 [expr {$x - 0.3}] [expr {$p_row + $h + 0.205}] [expr {$x + 0.3}] [expr {$p_row + $h + 0.435}]
    if {$source eq "vdd"} {
        via1 $xs [expr {$p_row + $h - 0.25}]
        rect m2 [expr {$xs - 0.14}] [expr {$p_row + $h - 0.25}] [expr {$xs + 0.14}] [expr {$p_row + 0.7}]
        rect m2 [expr {$x - 0.3}] [expr {$p_row + 0.6}] [expr {$x + 0.3}] $ty
    } else {
        # source and ring both on the source net, the ring reached outside its left side
        via1 $xs $low
        riser $source $xs $low
        set xtie [expr {$x - $ring - 0.45}]
        rect m2 [expr {$xtie - 0.14}] [expr {$ty - 0.13}] [expr {$x - $ring + 0.3}] [expr {$ty + 0.13}]
        riser $source $xtie $ty
    }
    set gy [expr {$p_row - $h - 0.32}]
    rect m1 [expr {$x - 0.145}] [expr {$gy - 0.115}] [expr {$gx + 0.15}] [expr {$gy + 0.115}]
    via1 $gx $gy
    riser $gate $gx $gy
}

# switch pmos fingers, n-well on the cold end
set xpswitch_start [expr {$dn_right + 3.0}]
set x $xpswitch_start
foreach {bit fingers} {0 4 1 8 2 16} {
    for {set i 1} {$i <= $fingers} {incr i} {
        pmos pswitch${bit}_$i 4 cold leg$bit trim${bit}_b $x
        set x [expr {$x + 2.93}]
    }
}
set xpswitch_end [expr {$x - 2.93}]
rect nwell [expr {$xpswitch_start - 1.3}] [expr {$p_row - 3.2}] [expr {$xpswitch_end + 1.3}] [expr {$p_row + 3.2}]

# inverters' pmos in an n-well of their own on vdd
set xpinv_start [expr {$xpswitch_end + 6.0}]
set x $xpinv_start
foreach bit {0 1 2} {
    pmos pinv$bit 2 vdd trim${bit}_b trim$bit $x
    set x [expr {$x + 2.93}]
}
set xpinv_end [expr {$x - 2.93}]
rect nwell [expr {$xpinv_start - 1.3}] [expr {$p_row - 2.2}] [expr {$xpinv_end + 1.3}] [expr {$p_row + 2.2}]
rect m2 [expr {$xpinv_start - 1.2}] [expr {$p_row + 0.6}] [expr {$xpinv_end + 1.2}] [expr {$p_row + 2.2}]

# channel tracks
foreach {net y} $track_y {
    rect m3 [expr {$track_min($net) - 0.3}] $y [expr {$track_max($net) + 0.3}] [expr {$y + 0.5}]
}
foreach net {cold trim0 trim1 trim2} {
    pin $net m3 [expr {$track_max($net) + 0.26}] [expr {[dict get $track_y $net] + 0.25}]
}
pin hot m2 [expr {[lindex $hot_spans 0]}] $hot_y
pin vss m2 [expr {$xresistor_end + 0.5}] [expr {($rail_bottom + $rail_top) / 2}]
pin vdd m2 [expr {$xpinv_start}] [expr {$p_row + 1.8}]

select top cell
port makeall
gds write build/layout/termination.gds
quit -noprompt
