# run from the project's root by signoff, once for each corner

proc fail {message} {
    puts stderr "precharge: $message"
    exit 1
}

set root [pwd]
source [file join $root benches command.tcl]
set run_dir [environment SIGNOFF_DIR]
set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set corner [environment SIGNOFF_CORNER]
set cells [file join [environment PDK_ROOT] sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
if {![file readable $cells]} {
    fail "the kit's standard cells are not at $cells"
}

# the boost fingers, every pfet of cascode_bias between boostout and vcas. an extraction renumbers its
# devices and may swap drain and source, so both are read from the netlist that this run simulates
proc boost_fingers {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set inside 0
    set fingers {}
    foreach line [split $text \n] {
        set words [string tolower [string trim $line]]
        if {[regexp {^\.subckt\s+(\S+)} $words -> name]} {
            set inside [expr {$name eq "cascode_bias"}]
        } elseif {[regexp {^\.ends} $words]} {
            set inside 0
        } elseif {$inside && [llength $words] >= 6 && [string match sky130_fd_pr__pfet_01v8* [lindex $words 5]]
                  && [lsort [list [lindex $words 1] [lindex $words 3]]] eq {boostout vcas}} {
            lappend fingers [list [lindex $words 0] [lindex $words 5]]
        }
    }
    if {[llength $fingers] == 0} {
        fail "no pfet between boostout and vcas in cascode_bias of $path"
    }
    return $fingers
}

set probes {}
foreach finger [boost_fingers $netlist] {
    lassign $finger name model
    lappend probes "@m.xdut.xanalog.xcasbias.$name.m$model\[id\]"
}

set deck [open [file join $run_dir precharge.sp] w]
puts $deck "distamp power-down raised inside the vcas precharge at $corner"
puts $deck ".include $header"
puts $deck ".include $netlist"
puts $deck ".include $cells"
puts $deck ".include [file join $root benches/precharge_circuit.spice]"
puts $deck ".control"
puts $deck "save v(pd) v(vdd) v(xdut.cas_pre) v(xdut.cas_en) v(xdut.xanalog.xcasbias.en_off) [join $probes]"
puts $deck "tran 10p 70n 0 50p"
puts $deck {
let half = v(vdd)[0] / 2
let stop = time[length(time) - 1]
meas tran pd_rise when v(pd)=$&half rise=1

* sequencer outputs at their midpoints
meas tran en_fall when v(xdut.cas_en)=$&half fall=1 from=$&pd_rise to=$&stop
meas tran pre_fall when v(xdut.cas_pre)=$&half fall=1 from=$&pd_rise to=$&stop
let overlap_ps = (pre_fall - en_fall) * 1e12
if overlap_ps < 0
  let overlap_ps = 0
end

* boost current from the pull-down switch's gate passing half the supply to the end of the run,
* over which that gate stays high
meas tran pulldown_on when v(xdut.xanalog.xcasbias.en_off)=$&half rise=1 from=$&pd_rise to=$&stop}
puts $deck "let boost_current = abs([join $probes { + }])"
puts $deck {meas tran boost_charge integ boost_current from=$&pulldown_on to=$&stop
let boost_charge_fc = boost_charge * 1e15
echo "overlap_ps = $&overlap_ps" > precharge_figures.txt
echo "boost_charge_fc = $&boost_charge_fc" >> precharge_figures.txt
.endc
.end}
close $deck

set log [file join $run_dir precharge.log]
set text [run_ngspice $run_dir precharge.sp $log]
foreach line [split $text \n] {
    if {[regexp {^trim_code\s*=\s*(\S+)} $line -> value]} {set trim_code $value}
    if {[regexp {^rd_ohm\s*=\s*(\S+)} $line -> value]} {set rd_ohm $value}
}
set figures [file join $run_dir precharge_figures.txt]
if {![file exists $figures]} {
    fail "the deck wrote no figures; see $log"
}
set handle [open $figures]
set count 0
foreach line [split [read $handle] \n] {
    if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
        if {![string is double -strict $value]} {
            fail "$name is not a number ($value); see $log"
        }
        puts "$name = $value"
        incr count
    }
}
close $handle
if {$count != 2} {
    fail "the deck wrote $count figures, not 2; see $log"
}
if {![info exists trim_code] || ![info exists rd_ohm]} {
    fail "the trim search printed no code; see $log"
}
puts "trim_code = $trim_code"
puts "rd_ohm = $rd_ohm"
