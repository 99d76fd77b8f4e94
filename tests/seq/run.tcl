#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "seq_sim: $message"
    exit 1
}

if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set models [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set sources [list [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v] rtl/distamp_seq.sv]
foreach source $sources {
    if {![file readable $source]} {
        fail "cannot read $source"
    }
}

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set out $::env(SIGNOFF_DIR)
} else {
    set out build/seq/sim
}
file mkdir $out

# compile, run, and return the one figure that the bench prints last
proc run_bench {top bench figure} {
    global out sources

    # the kit's cell models are zero-delay under FUNCTIONAL; their flops want UNIT_DELAY defined
    set image [file join $out $top.vvp]
    if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s $top -o $image $bench {*}$sources 2>@1} message]} {
        fail "iverilog could not compile $top:\n$message"
    }

    set status [catch {exec vvp -n $image 2>@1} output]
    set log [open [file join $out $top.log] w]
    puts $log $output
    close $log
    if {$status} {
        puts $output
        fail "vvp stopped in $top"
    }

    set values {}
    foreach line [split $output "\n"] {
        if {[regexp "^$figure = (\\d+)\$" $line -> value]} {
            lappend values $value
        } elseif {![string match {*$finish called*} $line]} {
            puts "$top: $line"
        }
    }
    if {[llength $values] != 1} {
        fail "$top printed $figure [llength $values] times, expected once"
    }
    return [lindex $values 0]
}

set failures [run_bench distamp_seq_tb tests/seq/distamp_seq_tb.sv failures]
set unknown [run_bench distamp_seq_reset_tb tests/seq/distamp_seq_reset_tb.sv unknown_outputs]

puts "failures = $failures"
puts "unknown_outputs = $unknown"
