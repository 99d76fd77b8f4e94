# writes the generated parts of doc/datasheet.rst between their markers

set corners {tt ss_hot ss_cold ff_hot ff_cold}

proc fail {text} {
    puts stderr "datasheet: $text"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc replace_region {text name body} {
    set begin ".. $name begin"
    set end ".. $name end"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first || [string first $begin $text [expr {$first + 1}]] >= 0} {
        fail "the datasheet has no single pair of '$begin' and '$end' markers"
    }
    set head [string range $text 0 [expr {$first + [string length $begin] - 1}]]
    set tail [string range $text $last end]
    return "$head\n\n[string trim $body]\n\n$tail"
}

proc number {text} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text] || [string match -nocase *inf* $text]} {
        return ""
    }
    return $text
}

proc shown {value} {
    format %.4g $value
}

# the last value printed under a name in an ngspice log
proc logged {path name} {
    set found ""
    foreach line [split [read_text $path] \n] {
        if {[regexp "^$name = (\\S+)\$" [string trim $line] -> value]} {
            set found [number $value]
        }
    }
    return $found
}

# signoff copies the cells that a run simulated into its folder
proc core_netlist {folder} {
    foreach line [split [read_text $folder/cells.spice] \n] {
        if {[string match "\\* distamp_core*" $line]} {
            if {[string match *extracted* $line]} {
                return extracted
            }
            return schematic
        }
    }
    fail "$folder/cells.spice holds no distamp_core"
}

# [[spec]] tables of the configuration, in the order that signoff prints them
proc spec_rows {paths} {
    set rows {}
    foreach path $paths {
        set current {}
        foreach line [split [read_text $path] \n] {
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                if {[dict size $current]} {
                    lappend rows $current
                }
                set current {}
                if {$line eq {[[spec]]}} {
                    set current [dict create file $path]
                }
            } elseif {[dict size $current] && [regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
                dict set current $key [string trim $value {"}]
            }
        }
        if {[dict size $current]} {
            lappend rows $current
        }
    }
    foreach row $rows {
        if {![dict exists $row name]} {
            fail "a \[\[spec\]\] table in [dict get $row file] has no name"
        }
    }
    return $rows
}

# signoff's table, by the row's words
proc table_rows {path} {
    set rows [dict create]
    set lines [split [string trim [read_text $path]] \n]
    if {![string match "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |" [lindex $lines 0]]} {
        fail "$path does not start with signoff's table header"
    }
    foreach line [lrange $lines 2 end] {
        set fields {}
        foreach field [split [string map {"\\|" "\x01"} $line] |] {
            lappend fields [string map {"\x01" "|"} [string trim $field]]
        }
        if {[llength $fields] != 10} {
            fail "$path has a line that is not a row of eight columns: $line"
        }
        lassign [lrange $fields 1 8] about limit worst unit where least greatest status
        dict set rows $about [dict create limit $limit unit $unit status $status]
    }
    return $rows
}

# benches that simulate no corner, which hold no amplifier and search no code
proc no_corner_benches {path} {
    set names {}
    set name ""
    foreach line [concat [split [read_text $path] \n] {[end]}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set name ""
        } elseif {[regexp {^name\s*=\s*"(.*)"$} $line -> value]} {
            set name $value
        } elseif {$name ne "" && [regexp {^no_corners\s*=} $line]} {
            lappend names $name
        }
    }
    return $names
}

proc run_mode {run datasheet limits config} {
    global corners
    if {![file isdirectory $run]} {
        fail "$run is not a run folder, so run signoff first"
    }
    set spec_rows [spec_rows [list $limits $config]]
    set table [table_rows $run/spec/table.md]

    set report [read_text $run/report.json]
    if {![regexp {"verdict":\s*"([^"]+)"} $report -> verdict]} {
        fail "$run/report.json has no verdict"
    }

    # the run's own copies of the drawn blocks' netlists say whether each was extracted
    set schematic_cells {}
    foreach path [lsort [glob -nocomplain -directory $run/netlists *.spice]] {
        if {![string match *extracted* [lindex [split [read_text $path] \n] 0]]} {
            lappend schematic_cells [file rootname [file tail $path]]
        }
    }
    set core_extracted [expr {[file exists $run/netlists/distamp_core.spice] && [lsearch -exact $schematic_cells distamp_core] < 0}]

    set csv [split [string trim [read_text $run/spec/values.csv]] \n]
    if {[lindex $csv 0] ne "row,where,value,unit,netlist"} {
        fail "$run/spec/values.csv does not start with row,where,value,unit,netlist"
    }
    set known {}
    foreach row $spec_rows {
        lappend known [dict get $row name]
    }
    set values [dict create]
    foreach line [lrange $csv 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "$run/spec/values.csv has a line of [llength $fields] fields: $line"
        }
        lassign $fields name where value unit netlist
        if {[lsearch -exact $known $name] < 0} {
            fail "$run/spec/values.csv has row $name, which the configuration does not hold"
        }
        if {[number $value] eq ""} {
            fail "$run/spec/values.csv gives $name at $where as '$value', not a number"
        }
        dict lappend values $name [list $where $value $netlist]
    }

    set body "Written by ``make datasheet`` (``tools/datasheet.tcl``) from the whole run of ``signoff run signoff/distamp.toml`` in ``$run`` (verdict SIGNOFF $verdict)."
    if {[llength $schematic_cells] == 0} {
        append body " That run simulated the extractions of every drawn block, as its own copies of their netlists show."
    } else {
        append body " That run simulated [join $schematic_cells {, }] as schematic, as its own copies of the netlists show."
    }
    append body "\n\n.. list-table::\n   :header-rows: 1\n\n"
    append body "   * - Characteristic\n"
    foreach heading {Limit Least {Typical (tt)} Greatest Unit Status} {
        append body "     - $heading\n"
    }
    set missing {}
    foreach row $spec_rows {
        set name [dict get $row name]
        set about [expr {[dict exists $row about] ? [dict get $row about] : $name}]
        if {![dict exists $table $about]} {
            fail "row $name ($about) is not in $run/spec/table.md"
        }
        set entry [dict get $table $about]
        set status [string map {" on the schematic" ""} [dict get $entry status]]
        set cell [expr {[dict exists $row cell] ? [dict get $row cell] : ""}]

        set least ""
        set typical ""
        set greatest ""
        if {![dict exists $values $name]} {
            if {$status ne "not measured"} {
                fail "row $name has no value in $run/spec/values.csv, while its status is '$status'"
            }
            lappend missing "$about ($name)"
            set least "not measured"
            set greatest "not measured"
            set typical "not measured"
        } else {
            set low {}
            set high {}
            set typicals {}
            foreach item [dict get $values $name] {
                lassign $item where value netlist
                if {$netlist eq "schematic" && $core_extracted && $cell eq "distamp_core"} {
                    set netlist extracted
                }

                # signoff says configured when every listed cell ran as its configuration gives it
                if {$netlist eq "configured" && [llength $schematic_cells] == 0} {
                    set netlist extracted
                }
                switch -glob -- [dict get $row figure] {
                    model.* {set netlist "model against $netlist"}
                    seq_sim.* {set netlist "RTL"}
                    seq_flow.* {set netlist "routed block"}
                }
                if {$low eq "" || $value < [lindex $low 1]} {
                    set low [list $where $value $netlist]
                }
                if {$high eq "" || $value > [lindex $high 1]} {
                    set high [list $where $value $netlist]
                }
                # a row set at several pin settings has one typical value for each
                if {[lindex [split $where] 0] eq "tt" && ![string match "tt sample *" $where]} {
                    set settings [lrange [split $where] 1 end]
                    set shown_at [expr {[llength $settings] ? ", [join $settings { }]" : ""}]
                    lappend typicals "[shown $value] ($netlist$shown_at)"
                }
            }
            set typical [join $typicals "; "]
            set least "[shown [lindex $low 1]] ([lindex $low 0], [lindex $low 2])"
            set greatest "[shown [lindex $high 1]] ([lindex $high 0], [lindex $high 2])"

            # the logic benches run once, at no transistor corner
            if {[string match seq_* [dict get $row figure]]} {
                set least "[shown [lindex $low 1]] ([lindex $low 2])"
                set greatest "[shown [lindex $high 1]] ([lindex $high 2])"
                set typical ""
            }
        }
        set about [string map {| "\\|" * "\\*"} $about]
        append body "   * - $about\n     - [dict get $entry limit]\n     - $least\n     - $typical\n"
        append body "     - $greatest\n     - [dict get $entry unit]\n     - $status\n"
    }
    if {[llength $missing]} {
        append body "\nNot measured in this run:\n\n"
        foreach item $missing {
            append body "- [string map {| "\\|"} $item]\n"
        }
    }
    regsub -all -line {[ \t]+$} $body "" body
    set text [replace_region [read_text $datasheet] characteristics $body]

    # trim code found at each corner, read from the log of every bench that simulates the amplifier
    set logic_benches [no_corner_benches $config]
    set body ".. list-table:: Code found by the search at 27 C, read from every bench of the run in ``$run``\n   :header-rows: 1\n\n"
    append body "   * - Corner\n     - Code\n     - Rd at 27 C (ohm)\n     - Benches\n"
    foreach corner $corners {
        set found [dict create]
        foreach folder [lsort [glob -nocomplain -type d $run/spec/*/$corner]] {
            set bench [file tail [file dirname $folder]]
            if {[lsearch -exact $logic_benches $bench] >= 0} {
                continue
            }
            set log $folder/run.log
            if {![file exists $log]} {
                set log $folder/command.log
            }
            set code [logged $log trim_code]
            set rd [logged $log rd_ohm]
            if {$code eq "" || $rd eq ""} {
                fail "$log gives no trim_code and rd_ohm"
            }
            dict lappend found "[expr {int($code)}] [format %.2f $rd]" $bench
        }
        if {![dict size $found]} {
            fail "no bench of $run ran at $corner"
        }
        foreach key [lsort [dict keys $found]] {
            lassign $key code rd
            append body "   * - $corner\n     - $code\n     - $rd\n     - [join [dict get $found $key] {, }]\n"
        }
    }
    set text [replace_region $text trim-codes $body]

    # figures drawn by make plots from the same run
    set sparam_netlist {}
    foreach corner $corners {
        lappend sparam_netlist [core_netlist $run/spec/sparam/$corner]
    }
    set sparam_netlist [join [lsort -unique $sparam_netlist] ", "]
    set noise_netlist [core_netlist $run/spec/noise/tt]
    set wake_netlist [core_netlist $run/spec/wake/tt]
    set source "the whole run in ``$run``"
    set figures [list \
        sparam_corners.png "S21, S11 and S22 with the bench's DC blocks and choke at the five corners, from the sparam bench of $source ($sparam_netlist core). The band from 0.1 to 3 GHz is shaded, and the dotted lines are the specification's limits." \
        delay_corners.png "Group delay of S21 at the five corners, from the sparam bench of $source ($sparam_netlist core). The band from 0.5 to 2.5 GHz, over which the variation is held, is shaded." \
        noise_tt.png "Noise figure from .noise over 0.1 to 3 GHz at tt, with the source resistor at 290 K, from the noise bench of $source ($noise_netlist core). The dotted line is the specification's stretch limit at 1 GHz." \
        wake_tt.png "Wake-up at tt with a -20 dBm tone at 1 GHz, from the wake bench of $source ($wake_netlist core). pd is released at 14.85 ns, and the output is the voltage across the 50 ohm load." \
    ]
    set body ""
    foreach {name caption} $figures {
        if {![file readable [file join [file dirname $datasheet] plots $name]]} {
            fail "plots/$name is missing beside the datasheet, so run make plots first"
        }
        append body ".. figure:: plots/$name\n\n   $caption\n\n"
    }
    set text [replace_region $text figures $body]

    write_text $datasheet $text
    puts "datasheet: $datasheet written from $run"
}

# the modes, in the order of the datasheet, each with the settings that its runs were made at
set modes {
    high {gain_lo 0 lp 0} "High gain"
    low {gain_lo 1 lp 0} "Low gain (gain_lo high)"
    lp {gain_lo 0 lp 1} "Low power (lp high)"
}

# the one run folder of a bench at a corner in a mode's run, named by signoff from the settings
proc mode_run {folder bench corner settings} {
    set name $corner
    foreach {setting value} $settings {
        append name "_${setting}_$value.0"
    }
    set run $folder/spec/$bench/$name
    if {![file isdirectory $run]} {
        fail "$run is missing, so the mode's run did not reach $bench at $corner"
    }
    return $run
}

proc mode_figure {run name} {
    set value ""
    foreach log {post.log run.log} {
        if {[file exists $run/$log]} {
            set found [logged $run/$log $name]
            if {$found ne ""} {
                set value $found
            }
        }
    }
    if {$value eq ""} {
        fail "$run gives no $name, so the run failed"
    }
    return $value
}

proc compression_mode {folder datasheet} {
    global corners modes
    set names {gain_small_db p1db_in_dbm p1db_out_dbm drain_p1db_v trim_code}
    set body "Written by ``make compression`` (``tools/datasheet.tcl``) from ``signoff sim records/compression.toml compression`` at the five corners in each mode, in ``$folder/MODE``.\n\n"
    append body ".. list-table::\n   :header-rows: 1\n\n"
    append body "   * - Mode\n     - Corner\n     - Small-signal gain (dB)\n     - Input P1dB (dBm)\n     - Output P1dB (dBm)\n"
    append body "     - Drain line's peak at P1dB (V)\n     - Input at which the drain line passes 1.95 V (dBm)\n"
    append body "     - Trim code\n     - Core\n"
    foreach {mode settings caption} $modes {
        foreach corner $corners {
            set run [mode_run $folder/$mode compression $corner $settings]
            foreach name $names {
                set value($name) [mode_figure $run $name]
            }
            append body "   * - $caption\n     - $corner\n     - [format %.2f $value(gain_small_db)]\n     - [format %.1f $value(p1db_in_dbm)]\n"
            set limit [logged $run/run.log drain_limit_in_dbm]
            set limit [expr {$limit eq "" ? "not reached" : [format %.1f $limit]}]
            append body "     - [format %.1f $value(p1db_out_dbm)]\n     - [format %.2f $value(drain_p1db_v)]\n     - $limit\n"
            append body "     - [expr {int($value(trim_code))}]\n     - [core_netlist $run]\n"
        }
    }
    write_text $datasheet [replace_region [read_text $datasheet] compression $body]
    puts "datasheet: compression written into $datasheet from $folder"
}

# one table a mode at the five corners, from make modes and make compression
proc modes_mode {folder compression datasheet} {
    global corners modes
    set body "Written by ``make modes`` (``tools/datasheet.tcl``) from ``signoff sim signoff/distamp.toml sparam noise wake`` at the five corners in each mode, in ``$folder/MODE``, and P1dB from ``make compression`` in ``$compression/MODE``. The wake-up is pd's release to the 1 GHz tone within 1 dB of its final amplitude and ready asserted, whichever is later, and the power is the supply's over the last 20 ns of the same run.\n\n"
    foreach {mode settings caption} $modes {
        append body ".. list-table:: $caption\n   :header-rows: 1\n\n"
        append body "   * - Corner\n     - S21 at 1 GHz (dB)\n     - -3 dB bandwidth (GHz)\n     - S11 max (dB)\n     - S22 max (dB)\n"
        append body "     - NF at 1 GHz (dB)\n     - Input P1dB (dBm)\n     - Power (mW)\n     - Wake-up (ns)\n     - Core\n"
        foreach corner $corners {
            set sparam [mode_run $folder/$mode sparam $corner $settings]
            set noise [mode_run $folder/$mode noise $corner $settings]
            set wake [mode_run $folder/$mode wake $corner $settings]
            set large [mode_run $compression/$mode compression $corner $settings]
            set netlists [lsort -unique [list [core_netlist $sparam] [core_netlist $noise] [core_netlist $wake] [core_netlist $large]]]
            append body "   * - $corner\n"
            append body "     - [format %.2f [mode_figure $sparam s21_1g_db]]\n"
            append body "     - [format %.2f [mode_figure $sparam bw3db_ghz]]\n"
            append body "     - [format %.2f [mode_figure $sparam s11_max_db]]\n"
            append body "     - [format %.2f [mode_figure $sparam s22_max_db]]\n"
            append body "     - [format %.2f [mode_figure $noise nf_1g_db]]\n"
            append body "     - [format %.1f [mode_figure $large p1db_in_dbm]]\n"
            append body "     - [format %.2f [mode_figure $wake power_mw]]\n"
            append body "     - [format %.1f [mode_figure $wake wake_ns]]\n"
            append body "     - [join $netlists {, }]\n"
        }
        append body "\n"
    }
    write_text $datasheet [replace_region [read_text $datasheet] modes [string trimright $body \n]]
    puts "datasheet: modes written into $datasheet from $folder"
}

switch -- [lindex $argv 0] {
    run {
        if {[llength $argv] != 5} {
            fail "usage: datasheet.tcl run RUN DATASHEET LIMITS CONFIG"
        }
        run_mode {*}[lrange $argv 1 end]
    }
    compression {
        if {[llength $argv] != 3} {
            fail "usage: datasheet.tcl compression FOLDER DATASHEET"
        }
        compression_mode {*}[lrange $argv 1 end]
    }
    modes {
        if {[llength $argv] != 4} {
            fail "usage: datasheet.tcl modes FOLDER COMPRESSION DATASHEET"
        }
        modes_mode {*}[lrange $argv 1 end]
    }
    default {
        fail "usage: datasheet.tcl run|compression|modes ..."
    }
}
