#!/usr/bin/env tclsh

# design inputs
set zpi 50.0
set fc_lumped 6.0e9
set q_line 10.0
set f_q 2.0e9
set f_band_low 0.5e9
set f_band_high 2.5e9
set f_check 3.0e9
set sections 4

# cell capacitances at 1 GHz, tt, in the operating point, with the core's wire load
set c_cell(gate) 0.242e-12
set c_cell(drain) 0.106e-12

# capacitance given up to each termination, whose off switches give it about 78 fF at the nominal code
set c_termination 0.065e-12

if {[llength $argv] == 2} {
    lassign $argv cin_pf cout_pf
    set c_cell(gate) [expr {$cin_pf * 1e-12}]
    set c_cell(drain) [expr {$cout_pf * 1e-12}]
} elseif {[llength $argv] != 0} {
    puts stderr "usage: tclsh tools/lines.tcl ?cin_pf cout_pf?"
    exit 2
}

set pi [expr {acos(-1.0)}]

# phase per section, equation (48)
proc theta_line {phi x} {
    set k [expr {4.0 / ($phi * $phi) - 1.0}]
    set c [expr {cos($phi * $x) - 0.5 * $k * $phi * $x * sin($phi * $x)}]
    if {$c < -1.0} { set c -1.0 }
    return [expr {acos($c)}]
}

# phase per section of a constant-k ladder, equation (5)
proc theta_lumped {x} {
    return [expr {acos(1.0 - 2.0 * $x * $x)}]
}

# actual cutoff, equation (50), by bisection
proc x_cutoff {phi} {
    set a [expr {(2.0 / $phi) - ($phi / 2.0)}]
    set low 1e-6
    set high [expr {acos(-1.0) / $phi - 1e-9}]
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {0.5 * ($low + $high)}]
        set residue [expr {$mid * $a - 1.0 / tan(0.5 * $phi * $mid)}]
        if {$residue > 0} { set high $mid } else { set low $mid }
    }
    return [expr {0.5 * ($low + $high)}]
}

# group-delay spread of n sections over a band, from the phase by central differences
proc delay_spread {kind phi f_norm f_low f_high n} {
    set pi [expr {acos(-1.0)}]
    set points 400
    set dx 1e-5
    set tau_min 1e99
    set tau_max -1e99
    for {set i 0} {$i <= $points} {incr i} {
        set f [expr {$f_low + ($f_high - $f_low) * $i / double($points)}]
        set x [expr {$f / $f_norm}]
        if {$kind eq "line"} {
            set dtheta [expr {[theta_line $phi [expr {$x + $dx}]] - [theta_line $phi [expr {$x - $dx}]]}]
        } else {
            set dtheta [expr {[theta_lumped [expr {$x + $dx}]] - [theta_lumped [expr {$x - $dx}]]}]
        }
        set tau [expr {$n * $dtheta / (2.0 * $dx) / (2.0 * $pi * $f_norm)}]
        if {$tau < $tau_min} { set tau_min $tau }
        if {$tau > $tau_max} { set tau_max $tau }
    }
    return [expr {$tau_max - $tau_min}]
}

# phase error at one frequency against the low-frequency tangent, in degrees
proc phase_error {kind phi x} {
    set pi [expr {acos(-1.0)}]
    set dx 1e-4
    if {$kind eq "line"} {
        set slope [expr {[theta_line $phi $dx] / $dx}]
        set theta [theta_line $phi $x]
    } else {
        set slope [expr {[theta_lumped $dx] / $dx}]
        set theta [theta_lumped $x]
    }
    return [expr {($theta - $slope * $x) * 180.0 / $pi}]
}

# section totals shared by both lines
set c_total [expr {1.0 / ($pi * $fc_lumped * $zpi)}]
set l_total [expr {$zpi / ($pi * $fc_lumped)}]
set r_total [expr {2.0 * $pi * $f_q * $l_total / $q_line}]

foreach line {gate drain} {
    set c_own($line) [expr {$c_total - $c_cell($line)}]
    if {$c_own($line) <= 0} {
        puts stderr "$line line: cell capacitance exceeds the section's total capacitance"
        exit 1
    }
    set k($line) [expr {$c_cell($line) / $c_own($line)}]
    set phi($line) [expr {2.0 / sqrt(1.0 + $k($line))}]
    set xc($line) [x_cutoff $phi($line)]
    set fa($line) [expr {$xc($line) * $fc_lumped}]
    set error($line) [phase_error line $phi($line) [expr {$f_check / $fc_lumped}]]
    set spread($line) [delay_spread line $phi($line) $fc_lumped $f_band_low $f_band_high $sections]
}

# lumped ladder at the gate line's actual cutoff, both lines alike so they stay in phase
set fa_lumped $fa(gate)
set c_total_lumped [expr {1.0 / ($pi * $fa_lumped * $zpi)}]
set l_total_lumped [expr {$zpi / ($pi * $fa_lumped)}]
set r_total_lumped [expr {2.0 * $pi * $f_q * $l_total_lumped / $q_line}]
set error(lumped) [phase_error lumped 0 [expr {$f_check / $fa_lumped}]]
set spread(lumped) [delay_spread lumped 0 $fa_lumped $f_band_low $f_band_high $sections]

# vgb capacitance matching the lossy line at low frequency
set c_vgb [expr {2.0 * $q_line / (2.0 * $pi * $f_q * $zpi)}]

proc row {label format args} {
    set cells {}
    foreach value $args { lappend cells [format $format $value] }
    puts [format "| %-40s | %s |" $label [join $cells " | "]]
}

puts "| quantity                                 | gate line | drain line |"
puts "|------------------------------------------|-----------|------------|"
row "image impedance Zpi (ohm)" %9.1f $zpi $zpi
row "lumped cutoff fc (GHz)" %9.3f [expr {$fc_lumped / 1e9}] [expr {$fc_lumped / 1e9}]
row "cell capacitance (pF)" %9.3f [expr {$c_cell(gate) * 1e12}] [expr {$c_cell(drain) * 1e12}]
row "total C per section (pF)" %9.3f [expr {$c_total * 1e12}] [expr {$c_total * 1e12}]
row "line's own C per section (pF)" %9.3f [expr {$c_own(gate) * 1e12}] [expr {$c_own(drain) * 1e12}]
row "series L per section (nH)" %9.3f [expr {$l_total * 1e9}] [expr {$l_total * 1e9}]
row "series R per section (ohm)" %9.3f $r_total $r_total
row "own C, half section at a port (pF)" %9.3f [expr {$c_own(gate) * 0.5e12}] [expr {$c_own(drain) * 0.5e12}]
row "own C, half section at Rg or Rd (pF)" %9.3f [expr {($c_own(gate) * 0.5 - $c_termination) * 1e12}] [expr {($c_own(drain) * 0.5 - $c_termination) * 1e12}]
row "loading ratio k" %9.3f $k(gate) $k(drain)
row "angular length phi (rad)" %9.3f $phi(gate) $phi(drain)
row "actual cutoff x" %9.3f $xc(gate) $xc(drain)
row "actual cutoff (GHz)" %9.3f [expr {$fa(gate) / 1e9}] [expr {$fa(drain) / 1e9}]
row "phase error at 3 GHz (deg/section)" %9.3f $error(gate) $error(drain)
row "delay spread, 4 sections (ps)" %9.3f [expr {$spread(gate) * 1e12}] [expr {$spread(drain) * 1e12}]
puts ""
puts "| lumped ladder                            | gate line | drain line |"
puts "|------------------------------------------|-----------|------------|"
row "cutoff (GHz)" %9.3f [expr {$fa_lumped / 1e9}] [expr {$fa_lumped / 1e9}]
row "series L per section (nH)" %9.3f [expr {$l_total_lumped * 1e9}] [expr {$l_total_lumped * 1e9}]
row "series R per section (ohm)" %9.3f $r_total_lumped $r_total_lumped
row "added C per tap (pF)" %9.3f [expr {($c_total_lumped - $c_cell(gate)) * 1e12}] [expr {($c_total_lumped - $c_cell(drain)) * 1e12}]
row "phase error at 3 GHz (deg/section)" %9.3f $error(lumped) $error(lumped)
row "delay spread, 4 sections (ps)" %9.3f [expr {$spread(lumped) * 1e12}] [expr {$spread(lumped) * 1e12}]
puts ""
puts [format "phase difference between the lines at 3 GHz: %.3f deg/section" \
    [expr {([theta_line $phi(gate) [expr {$f_check / $fc_lumped}]] - [theta_line $phi(drain) [expr {$f_check / $fc_lumped}]]) * 180.0 / $pi}]]
puts [format "vgb capacitance 2Q/(w0 Zpi): %.2f pF" [expr {$c_vgb * 1e12}]]
