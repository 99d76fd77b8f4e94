# usage: tclsh crossings/cases.tcl [CASE ...]
# runs from the project's root and writes build/crossings/CASE.txt for each case

set root [pwd]
source [file join [file dirname [info script]] .. tools project_copy.tcl]
set top build/crossings
# the supply and passives cases run every block's bench. the nominal and off-design cases change only
# the terminations and the vgb capacitor, so they run the small-signal benches
set every_bench {sparam lines pd wake}
set small_signal {sparam lines}
set corners {tt ss_hot ss_cold ff_hot ff_cold}
set figures {trim_code rd_ohm s21_1g_db bw3db_ghz gdv_ps s11_max_db s22_max_db k_min delta_max
    gdv_saved_ps pd_current_ua turn_off_ns drain_peak_v wake_ns tone_gain_db power_mw}

# off-design copies
# a res_high_po unit is about 0.96 um of head plus its body of l + 0.247 um, so a
# fraction d is l (1 + d) + 1.205 d; the switches are not scaled
proc scaled_length {length fraction} {
    format %.4f [expr {$length * (1 + $fraction) + 1.205 * $fraction}]
}

# the off-design block is a renamed copy of the schematic, defined where the network uses it, so it
# is simulated as its netlist while the drawn blocks beside it stay extracted
proc termination_off {folder instance fraction} {
    set text [read_text $folder/ip/termination.spice]
    if {![regexp {\.subckt termination .*?\.ends termination\n} $text original]} {
        error "no termination subcircuit in $folder/ip/termination.spice"
    }
    set copy [string map {".subckt termination " ".subckt termination_off " ".ends termination" ".ends termination_off"} $original]
    set edited ""
    set scaled 0
    foreach line [split $copy \n] {
        if {[regexp {^(x\S+ .*sky130_fd_pr__res_high_po\S* (?:w=\S+ )?l=)(\S+)(.*)$} $line -> head length tail]} {
            set line "$head[scaled_length $length $fraction]$tail"
            incr scaled
        }
        append edited $line \n
    }
    if {$scaled != 27} {
        error "scaled $scaled of the 27 resistor units of the termination"
    }
    set path $folder/ip/distamp_network.spice
    set text [read_text $path]
    set count [regsub -line "^($instance .* vss )termination$" $text {\1termination_off} text]
    if {$count != 1} {
        error "$instance not found once in $path"
    }
    write_text $path "$text\n[string trimright $edited \n]\n"
}

proc vgb_capacitance_off {folder fraction} {
    # the MIM value is ca (w + 0.15) (l + 0.15)
    set length [format %.4f [expr {(29.6 + 0.15) * (1 + $fraction) - 0.15}]]
    set text [read_text $folder/ip/decoupling.spice]
    if {![regexp {\.subckt decoupling .*?\.ends decoupling\n} $text original]} {
        error "no decoupling subcircuit in $folder/ip/decoupling.spice"
    }
    set copy [string map {".subckt decoupling " ".subckt decoupling_off " ".ends decoupling" ".ends decoupling_off"} $original]
    set units [llength [regexp -all -inline -line {^xcvgb\d+ } $copy]]
    set count [regsub -all -line {^(xcvgb\d+ vgb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=)29\.6$} $copy "\\1$length" copy]
    if {$units == 0 || $count != $units} {
        error "scaled $count of the $units vgb capacitors of the decoupling"
    }
    set path $folder/ip/distamp_network.spice
    set text [read_text $path]
    if {[regsub -line {^(xdecoupling .* )decoupling$} $text {\1decoupling_off} text] != 1} {
        error "xdecoupling not found once in $path"
    }
    write_text $path "$text\n[string trimright $copy \n]\n"
}

proc make_copy {case} {
    global root top
    return [project_copy $root $top/$case]
}

# the code that the nominal case found at a corner
proc nominal_code {corner} {
    global top
    if {![file exists $top/nominal.txt]} {
        return ""
    }
    set found ""
    set here 0
    foreach line [split [read_text $top/nominal.txt] \n] {
        if {[regexp {^nominal at (\S+)} $line -> name]} {
            set here [expr {$name eq $corner}]
        } elseif {$here && [regexp {trim_code=(\d+)} $line -> number]} {
            set found $number
        }
    }
    return $found
}

# a setting such as trim_force=8 among others, which signoff may print as trim_force=8.0
proc setting_in {setting settings} {
    lassign [split $setting =] key number
    foreach other $settings {
        lassign [split $other =] other_key other_number
        if {$key eq $other_key && ($number eq $other_number
                || ([string is double -strict $number] && [string is double -strict $other_number] && $number == $other_number))} {
            return 1
        }
    }
    return 0
}

# one signoff sim, its output kept and its figures and rows recorded
proc simulate {case folder config corner at} {
    global benches figures record
    set out build/run/$corner
    set command [list signoff sim $config {*}$benches --corner $corner --samples 0 -j 3 --out $out]
    foreach setting $at {
        lappend command --at $setting
    }
    set failed [catch {exec -ignorestderr {*}$command 2>@1} output]
    set text "$case at $corner [join $at { }]\n  [join $command { }]\n"
    # figures of the run in high gain and full power at the case's own settings. a mode row adds runs
    # whose lines carry their settings, and those are left out
    array unset value
    foreach line [split $output \n] {
        if {[string match row* $line] || ![regexp {^\S+ (\S+)((?: \w+=\S+)*): (.*)$} $line -> run_corner settings list]} {
            continue
        }
        if {$run_corner ne $corner} {
            continue
        }
        set own 1
        foreach setting $settings {
            if {![setting_in $setting [concat $at {gain_lo=0 lp=0}]]} {
                set own 0
            }
        }
        foreach setting $at {
            if {![setting_in $setting $settings]} {
                set own 0
            }
        }
        if {$own} {
            foreach pair [split $list ,] {
                if {[regexp {^\s*(\w+)=(\S+)$} $pair -> name number]} {
                    set value($name) $number
                }
            }
        }
    }
    set shown {}
    foreach name $figures {
        if {[info exists value($name)]} {
            lappend shown "$name=$value($name)"
        }
    }
    append text "  [join $shown {, }]\n"
    set missed 0
    foreach line [split $output \n] {
        if {[regexp {^row (\w+), ([^:]+):} $line -> row status]} {
            if {![string match met* $status]} {
                append text "  $line\n"
                incr missed
            }
        } elseif {[regexp -nocase {\m(error|void)\M} $line]} {
            append text "  $line\n"
            incr missed
        }
    }
    if {$failed && $missed == 0} {
        append text "  signoff sim failed: [lindex [split $output \n] end]\n"
    }
    if {$missed == 0 && !$failed} {
        append text "  every row met\n"
    }
    puts -nonewline $text
    flush stdout
    puts -nonewline $record $text
    flush $record
    if {[info exists value(trim_code)]} {
        return $value(trim_code)
    }
    return ""
}

set all {supply passives nominal rg_high rg_low rd_high rd_low cvgb_high cvgb_low}
set cases [expr {$argc ? $argv : $all}]
file mkdir $top

foreach case $cases {
    set record [open $top/$case.txt w]
    set benches [expr {$case in {supply passives} ? $every_bench : $small_signal}]
    switch -- $case {
        supply {
            set folder [make_copy supply]
            cd $folder
            simulate "slow and cold at 1.89 V" $folder signoff/distamp.toml ss_cold {vdd=1.89}
            simulate "fast and hot at 1.71 V" $folder signoff/distamp.toml ff_hot {vdd=1.71}
            cd $root
        }
        passives {
            set folder [make_copy passives]
            cd $folder
            foreach corner {ss_lowrc_hot ss_lowrc_cold ff_highrc_hot ff_highrc_cold} {
                simulate "passives against transistors" $folder crossings/crossings.toml $corner {}
            }
            cd $root
        }
        nominal {
            set folder [make_copy nominal]
            cd $folder
            foreach corner $corners {
                set code($corner) [simulate nominal $folder signoff/distamp.toml $corner {}]
            }
            cd $root
        }
        rg_high - rg_low - rd_high - rd_low {
            set instance x[string range $case 0 1]
            set fraction [expr {[string match *high $case] ? 0.03 : -0.03}]
            set folder [make_copy $case]
            termination_off $folder $instance $fraction
            cd $folder
            foreach corner $corners {
                # Rd carries the reading, so its code is held at the one searched on the design
                set at {}
                if {$instance eq "xrd"} {
                    if {![info exists code($corner)]} {
                        set code($corner) [nominal_code $corner]
                    }
                    if {$code($corner) eq ""} {
                        error "no code at $corner in $top/nominal.txt, so run the nominal case first"
                    }
                    set at [list trim_force=$code($corner)]
                }
                simulate $case $folder signoff/distamp.toml $corner $at
            }
            cd $root
        }
        cvgb_high - cvgb_low {
            set fraction [expr {$case eq "cvgb_high" ? 0.1 : -0.1}]
            set folder [make_copy $case]
            vgb_capacitance_off $folder $fraction
            cd $folder
            foreach corner $corners {
                simulate $case $folder signoff/distamp.toml $corner {}
            }
            cd $root
        }
        default {
            error "unknown case $case, expected one of $all"
        }
    }
    close $record
}
