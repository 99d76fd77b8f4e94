# usage: tclsh sweep/vgb.tcl [POINT ...], or tclsh sweep/vgb.tcl summary
# runs from the project's root, copies the project into build/sweep/POINT for each point and writes
# build/sweep/POINT.txt, then gathers every point that has run into build/sweep/summary.txt

set root [pwd]
source [file join [file dirname [info script]] .. tools project_copy.tcl]
set top build/sweep
set corners {tt ss_hot ss_cold ff_hot ff_cold}
set figures {trim_code s21_1g_db flat_db gdv_ps s11_max_db s22_max_db bw3db_ghz k_min delta_max}

# locked rows of the sparam bench: figure, min or max, limit, corners
set rows {
    s21_1g_db min 7.0 {}
    bw3db_ghz min 3.0 {ss_hot}
    gdv_ps max 25.0 {}
    s11_max_db max -7.0 {}
    s22_max_db max -7.0 {}
    k_min min 1.0 {}
    delta_max max 1.0 {}
}

# points: name, then the settings that differ from the project's own netlists
#   units    vgb capacitor units of 30 um by 29.6 um, about 1.79 pF each
#   series   res_high_po units of 5.73 um by 1 um (about 129 ohm each) in parallel between the
#            core's vgb and the node of Rg and the capacitor, 0 for none
#   in gate_far drain_far out   capacitance of the half section at that end, pF
#   replica  scale of the replica cell and its pmos source, schematic runs only
set points {
    design {}
    c18 {units 18}
    c21 {units 21}
    c22 {units 22}
    c24 {units 24}
    c27 {units 27}
    c36 {units 36}
    c18_r32 {units 18 series 4}
    c24_r16 {units 24 series 8}
    c24_r32 {units 24 series 4}
    c27_r32 {units 27 series 4}
    c27_r65 {units 27 series 2}
    c36_r32 {units 36 series 4}
    c36_r65 {units 36 series 2}
    c25 {units 25}
    c26 {units 26}
    c26_ends0 {units 26 gate_far 0.410 drain_far 0.478}
    c26_ends130 {units 26 gate_far 0.280 drain_far 0.348}
    c26_in370 {units 26 in 0.370}
    c26_in450 {units 26 in 0.450}
    c26_out440 {units 26 out 0.440}
    c26_out520 {units 26 out 0.520}
    c18_schematic {schematic 1 units 18}
    c18_replica15_schematic {schematic 1 replica 1.5 units 18}
    c26_replica15_schematic {schematic 1 replica 1.5 units 26}
}

proc make_copy {point} {
    global root top
    return [project_copy $root $top/$point]
}

# the decoupling rewritten with the given vgb units and series resistors, as a renamed copy of its
# schematic defined in the network, because the drawn block's own netlist is not what a run simulates
proc set_vgb_network {folder units series} {
    set text [read_text $folder/ip/decoupling.spice]
    if {![regexp {\.subckt decoupling .*?\.ends decoupling\n} $text original]} {
        error "no decoupling subcircuit in $folder/ip/decoupling.spice"
    }
    set path $folder/ip/distamp_network.spice
    set network [read_text $path]
    if {[regexp {\.subckt decoupling_swept .*?\.ends decoupling_swept\n} $network swept]} {
        set original $swept
    }
    if {$units eq ""} {
        set units [regexp -all -line {^xcvgb\d+ } $original]
    }
    if {$series eq ""} {
        set series [regexp -all -line {^xrvgb\d+ } $network]
    }
    if {$units < 1} {
        error "no vgb capacitor in the decoupling"
    }
    set vcas_units [regexp -all -inline -line {^xcvcas\d+ vcas vss .*$} $original]
    if {[llength $vcas_units] == 0} {
        error "no vcas capacitor in the decoupling"
    }
    set vsteer_units [regexp -all -inline -line {^xcvsteer\d+ vsteer vss .*$} $original]
    if {[llength $vsteer_units] == 0} {
        error "no vsteer capacitor in the decoupling"
    }
    set node [expr {$series > 0 ? "vgb_end" : "vgb"}]

    set block ".subckt decoupling_swept vgb vcas vsteer vss\n"
    for {set index 1} {$index <= $units} {incr index} {
        append block "xcvgb$index vgb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=29.6\n"
    }
    append block [join $vcas_units \n] "\n" [join $vsteer_units \n] "\n.ends decoupling_swept\n"
    set resistors ""
    for {set index 1} {$index <= $series} {incr index} {
        append resistors "xrvgb$index vgb vgb_end vss sky130_fd_pr__res_high_po w=5.73 l=1\n"
    }

    regsub {\n?\.subckt decoupling_swept .*?\.ends decoupling_swept\n} $network "" network
    set kept ""
    set placed 0
    foreach line [split [string trimright $network \n] \n] {
        if {[regexp {^xrvgb\d+ } $line]} {
            continue
        }
        if {[regsub {^(xrg gate_far )\S+ } $line "\\1$node " line]} {
            incr placed
        }
        if {[regsub {^xdecoupling \S+ (.*) decoupling(_swept)?$} $line "xdecoupling $node \\1 decoupling_swept" line]} {
            append kept $resistors
            incr placed
        }
        append kept $line \n
    }
    if {$placed != 2} {
        error "xrg and xdecoupling not found once each in $path"
    }
    write_text $path "$kept\n$block"
}

# the capacitance of one half section
proc set_end {folder end value} {
    set instance [dict get {in xgate0 gate_far xgate4 drain_far xdrain0 out xdrain4} $end]
    set path $folder/ip/distamp_network.spice
    set text [read_text $path]
    set count [regsub -line "^($instance \\S+ \\S+ line_section l=\\S+ c=)\\S+p( .*)$" $text "\\1${value}p\\2" text]
    if {$count != 1} {
        error "$instance not found once in $path"
    }
    write_text $path $text
}

# the replica cell and its pmos source scaled together, so its current density and vgb stay
proc scale_replica {folder scale} {
    set path $folder/ip/bias_mirror.spice
    set edited ""
    set count 0
    foreach line [split [string trimright [read_text $path] \n] \n] {
        if {[regexp {^x(repcas|replica|preplica)\d* } $line]} {
            foreach key {w nf ad as pd ps} {
                if {![regexp " $key=(\\S+)" $line -> value]} {
                    error "no $key on [lindex $line 0] in $path"
                }
                set value [expr {$key eq "nf" ? round($value * $scale) : $value * $scale}]
                regsub " $key=\\S+" $line " $key=[format %g $value]" line
            }
            incr count
        }
        append edited $line \n
    }
    if {$count != 9} {
        error "found $count of the 9 replica devices in $path"
    }
    write_text $path $edited
}

proc margins {values corner} {
    global rows
    set least ""
    set where ""
    foreach {figure sense limit only} $rows {
        if {[llength $only] && $corner ni $only} {
            continue
        }
        set value [dict get $values $figure]
        set margin [expr {($sense eq "min" ? $value - $limit : $limit - $value) / abs($limit)}]
        if {$least eq "" || $margin < $least} {
            set least $margin
            set where $figure
        }
    }
    return [list $least $where]
}

proc run_point {point settings} {
    global top corners figures
    set folder [make_copy $point]
    set units [expr {[dict exists $settings units] ? [dict get $settings units] : ""}]
    set series [expr {[dict exists $settings series] ? [dict get $settings series] : ""}]
    set_vgb_network $folder $units $series
    foreach end {in gate_far drain_far out} {
        if {[dict exists $settings $end]} {
            set_end $folder $end [dict get $settings $end]
        }
    }
    if {[dict exists $settings replica]} {
        scale_replica $folder [dict get $settings replica]
    }

    set command [list signoff sim signoff/distamp.toml sparam --corner [join $corners ,] --samples 0 -j 3 \
        --out build/run]
    if {[dict exists $settings schematic]} {
        lappend command --schematic
    }
    cd $folder
    set failed [catch {exec -ignorestderr {*}$command 2>@1} output]
    cd $::root
    write_text $top/$point.log $output

    set text ""
    foreach corner $corners {
        set values [dict create]
        foreach line [split $output \n] {
            if {[regexp "^sparam $corner: (.*)$" $line -> list]} {
                foreach pair [split $list ,] {
                    if {[regexp {^\s*(\w+)=(\S+)$} $pair -> name number]} {
                        dict set values $name $number
                    }
                }
            }
        }
        set line "$point $corner"
        set complete 1
        foreach name $figures {
            if {[dict exists $values $name]} {
                append line " $name=[dict get $values $name]"
            } else {
                set complete 0
            }
        }
        if {!$complete} {
            error "$point at $corner printed no complete set of figures, see $top/$point.log"
        }
        lassign [margins $values $corner] least where
        append line [format " margin=%.4f on=%s" $least $where]
        append text $line \n
    }
    # signoff sim also exits non-zero when a row is not met, which the margins already show
    if {$failed && ![regexp {^row } $output] && ![regexp {\nrow } $output]} {
        error "signoff sim failed for $point, see $top/$point.log"
    }
    set label [expr {[llength $settings] ? [join $settings :] : "-"}]
    write_text $top/$point.txt "$label\n$text"
    puts -nonewline $text
    flush stdout
}

# worst of each figure over the corners, and the least margin
proc summarise {} {
    global top points figures
    set worse {s21_1g_db min flat_db max gdv_ps max s11_max_db max s22_max_db max bw3db_ghz min k_min min
        delta_max max}
    set text "point settings [join [dict keys $worse]] margin on corner\n"
    foreach {point settings} $points {
        if {![file exists $top/$point.txt]} {
            continue
        }
        set lines [split [string trim [read_text $top/$point.txt]] \n]
        set worst [dict create]
        set least ""
        foreach line [lrange $lines 1 end] {
            set corner [lindex $line 1]
            foreach pair [lrange $line 2 end] {
                lassign [split $pair =] name value
                if {$name eq "margin"} {
                    if {$least eq "" || $value < $least} {
                        set least $value
                        set lowest $corner
                    }
                } elseif {$name eq "on"} {
                    if {$lowest eq $corner} {
                        set row $value
                    }
                } elseif {[dict exists $worse $name]} {
                    if {![dict exists $worst $name]
                        || ([dict get $worse $name] eq "max" ? $value > [dict get $worst $name]
                            : $value < [dict get $worst $name])} {
                        dict set worst $name $value
                    }
                }
            }
        }
        set shown {}
        foreach name [dict keys $worse] {
            lappend shown [dict get $worst $name]
        }
        set label [lindex $lines 0]
        append text "$point [expr {$label eq "" ? "-" : $label}] [join $shown] $least $row $lowest\n"
    }
    write_text $top/summary.txt $text
    puts -nonewline $text
}

file mkdir $top
set chosen [expr {$argc ? $argv : [dict keys $points]}]
if {$chosen eq "summary"} {
    set chosen {}
}
foreach point $chosen {
    if {![dict exists $points $point]} {
        error "unknown point $point, expected one of [dict keys $points]"
    }
    run_point $point [dict get $points $point]
}
summarise
