drc off
load termination -silent
snap internal
source [file join [file dirname [info script]] draw.tcl]

# two channels of metal3 tracks, one track a net in each: the lower one for the nmos row below it, the
# upper one for the pmos row and the resistors above it, so that risers from above and below never
# meet. a net used in both is joined between the channels in a column of its own. the legs have
# tracks in the upper channel alone, short and away from the joins, because through their resistors
# every femtofarad on them loads the line's end
set lower_nets {cold trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b}
set upper_nets {cold leg0 leg1 leg2 leg3 vss trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b}
set track_y {}
set y 3.6
foreach net $lower_nets {
    dict set track_y lower.$net $y
    set y [expr {$y + 0.9}]
}
foreach net $upper_nets {
    dict set track_y upper.$net $y
    set y [expr {$y + 0.9}]
}
set channel_top $y
array set track_min {}
array set track_max {}

proc track_pin {track x} {
    global track_min track_max
    if {![info exists track_min($track)] || $x < $track_min($track)} {set track_min($track) $x}
    if {![info exists track_max($track)] || $x > $track_max($track)} {set track_max($track) $x}
}

# metal2 riser from y0 to a track, named channel.net
proc riser {track x y0} {
    global track_y
    set y [expr {[dict get $track_y $track] + 0.25}]
    if {$y > $y0} {
        rect m2 [expr {$x-0.14}] $y0 [expr {$x+0.14}] [expr {$y+0.23}]
    } else {
        rect m2 [expr {$x-0.14}] [expr {$y-0.23}] [expr {$x+0.14}] $y0
    }
    via2 $x $y
    track_pin $track $x
}

set rail_top -3.3
set rail_bottom -4.0

# resistor row above the channels: the 19 fixed units, the legs of bits 1 to 3 and the double
# unit of bit 0, each array closed by a dummy unit at both ends. the legs are shorter by the switch
# resistance, so they take arrays of their own, and all arrays share their upper edge, so that one
# bar joins the hot ends
set unit_pitch 1.89
set row_top [expr {$channel_top + 1.2 + 5.29 + 6.81}]
set x_array 0.0
foreach {name l side units} {
    base 3.5 left {dummy cold cold cold cold cold cold cold cold cold cold cold cold cold cold cold cold cold cold cold dummy}
    trim 2.8 none {dummy leg3 leg3 leg2 leg1 leg2 leg3 leg3 dummy}
    half 6.81 right {dummy leg0 dummy}
} {
    set count [llength $units]
    set width [expr {2.54 + ($count - 1) * $unit_pitch}]
    set height [expr {5.29 + $l}]
    set xc [expr {$x_array + $width / 2}]
    set row_ring [expr {$row_top - $height}]
    set yc [expr {$row_ring + $height / 2}]
    place sky130_fd_pr__res_high_po_1p41 $name $xc $yc l $l nx $count viagt 100
    set low_end [expr {$row_ring + 1.65}]
    set hot_y [expr {$row_top - 1.65}]
    set first_active {}
    for {set k 0} {$k < $count} {incr k} {
        set net [lindex $units $k]
        set x [expr {$x_array + 1.27 + $k * $unit_pitch}]
        if {$net eq "dummy"} {
            # both ends of a dummy on vss, so that it is a shorted unit
            rect m1 [expr {$x - 0.12}] $low_end [expr {$x + 0.12}] $hot_y
            via1 $x $low_end
            riser upper.vss $x $low_end
            continue
        }
        via1 $x $hot_y
        via1 $x $low_end
        riser upper.$net $x $low_end
        if {$first_active eq ""} {set first_active $x}
        set last_active $x
    }
    lappend hot_spans $first_active $last_active

    # ring to vss along its upper side and down the outside of an outer end, clear of the hot bar.
    # an inner array reaches vss along the upper side of the next one
    ring_via [expr {$x_array + 0.3}] [expr {$x_array + $width - 0.3}] $row_top
    if {$side eq "left"} {
        set xtie [expr {$x_array - 0.6}]
        rect m2 [expr {$xtie - 0.14}] [expr {$row_top - 0.13}] [expr {$x_array + 0.5}] [expr {$row_top + 0.13}]
        riser upper.vss $xtie $row_top
    } elseif {$side eq "right"} {
        set xtie [expr {$x_array + $width + 0.6}]
        rect m2 [expr {$x_array + $width - 0.5}] [expr {$row_top - 0.13}] [expr {$xtie + 0.14}] [expr {$row_top + 0.13}]
        riser upper.vss $xtie $row_top
    } else {
        rect m2 [expr {$x_array + $width - 0.5}] [expr {$row_top - 0.13}] [expr {$x_array + $width + 2.5}] [expr {$row_top + 0.13}]
    }
    set x_array [expr {$x_array + $width + 2.0}]
}

# the hot bar carries Rd's whole DC, about 2.1 mA at its pin end at ff_hot, so it is 1.1 um wide for
# the 2.8 mA/um of metal2 at 90 C
rect m2 [expr {[lindex $hot_spans 0] - 0.3}] [expr {$hot_y - 0.65}] [expr {[lindex $hot_spans end] + 0.3}] [expr {$hot_y + 0.45}]
set xresistor_end $x_array

# multi-finger switch rows, both rows centred on the same x, every source finger and the guard
# ring on the cold end. sources and drains take the lower or upper half of every finger, joined
# by a metal2 plate each, and the gates alternate between a strip above and one below the device
proc switch_device {kind name fingers x y drain gate} {
    set ring [expr {$fingers * 0.24 + 0.57}]
    set first [expr {$x - $fingers * 0.24}]
    set last [expr {$x + $fingers * 0.24}]
    set joiner [expr {$x + $ring + 0.58}]
    if {$kind eq "n"} {
        place sky130_fd_pr__nfet_01v8 $name $x $y w 4 l 0.15 nf $fingers viagb 100
        set gate_near 2.16
        set ring_y [expr {$y - 2.785}]
        set source_low 1
        set channel lower
    } else {
        place sky130_fd_pr__pfet_01v8 $name $x $y w 4 l 0.15 nf $fingers viagt 100
        set gate_near 2.205
        set ring_y [expr {$y + 2.83}]
        set source_low 0
        set channel upper
    }
    set low_via [list [expr {$y - 1.9}] [expr {$y - 0.5}]]
    set high_via [list [expr {$y + 0.5}] [expr {$y + 1.9}]]
    set source_via [expr {$source_low ? $low_via : $high_via}]
    set drain_via [expr {$source_low ? $high_via : $low_via}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set xf [expr {$first + $i * 0.48}]
        set span [expr {$i % 2 == 0 ? $source_via : $drain_via}]
        rect m1 [expr {$xf - 0.13}] [expr {[lindex $span 0] - 0.06}] [expr {$xf + 0.13}] [expr {[lindex $span 1] + 0.06}]
        rect via1 [expr {$xf - 0.13}] [lindex $span 0] [expr {$xf + 0.13}] [lindex $span 1]
    }
    foreach span [list $source_via $drain_via] {
        rect m2 [expr {$first - 0.15}] [expr {[lindex $span 0] - 0.06}] [expr {$last + 0.15}] [expr {[lindex $span 1] + 0.06}]
    }

    # sources to the ring, and the ring out past its left side to the cold track
    ring_via [expr {$x - $ring + 0.3}] [expr {$x + $ring - 0.3}] $ring_y
    set plate_edge [expr {$source_low ? [lindex $source_via 0] - 0.06 : [lindex $source_via 1] + 0.06}]
    rect m2 [expr {$first - 0.15}] $ring_y [expr {$last + 0.15}] $plate_edge
    set xtie [expr {$x - $ring - 0.45}]
    rect m2 [expr {$xtie - 0.14}] [expr {$ring_y - 0.13}] [expr {$x - $ring + 0.3}] [expr {$ring_y + 0.13}]
    riser $channel.cold $xtie $ring_y

    # gate strips, joined on the right outside the ring
    set outer [expr {$gate_near + 0.23}]
    set top_start [expr {$first + 0.48 + 0.24 - 0.145}]
    set bottom_start [expr {$first + 0.24 - 0.145}]
    rect m1 $top_start [expr {$y + $gate_near}] [expr {$joiner + 0.15}] [expr {$y + $outer}]
    rect m1 $bottom_start [expr {$y - $outer}] [expr {$joiner + 0.15}] [expr {$y - $gate_near}]
    rect m1 [expr {$joiner - 0.15}] [expr {$y - $outer}] [expr {$joiner + 0.15}] [expr {$y + $outer}]
    set gy [expr {$kind eq "n" ? $y + $gate_near + 0.115 : $y - $gate_near - 0.115}]
    via1 $joiner $gy
    riser $channel.$gate $joiner $gy
    return [expr {$x + $ring}]
}

# the switches, leg 0 nearest its unit so that the legs' tracks stay short
set p_row [expr {$channel_top + 3.9}]
set x [expr {$xresistor_end + 1.5}]
set xswitch_start $x
foreach {bit fingers} {0 2 1 4 2 8 3 16} {
    set ring [expr {$fingers * 0.24 + 0.57}]
    set x [expr {$x + $ring + 1.8}]
    switch_device n nswitch$bit $fingers $x 0.0 leg$bit trim$bit
    switch_device p pswitch$bit $fingers $x $p_row leg$bit trim${bit}_b

    # the two drain plates joined straight through both channels, tapped at the leg's track
    rect m2 [expr {$x - 0.14}] 1.9 [expr {$x + 0.14}] [expr {$p_row - 1.9}]
    via2 $x [expr {[dict get $track_y upper.leg$bit] + 0.25}]
    track_pin upper.leg$bit $x
    set x [expr {$x + $ring}]
}
set xswitch_end $x

# deep n-well under the nmos switches, its n-well ring tied to the cold end at its left side
set dn_left [expr {$xswitch_start - 1.0}]
set dn_right [expr {$xswitch_end + 2.0}]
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
riser lower.cold $tap_x 0.3

# joins between the channels, one column a net, and vss from the nmos rail to the upper channel
set x [expr {$xswitch_end + 3.0}]
foreach net {cold trim0 trim1 trim2 trim3 trim0_b trim1_b trim2_b trim3_b} {
    set low [expr {[dict get $track_y lower.$net] + 0.25}]
    via2 $x $low
    track_pin lower.$net $x
    riser upper.$net $x $low
    set x [expr {$x + 0.6}]
}
riser upper.vss $x $rail_top
set xjoin_end [expr {$x + 0.5}]

# pmos switches' n-well, on the cold end through their rings
rect nwell [expr {$xswitch_start - 0.2}] [expr {$p_row - 3.2}] [expr {$xswitch_end + 1.0}] [expr {$p_row + 3.2}]

# inverters after the switches: the nmos over the substrate on vss, the pmos in an n-well of its own on vdd
proc nmos {name w source drain gate x} {
    global rail_top
    set ring 0.79
    set h [expr {$w / 2.0}]
    set xd [expr {$x - 0.22}]
    set xs [expr {$x + 0.22}]
    set gx [expr {$x + $ring + 0.45}]
    set ry [expr {-$h - 0.785}]
    place sky130_fd_pr__nfet_01v8 $name $x 0.0 w $w l 0.15 nf 1 viagb 100
    via1 $xd [expr {$h - 0.25}]
    riser lower.$drain $xd [expr {$h - 0.25}]
    via1 $xs [expr {-$h + 0.25}]
    ring_via [expr {$x - $ring + 0.3}] [expr {$x + $ring - 0.3}] $ry
    rect m2 [expr {$xs - 0.14}] $ry [expr {$xs + 0.14}] [expr {-$h + 0.25}]
    rect m2 [expr {$x - 0.3}] $rail_top [expr {$x + 0.3}] $ry
    set gy [expr {$h + 0.275}]
    rect m1 [expr {$x - 0.3}] [expr {-$gy - 0.115}] [expr {$x + 0.3}] [expr {-$gy + 0.115}]
    rect m1 [expr {$x - 0.145}] [expr {$gy - 0.115}] [expr {$gx + 0.15}] [expr {$gy + 0.115}]
    via1 $gx $gy
    riser lower.$gate $gx $gy
}

proc pmos {name w source drain gate x} {
    global p_row
    set ring 0.79
    set h [expr {$w / 2.0}]
    set xd [expr {$x - 0.22}]
    set xs [expr {$x + 0.22}]
    set gx [expr {$x + $ring + 0.45}]
    set ty [expr {$p_row + $h + 0.83}]
    place sky130_fd_pr__pfet_01v8 $name $x $p_row w $w l 0.15 nf 1 viagt 100
    set low [expr {$p_row - $h + 0.25}]
    via1 $xd $low
    riser upper.$drain $xd $low
    ring_via [expr {$x - $ring + 0.3}] [expr {$x + $ring - 0.3}] $ty
    rect m1 [expr {$x - 0.3}] [expr {$p_row + $h + 0.205}] [expr {$x + 0.3}] [expr {$p_row + $h + 0.435}]
    via1 $xs [expr {$p_row + $h - 0.25}]
    rect m2 [expr {$xs - 0.14}] [expr {$p_row + $h - 0.25}] [expr {$xs + 0.14}] [expr {$p_row + 0.7}]
    rect m2 [expr {$x - 0.3}] [expr {$p_row + 0.6}] [expr {$x + 0.3}] $ty
    set gy [expr {$p_row - $h - 0.32}]
    rect m1 [expr {$x - 0.145}] [expr {$gy - 0.115}] [expr {$gx + 0.15}] [expr {$gy + 0.115}]
    via1 $gx $gy
    riser upper.$gate $gx $gy
}

set xinverter_start [expr {$xjoin_end + 3.0}]
set x $xinverter_start
foreach bit {0 1 2 3} {
    nmos ninv$bit 1 vss trim${bit}_b trim$bit $x
    pmos pinv$bit 2 vdd trim${bit}_b trim$bit $x
    set x [expr {$x + 2.93}]
}
set xinverter_end [expr {$x - 2.93}]
rect m2 [expr {$xresistor_end}] $rail_bottom [expr {$xinverter_end + 1.3}] $rail_top
rect nwell [expr {$xinverter_start - 1.3}] [expr {$p_row - 2.2}] [expr {$xinverter_end + 1.3}] [expr {$p_row + 2.2}]
rect m2 [expr {$xinverter_start - 1.2}] [expr {$p_row + 0.6}] [expr {$xinverter_end + 1.2}] [expr {$p_row + 2.2}]

# channel tracks
foreach {track y} $track_y {
    if {[info exists track_min($track)]} {
        rect m3 [expr {$track_min($track) - 0.3}] $y [expr {$track_max($track) + 0.3}] [expr {$y + 0.5}]
    }
}
foreach net {trim0 trim1 trim2 trim3} {
    pin $net m3 [expr {$track_max(lower.$net) + 0.26}] [expr {[dict get $track_y lower.$net] + 0.25}]
}

# cold on the upper channel, where the fixed units and the pmos switches bring in Rd's DC. from the
# lower channel it would cross the single via2 of the join column
pin cold m3 [expr {$track_max(upper.cold) + 0.26}] [expr {[dict get $track_y upper.cold] + 0.25}]
pin hot m2 [lindex $hot_spans 0] $hot_y
pin vss m2 [expr {$xinverter_end + 1.0}] [expr {($rail_bottom + $rail_top) / 2}]
pin vdd m2 [expr {$xinverter_end + 1.0}] [expr {$p_row + 1.8}]

select top cell
port makeall
gds write build/layout/termination.gds
quit -noprompt
