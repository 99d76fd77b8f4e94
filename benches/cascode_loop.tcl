# run from the project's root by signoff, once for each corner

proc fail {message} {
    puts stderr "cascode_loop: $message"
    exit 1
}

set root [pwd]
source [file join $root benches command.tcl]
source [file join $root benches/loop_gain.tcl]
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

# low gain with --at gain_lo=1, vsteer joined to vcas through its switch
set gain_lo [expr {[info exists ::env(SIGNOFF_GAIN_LO)] ? $::env(SIGNOFF_GAIN_LO) : 0}]
puts $deck ".param gain_lo = $gain_lo"
puts $deck ".include [file join $root benches/cascode_loop_circuit.spice]"
puts $deck ".control"
puts $deck [string map [list FIGURES $figures] {save v(vcas_loop) v(pair_gate) v(icas_loop) v(vcas) v(icas)
op
let vcas_loop_v = v(vcas_loop)
let loop_offset_mv = (v(vcas_loop) - v(icas_loop)) * 1000
let vcas_v = v(vcas)
let offset_mv = (v(vcas) - v(icas)) * 1000
echo "vcas_loop_v = $&vcas_loop_v" > FIGURES
echo "loop_offset_mv = $&loop_offset_mv" >> FIGURES
echo "vcas_v = $&vcas_v" >> FIGURES
echo "offset_mv = $&offset_mv" >> FIGURES}]
puts $deck [loop_gain_control vcas_loop pair_gate $figures]
puts $deck [string map [list FIGURES $figures] {* vcas impedance of the block under test, its peak over the low-frequency value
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
echo "vcas_ohm = $&vcas_ohm" >> FIGURES
echo "vcas_peaking_db = $&vcas_peaking_db" >> FIGURES
echo "vcas_peak_mhz = $&vcas_peak_mhz" >> FIGURES
echo "vcas_corner_mhz = $&vcas_corner_mhz" >> FIGURES
wrdata cascode_loop.txt loop_db loop_phase vcas_db
.endc
.end}]
close $deck

set log [file join $run_dir cascode_loop.log]
run_ngspice $run_dir cascode_loop.sp $log $loop_gain_log_errors
set names [concat {vcas_loop_v loop_offset_mv vcas_v offset_mv} $loop_gain_names \
    {vcas_ohm vcas_peaking_db vcas_peak_mhz vcas_corner_mhz}]
set values [loop_figures $figures $names $log]
foreach name $names {
    puts "$name = [dict get $values $name]"
}
