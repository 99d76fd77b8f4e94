drc off
load cascode_bias -silent
snap internal
source [file join [file dirname [info script]] draw.tcl]

# via1 with its pads laid across, for a finger too short for the upright pads
proc via1_across {x y} {
    rect m1 [expr {$x-0.2}] [expr {$y-0.13}] [expr {$x+0.2}] [expr {$y+0.13}]
    rect m2 [expr {$x-0.2}] [expr {$y-0.14}] [expr {$x+0.2}] [expr {$y+0.14}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# diffusion pitch of a single finger, and half the width of its guard ring
proc pitch {l} {
    return [expr {$l + 0.29}]
}

proc half_ring {kind w l} {
    switch $kind {
        r0p35 {return 0.74}
        r2p85 {return 1.99}
        default {return [expr {[pitch $l] / 2 + 0.57}]}
    }
}

# resistor generator cells: height of the body cell for each width, less the length
array set resistor_head {r0p35 5.29 r2p85 5.29}
array set resistor_device {r0p35 sky130_fd_pr__res_high_po_0p35 r2p85 sky130_fd_pr__res_high_po_2p85}

# channel tracks, metal3, one a net
set nets {icas stack foot cas_en en_off cas_pre pre_off pre_on prestack vcas joinmid tail stackcopy footcopy
    mirror boostfeed boostout out_off weak low clampmid clampfoot steer_en steer_off vsteer tail_steer norstack
    stacksteer footsteer steerweak steerclampmid}
set track_y {}
set y 3.6
foreach net $nets {
    dict set track_y $net $y
    set y [expr {$y + 0.9}]
}
set channel_top $y
array set track_min {}
array set track_max {}

set rail_top -3.3
set rail_bottom -4.0
set ring_bottom -2.785

# nmos row: name, kind, w, l, drain, gate, source; resistors give their two ends as drain and source.
# the main stack (top, bottom, enable switch) repeats the replica stack of the bias mirror in the core:
# the same single fingers in the same order and pitch, between a 1 um and a 4 um device. the follower's
# tail, an eight-times copy of that stack, follows it in the same order
set nmos_row {
    enn n 1 0.15 en_off cas_en vss
    pren n 1 0.15 pre_off cas_pre prestack
    preenn n 1 0.15 prestack cas_en vss
    pdsw n 1 0.15 weak en_off vss
    top_a n 4 0.15 icas icas stack
    top_b n 4 0.15 icas icas stack
    bottom n 1.5 0.3 stack icas foot
    ensw_a n 4 0.15 foot cas_en vss
    ensw_b n 4 0.15 foot cas_en vss
}
for {set i 1} {$i <= 16} {incr i} {
    lappend nmos_row topcopy_$i n 4 0.15 tail icas stackcopy
}
for {set i 1} {$i <= 8} {incr i} {
    lappend nmos_row bottomcopy_$i n 1.5 0.3 stackcopy icas footcopy
}
for {set i 1} {$i <= 16} {incr i} {
    lappend nmos_row copysw_$i n 4 0.15 footcopy pre_on vss
}

# the low-gain tail, a four-times copy of the main stack in the same order
for {set i 1} {$i <= 8} {incr i} {
    lappend nmos_row topsteer_$i n 4 0.15 tail icas stacksteer
}
for {set i 1} {$i <= 4} {incr i} {
    lappend nmos_row bottomsteer_$i n 1.5 0.3 stacksteer icas footsteer
}
for {set i 1} {$i <= 8} {incr i} {
    lappend nmos_row steertailsw_$i n 4 0.15 footsteer tail_steer vss
}
lappend nmos_row {*}{
    detn n 4 0.15 low vcas vss
    clamp n 2 0.15 vcas low clampmid
    clampsw n 2 0.15 clampfoot en_off vss
    clampr r0p35 0.35 4.3 clampmid - clampfoot
    preinvn n 1 0.15 pre_on pre_off vss
    outinvn n 2 0.15 out_off cas_en vss
    joinn n 2 0.15 joinmid pre_off vcas
}

# the pair's two sides interleaved, abba
foreach side {ref out out ref ref out out ref ref out out ref ref out out ref} index {1 1 2 2 3 3 4 4 5 5 6 6 7 7 8 8} {
    if {$side eq "ref"} {
        lappend nmos_row pairref_$index n 4 0.15 mirror icas tail
    } else {
        lappend nmos_row pairout_$index n 4 0.15 vcas vcas tail
    }
}
lappend nmos_row join r2p85 2.85 0.52 icas - joinmid

# the steering gate's switch and logic, beyond the join so that the pair keeps its neighbours
lappend nmos_row {*}{
    steerinvn n 1 0.15 steer_off steer_en vss
    tailnorn n 1 0.15 tail_steer pre_off vss
    tailnorn2 n 1 0.15 tail_steer steer_off vss
    steerdownsw n 1 0.15 steerweak steer_off vss
    steerclamp n 2 0.15 vsteer low steerclampmid
    steerclampsw n 2 0.15 steerclampmid steer_off vss
}
for {set i 1} {$i <= 4} {incr i} {
    lappend nmos_row steern_$i nlvt 4 0.15 vsteer steer_en vcas
}

set x 0.0
set previous 0.0
foreach {name kind w l drain gate source} $nmos_row {
    set ring [half_ring $kind $w $l]
    set x [expr {$x + $previous + $ring + 1.35}]
    set previous $ring

    if {$kind ni {n nlvt}} {
        # body centred so that its ring's lower side lines up with the transistors'
        set height [expr {$resistor_head($kind) + $l}]
        set yc [expr {$ring_bottom + $height / 2}]
        place $resistor_device($kind) $name $x $yc l $l viagb 100
        set low_end [expr {$yc - $height / 2 + 1.65}]
        set high_end [expr {$yc + $height / 2 - 1.65}]
        ring_via [expr {$x - $ring + 0.3}] [expr {$x + $ring - 0.3}] $ring_bottom
        rect m2 [expr {$x - 0.3}] $rail_top [expr {$x + 0.3}] $ring_bottom
        if {$kind eq "r2p85"} {
            via1 [expr {$x - 1.0}] $high_end
            riser $drain [expr {$x - 1.0}] $high_end
            via1 [expr {$x + 1.0}] $low_end
            riser $source [expr {$x + 1.0}] $low_end
        } else {
            via1 $x $high_end
            riser $drain $x $high_end
            set jog [expr {$x + $ring + 0.6}]
            rect m1 [expr {$x - 0.125}] [expr {$low_end - 0.115}] [expr {$jog + 0.13}] [expr {$low_end + 0.115}]
            via1 $jog $low_end
            riser $source $jog $low_end
        }
        continue
    }

    set p [pitch $l]
    set device [expr {$kind eq "nlvt" ? "nfet_01v8_lvt" : "nfet_01v8"}]
    place sky130_fd_pr__$device $name $x 0.0 w $w l $l nf 1 viagb 100
    set h [expr {$w / 2.0}]
    set xd [expr {$x - $p / 2}]
    set xs [expr {$x + $p / 2}]
    set gx [expr {$x + $ring + 0.45}]
    foreach net [list $drain $source] xf [list $xd $xs] {
        if {$net eq "vss"} {
            via1 $xf [expr {-$h + 0.25}]
            rect m2 [expr {$xf - 0.14}] $rail_top [expr {$xf + 0.14}] [expr {-$h + 0.25}]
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

    # ring to the vss rail
    set ry [expr {-$h - 0.785}]
    ring_via [expr {$x - $ring + 0.3}] [expr {$x + $ring - 0.3}] $ry
    rect m2 [expr {$x - 0.3}] $rail_top [expr {$x + 0.3}] $ry
}
set xnmos_end [expr {$x + $previous + 0.5}]
rect m2 -0.5 $rail_bottom $xnmos_end $rail_top

# pmos row: name, device, w, l, drain, gate, source. the row stands high enough for the 10 um fingers
set half_height 5.0
set p_row [expr {$channel_top + 1.4 + $half_height}]
set pmos_row {
    enp pfet_01v8 2 0.15 en_off cas_en vdd
    prep pfet_01v8 2 0.15 pre_off cas_pre vdd
    preenp pfet_01v8 2 0.15 pre_off cas_en vdd
    detp pfet_01v8 0.42 2 low vcas vdd
    preinvp pfet_01v8 2 0.15 pre_on pre_off vdd
    outinvp pfet_01v8 8 0.15 out_off cas_en vdd
    joinp pfet_01v8 8 0.15 joinmid pre_on vcas
    boostoff_a pfet_01v8 8 0.15 mirror pre_on boostfeed
    boostoff_b pfet_01v8 8 0.15 mirror pre_on boostfeed
}

# the diode and the boost interleaved, abba
for {set i 1} {$i <= 16} {incr i} {
    set first [expr {2 * $i - 1}]
    set second [expr {2 * $i}]
    if {$i % 2} {
        lappend pmos_row diode_$first pfet_01v8_lvt 10 0.5 mirror mirror boostfeed
        lappend pmos_row boost_$first pfet_01v8_lvt 10 0.5 boostout mirror boostfeed
        lappend pmos_row boost_$second pfet_01v8_lvt 10 0.5 boostout mirror boostfeed
        lappend pmos_row diode_$second pfet_01v8_lvt 10 0.5 mirror mirror boostfeed
    } else {
        lappend pmos_row boost_$first pfet_01v8_lvt 10 0.5 boostout mirror boostfeed
        lappend pmos_row diode_$first pfet_01v8_lvt 10 0.5 mirror mirror boostfeed
        lappend pmos_row diode_$second pfet_01v8_lvt 10 0.5 mirror mirror boostfeed
        lappend pmos_row boost_$second pfet_01v8_lvt 10 0.5 boostout mirror boostfeed
    }
}
for {set i 1} {$i <= 16} {incr i} {
    lappend pmos_row boostout_$i pfet_01v8 8 0.3 vcas out_off boostout
}
for {set i 1} {$i <= 16} {incr i} {
    lappend pmos_row boostsw_$i pfet_01v8 8 0.15 boostfeed en_off vdd
}

# the steering gate's switch and logic, beyond the boost switch
lappend pmos_row {*}{
    steerinvp pfet_01v8 2 0.15 steer_off steer_en vdd
    tailnorp pfet_01v8 4 0.15 tail_steer pre_off norstack
    tailnorp2 pfet_01v8 4 0.15 norstack steer_off vdd
}
for {set i 1} {$i <= 8} {incr i} {
    lappend pmos_row steerp_$i pfet_01v8_lvt 8 0.35 vsteer steer_off vcas
}

# the pmos row follows the nmos row, so that risers from above and below never share an x
set xpmos_start [expr {$xnmos_end + 1.0}]
set x $xpmos_start
set previous 0.0
foreach {name device w l drain gate source} $pmos_row {
    set p [pitch $l]
    set ring [half_ring p $w $l]
    set x [expr {$x + $previous + $ring + 1.35}]
    set previous $ring
    set h [expr {$w / 2.0}]
    set gx [expr {$x + $ring + 0.45}]
    set xd [expr {$x - $p / 2}]
    set xs [expr {$x + $p / 2}]
    place sky130_fd_pr__$device $name $x $p_row w $w l $l nf 1 viagt 100

    # a narrow device takes both vias across its centre
    if {$w < 1} {
        set low $p_row
        set high $p_row
        via1_across $xd $low
        via1_across $xs $high
    } else {
        set low [expr {$p_row - $h + 0.25}]
        set high [expr {$p_row + $h - 0.25}]
        via1 $xd $low
        via1 $xs [expr {$source eq "vdd" ? $high : $low}]
    }
    riser $drain $xd $low
    if {$source eq "vdd"} {
        rect m2 [expr {$xs - 0.14}] $high [expr {$xs + 0.14}] [expr {$p_row + 0.7}]
    } else {
        riser $source $xs $low
    }
    set ty [expr {$p_row + $h + 0.83}]
    ring_via [expr {$x - $ring + 0.3}] [expr {$x + $ring - 0.3}] $ty
    rect m1 [expr {$x - 0.3}] [expr {$p_row + $h + 0.205}] [expr {$x + 0.3}] [expr {$p_row + $h + 0.435}]
    rect m2 [expr {$x - 0.3}] [expr {$p_row + 0.6}] [expr {$x + 0.3}] $ty
    set gy [expr {$p_row - $h - 0.32}]
    rect m1 [expr {$x - 0.145}] [expr {$gy - 0.115}] [expr {$gx + 0.15}] [expr {$gy + 0.115}]
    via1 $gx $gy
    riser $gate $gx $gy
}
set xpmos_end [expr {$x + $previous + 0.5}]

# pmos well and supply; the rail covers the upper half of every pmos, 0.6 um clear of the centre
# line, because a rail wider than 3 um needs 0.28 um to the narrow device's drain pad
rect nwell [expr {$xpmos_start - 0.6}] [expr {$p_row - $half_height - 1.25}] $xpmos_end [expr {$p_row + $half_height + 1.25}]
rect m2 [expr {$xpmos_start - 0.5}] [expr {$p_row + 0.6}] $xpmos_end [expr {$p_row + 3.6}]

# pull-down resistors, 47 um upright beyond both rows, centred on the channel. the vcas one's ring is
# tied to an extension of the vss rail, and the vsteer one's to the vcas one's ring along its lower side
proc pulldown {name x top bottom} {
    global resistor_head channel_top
    set ring [half_ring r0p35 0.35 47]
    set height [expr {$resistor_head(r0p35) + 47}]
    set yc [expr {($channel_top + 3.6) / 2}]
    place sky130_fd_pr__res_high_po_0p35 $name $x $yc l 47 viagb 100
    set high_end [expr {$yc + $height / 2 - 1.65}]
    set low_end [expr {$yc - $height / 2 + 1.65}]
    set ring_low [expr {$yc - $height / 2}]
    via1 $x $high_end
    riser $top $x $high_end
    set jog [expr {$x + $ring + 0.6}]
    rect m1 [expr {$x - 0.125}] [expr {$low_end - 0.115}] [expr {$jog + 0.13}] [expr {$low_end + 0.115}]
    via1 $jog $low_end
    riser $bottom $jog $low_end
    ring_via [expr {$x - $ring + 0.3}] [expr {$x + $ring - 0.3}] $ring_low
    return $ring_low
}

set ring [half_ring r0p35 0.35 47]
set xres [expr {$xpmos_end + 2.0 + $ring}]
set ring_low [pulldown pulldown $xres vcas weak]
rect m2 [expr {$xres - $ring - 1.2}] [expr {$ring_low - 0.13}] [expr {$xres - $ring + 0.3}] [expr {$ring_low + 0.13}]
rect m2 [expr {$xres - $ring - 1.2}] [expr {$ring_low - 0.13}] [expr {$xres - $ring - 0.6}] $rail_top
rect m2 $xnmos_end $rail_bottom [expr {$xres - $ring - 0.6}] $rail_top

set xsteerres [expr {$xres + 2 * $ring + 2.6}]
pulldown steerdown $xsteerres vsteer steerweak
rect m2 [expr {$xres + $ring - 0.3}] [expr {$ring_low - 0.13}] [expr {$xsteerres - $ring + 0.3}] [expr {$ring_low + 0.13}]

# channel tracks
foreach {net y} $track_y {
    rect m3 [expr {$track_min($net) - 0.3}] $y [expr {$track_max($net) + 0.3}] [expr {$y + 0.5}]
}
foreach net {icas cas_pre cas_en steer_en vcas vsteer} {
    pin $net m3 [expr {$track_min($net) - 0.04}] [expr {[dict get $track_y $net] + 0.25}]
}
pin vss m2 0.0 [expr {($rail_bottom + $rail_top) / 2}]
pin vdd m2 $xpmos_start [expr {$p_row + 3.2}]

select top cell
port makeall
gds write build/layout/cascode_bias.gds
quit -noprompt
