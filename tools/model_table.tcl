# writes the model parameters of a signoff run into an .rst file between its model-parameters markers

if {[llength $argv] != 2} {
    puts stderr "usage: model_table.tcl RUN_DIR FILE.rst"
    exit 2
}
lassign $argv run_dir target

proc fail {message} {
    puts stderr "model-table: $message"
    exit 1
}

set corners {tt ss_hot ss_cold ff_hot ff_cold}

# figure, heading, format
set columns {
    gm_ms "gm (mS)" %.2f
    tau_ps "tau (ps)" %.2f
    cgs_ff "Cgs (fF)" %.1f
    cds_ff "Cds (fF)" %.1f
    ro_ohm "ro (ohm)" %.0f
    rgate_ohm "rgate (ohm)" %.0f
    cgate_ff "cgate (fF)" %.1f
    ids_ma "Drain current (mA)" %.2f
    replica_ohm "Replica 1/gm (ohm)" %.1f
    trim_code "Trim code" %d
    s21_transistor_db "S21, transistors (dB)" %.3f
    s21_model_db "S21, model (dB)" %.3f
    s21_error_db "Error (dB)" %.3f
}

if {![file isdirectory $run_dir]} {
    fail "$run_dir is missing, so run the whole sign-off first"
}
if {![file readable $target]} {
    fail "$target is missing"
}

# every corner's figures, as the model bench wrote them
set rows {}
foreach corner $corners {
    set path [file join $run_dir spec model $corner model.txt]
    if {![file readable $path]} {
        fail "$path is missing, so the model bench did not finish at $corner"
    }
    set handle [open $path]
    set figures [dict create]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    close $handle

    # which netlist of the core the run simulated
    set cells [file join $run_dir spec model $corner cells.spice]
    if {![file readable $cells]} {
        fail "$cells is missing, so the core that the run simulated is unknown"
    }
    set handle [open $cells]
    set cells_head [read $handle 200]
    close $handle
    set core [expr {[string match "*distamp_core, extracted*" $cells_head] ? "extracted" : "schematic"}]

    set row [list $corner]
    foreach {name heading format} $columns {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            fail "$path has no number for $name at $corner"
        }
        lappend row [format $format [dict get $figures $name]]
    }
    lappend row $core
    lappend rows $row
}

set lines [list \
    "" \
    "Written by \`\`make model-table\`\` (\`\`tools/model_table.tcl\`\`) from the model bench of the last whole sign-off run. The Core column names the netlist of the core that the run simulated. Do not edit it by hand." \
    "" \
    ".. list-table:: Model parameters" \
    "   :header-rows: 1" \
    "" \
    "   * - Corner"]
foreach {name heading format} $columns {
    lappend lines "     - $heading"
}
lappend lines "     - Core"
foreach row $rows {
    lappend lines "   * - [lindex $row 0]"
    foreach value [lrange $row 1 end] {
        lappend lines "     - $value"
    }
}
lappend lines ""
set table [join $lines \n]

set handle [open $target]
set text [read $handle]
close $handle

set begin ".. model-parameters begin"
set end ".. model-parameters end"
set first [string first $begin $text]
set last [string first $end $text]
if {$first < 0 || $last < 0 || $last < $first} {
    fail "$target has no \"$begin\" and \"$end\" markers in that order"
}
if {[string first $begin $text [expr {$first + 1}]] >= 0 || [string first $end $text [expr {$last + 1}]] >= 0} {
    fail "$target has more than one pair of markers"
}

set head [string range $text 0 [expr {$first + [string length $begin] - 1}]]
set tail [string range $text $last end]
set handle [open $target w]
puts -nonewline $handle "$head\n$table\n$tail"
close $handle
puts "model-table: wrote the parameters of [llength $corners] corners into $target"
