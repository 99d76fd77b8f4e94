drc off
load decoupling -silent
snap internal
source [file join [file dirname [info script]] draw.tcl]

# an array of MIM units with its lower left corner at x, y; returns its bounds in um
proc mim_array {name x y w l nx ny} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l nx $nx ny $ny ccov $::contact_cover
    select cell $name
    set scale [cif scale out]
    set b [box values]
    set dx [expr {$x - [lindex $b 0] * $scale}]
    set dy [expr {$y - [lindex $b 1] * $scale}]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    set b [box values]
    select clear
    return [lmap v $b {expr {$v * $scale}}]
}

# Magic's extraction takes the top plates' metal4 over the bottom plates as more capacitance, about
# 82 fF a unit with the generator's full contact cover, or 4.6 % on top of the MIM itself. the top
# plate contacts therefore cover 20 % of the plate, in a strip down its middle
set contact_cover 20

# join an array's plates: metal3 across the gaps between the columns' bottom plates, and the top
# plates' metal4 strips carried up to a metal4 bar above the array. the generator draws each column's
# bottom plate w + 1.86 um wide, at a pitch of w + 3.06 um, with the top plate strip on the plate's
# centre line, w / 2 + 0.2 um from the column's left edge
proc join_plates {bounds w nx} {
    lassign $bounds left bottom right top
    set pitch [expr {$w + 3.06}]
    set half [expr {($w - 0.39) * $::contact_cover / 200.0}]
    for {set c 0} {$c < $nx} {incr c} {
        set x [expr {$left + $c * $pitch}]
        if {$c > 0} {
            rect m3 [expr {$x - 1.2}] [expr {$bottom + 0.6}] $x [expr {$top - 0.6}]
        }
        set centre [expr {$x + $w / 2.0 + 0.2}]
        rect m4 [expr {$centre - $half}] [expr {$top - 1.0}] [expr {$centre + $half}] [expr {$top + 2.4}]
    }
    set first [expr {$left + $w / 2.0 + 0.2 - $half}]
    set last [expr {$left + ($nx - 1) * $pitch + $w / 2.0 + 0.2 + $half}]
    rect m4 $first [expr {$top + 0.4}] $last [expr {$top + 2.4}]
    return [expr {$top + 1.4}]
}

# vgb array, 5 by 5 units of 30 um by 29.6 um
set vgb_bounds [mim_array cvgb 0 0 30 29.6 5 5]
set vgb_bar [join_plates $vgb_bounds 30 5]

# vcas array above it, 3 units of 30 um by 28 um
set vcas_bottom [expr {[lindex $vgb_bounds 3] + 4.0}]
set vcas_bounds [mim_array cvcas 0 $vcas_bottom 30 28 3 1]
set vcas_bar [join_plates $vcas_bounds 30 3]

# vsteer beside it as a fourth column, 1 unit of 30 um by 28 um, its bottom plate joined to the vcas
# array's across the column gap
set vsteer_left [expr {[lindex $vcas_bounds 0] + 3 * (30 + 3.06)}]
set vsteer_bounds [mim_array cvsteer $vsteer_left $vcas_bottom 30 28 1 1]
set vsteer_bar [join_plates $vsteer_bounds 30 1]
rect m3 [expr {$vsteer_left - 1.2}] [expr {[lindex $vsteer_bounds 1] + 0.6}] $vsteer_left [expr {[lindex $vsteer_bounds 3] - 0.6}]

# vss between the arrays, with a substrate tap under it
set vss_low [expr {[lindex $vgb_bounds 3] - 0.6}]
set vss_high [expr {$vcas_bottom + 0.6}]
rect m3 0 $vss_low [lindex $vsteer_bounds 2] $vss_high
set tap_x [expr {[lindex $vsteer_bounds 2] + 3.0}]
set tap_y [expr {($vss_low + $vss_high) / 2}]
rect m3 [lindex $vsteer_bounds 2] [expr {$tap_y - 0.6}] [expr {$tap_x + 0.6}] [expr {$tap_y + 0.6}]
rect psubdiff [expr {$tap_x - 0.5}] [expr {$tap_y - 0.5}] [expr {$tap_x + 0.5}] [expr {$tap_y + 0.5}]
rect psubdiffcont [expr {$tap_x - 0.085}] [expr {$tap_y - 0.085}] [expr {$tap_x + 0.085}] [expr {$tap_y + 0.085}]
rect locali [expr {$tap_x - 0.3}] [expr {$tap_y - 0.3}] [expr {$tap_x + 0.3}] [expr {$tap_y + 0.3}]
rect viali [expr {$tap_x - 0.085}] [expr {$tap_y - 0.085}] [expr {$tap_x + 0.085}] [expr {$tap_y + 0.085}]
rect m1 [expr {$tap_x - 0.3}] [expr {$tap_y - 0.3}] [expr {$tap_x + 0.3}] [expr {$tap_y + 0.3}]
rect via1 [expr {$tap_x - 0.13}] [expr {$tap_y - 0.13}] [expr {$tap_x + 0.13}] [expr {$tap_y + 0.13}]
rect m2 [expr {$tap_x - 0.3}] [expr {$tap_y - 0.3}] [expr {$tap_x + 0.3}] [expr {$tap_y + 0.3}]
rect via2 [expr {$tap_x - 0.14}] [expr {$tap_y - 0.14}] [expr {$tap_x + 0.14}] [expr {$tap_y + 0.14}]

pin vgb m4 15.0 $vgb_bar
pin vcas m4 15.0 $vcas_bar
pin vsteer m4 [expr {$vsteer_left + 15.0}] $vsteer_bar
pin vss m3 $tap_x $tap_y

select top cell
port makeall
gds write build/layout/decoupling.gds
quit -noprompt
