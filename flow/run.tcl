#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "seq_flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# one metric from a stage's json, which ORFS writes flat
proc metric {path name} {
    set pattern "\"$name\"\\s*:\\s*(\[-+0-9.eE\]+)"
    if {![regexp $pattern [read_text $path] -> value] || ![string is double -strict $value]} {
        fail "no $name in $path"
    }
    if {abs($value) > 1e6} {
        fail "$name in $path reads $value, out of range"
    }
    return $value
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}

if {[llength $argv] > 1} {
    fail "usage: run.tcl ?WORK?"
}
set root [pwd]
set work [file join $root build flow]
if {[llength $argv] == 1} {
    set work [file normalize [lindex $argv 0]]
}
set logs [file join $work logs sky130hd distamp_seq base]
set results [file join $work results sky130hd distamp_seq base]

# a fresh run every time, with HOME below build/ because KLayout and Python write there
file delete -force $work
file mkdir [file join $work home]
set ::env(HOME) [file join $work home]
set ::env(PROJECT_ROOT) $root

set started [clock seconds]
set command [list make -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=2 finish]
if {[catch {exec {*}$command > [file join $work flow.log] 2>@1}]} {
    set lines [split [read_text [file join $work flow.log]] "\n"]
    puts [join [lrange $lines end-30 end] "\n"]
    fail "the flow stopped, see [file join $work flow.log]"
}
set seconds [expr {[clock seconds] - $started}]

# the clock gate must leave the flow as the and2b_1 on pd and clk that the RTL bench models
set netlist [read_text [file join $results 6_final.v]]
if {![regexp {sky130_fd_sc_hd__and2b_1\s+clock_gate\s*\(\s*\.A_N\(pd\),\s*\.B\(clk\),\s*\.X\(gated_clk\)\)} $netlist]} {
    fail "the clock gate clock_gate is not an and2b_1 on pd and clk in 6_final.v"
}

# a dont_touch instance skipped by a global connection keeps its supply pins off every net
set flow_logs [glob -nocomplain -directory $logs *.log]
if {[file join $logs 2_4_floorplan_pdn.log] ni $flow_logs} {
    fail "the power grid's log 2_4_floorplan_pdn.log is missing"
}
foreach log $flow_logs {
    set skipped [regexp -all -line {^.*ODB-0383.*$} [read_text $log]]
    if {$skipped > 0} {
        fail "[file tail $log] holds $skipped ODB-0383 warnings, so some supply pins were left unconnected"
    }
}

# every instance of the final DEF on both supply nets, tap and fill cells included. The DEF writes
# ( * VPWR ) once every instance's pin of that name is on the net.
set def [read_text [file join $results 6_final.def]]
if {![regexp {\nCOMPONENTS\s+\d+\s*;(.*?)\nEND COMPONENTS} $def -> components]} {
    fail "no COMPONENTS section in 6_final.def"
}
if {![regexp {\nSPECIALNETS\s+\d+\s*;(.*?)\nEND SPECIALNETS} $def -> special]} {
    fail "no SPECIALNETS section in 6_final.def"
}
set instances [regexp -all -inline -line {^\s*-\s+(\S+)\s+\S+} $components]
if {[llength $instances] == 0} {
    fail "6_final.def places no instance"
}
foreach {use supply} {POWER VPWR GROUND VGND} {
    set supplied [dict create]
    foreach net [regexp -all -inline {\n\s*-\s+[^;]*?;} $special] {
        if {![regexp "\\+\\s*USE\\s+$use\\y" $net]} {
            continue
        }
        foreach {match instance pin} [regexp -all -inline {\(\s*(\S+)\s+(\S+)\s*\)} $net] {
            if {$pin eq $supply} {
                dict set supplied $instance 1
            }
        }
    }
    if {[dict exists $supplied *]} {
        continue
    }
    set unsupplied {}
    foreach {match instance} $instances {
        if {![dict exists $supplied $instance]} {
            lappend unsupplied $instance
        }
    }
    if {[llength $unsupplied] > 0} {
        fail "[llength $unsupplied] instances have no $supply on the [string tolower $use] net in 6_final.def: [lrange $unsupplied 0 9]"
    }
}

# every supply pin in the final database, VPB and VNB included
set ::env(SUPPLY_ODB) [file join $results 6_final.odb]
if {[catch {exec openroad -exit -no_init [file join $root flow supplies.tcl] 2>@1} supply_log]} {
    puts $supply_log
    fail "the supply check of 6_final.odb stopped"
}
if {![regexp -line {^supply_pins = (\d+)$} $supply_log -> supply_pins] || $supply_pins == 0
        || ![regexp -line {^unsupplied_pins = (\d+)$} $supply_log -> unsupplied_pins]} {
    puts $supply_log
    fail "the supply check of 6_final.odb printed no count"
}
if {$unsupplied_pins > 0} {
    puts [join [regexp -all -inline -line {^unsupplied .*$} $supply_log] "\n"]
    fail "$unsupplied_pins supply pins of 6_final.odb are on no supply net"
}

# both corners loaded and the derate in force when the last timing was taken
set report [read_text [file join $logs 6_report.log]]
foreach corner {slow fast} {
    if {![regexp "read_liberty -corner $corner " $report]} {
        fail "the final report did not read the $corner corner"
    }
}
set constraints [read_text [file join $results 6_final.sdc]]
if {![regexp {set_timing_derate -early 0\.95} $constraints] || ![regexp {set_timing_derate -late 1\.05} $constraints]} {
    fail "6_final.sdc does not carry the 5% derate"
}

set violations [metric [file join $logs 5_2_route.json] detailedroute__route__drc_errors]
set setup [metric [file join $logs 6_report.json] finish__timing__setup__ws]
set hold [metric [file join $logs 6_report.json] finish__timing__hold__ws]
if {$violations != int($violations) || $violations < 0} {
    fail "the route violation count reads $violations"
}

puts "seq_flow: the flow ran in $seconds s"
puts "route_violations = [expr {int($violations)}]"
puts "setup_slack_ns = [format %.4f $setup]"
puts "hold_slack_ns = [format %.4f $hold]"
