# procedures of the loop-gain benches. the caller defines fail and sources benches/command.tcl

# a failed measure or a missing vector in the log voids a loop-gain run
set loop_gain_log_errors {failed|no such vector}

set loop_gain_names {loop_gain_db unity_mhz phase_margin_deg loop_phase_low_deg}

# control lines for an ac sweep and the loop gain -v(return)/v(injected), which append their figures
# to an existing file. the path is written into each line, because ngspice lowercases a variable's value
proc loop_gain_control {return injected figures} {
    return [string map [list RETURN $return INJECTED $injected FIGURES $figures] {
ac dec 40 100 10g
let loop = -v(RETURN) / v(INJECTED)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac loop_gain_db find loop_db at=1k
meas ac loop_phase_low find loop_phase at=1k
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_phase find loop_phase when loop_db=0 fall=1
let unity_mhz = unity_hz / 1e6
let phase_margin_deg = 180 + unity_phase
echo "loop_gain_db = $&loop_gain_db" >> FIGURES
echo "unity_mhz = $&unity_mhz" >> FIGURES
echo "phase_margin_deg = $&phase_margin_deg" >> FIGURES
echo "loop_phase_low_deg = $&loop_phase_low" >> FIGURES
}]
}

# every name once as "name = number". a failed measure leaves its line unexpanded, which is no number
proc loop_figures {path names log} {
    if {![file exists $path]} {
        fail "the deck wrote no figures; see $log"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            fail "unread line \"$line\" in $path; see $log"
        }
        if {![string is double -strict $value]} {
            fail "$name is not a number ($value); see $log"
        }
        if {[dict exists $figures $name]} {
            fail "$name is written twice; see $log"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "the deck wrote no $name; see $log"
        }
    }
    if {[dict size $figures] != [llength $names]} {
        fail "the deck wrote [dict size $figures] figures, not [llength $names]; see $log"
    }

    # a loop gain that starts near 180 degrees is positive feedback, and its margin means nothing
    set phase [dict get $figures loop_phase_low_deg]
    if {abs($phase) > 20.0} {
        fail "the loop gain's phase at 1 kHz is $phase degrees, not near 0; see $log"
    }
    return $figures
}
