drc off
load distamp_core -silent
snap internal
source [file join [file dirname [info script]] draw.tcl]

proc via3 {x y} {
    rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect m4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# via1 strips along a finger or a guard ring, returning the cuts
proc finger_via {x y1 y2} {
    rect m1 [expr {$x-0.13}] [expr {$y1-0.06}] [expr {$x+0.13}] [expr {$y2+0.06}]
    return [cut_area via1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2]
}

# a p-tap ring's bottom side down to a vss metal2 level at y_low; the ring must carry metal1 there (viagb)
proc ring_tie {x y_ring y_low} {
    via1 $x $y_ring
    rect m2 [expr {$x-0.14}] $y_low [expr {$x+0.14}] [expr {$y_ring+0.2}]
}

# cuts that Magic's GDS output puts in a contact area, from the squares-grid rules of the kit's tech file
set cut_rule {mcon {0 0.17 0.19} via1 {0.055 0.15 0.17} via2 {0.04 0.2 0.2} via3 {0.06 0.2 0.2} via4 {0.19 0.8 0.8}}

proc cuts {layer width height} {
    global cut_rule
    lassign [dict get $cut_rule $layer] border size space
    set across [expr {int(floor(($width - 2 * $border + $space) / ($size + $space) + 1e-6))}]
    set along [expr {int(floor(($height - 2 * $border + $space) / ($size + $space) + 1e-6))}]
    return [expr {max($across, 0) * max($along, 0)}]
}

# paints a contact area and returns its cut count
proc cut_area {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    return [cuts $layer [expr {abs($x2 - $x1)}] [expr {abs($y2 - $y1)}]]
}

set report {}
proc note {args} {
    global report
    lappend report [join $args]
}

# finger pitch of the kit's generator at w = 4
proc pitch {l nf} {
    if {$nf > 1 && $l < 0.19} {return 0.48}
    return [expr {$l + 0.29}]
}

# channel tracks in the bias block, metal3
# holdfull and holdlow share the heights of lstack and lfoot, which end before the hold devices begin
set track_y {lp_bar 2.7 refdrain 3.6 fold 4.5 iref 5.4 bias_en 6.3 bias_off 7.2 pgate 8.1 vgb 9.0
    lvcas 9.9 icas 10.8 lstack 11.7 lfoot 12.6 holdtop 13.5 holddrain 14.4 holdfull 11.7 holdlow 12.6
    pswitched 15.3 lp_en 16.15 lp_off 17.0 lp 17.85}
array set track_min {}
array set track_max {}

# strips of 4 um fingers at l = 0.15: the generator's finger pitch, the gate's distance from the strip's
# outer diffusion edge, and the guard ring's outer half width over the fingers
set pitch 0.48
set edge 0.31
proc ring_half {fingers} {expr {$fingers * 0.24 + 0.655}}
proc terminal {x fingers k} {expr {$x + ($k - $fingers / 2.0) * 0.48}}
proc finger {x fingers f} {expr {$x + ($f - $fingers / 2.0 + 0.5) * 0.48}}

# every strip carries one dummy gate at each end, in the same diffusion. Gates alternate their contacts
# between the bottom and the top, so the dummy at the left end has its contact at the bottom and the one
# at the right end at the top. Both dummy gates and both outer terminals join the guard ring on local
# interconnect, which keeps them clear of the gate bars: the bottom bar leaves to the right and the top
# bar to the left
proc dummy_ties {x y fingers} {
    set half [ring_half $fingers]
    set first [terminal $x $fingers 0]
    set last [terminal $x $fingers $fingers]
    rect li [expr {$x - $half + 0.05}] [expr {$y - 0.3}] [expr {$first + 0.085}] [expr {$y + 0.3}]
    rect li [expr {$last - 0.085}] [expr {$y - 0.3}] [expr {$x + $half - 0.05}] [expr {$y + 0.3}]
    set left [finger $x $fingers 0]
    set right [finger $x $fingers [expr {$fingers - 1}]]
    rect li [expr {$left - 0.165}] [expr {$y - 2.8}] [expr {$left + 0.165}] [expr {$y - 2.25}]
    rect li [expr {$right - 0.165}] [expr {$y + 2.25}] [expr {$right + 0.165}] [expr {$y + 2.8}]

    # the dummies' own gate pads are under the minimum metal1 area
    rect m1 [expr {$left - 0.2}] [expr {$y - 2.39}] [expr {$left + 0.2}] [expr {$y - 2.16}]
    rect m1 [expr {$right - 0.2}] [expr {$y + 2.16}] [expr {$right + 0.2}] [expr {$y + 2.39}]
}

# gate bars over the fingers from skip on, the bottom one out to x_right and the top one out to x_left.
# skip 2 leaves out the dummies of a strip whose dummy gates are tied to the guard ring
proc gate_bars {x y fingers x_left x_right {skip 2}} {
    set bottom_first [finger $x $fingers $skip]
    set top_last [finger $x $fingers [expr {$fingers - 1 - $skip}]]
    rect m1 [expr {$bottom_first - 0.145}] [expr {$y - 2.39}] [expr {$x_right + 0.15}] [expr {$y - 2.16}]
    rect m1 [expr {$x_left - 0.15}] [expr {$y + 2.16}] [expr {$top_last + 0.145}] [expr {$y + 2.39}]
}

# terminal vias of a stacked pair: the lower device's odd terminals at its lower half, even ones at its
# upper half, and the upper device's odd terminals at its lower half, even ones at its upper half.
# Returns the cuts of the three paths: source, middle and drain
proc pair_vias {x fingers} {
    global row_a row_b
    set source 0
    set middle_low 0
    set middle_high 0
    set drain 0
    for {set k 1} {$k < $fingers} {incr k} {
        set xt [terminal $x $fingers $k]
        if {$k % 2} {
            incr source [finger_via $xt [expr {$row_a - 1.9}] [expr {$row_a - 0.5}]]
            incr middle_high [finger_via $xt [expr {$row_b - 1.9}] [expr {$row_b - 0.5}]]
        } else {
            incr middle_low [finger_via $xt [expr {$row_a + 0.5}] [expr {$row_a + 1.9}]]
            incr drain [finger_via $xt [expr {$row_b + 0.5}] [expr {$row_b + 1.9}]]
        }
    }
    return [list $source [expr {min($middle_low, $middle_high)}] $drain]
}

# terminal vias of a steering strip: odd terminals on the middle node at the lower half, even ones on
# vdd at the upper half. Returns the cuts of the two paths
proc steer_vias {x y fingers} {
    set middle 0
    set drain 0
    for {set k 1} {$k < $fingers} {incr k} {
        set xt [terminal $x $fingers $k]
        if {$k % 2} {
            incr middle [finger_via $xt [expr {$y - 1.9}] [expr {$y - 0.5}]]
        } else {
            incr drain [finger_via $xt [expr {$y + 0.5}] [expr {$y + 1.9}]]
        }
    }
    return [list $middle $drain]
}

# terminal vias of a replica group. Its dummy gates are on the group's own gate nets, vgb below and lvcas
# above, with every dummy terminal on the strip's end source (vss below, the middle node above), so
# that each dummy is shorted. Odd terminals are sources; the even dummy terminals get metal1 down to
# the source half
proc replica_vias {x} {
    global row_a row_b replica_fingers replica_dummies
    for {set k 0} {$k <= $replica_fingers} {incr k} {
        set xt [terminal $x $replica_fingers $k]
        set active [expr {$k > $replica_dummies && $k < $replica_fingers - $replica_dummies}]
        if {$k % 2 == 0 && !$active} {
            foreach y [list $row_a $row_b] {
                rect m1 [expr {$xt - 0.115}] [expr {$y - 1.915}] [expr {$xt + 0.115}] [expr {$y + 1.915}]
            }
        }
        if {$k % 2 || !$active} {
            finger_via $xt [expr {$row_a - 1.9}] [expr {$row_a - 0.5}]
            finger_via $xt [expr {$row_b - 1.9}] [expr {$row_b - 0.5}]
        } else {
            finger_via $xt [expr {$row_a + 0.5}] [expr {$row_a + 1.9}]
            finger_via $xt [expr {$row_b + 0.5}] [expr {$row_b + 1.9}]
        }
    }
}

set row_a 0.0
set row_b 5.57
set row_c 15.3
set top 24.5
set column_pitch 102.0
set cell_offset 18.9
set gate_y 3.9

# vss strap, metal3 to metal5 under the whole row
set strap_low -15.0
set strap_high -4.9
set bottom [expr {$strap_low - 0.4}]

# gain row trunks, metal2
set vgb_trunk {9.0 9.5}
set sense_trunk {8.0 8.4}
set lvcas_trunk {9.9 10.4}
set vcas_trunk {11.0 11.6}
set vsteer_trunk {12.2 12.8}

# vdd strap for the steering drains, metal4 over the whole row
set vdd_strap {19.5 24.0}

# metal1 only over the half of each terminal that carries its vias, which halves the drain taps'
# coupling to the cascode node. The sources of the lower devices are contacted over their whole height,
# which takes the resistance that Magic extracts in series with each finger's source from 63 to 44 ohm
set half_metal {viadrn -45 viasrc +45}
set source_metal {viadrn -45 viasrc 100}
set cell_fingers 42
# the replica's strips carry nine dummy gates at each end, so that the mean of the kit's stress term over
# its four active fingers comes within 4% of the cells'
set replica_dummies 9
set replica_fingers [expr {4 + 2 * $replica_dummies}]
set replica_half [ring_half $replica_fingers]

# gain cells and replica groups
set strap_fields {}
set vss_pins {}
for {set k 0} {$k < 4} {incr k} {
    set n [expr {$k + 1}]
    set xr [expr {$k * $column_pitch}]
    set xc [expr {$xr + $cell_offset}]
    set xres [expr {$xc + 15.7}]
    set xstack [expr {$xres + 4.0}]
    set xmim [expr {$xstack + 12.6}]
    set xres2 [expr {$xmim + 15.3}]
    set xstack2 [expr {$xres2 + 4.0}]
    set xmim2 [expr {$xstack2 + 12.6}]
    set fingers $cell_fingers
    set half [ring_half $fingers]

    place sky130_fd_pr__nfet_01v8 replica$n $xr $row_a w 4 l 0.15 nf $replica_fingers viagb 100 {*}$source_metal
    place sky130_fd_pr__nfet_01v8 repcas$n $xr $row_b w 4 l 0.15 nf $replica_fingers {*}$half_metal
    place sky130_fd_pr__nfet_01v8 common$n $xc $row_a w 4 l 0.15 nf $fingers viagb 100 {*}$source_metal
    place sky130_fd_pr__nfet_01v8 cascode$n $xc $row_b w 4 l 0.15 nf $fingers {*}$half_metal
    set damp [place sky130_fd_pr__res_high_po_5p73 damp$n $xres $row_b l 2.33 viagb 100]
    set mim [place sky130_fd_pr__cap_mim_m3_1 gatecap$n $xmim 5.7 w 20 l 20]
    place sky130_fd_pr__nfet_01v8 steer$n $xc $row_c w 4 l 0.15 nf $fingers viagt 100 {*}$half_metal
    set damp2 [place sky130_fd_pr__res_high_po_5p73 steerdamp$n $xres2 $row_b l 2.33 viagb 100]
    set mim2 [place sky130_fd_pr__cap_mim_m3_1 steercap$n $xmim2 5.7 w 20 l 20]
    dummy_ties $xc $row_a $fingers
    dummy_ties $xc $row_b $fingers
    dummy_ties $xc $row_c $fingers

    # replica group: terminals, the middle node and the drain to the vgb trunk
    replica_vias $xr
    set outer [expr {[terminal $xr $replica_fingers 0] - 0.14}]
    rect m2 $outer [expr {$row_a + 0.3}] [expr {2 * $xr - $outer}] [expr {$row_b - 0.3}]
    set outer [expr {[terminal $xr $replica_fingers $replica_dummies] - 0.14}]
    rect m2 $outer [expr {$row_b + 0.3}] [expr {2 * $xr - $outer}] [expr {$row_b + 1.9}]
    rect m2 [expr {$xr - 0.5}] [expr {$row_b + 0.3}] [expr {$xr + 0.5}] 7.8
    rect m3 [expr {$xr - 0.45}] 7.3 [expr {$xr + 0.45}] 9.5
    set jumper_cuts [cut_area via2 [expr {$xr - 0.35}] 7.35 [expr {$xr + 0.35}] 7.75]
    cut_area via2 [expr {$xr - 0.35}] 9.05 [expr {$xr + 0.35}] 9.45

    # replica gates: both bars of the lower device rise on metal2 to the vgb sense trunk, both of the
    # upper device on metal1 to lvcas
    set x_vgb_left [expr {$xr - $replica_half - 0.45}]
    set x_vgb_right [expr {$xr + $replica_half + 0.45}]
    set x_lvcas_left [expr {$xr - $replica_half - 1.05}]
    set x_lvcas_right [expr {$xr + $replica_half + 1.05}]
    gate_bars $xr $row_a $replica_fingers $x_vgb_left $x_vgb_right 0
    gate_bars $xr $row_b $replica_fingers $x_lvcas_left $x_lvcas_right 0
    foreach x [list $x_vgb_left $x_vgb_right] y [list [expr {$row_a + 2.275}] [expr {$row_a - 2.275}]] {
        via1 $x $y
        rect m2 [expr {$x - 0.14}] [expr {$y - 0.2}] [expr {$x + 0.14}] [lindex $sense_trunk 1]
    }
    foreach x [list $x_lvcas_left $x_lvcas_right] y [list [expr {$row_b + 2.16}] [expr {$row_b - 2.39}]] {
        rect m1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [lindex $lvcas_trunk 1]
        via1 $x [expr {[lindex $lvcas_trunk 0] + 0.25}]
    }

    # cell terminals, the middle node and the drain collector
    lassign [pair_vias $xc $fingers] source_cuts middle_cuts drain_cuts
    set outer [expr {[terminal $xc $fingers 1] - 0.14}]
    rect m2 $outer [expr {$row_a + 0.3}] [expr {2 * $xc - $outer}] [expr {$row_b - 0.3}]
    set middle_width [expr {2 * ($xc - $outer)}]
    set outer [expr {[terminal $xc $fingers 2] - 0.14}]
    rect m2 $outer [expr {$row_b + 0.3}] [expr {2 * $xc - $outer}] [expr {$row_b + 1.9}]
    set collector_height 1.6

    # drain tap
    set tap_cuts [cut_area via2 [expr {$xc - 1.1}] [expr {$row_b + 0.45}] [expr {$xc + 1.1}] [expr {$row_b + 1.75}]]
    set tap_width 2.4
    rect m3 [expr {$xc - $tap_width / 2}] [expr {$row_b + 0.3}] [expr {$xc + $tap_width / 2}] $top
    pin d$n m3 $xc [expr {$top - 0.2}]

    # gate tap: the top bar loops round the lower device's guard ring to meet the bottom bar
    set x_gate_left [expr {$xc - $half - 0.45}]
    set x_gate_right [expr {$xc + $half + 0.45}]
    gate_bars $xc $row_a $fingers $x_gate_left $x_gate_right
    rect m1 [expr {$x_gate_left - 0.15}] [expr {$row_a - 3.45}] [expr {$x_gate_left + 0.15}] [expr {$row_a + 2.39}]
    rect m1 [expr {$x_gate_left - 0.15}] [expr {$row_a - 3.45}] [expr {$x_gate_right + 0.15}] [expr {$row_a - 3.15}]
    rect m1 [expr {$x_gate_right - 0.15}] $bottom [expr {$x_gate_right + 0.15}] [expr {$row_a - 2.16}]
    pin g$n m1 $x_gate_right [expr {$bottom + 0.2}]

    # cascode gate: the top bar loops over the upper guard ring, then on to the damping resistor and
    # the capacitor
    gate_bars $xc $row_b $fingers $x_gate_left $x_gate_right
    rect m1 [expr {$x_gate_left - 0.15}] [expr {$row_b + 2.16}] [expr {$x_gate_left + 0.15}] [expr {$row_b + 3.45}]
    rect m1 [expr {$x_gate_left - 0.15}] [expr {$row_b + 3.15}] [expr {$x_gate_right + 0.15}] [expr {$row_b + 3.45}]
    rect m1 [expr {$x_gate_right - 0.15}] [expr {$row_b - 2.39}] [expr {$x_gate_right + 0.15}] [expr {$row_b + 3.45}]
    via1 $x_gate_right $gate_y
    rect m2 [expr {$x_gate_right - 0.25}] [expr {$gate_y - 0.25}] [expr {$xstack + 0.14}] [expr {$gate_y + 0.25}]
    via1 $xres $gate_y
    via2 $xstack $gate_y
    rect m3 [expr {$xstack - 0.25}] $gate_y [expr {$xstack + 0.25}] [expr {$gate_y + 0.8}]
    via3 $xstack [expr {$gate_y + 0.8}]
    rect m4 [expr {$xstack - 0.25}] [expr {$gate_y + 0.55}] [expr {$xmim - 10.3}] [expr {$gate_y + 1.05}]

    # resistor to vcas
    rect m1 [expr {$xres - 0.3}] [expr {$row_b + 1.0}] [expr {$xres + 0.3}] [lindex $vcas_trunk 1]
    via1 $xres [expr {[lindex $vcas_trunk 0] + 0.3}]

    # steering strip: the middle node reaches the cell's middle plate on metal3 at both sides of the drain
    # tap, and the drains rise on metal3 to the vdd strap
    lassign [steer_vias $xc $row_c $fingers] steer_middle_cuts steer_drain_cuts
    set outer [expr {[terminal $xc $fingers 1] - 0.14}]
    rect m2 $outer [expr {$row_c - 2.0}] [expr {2 * $xc - $outer}] [expr {$row_c - 0.3}]
    set outer [expr {[terminal $xc $fingers 2] - 0.14}]
    rect m2 $outer [expr {$row_c + 0.3}] [expr {2 * $xc - $outer}] [expr {$row_c + 2.0}]
    set strap_width 0.0
    set middle_low_cuts 0
    set middle_high_cuts 0
    set steer_via2_cuts 0
    set steer_via3_cuts 0
    foreach {x1 x2} [list [expr {$xc - 9.3}] [expr {$xc - 1.8}] [expr {$xc + 1.8}] [expr {$xc + 9.3}]] {
        rect m3 $x1 [expr {$row_a + 0.4}] $x2 [expr {$row_c - 0.35}]
        incr middle_low_cuts [cut_area via2 [expr {$x1 + 0.1}] [expr {$row_a + 0.5}] [expr {$x2 - 0.1}] [expr {$row_b - 0.45}]]
        incr middle_high_cuts [cut_area via2 [expr {$x1 + 0.1}] [expr {$row_c - 1.9}] [expr {$x2 - 0.1}] [expr {$row_c - 0.45}]]
        rect m3 $x1 [expr {$row_c + 0.35}] $x2 [lindex $vdd_strap 1]
        incr steer_via2_cuts [cut_area via2 [expr {$x1 + 0.1}] [expr {$row_c + 0.45}] [expr {$x2 - 0.1}] [expr {$row_c + 1.9}]]
        incr steer_via3_cuts [cut_area via3 [expr {$x1 + 0.1}] [expr {[lindex $vdd_strap 0] + 0.3}] [expr {$x2 - 0.1}] [expr {[lindex $vdd_strap 1] - 0.3}]]
        set strap_width [expr {$strap_width + $x2 - $x1}]
    }

    # steering gate: the same loop as the cascode's, then on metal2 to its own resistor and capacitor
    gate_bars $xc $row_c $fingers $x_gate_left $x_gate_right
    rect m1 [expr {$x_gate_left - 0.15}] [expr {$row_c + 2.16}] [expr {$x_gate_left + 0.15}] [expr {$row_c + 3.45}]
    rect m1 [expr {$x_gate_left - 0.15}] [expr {$row_c + 3.15}] [expr {$x_gate_right + 0.15}] [expr {$row_c + 3.45}]
    rect m1 [expr {$x_gate_right - 0.15}] [expr {$row_c - 2.39}] [expr {$x_gate_right + 0.15}] [expr {$row_c + 3.45}]
    via1 $x_gate_right $row_c
    rect m2 [expr {$x_gate_right - 0.25}] [expr {$row_c - 0.25}] [expr {$xstack2 + 0.25}] [expr {$row_c + 0.25}]
    via2 $xstack2 $row_c
    rect m3 [expr {$xstack2 - 0.25}] $gate_y [expr {$xstack2 + 0.25}] $row_c
    via2 $xstack2 $gate_y
    rect m2 [expr {$xres2 - 0.25}] [expr {$gate_y - 0.25}] [expr {$xstack2 + 0.14}] [expr {$gate_y + 0.25}]
    via1 $xres2 $gate_y
    via3 $xstack2 [expr {$gate_y + 0.8}]
    rect m4 [expr {$xstack2 - 0.25}] [expr {$gate_y + 0.55}] [expr {$xmim2 - 10.3}] [expr {$gate_y + 1.05}]

    # steering resistor to vsteer
    rect m1 [expr {$xres2 - 0.3}] [expr {$row_b + 1.0}] [expr {$xres2 + 0.3}] [lindex $vsteer_trunk 1]
    via1 $xres2 [expr {[lindex $vsteer_trunk 0] + 0.3}]

    # steering strip's guard ring: the left end of its top side down to the strap on metal3, clear of the
    # drain risers
    set ring_y [expr {$row_c + 2.785}]
    set x_ring [expr {$xc - $half + 0.6}]
    ring_via [expr {$x_ring - 0.35}] [expr {$x_ring + 0.35}] $ring_y
    via2 $x_ring $ring_y
    rect m3 [expr {$x_ring - 0.2}] [expr {$strap_low + 0.1}] [expr {$x_ring + 0.2}] [expr {$ring_y + 0.2}]

    # sources down to the strap: a metal2 collector under each strip, with via2 and via3 fields where
    # it crosses the strap
    set collectors {}
    foreach {x strip_half} [list $xr $replica_half $xc $half] {
        set x1 [expr {$x - $strip_half + 0.1}]
        set x2 [expr {$x + $strip_half - 0.1}]
        rect m2 $x1 [expr {$strap_low + 0.1}] $x2 [expr {$row_a - 0.3}]
        ring_via [expr {$x - $strip_half + 0.2}] [expr {$x + $strip_half - 0.2}] [expr {$row_a - 2.785}]
        set via2_cuts [cut_area via2 [expr {$x1 + 0.1}] [expr {$strap_low + 0.3}] [expr {$x2 - 0.1}] [expr {$strap_high - 0.3}]]
        set via3_cuts [cut_area via3 [expr {$x1 + 0.1}] [expr {$strap_low + 0.3}] [expr {$x2 - 0.1}] [expr {$strap_high - 0.3}]]
        lappend collectors [expr {$x2 - $x1}] $via2_cuts $via3_cuts
    }
    lappend vss_pins $xc
    lappend strap_fields [expr {$x_lvcas_left - 0.3}] [lindex $mim2 2]

    # damping resistor's guard ring down to the strap
    set ring_y [expr {[lindex $damp 1] + 0.085}]
    ring_tie $xres $ring_y [expr {$strap_low + 0.1}]
    rect m2 [expr {$xres - 1.0}] [expr {$strap_low + 0.1}] [expr {$xres + 1.0}] [expr {$strap_high + 0.5}]
    cut_area via2 [expr {$xres - 0.8}] [expr {$strap_low + 0.3}] [expr {$xres + 0.8}] [expr {$strap_high - 0.3}]

    set ring_y [expr {[lindex $damp2 1] + 0.085}]
    ring_tie $xres2 $ring_y [expr {$strap_low + 0.1}]
    rect m2 [expr {$xres2 - 1.0}] [expr {$strap_low + 0.1}] [expr {$xres2 + 1.0}] [expr {$strap_high + 0.5}]
    cut_area via2 [expr {$xres2 - 0.8}] [expr {$strap_low + 0.3}] [expr {$xres2 + 0.8}] [expr {$strap_high - 0.3}]

    # capacitor bottom plates on metal3 and their metal4 edges, joined to the strap
    foreach box [list $mim $mim2] {
        rect m3 [lindex $box 0] $strap_high [lindex $box 2] [expr {[lindex $box 1] + 0.3}]
        rect m4 [expr {[lindex $box 2] - 0.5}] $strap_high [lindex $box 2] [expr {[lindex $box 1] + 0.3}]
    }

    if {$k == 0} {
        set first_column_left [expr {$x_lvcas_left - 0.5}]
        lassign $collectors replica_width replica_via2 replica_via3 cell_width cell_via2 cell_via3
        set terminals [expr {$fingers - 2}]
        note "path cell_source mcon [expr {($terminals / 2 + 1) * [cuts mcon 0.17 3.77]}] via1 $source_cuts metal1_um [format %.2f [expr {($terminals / 2 + 1) * 0.23}]] metal2_um [format %.2f $cell_width] via2 $cell_via2 via3 $cell_via3 strap_um [format %.2f [expr {$strap_high - $strap_low}]]"
        note "path cell_middle mcon [expr {($terminals / 2) * [cuts mcon 0.17 1.61]}] via1 $middle_cuts metal1_um [format %.2f [expr {($terminals / 2) * 0.23}]] metal2_um [format %.2f $middle_width]"
        note "path cell_drain mcon [expr {($terminals / 2) * [cuts mcon 0.17 1.61]}] via1 $drain_cuts metal1_um [format %.2f [expr {($terminals / 2) * 0.23}]] metal2_um [format %.2f [expr {2 * $collector_height}]] via2 $tap_cuts metal3_um $tap_width"
        note "path replica_drain via2 $jumper_cuts"
        note "path replica_source via1 [expr {3 * [cuts via1 0.26 1.4]}] metal2_um [format %.2f $replica_width] via2 $replica_via2 via3 $replica_via3"
        note "path steer_middle mcon [expr {($terminals / 2 + 1) * [cuts mcon 0.17 1.61]}] via1 $steer_middle_cuts metal2_um [format %.2f $middle_width] via2_strip $middle_high_cuts metal3_um [format %.2f $strap_width] via2_cell $middle_low_cuts"
        note "path steer_drain mcon [expr {($terminals / 2) * [cuts mcon 0.17 1.61]}] via1 $steer_drain_cuts metal2_um 1.70 via2 $steer_via2_cuts metal3_um [format %.2f $strap_width] via3 $steer_via3_cuts"
    }
}
set xlast_mim $xmim
set xlast_res2 $xres2
set xright_mim [lindex $mim2 2]

# strip edges: the distance from each active gate to the diffusion's ends
foreach {device fingers dummies} [list cell $cell_fingers 1 replica $replica_fingers $replica_dummies] {
    set near [expr {$edge + $dummies * $pitch}]
    set far [expr {$edge + ($fingers - 1 - $dummies) * $pitch}]
    set stress 0.0
    for {set f $dummies} {$f < $fingers - $dummies} {incr f} {
        set sa [expr {$edge + $f * $pitch}]
        set sb [expr {$edge + ($fingers - 1 - $f) * $pitch}]
        set stress [expr {$stress + 1.0 / ($sa + 0.075) + 1.0 / ($sb + 0.075)}]
    }
    set active [expr {$fingers - 2 * $dummies}]
    note "edges $device fingers $fingers active $active nearest_um [format %.2f $near] farthest_um [format %.2f $far] stress_per_um [format %.3f [expr {$stress / $active}]]"
}

# gain row trunks. The replica's drain current flows on the force trunk, while the replica's gates sit on a
# sense trunk that carries no current and meets the force trunk only at the vgb pin, so that the drop
# along the row (some 60 mV on 0.5 um of metal2) does not lower the replica's gates below the cells'
set xbias [expr {$xright_mim + 2.0}]
set left_end $first_column_left
rect m2 $left_end [lindex $vgb_trunk 0] [expr {$xbias - 0.36}] [lindex $vgb_trunk 1]
rect m2 $left_end [lindex $sense_trunk 0] [expr {$xbias - 0.36}] [lindex $sense_trunk 1]
rect m2 [expr {$xbias - 0.9}] [lindex $sense_trunk 0] [expr {$xbias - 0.36}] [lindex $vgb_trunk 1]
pin vgb m2 [expr {$xbias - 0.63}] [expr {[lindex $sense_trunk 0] + 0.2}]
rect m2 $left_end [lindex $lvcas_trunk 0] [expr {$xbias - 0.36}] [lindex $lvcas_trunk 1]
rect m2 $left_end [lindex $vcas_trunk 0] [expr {$xlast_mim}] [lindex $vcas_trunk 1]
via2 [expr {$xbias - 0.5}] [expr {[lindex $vgb_trunk 0] + 0.25}]
via2 [expr {$xbias - 0.5}] [expr {[lindex $lvcas_trunk 0] + 0.25}]
track_pin vgb [expr {$xbias - 0.5}]
track_pin lvcas [expr {$xbias - 0.5}]
pin vcas m2 [expr {$left_end + 0.4}] [expr {[lindex $vcas_trunk 0] + 0.3}]
rect m2 $left_end [lindex $vsteer_trunk 0] [expr {$xlast_res2 + 0.3}] [lindex $vsteer_trunk 1]
pin vsteer m2 [expr {$left_end + 0.4}] [expr {[lindex $vsteer_trunk 0] + 0.3}]

# bias nmos row: name, w, l, drain, gate, source
set nmos_row {
    refdummy_left 4 0.5 vss vss vss
    copy_a 4 0.5 fold iref vss
    copy_b 4 0.5 fold iref vss
    ref 4 0.5 refdrain iref vss
    copy_c 4 0.5 fold iref vss
    copy_d 4 0.5 fold iref vss
    refdummy_right 4 0.5 vss vss vss
    refsw 4 0.15 iref bias_en refdrain
    foldsw 4 0.15 pgate bias_en fold
    invn 1 0.15 bias_off bias_en vss
    loff 1 0.15 lvcas bias_off vss
    ltop_a 4 0.15 lvcas lvcas lstack
    ltop_b 4 0.15 lvcas lvcas lstack
    lbottom 1.5 0.3 lstack lvcas lfoot
    lfoot_a 4 0.15 lfoot bias_en vss
    lfoot_b 4 0.15 lfoot bias_en vss
    holdinvn 1 0.15 lp_bar lp vss
    holdsw 4 0.15 iref bias_off holdtop
    holdr 0.35 2.48 holdtop - holddrain
    holdsel 4 0.15 holddrain lp_bar holdfull
    hold 3.8 0.15 holdfull iref vss
    holdsel_lp 4 0.15 holddrain lp holdlow
    hold_lp 4.9 0.15 holdlow iref vss
    holdlink 1 0.15 vgb bias_off iref
    lpinvn 1 0.15 lp_off lp_en vss
    gaten 1 0.15 pgate lp_off pswitched
}

set x [expr {$xbias + 1.0}]
set previous 0.0
foreach {name w l drain gate source} $nmos_row {
    if {$name eq "holdr"} {
        set ring 0.825
    } else {
        set p [pitch $l 1]
        set ring [expr {$p / 2 + 0.57}]
    }
    set x [expr {$x + $previous + $ring + 1.35}]
    set previous $ring
    set gx [expr {$x + $ring + 0.45}]

    if {$name eq "holdr"} {
        set device [place sky130_fd_pr__res_high_po_0p35 $name $x 0.0 l $l viagb 100]
        ring_tie $x [expr {[lindex $device 1] + 0.085}] -3.3
        via1 $x 3.0
        riser $drain $x 3.0
        rect m1 [expr {$x - 0.125}] -2.0 [expr {$gx + 0.15}] -1.6
        rect m1 [expr {$gx - 0.15}] -2.0 [expr {$gx + 0.15}] 3.3
        via1 $gx 3.1
        riser $source $gx 3.1
        continue
    }

    set device [place sky130_fd_pr__nfet_01v8 $name $x 0.0 w $w l $l nf 1 viagb 100]
    set h [expr {$w / 2.0}]
    set xd [expr {$x - $p / 2}]
    set xs [expr {$x + $p / 2}]

    # the ring's tie shares a vss terminal's riser where there is one
    set xtie $x
    if {$drain eq "vss" && $gate eq "vss"} {
        set xtie $x
    } elseif {$source eq "vss"} {
        set xtie $xs
    } elseif {$drain eq "vss"} {
        set xtie $xd
    }
    ring_tie $xtie [expr {[lindex $device 1] + 0.085}] -3.3
    if {$drain eq "vss" && $gate eq "vss"} {
        rect m1 [expr {$xd - 0.115}] [expr {-$h - 0.39}] [expr {$xs + 0.115}] [expr {$h + 0.39}]
        via1 $x [expr {-$h + 0.3}]
        rect m2 [expr {$x - 0.14}] -3.3 [expr {$x + 0.14}] [expr {-$h + 0.3}]
        continue
    }
    foreach net [list $drain $source] xf [list $xd $xs] {
        if {$net eq "vss"} {
            via1 $xf [expr {-$h + 0.25}]
            rect m2 [expr {$xf - 0.14}] -3.3 [expr {$xf + 0.14}] [expr {-$h + 0.25}]
        } else {
            via1 $xf [expr {$h - 0.25}]
            riser $net $xf [expr {$h - 0.25}]
        }
    }
    set gy [expr {$h + 0.275}]
    rect m1 [expr {$x - 0.3}] [expr {-$gy - 0.115}] [expr {$x + 0.3}] [expr {-$gy + 0.115}]
    rect m1 [expr {$x - 0.145}] [expr {$gy - 0.115}] [expr {$gx + 0.15}] [expr {$gy + 0.115}]
    via1 $gx $gy
    riser $gate $gx $gy
}
set xnmos_end [expr {$x + $previous + 0.5}]

# bias row's vss rail down to the strap
rect m2 [expr {$xbias - 1.5}] [expr {$strap_low + 0.1}] $xnmos_end -3.3
set x1 [expr {$xbias - 1.3}]
set x2 [expr {$xnmos_end - 0.2}]
cut_area via2 $x1 [expr {$strap_low + 0.3}] $x2 [expr {$strap_high - 0.3}]
cut_area via3 $x1 [expr {$strap_low + 0.3}] $x2 [expr {$strap_high - 0.3}]
set vss_pins [linsert $vss_pins 0 [expr {($x1 + $x2) / 2}]]

# pmos mirror, interdigitated by drain: d diode, r replica, l local cascode, c icas, and s the replica
# units switched off in lp, which sit together at the left end so that their gate bars can be cut from
# the others
set half {r d r r l r d r r c r}
set switched 8
set pattern [concat [lrepeat $switched s] $half [lreverse $half] $half [lreverse $half]]
set drain_net {d pgate r vgb l lvcas c icas s vgb}
set p_row 18.4
set p_fingers 104
set p_pitch 0.54
set p_ring [expr {$p_fingers * $p_pitch / 2 + 0.57}]
set x_dummy_left [expr {$xnmos_end + 3.0 + 1.11}]
set xp [expr {$x_dummy_left + 1.11 + 1.5 + $p_ring}]
set x_gate_route [expr {$xp + $p_ring + 0.75}]
set x_switched_route [expr {$xp - $p_ring - 0.75}]
set x_dummy_right [expr {$x_gate_route + 2.5}]

place sky130_fd_pr__pfet_01v8 mirror $xp $p_row w 4 l 0.25 nf $p_fingers viagt 100
for {set i 0} {$i <= $p_fingers} {incr i} {
    set xf [expr {$xp + ($i - $p_fingers / 2) * $p_pitch}]
    if {$i % 2 == 0} {
        finger_via $xf [expr {$p_row + 0.5}] [expr {$p_row + 1.9}]
    } else {
        set net [dict get $drain_net [lindex $pattern [expr {($i - 1) / 2}]]]
        via1 $xf [expr {$p_row - 1.6}]
        riser $net $xf [expr {$p_row - 1.6}]
    }
}
set first [expr {$xp - ($p_fingers / 2 - 0.5) * $p_pitch}]
set split [expr {$first + 2 * $switched * $p_pitch}]
rect m1 [expr {$split + $p_pitch - 0.145}] [expr {$p_row + 2.205}] [expr {$x_gate_route + 0.15}] [expr {$p_row + 2.435}]
rect m1 [expr {$split - 0.145}] [expr {$p_row - 2.435}] [expr {$x_gate_route + 0.15}] [expr {$p_row - 2.205}]
rect m1 [expr {$x_gate_route - 0.15}] [expr {$p_row - 2.435}] [expr {$x_gate_route + 0.15}] [expr {$p_row + 2.435}]
via1 $x_gate_route [expr {$p_row - 2.32}]
riser pgate $x_gate_route [expr {$p_row - 2.32}]

# switched units' gate bars, joined at the left end
set switched_last [expr {$split - $p_pitch}]
rect m1 [expr {$x_switched_route - 0.15}] [expr {$p_row + 2.205}] [expr {$switched_last + 0.145}] [expr {$p_row + 2.435}]
rect m1 [expr {$x_switched_route - 0.15}] [expr {$p_row - 2.435}] [expr {$switched_last - $p_pitch + 0.145}] [expr {$p_row - 2.205}]
rect m1 [expr {$x_switched_route - 0.15}] [expr {$p_row - 2.435}] [expr {$x_switched_route + 0.15}] [expr {$p_row + 2.435}]
via1 $x_switched_route [expr {$p_row - 2.32}]
riser pswitched $x_switched_route [expr {$p_row - 2.32}]
ring_via [expr {$xp - $p_ring + 0.3}] [expr {$xp + $p_ring - 0.3}] [expr {$p_row + 2.83}]
rect m1 $x_dummy_left [expr {$p_row + 2.715}] [expr {$xp - $p_ring + 0.3}] [expr {$p_row + 2.945}]

foreach x [list $x_dummy_left $x_dummy_right] side {left right} {
    place sky130_fd_pr__pfet_01v8 pdummy_$side $x $p_row w 4 l 0.25 nf 2 viagt 100
    rect m1 [expr {$x - 0.655}] [expr {$p_row - 2.435}] [expr {$x + 0.655}] [expr {$p_row + 2.435}]
    rect via1 [expr {$x - 0.5}] [expr {$p_row + 0.5}] [expr {$x + 0.5}] [expr {$p_row + 1.9}]
    ring_via [expr {$x - 0.7}] [expr {$x + 0.7}] [expr {$p_row + 2.83}]
}

# enable inverters, pull-ups and the switched units' gate switch: name, w, drain, gate, source
set x [expr {$x_dummy_right + 1.11}]
set previous 0.0
foreach {name w drain gate source} {
    invp 2 bias_off bias_en vdd
    poff 1 pgate bias_en vdd
    lpinvp 2 lp_off lp_en vdd
    gatep 1 pgate lp_en pswitched
    lpoff 1 pswitched lp_off vdd
    holdinvp 2 lp_bar lp vdd
} {
    set ring 0.79
    set x [expr {$x + $previous + $ring + 1.35}]
    set previous $ring
    set h [expr {$w / 2.0}]
    set gx [expr {$x + $ring + 0.45}]
    place sky130_fd_pr__pfet_01v8 $name $x $p_row w $w l 0.15 nf 1 viagt 100
    via1 [expr {$x - 0.22}] [expr {$p_row - $h + 0.25}]
    riser $drain [expr {$x - 0.22}] [expr {$p_row - $h + 0.25}]
    if {$source eq "vdd"} {
        via1 [expr {$x + 0.22}] [expr {$p_row + $h - 0.25}]
    } else {
        via1 [expr {$x + 0.22}] [expr {$p_row - $h + 0.25}]
        riser $source [expr {$x + 0.22}] [expr {$p_row - $h + 0.25}]
    }
    ring_via [expr {$x - 0.6}] [expr {$x + 0.6}] [expr {$p_row + $h + 0.83}]
    rect m1 [expr {$x - 0.3}] [expr {$p_row + $h + 0.205}] [expr {$x + 0.3}] [expr {$p_row + $h + 0.435}]
    set gy [expr {$p_row - $h - 0.32}]
    rect m1 [expr {$x - 0.145}] [expr {$gy - 0.115}] [expr {$gx + 0.15}] [expr {$gy + 0.115}]
    via1 $gx $gy
    riser $gate $gx $gy
}
set xpmos_end [expr {$x + $previous + 0.5}]

# pmos well and supply
rect nwell [expr {$x_dummy_left - 1.4}] [expr {$p_row - 3.1}] $xpmos_end [expr {$p_row + 3.1}]
rect m2 [expr {$x_dummy_left - 1.4}] [expr {$p_row + 0.3}] $xpmos_end [expr {$p_row + 3.6}]

# vdd strap on metal4 and metal5 over the row and the mirror. The mirror's supply is stitched to it
# along its whole length, because the drop along the metal2 alone moved the switched units at the left
# end against the diode
set x1 [expr {$x_dummy_left - 1.3}]
set x2 [expr {$xpmos_end - 0.2}]
set strap_bottom [lindex $vdd_strap 0]
set strap_top [lindex $vdd_strap 1]
rect m4 $left_end $strap_bottom $xpmos_end $strap_top
rect m5 $left_end $strap_bottom $xpmos_end $strap_top
set strap_via4 [cut_area via4 [expr {$left_end + 0.3}] [expr {$strap_bottom + 0.3}] [expr {$xpmos_end - 0.3}] [expr {$strap_top - 0.3}]]
rect m3 $x1 [expr {$p_row + 0.55}] $x2 $strap_top
set band_via2 [cut_area via2 [expr {$x1 + 0.1}] [expr {$p_row + 0.65}] [expr {$x2 - 0.1}] [expr {$p_row + 3.35}]]
set band_via3 [cut_area via3 [expr {$x1 + 0.1}] [expr {$strap_bottom + 0.3}] [expr {$x2 - 0.1}] [expr {$strap_top - 0.3}]]
# the vdd pin sits on the strap between cells 2 and 3, where the steering drains' current divides evenly
pin vdd m4 [expr {$left_end + 2 * $column_pitch - 4.0}] [expr {($strap_bottom + $strap_top) / 2}]
note "path vdd_strap metal4_um [format %.2f [expr {$strap_top - $strap_bottom}]] metal5_um [format %.2f [expr {$strap_top - $strap_bottom}]] via4 $strap_via4 via3 $band_via3 via2 $band_via2 metal2_um 3.30"

# vss strap
rect m3 $left_end $strap_low $xpmos_end $strap_high
rect m4 $left_end $strap_low $xpmos_end $strap_high
rect m5 $left_end $strap_low $xpmos_end $strap_high
set band [expr {($strap_low + $strap_high) / 2}]
lappend strap_fields [expr {$xbias - 1.5}] $xpmos_end
set strap_via3 0
set strap_via4 0
foreach {x1 x2} $strap_fields {
    incr strap_via3 [cut_area via3 [expr {$x1 + 0.3}] [expr {$band - 1.0}] [expr {$x2 - 0.3}] [expr {$band + 1.0}]]
    incr strap_via4 [cut_area via4 [expr {$x1 + 0.3}] [expr {$strap_low + 0.3}] [expr {$x2 - 0.3}] [expr {$strap_high - 0.3}]]
}
note "path strap metal3_um [format %.2f [expr {$strap_high - $strap_low}]] metal4_um [format %.2f [expr {$strap_high - $strap_low}]] metal5_um [format %.2f [expr {$strap_high - $strap_low}]] via3 $strap_via3 via4 $strap_via4"

# Magic's resistance extraction takes the vss label painted last as the one port of the net, so the pin
# of column 3 goes last: the strap then carries at most two columns' current past any cell
foreach index {0 1 2 4 3} {
    pin vss m4 [lindex $vss_pins $index] [expr {($strap_low + $strap_high) / 2}]
}

# channel tracks
foreach {net y} $track_y {
    rect m3 [expr {$track_min($net) - 0.3}] $y [expr {$track_max($net) + 0.3}] [expr {$y + 0.5}]
}
pin iref m3 [expr {$track_max(iref) + 0.26}] 5.65
pin bias_en m3 [expr {$track_max(bias_en) + 0.26}] 6.55
pin icas m3 [expr {$track_max(icas) + 0.26}] 11.05
pin lp_en m3 [expr {$track_max(lp_en) + 0.26}] [expr {[dict get $track_y lp_en] + 0.25}]
pin lp m3 [expr {$track_max(lp) + 0.26}] [expr {[dict get $track_y lp] + 0.25}]

select top cell
port makeall
gds write build/layout/distamp_core.gds

set file [open build/layout/distamp_core.paths w]
foreach line $report {
    puts $line
    puts $file $line
}
close $file
quit -noprompt
