# tclsh measure.tcl DIRECTORY A0 F1 F2 POLARITY, the loop-gain procedures on the two-pole loop

proc fail {message} {
    puts stderr "measure: $message"
    exit 1
}

lassign $argv directory a0 f1 f2 polarity
set here [file dirname [file normalize [info script]]]
source [file join $here ../../../benches/command.tcl]
source [file join $here ../../../benches/loop_gain.tcl]

# ngspice appends only to a file that exists
set figures [file join $directory figures.txt]
close [open $figures w]
set deck [open [file join $directory loop.sp] w]
puts $deck "two-pole loop with a known margin"
puts $deck ".param a0=$a0 f1=$f1 f2=$f2 polarity=$polarity"
puts $deck ".include [file join $here two_pole.spice]"
puts $deck ".control"
puts $deck [loop_gain_control out gate $figures]
puts $deck ".endc"
puts $deck ".end"
close $deck

set log [file join $directory loop.log]
run_ngspice $directory loop.sp $log $loop_gain_log_errors
set values [loop_figures $figures $loop_gain_names $log]
foreach name $loop_gain_names {
    puts "$name = [dict get $values $name]"
}
