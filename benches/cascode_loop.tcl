# run from the project's root by signoff, once for each corner

proc fail {message} {
    puts stderr "cascode_loop: $message"
    exit 1
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set, so this is not a signoff run"
    }
    return $::env($name)
}

set root [pwd]
set run_dir [environment SIGNOFF_DIR]
set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set corner [environment SIGNOFF_CORNER]

# schematic copy with the pair's vcas-side gate on a port of its own. the copy has a name of its own,
# because signoff replaces a listed block's name by its extraction
proc loop_copy {source target} {
    set handle [open $source]
    set text [read $handle]
    close $handle
    set lines {}
    set headers 0
    set gates 0
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+cascode_bias\s+(.*)$} $line -> ports]} {
            set line ".subckt cascode_bias_loop $ports pair_gate"
            incr headers
        } elseif {[regexp {^(xpairout\s+vcas\s+)vcas(\s+tail\s.*)$} $line -> before after]} {
            set line "${before}pair_gate$after"
            incr gates
        }
        lappend lines $line
    }
    if {$headers != 1 || $gates != 1} {
        fail "$source has $headers cascode_bias headers and $gates xpairout lines on vcas, not one each"
    }
    set handle [open $target w]
    puts $handle [join $lines \n]
    close $handle
}

set copy [file join $run_dir cascode_bias_loop.spice]
loop_copy [file join $root ip/cascode_bias.spice] $copy
set figures [file join $run_dir cascode_loop_figures.txt]
file delete $figures

set deck [open [file join $run_dir cascode_loop.sp] w]
puts $deck "cascode bias precharge follower, loop gain and vcas impedance at $corner"
puts $deck ".include $header"
puts $deck ".include $netlist"
puts $deck ".include [file join $root ip/distamp_core.spice]"
puts $deck ".include [file join $root ip/decoupling.spice]"
puts $deck ".include $copy"
puts $deck ".include [file join $root benches/cascode_loop_circuit.spice]"
puts $deck ".control"
puts $deck "set figures = \"$figures\""
puts $deck {save v(vcas_loop) v(pair_gate) v(icas_loop) v(vcas) v(icas)
op
let vcas_v = v(vcas)
let vcas_loop_v = v(vcas_loop)
let offset_mv = (v(vcas) - v(icas)) * 1000
let loop_offset_mv = (v(vcas_loop) - v(icas_loop)) * 1000
echo "vcas_loop_v = $&vcas_loop_v" > $figures
echo "loop_offset_mv = $&loop_offset_mv" >> $figures
echo "vcas_v = $&vcas_v" >> $figures
echo "offset_mv = $&offset_mv" >> $figures

ac dec 40 100 10g

* loop gain
let loop = -v(vcas_loop) / v(pair_gate)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac loop_gain_db find loop_db at=1k
meas ac loop_phase_low find loop_phase at=1k
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_phase find loop_phase when loop_db=0 fall=1
let unity_mhz = unity_hz / 1e6
let phase_margin_deg = 180 + unity_phase

* vcas impedance of the block under test, its peak over the low-frequency value
let vcas_db = db(v(vcas))
meas ac vcas_low_db find vcas_db at=1k
meas ac vcas_peak_db max vcas_db from=1k to=10g
meas ac vcas_peak_hz max_at vcas_db from=1k to=10g
let vcas_corner_db = vcas_low_db - 3
meas ac vcas_corner_hz when vcas_db=$&vcas_corner_db fall=1
let vcas_ohm = 10 ^ (vcas_low_db / 20)
let vcas_peaking_db = vcas_peak_db - vcas_low_db
let vcas_peak_mhz = vcas_peak_hz / 1e6
let vcas_corner_mhz = vcas_corner_hz / 1e6

echo "loop_gain_db = $&loop_gain_db" >> $figures
echo "unity_mhz = $&unity_mhz" >> $figures
echo "phase_margin_deg = $&phase_margin_deg" >> $figures
echo "loop_phase_low_deg = $&loop_phase_low" >> $figures
echo "vcas_ohm = $&vcas_ohm" >> $figures
echo "vcas_peaking_db = $&vcas_peaking_db" >> $figures
echo "vcas_peak_mhz = $&vcas_peak_mhz" >> $figures
echo "vcas_corner_mhz = $&vcas_corner_mhz" >> $figures
wrdata cascode_loop.txt loop_db loop_phase vcas_db
.endc
.end}
close $deck

# ngspice exits with 0 after many errors, so the log and the figures are checked too
set log [file join $run_dir cascode_loop.log]
cd $run_dir
set status [catch {exec -ignorestderr ngspice -b cascode_loop.sp > $log 2>@1} message]
cd $root
if {$status} {
    fail "ngspice stopped ($message); see $log"
}
set handle [open $log]
set text [read $handle]
close $handle
foreach line [split $text \n] {
    if {[regexp -nocase {^\s*error|failed} $line] || [regexp {singular matrix|Timestep too small|simulation\(s\) aborted|no such vector} $line]} {
        fail "ngspice reported \"[string trim $line]\"; see $log"
    }
}
if {![file exists $figures]} {
    fail "the deck wrote no figures; see $log"
}
set handle [open $figures]
set names {}
foreach line [split [read $handle] \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        if {![string is double -strict $value]} {
            fail "$name is not a number ($value); see $log"
        }
        set figure($name) $value
        lappend names $name
    }
}
close $handle
if {[llength $names] != 12} {
    fail "the deck wrote [llength $names] figures, not 12; see $log"
}

# a loop gain that starts near 180 degrees is positive feedback, and its margin means nothing
if {abs($figure(loop_phase_low_deg)) > 20.0} {
    fail "the loop gain's phase at 1 kHz is $figure(loop_phase_low_deg) degrees, not near 0; see $log"
}
foreach name $names {
    puts "$name = $figure($name)"
}
