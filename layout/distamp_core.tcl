drc off
load distamp_core -silent
snap internal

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

proc via3 {x y} {
    rect m3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect m4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# via1 strips along a finger or a guard ring
proc finger_via {x y1 y2} {
    rect m1 [expr {$x-0.13}] [expr {$y1-0.06}] [expr {$x+0.13}] [expr {$y2+0.06}]
    rect via1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2
}

# source and drain vias of a common-source device under its cascode, centred on x;
# top_low and top_high span the cascode's drain vias
proc stack_vias {x fingers top_low top_high} {
    global row_b
    for {set i 0} {$i <= $fingers} {incr i} {
        set xf [expr {$x + ($i - $fingers / 2) * 0.48}]
        if {$i % 2 == 0} {
            finger_via $xf -1.9 -0.5
            finger_via $xf [expr {$row_b - 1.9}] [expr {$row_b - 0.5}]
        } else {
            finger_via $xf 0.5 1.9
            finger_via $xf $top_low $top_high
        }
    }
}

proc ring_via {x1 x2 y} {
    rect m1 [expr {$x1-0.06}] [expr {$y-0.13}] [expr {$x2+0.06}] [expr {$y+0.13}]
    rect m2 [expr {$x1-0.06}] [expr {$y-0.13}] [expr {$x2+0.06}] [expr {$y+0.13}]
    rect via1 $x1 [expr {$y-0.13}] $x2 [expr {$y+0.13}]
}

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

# finger pitch of the kit's generator at w = 4
proc pitch {l nf} {
    if {$nf > 1 && $l < 0.19} {return 0.48}
    return [expr {$l + 0.29}]
}

# channel tracks in the bias block, metal3
set track_y {refdrain 3.6 fold 4.5 iref 5.4 bias_en 6.3 bias_off 7.2 pgate 8.1 vgb 9.0
    lvcas 9.9 icas 10.8 lstack 11.7 lfoot 12.6 holdtop 13.5 holddrain 14.4}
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

set row_a 0.0
set row_b 5.57
set bottom -4.5
set top 22.5
set column_pitch 58.0
set cell_offset 12.8
set gate_y 3.9

# gain row trunks, metal2
set vgb_trunk {9.0 9.5}
set lvcas_trunk {9.9 10.4}
set vcas_trunk {11.0 11.6}

# metal1 only over the half of each finger that carries its vias, which halves the drain taps'
# coupling to the cascode node
set half_metal {viadrn +45 viasrc -45}
set n4 {w 4 l 0.15 nf 4}

# gain cells and replica groups
for {set k 0} {$k < 4} {incr k} {
    set n [expr {$k + 1}]
    set xr [expr {$k * $column_pitch}]
    set xc [expr {$xr + $cell_offset}]

    # the last column makes room for the row's right dummy
    set shift [expr {$k == 3 ? 4.0 : 0.0}]
    set xres [expr {$xc + 15.0 + $shift}]
    set xstack [expr {$xres + 4.0}]
    set xmim [expr {$xstack + 12.6}]

    place sky130_fd_pr__nfet_01v8 replica$n $xr $row_a {*}$n4 viagb 100 {*}$half_metal
    place sky130_fd_pr__nfet_01v8 repcas$n $xr $row_b {*}$n4 {*}$half_metal
    place sky130_fd_pr__nfet_01v8 common$n $xc $row_a w 4 l 0.15 nf 40 viagb 100 {*}$half_metal
    place sky130_fd_pr__nfet_01v8 cascode$n $xc $row_b w 4 l 0.15 nf 40 {*}$half_metal
    place sky130_fd_pr__res_high_po_5p73 damp$n $xres $row_b l 2.33
    place sky130_fd_pr__cap_mim_m3_1 gatecap$n $xmim 5.7 w 20 l 20

    # replica fingers
    stack_vias $xr 4 [expr {$row_b + 0.5}] [expr {$row_b + 1.9}]
    rect m2 [expr {$xr - 1.1}] 0.3 [expr {$xr + 1.1}] [expr {$row_b - 0.3}]
    rect m2 [expr {$xr - 0.5}] [expr {$row_b + 0.3}] [expr {$xr + 0.5}] [lindex $vgb_trunk 1]
    ring_via [expr {$xr - 1.09}] [expr {$xr + 1.09}] [expr {$row_a - 2.785}]

    # replica gates, vgb on the left and lvcas on the right
    rect m1 [expr {$xr - 2.15}] [expr {$row_a + 2.16}] [expr {$xr + 0.865}] [expr {$row_a + 2.39}]
    rect m1 [expr {$xr - 2.15}] [expr {$row_a - 2.39}] [expr {$xr + 0.385}] [expr {$row_a - 2.16}]
    rect m1 [expr {$xr - 2.15}] [expr {$row_a - 2.39}] [expr {$xr - 1.85}] [lindex $vgb_trunk 1]
    via1 [expr {$xr - 2.0}] [expr {[lindex $vgb_trunk 0] + 0.25}]
    rect m1 [expr {$xr - 0.385}] [expr {$row_b + 2.16}] [expr {$xr + 2.15}] [expr {$row_b + 2.39}]
    rect m1 [expr {$xr - 0.865}] [expr {$row_b - 2.39}] [expr {$xr + 2.15}] [expr {$row_b - 2.16}]
    rect m1 [expr {$xr + 1.85}] [expr {$row_b - 2.39}] [expr {$xr + 2.15}] [lindex $lvcas_trunk 1]
    via1 [expr {$xr + 2.0}] [expr {[lindex $lvcas_trunk 0] + 0.25}]

    # cell fingers: vss and out on the outer and inner sets, mid between the devices
    stack_vias $xc 40 [expr {$row_b + 0.45}] [expr {$row_b + 1.05}]
    rect m2 [expr {$xc - 9.8}] 0.3 [expr {$xc + 9.8}] [expr {$row_b - 0.3}]
    rect m2 [expr {$xc - 9.8}] [expr {$row_b + 0.3}] [expr {$xc + 9.8}] [expr {$row_b + 1.9}]
    ring_via [expr {$xc - 10.0}] [expr {$xc + 10.0}] [expr {$row_a - 2.785}]

    # drain tap
    rect via2 [expr {$xc - 0.9}] [expr {$row_b + 1.25}] [expr {$xc + 0.9}] [expr {$row_b + 1.8}]
    rect m3 [expr {$xc - 1.0}] [expr {$row_b + 0.3}] [expr {$xc + 1.0}] $top
    pin d$n m3 $xc [expr {$top - 0.2}]

    # gate tap
    set first [expr {$xc - 19.5 * 0.48}]
    rect m1 [expr {$first + 0.48 - 0.145}] [expr {$row_a + 2.16}] [expr {$xc + 10.9}] [expr {$row_a + 2.39}]
    rect m1 [expr {$first - 0.145}] [expr {$row_a - 2.39}] [expr {$xc + 10.9}] [expr {$row_a - 2.16}]
    rect m1 [expr {$xc + 10.6}] $bottom [expr {$xc + 10.9}] [expr {$row_a + 2.39}]
    pin g$n m1 [expr {$xc + 10.75}] [expr {$bottom + 0.2}]

    # cascode gate to the damping resistor and the capacitor
    rect m1 [expr {$first + 0.48 - 0.145}] [expr {$row_b + 2.16}] [expr {$xc + 11.6}] [expr {$row_b + 2.39}]
    rect m1 [expr {$first - 0.145}] [expr {$row_b - 2.39}] [expr {$xc + 11.6}] [expr {$row_b - 2.16}]
    rect m1 [expr {$xc + 11.3}] [expr {$row_b - 2.39}] [expr {$xc + 11.6}] [expr {$row_b + 2.39}]
    via1 [expr {$xc + 11.45}] $gate_y
    rect m2 [expr {$xc + 11.3}] [expr {$gate_y - 0.25}] [expr {$xstack + 0.14}] [expr {$gate_y + 0.25}]
    via1 $xres $gate_y
    via2 $xstack $gate_y
    rect m3 [expr {$xstack - 0.25}] $gate_y [expr {$xstack + 0.25}] [expr {$gate_y + 0.8}]
    via3 $xstack [expr {$gate_y + 0.8}]
    rect m4 [expr {$xstack - 0.25}] [expr {$gate_y + 0.55}] [expr {$xmim - 10.3}] [expr {$gate_y + 1.05}]

    # resistor to vcas
    rect m1 [expr {$xres - 0.3}] [expr {$row_b + 1.0}] [expr {$xres + 0.3}] [lindex $vcas_trunk 1]
    via1 $xres [expr {[lindex $vcas_trunk 0] + 0.3}]

    # capacitor bottom plate to vss, outside the top plate
    rect via2 [expr {$xmim + 9.45}] -2.75 [expr {$xmim + 10.3}] -0.45
}
set xlast_mim $xmim

# dummies closing the row
foreach x [list -3.8 [expr {3 * $column_pitch + $cell_offset + 13.2}]] side {left right} {
    place sky130_fd_pr__nfet_01v8 dummy_${side}_a $x $row_a {*}$n4
    place sky130_fd_pr__nfet_01v8 dummy_${side}_b $x $row_b {*}$n4
    rect m1 [expr {$x - 1.075}] [expr {$row_a - 2.39}] [expr {$x + 1.075}] [expr {$row_b + 2.39}]
    rect via1 [expr {$x - 0.9}] -1.9 [expr {$x + 0.9}] -0.5
}

# gain row buses
set xbias [expr {$xlast_mim + 10.93 + 2.0}]
rect m2 -5.5 -3.0 [expr {$xbias - 0.5}] -0.3
rect m2 [expr {$xbias - 1.5}] -4.0 [expr {$xbias - 0.5}] -0.3
rect m2 -5.5 [lindex $vgb_trunk 0] [expr {$xbias - 0.36}] [lindex $vgb_trunk 1]
rect m2 -5.5 [lindex $lvcas_trunk 0] [expr {$xbias - 0.36}] [lindex $lvcas_trunk 1]
rect m2 -5.5 [lindex $vcas_trunk 0] [expr {$xlast_mim}] [lindex $vcas_trunk 1]
via2 [expr {$xbias - 0.5}] [expr {[lindex $vgb_trunk 0] + 0.25}]
via2 [expr {$xbias - 0.5}] [expr {[lindex $lvcas_trunk 0] + 0.25}]
track_pin vgb [expr {$xbias - 0.5}]
track_pin lvcas [expr {$xbias - 0.5}]
pin vcas m2 -5.0 [expr {[lindex $vcas_trunk 0] + 0.3}]
pin vss m2 -5.0 -1.6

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
    holdsw 4 0.15 iref bias_off holdtop
    holdr 0.35 2.48 holdtop - holddrain
    hold 4 0.15 holddrain iref vss
    holdlink 1 0.15 vgb bias_off iref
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
        place sky130_fd_pr__res_high_po_0p35 $name $x 0.0 l $l
        via1 $x 3.0
        riser $drain $x 3.0
        rect m1 [expr {$x - 0.125}] -2.0 [expr {$gx + 0.15}] -1.6
        rect m1 [expr {$gx - 0.15}] -2.0 [expr {$gx + 0.15}] 3.3
        via1 $gx 3.1
        riser $source $gx 3.1
        continue
    }

    place sky130_fd_pr__nfet_01v8 $name $x 0.0 w $w l $l nf 1
    set h [expr {$w / 2.0}]
    set xd [expr {$x - $p / 2}]
    set xs [expr {$x + $p / 2}]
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
rect m2 [expr {$xbias - 1.5}] -4.0 $xnmos_end -3.3

# pmos mirror, interdigitated by drain: d diode, r replica, l local cascode, c icas
set half {r d r r r l r r d r r c r}
set pattern [concat $half [lreverse $half] $half [lreverse $half]]
set drain_net {d pgate r vgb l lvcas c icas}
set p_row 18.4
set p_fingers 104
set p_pitch 0.54
set p_ring [expr {$p_fingers * $p_pitch / 2 + 0.57}]
set x_dummy_left [expr {$xnmos_end + 3.0 + 1.11}]
set xp [expr {$x_dummy_left + 1.11 + $p_ring}]
set x_gate_route [expr {$xp + $p_ring + 0.75}]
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
rect m1 [expr {$first + $p_pitch - 0.145}] [expr {$p_row + 2.205}] [expr {$x_gate_route + 0.15}] [expr {$p_row + 2.435}]
rect m1 [expr {$first - 0.145}] [expr {$p_row - 2.435}] [expr {$x_gate_route + 0.15}] [expr {$p_row - 2.205}]
rect m1 [expr {$x_gate_route - 0.15}] [expr {$p_row - 2.435}] [expr {$x_gate_route + 0.15}] [expr {$p_row + 2.435}]
via1 $x_gate_route [expr {$p_row - 2.32}]
riser pgate $x_gate_route [expr {$p_row - 2.32}]
ring_via [expr {$xp - $p_ring + 0.3}] [expr {$xp + $p_ring - 0.3}] [expr {$p_row + 2.83}]
rect m1 $x_dummy_left [expr {$p_row + 2.715}] [expr {$xp - $p_ring + 0.3}] [expr {$p_row + 2.945}]

foreach x [list $x_dummy_left $x_dummy_right] side {left right} {
    place sky130_fd_pr__pfet_01v8 pdummy_$side $x $p_row w 4 l 0.25 nf 2 viagt 100
    rect m1 [expr {$x - 0.655}] [expr {$p_row - 2.435}] [expr {$x + 0.655}] [expr {$p_row + 2.435}]
    rect via1 [expr {$x - 0.5}] [expr {$p_row + 0.5}] [expr {$x + 0.5}] [expr {$p_row + 1.9}]
    ring_via [expr {$x - 0.7}] [expr {$x + 0.7}] [expr {$p_row + 2.83}]
}

# enable inverter and mirror pull-up
set x [expr {$x_dummy_right + 1.11}]
set previous 0.0
foreach {name w drain} {invp 2 bias_off poff 1 pgate} {
    set ring 0.79
    set x [expr {$x + $previous + $ring + 1.35}]
    set previous $ring
    set h [expr {$w / 2.0}]
    set gx [expr {$x + $ring + 0.45}]
    place sky130_fd_pr__pfet_01v8 $name $x $p_row w $w l 0.15 nf 1 viagt 100
    via1 [expr {$x - 0.22}] [expr {$p_row - $h + 0.25}]
    riser $drain [expr {$x - 0.22}] [expr {$p_row - $h + 0.25}]
    via1 [expr {$x + 0.22}] [expr {$p_row + $h - 0.25}]
    ring_via [expr {$x - 0.6}] [expr {$x + 0.6}] [expr {$p_row + $h + 0.83}]
    rect m1 [expr {$x - 0.3}] [expr {$p_row + $h + 0.205}] [expr {$x + 0.3}] [expr {$p_row + $h + 0.435}]
    set gy [expr {$p_row - $h - 0.32}]
    rect m1 [expr {$x - 0.145}] [expr {$gy - 0.115}] [expr {$gx + 0.15}] [expr {$gy + 0.115}]
    via1 $gx $gy
    riser bias_en $gx $gy
}
set xpmos_end [expr {$x + $previous + 0.5}]

# pmos well and supply
rect nwell [expr {$x_dummy_left - 1.4}] [expr {$p_row - 3.1}] $xpmos_end [expr {$p_row + 3.1}]
rect m2 [expr {$x_dummy_left - 1.4}] [expr {$p_row + 0.3}] $xpmos_end [expr {$p_row + 3.6}]
pin vdd m2 [expr {$x_dummy_left}] [expr {$p_row + 3.2}]

# channel tracks
foreach {net y} $track_y {
    rect m3 [expr {$track_min($net) - 0.3}] $y [expr {$track_max($net) + 0.3}] [expr {$y + 0.5}]
}
pin vgb m3 [expr {$track_max(vgb) + 0.26}] 9.25
pin iref m3 [expr {$track_max(iref) + 0.26}] 5.65
pin bias_en m3 [expr {$track_max(bias_en) + 0.26}] 6.55
pin icas m3 [expr {$track_max(icas) + 0.26}] 11.05

select top cell
port makeall
gds write build/layout/distamp_core.gds
quit -noprompt
