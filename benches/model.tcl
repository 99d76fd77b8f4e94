# run from the project's root by signoff, once for each corner

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

set root [pwd]
source [file join $root benches command.tcl]
set run_dir [environment SIGNOFF_DIR]
set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set corner [environment SIGNOFF_CORNER]

# deck of one step: the corner's header, the cells, the step's body and its parameters
proc write_deck {step title body parameters {extra {}}} {
    global root run_dir header netlist
    set deck [open [file join $run_dir $step.sp] w]
    puts $deck $title
    puts $deck ".include $header"
    puts $deck ".include $netlist"
    puts $deck ".include [file join $root $body]"
    foreach path $extra {
        puts $deck ".include $path"
    }
    foreach {name value} $parameters {
        puts $deck ".param $name = $value"
    }
    puts $deck ".end"
    close $deck
}

# ngspice exits with 0 after many errors, so the outputs are checked too
proc simulate {step outputs} {
    global run_dir
    foreach output $outputs {
        file delete -force [file join $run_dir $output]
    }
    set log [file join $run_dir $step.log]
    run_ngspice $run_dir $step.sp $log
    foreach output $outputs {
        set path [file join $run_dir $output]
        if {![file exists $path] || [file size $path] == 0} {
            fail "$step.sp wrote no $output; see $log"
        }
    }
}

proc measure {command} {
    global run_dir
    return [figures "the $command measurement" python3 meas/modelmeas.py $command $run_dir]
}

# "name = number" lines of a measurement script
proc figures {what args} {
    if {[catch {exec -ignorestderr {*}$args} output]} {
        fail "$what failed: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            fail "$what printed \"$line\""
        }
        dict set figures $name $value
    }
    return $figures
}

proc read_pairs {path} {
    set handle [open $path]
    set pairs [dict create]
    foreach line [split [read $handle] \n] {
        if {[llength $line] == 2} {
            dict set pairs {*}$line
        }
    }
    close $handle
    return $pairs
}

# transistor amplifier
proc run_transistors {} {
    global run_dir corner
    write_deck transistors "model bench, transistor amplifier at $corner" benches/model_transistors.spice {}
    simulate transistors {op.txt transistors.s2p}
    set bias [read_pairs [file join $run_dir op.txt]]
    foreach name {trim_code rd_ohm vgb g1 g2 g3 g4 d1 d2 d3 d4} {
        if {![dict exists $bias $name] || ![string is double -strict [dict get $bias $name]]} {
            fail "op.txt has no $name"
        }
    }
    if {![string is integer -strict [dict get $bias trim_code]] || [dict get $bias trim_code] < 0} {
        fail "the trim search kept no code"
    }
    return $bias
}

# cell 1 at that operating point
proc run_cell {bias} {
    global corner
    set taps {}
    foreach tap {g1 g2 g3 g4 d1 d2 d3 d4} {
        lappend taps tap_$tap [dict get $bias $tap]
    }
    write_deck cell "model bench, cell 1 of the core at $corner" benches/model_cell.spice $taps
    simulate cell {cell_op.txt cell.s2p}
    return [measure cell]
}

# the model amplifier's parameters: cell 1, its bias and the searched code
proc model_parameters {bias cell} {
    return [list \
        cell_gm [expr {[dict get $cell gm_ms] * 1e-3}] \
        cell_tau [expr {[dict get $cell tau_ps] * 1e-12}] \
        cell_cgs [expr {[dict get $cell cgs_ff] * 1e-15}] \
        cell_cds [expr {[dict get $cell cds_ff] * 1e-15}] \
        cell_ro [dict get $cell ro_ohm] \
        cell_rgate [dict get $cell rgate_ohm] \
        cell_cgate [expr {[dict get $cell cgate_ff] * 1e-15}] \
        cell_vgs [dict get $bias g1] \
        cell_vds [dict get $bias d1] \
        cell_ids [expr {[dict get $cell ids_ma] * 1e-3}] \
        cell_replica [dict get $cell replica_ohm] \
        trim_force [dict get $bias trim_code]]
}

# the compiled model cell on the cell deck's ports
proc run_compiled {parameters} {
    global corner
    write_deck compiled "model bench, compiled model cell at $corner" benches/model_cell_compiled.spice $parameters
    simulate compiled {compiled_op.txt compiled.s2p}
    return [measure compiled]
}

# model amplifier with the searched code
proc run_model {bias parameters} {
    global corner
    write_deck model "model bench, model amplifier at $corner" benches/model_amplifier.spice $parameters
    simulate model {model_op.txt model.s2p}
    set model_bias [read_pairs [file join $::run_dir model_op.txt]]
    if {[dict get $model_bias trim_code] != [dict get $bias trim_code]} {
        fail "the model amplifier ran at code [dict get $model_bias trim_code], not the transistors' [dict get $bias trim_code]"
    }
    return [measure agreement]
}

# the corner's model parameters, kept with the run
proc write_parameters {parameters} {
    global run_dir corner
    set handle [open [file join $run_dir cell.spice] w]
    puts $handle "* model parameters of cell 1 at $corner, written by benches/model.tcl"
    foreach {name value} $parameters {
        puts $handle ".param $name = $value"
    }
    close $handle
}

# printed for signoff, and kept in the run's record file
set record model.txt

proc report {figures} {
    global run_dir record
    set handle [open [file join $run_dir $record] a]
    dict for {name value} $figures {
        puts "$name = $value"
        puts $handle "$name = $value"
    }
    close $handle
}

if {[info script] eq $::argv0} {
    file delete -force [file join $run_dir $record]
    set bias [run_transistors]
    set cell [run_cell $bias]
    set parameters [model_parameters $bias $cell]
    write_parameters $parameters
    set compiled [run_compiled $parameters]
    set agreement [run_model $bias $parameters]
    report $agreement
    report $compiled
    report [dict filter $cell key gm_ms tau_ps cgs_ff cds_ff ro_ohm rgate_ohm cgate_ff ids_ma replica_ohm]
    report [dict create trim_code [dict get $bias trim_code] rd_ohm [dict get $bias rd_ohm]]
}
