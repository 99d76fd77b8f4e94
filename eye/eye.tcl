# run by signoff from the project's root through eye/eye.toml, once for each corner

source [file join [file dirname [info script]] .. benches model.tcl]

set unit_interval 400e-12
set edge 40e-12
set swing 0.2
set pattern_bits 127
set settling_patterns 2
set measured_patterns 2

# the measurement reads ten bits past the pattern, for the amplifier's delay
set tail_bits 10

# x^7 + x^6 + 1 from a fixed seed
proc prbs7 {seed count} {
    set state $seed
    set bits {}
    for {set index 0} {$index < $count} {incr index} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# the source starts at its mid level, so the blocks charge to the pattern's mean from the start
proc write_stimulus {bits} {
    global run_dir unit_interval edge swing tail_bits
    set points [list 0 0]
    set index 0
    foreach bit $bits {
        set level [expr {$bit ? $swing / 2 : -$swing / 2}]
        lappend points [expr {$index * $unit_interval + $edge / 2}] $level
        lappend points [expr {($index + 1) * $unit_interval - $edge / 2}] $level
        incr index
    }
    set stop [expr {($index + $tail_bits) * $unit_interval}]
    lappend points $stop $level

    set handle [open [file join $run_dir stimulus.spice] w]
    puts $handle "* prbs7 at [expr {1e-9 / $unit_interval}] Gb/s, written by eye/eye.tcl"
    puts $handle "vpattern emf 0 pwl("
    foreach {time value} $points {
        puts $handle "+ [format %.6e $time] [format %.6g $value]"
    }
    puts $handle "+ )"
    close $handle

    set handle [open [file join $run_dir bits.txt] w]
    puts $handle [join $bits ""]
    close $handle
    return $stop
}

# the transient of one deck, written to its own waveform file
proc write_transient {step stop} {
    global run_dir
    set handle [open [file join $run_dir ${step}_tran.spice] w]
    puts $handle ".control"
    puts $handle "save v(load)"
    puts $handle "tran 2p [format %.6e $stop] 0 4p"
    puts $handle "set wr_vecnames"
    puts $handle "set wr_singlescale"
    puts $handle "wrdata $step.txt v(load)"
    puts $handle ".endc"
    close $handle
    return [list [file join $run_dir stimulus.spice] [file join $run_dir ${step}_tran.spice]]
}

proc check_code {bias} {
    global run_dir
    set eye_op [read_pairs [file join $run_dir eye_op.txt]]
    if {[dict get $eye_op trim_code] != [dict get $bias trim_code]} {
        fail "the model amplifier ran at code [dict get $eye_op trim_code], not the transistors' [dict get $bias trim_code]"
    }
}

# one eye, its figures named with the prefix
proc measure_eye {step prefix swing_mv {reference_mv {}} {title {}}} {
    global run_dir unit_interval start pattern_bits measured_patterns
    set command [list python3 meas/eye.py [file join $run_dir $step.txt] [file join $run_dir bits.txt] \
        --unit-interval $unit_interval --start $start --least-bits [expr {$pattern_bits * $measured_patterns}] \
        --swing-mv $swing_mv]
    if {$reference_mv ne ""} {
        lappend command --reference-height-mv $reference_mv
    }
    if {$title ne ""} {
        lappend command --plot [file join $run_dir $step.png] --title $title
    }
    set figures [dict create]
    dict for {name value} [figures "the $step measurement" {*}$command] {
        dict set figures $prefix$name $value
    }
    return $figures
}

set bias [run_transistors]
set cell [run_cell $bias]
set parameters [model_parameters $bias $cell]
write_parameters $parameters

# the ideal amplifier takes the model amplifier's gain at 1 GHz on the bench
set agreement [run_model $bias $parameters]
set gain [expr {pow(10, [dict get $agreement s21_model_db] / 20.0)}]
set swing_mv [expr {$gain * $swing / 2 * 1e3}]

set bits [prbs7 0x7f [expr {$pattern_bits * ($settling_patterns + $measured_patterns)}]]
set stop [write_stimulus $bits]
set start [expr {$pattern_bits * $settling_patterns * $unit_interval}]

write_deck ideal "eye of an ideal amplifier at $corner, bench networks" eye/ideal.spice \
    [list ideal_gain $gain] [concat [file join $root benches/bench_ports.spice] [write_transient ideal $stop]]
simulate ideal {ideal.txt}
set ideal [measure_eye ideal ideal_ $swing_mv]
set reference_mv [dict get $ideal ideal_eye_height_mv]

write_deck eye "eye of the model amplifier at $corner, bench networks" eye/eye.spice $parameters \
    [concat [file join $root benches/bench_ports.spice] [write_transient eye $stop]]
simulate eye {eye_op.txt eye.txt}
check_code $bias
set eye [measure_eye eye "" $swing_mv $reference_mv "PRBS7 at 2.5 Gb/s, model amplifier at $corner"]

write_deck tee "eye of the model amplifier at $corner, ideal bias tees" eye/eye.spice $parameters \
    [concat [file join $root eye/ideal_ports.spice] [write_transient tee $stop]]
simulate tee {eye_op.txt tee.txt}
check_code $bias
set tee [measure_eye tee tee_ $swing_mv]

set record eye_figures.txt
file delete -force [file join $run_dir $record]
report $eye
report $ideal
report $tee
report [dict create s21_model_db [dict get $agreement s21_model_db]]
report [dict filter $cell key gm_ms tau_ps cgs_ff cds_ff ro_ohm rgate_ohm cgate_ff]
report [dict create trim_code [dict get $bias trim_code]]
