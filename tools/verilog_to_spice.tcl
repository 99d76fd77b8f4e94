#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "verilog_to_spice: $message"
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

proc spice_name {name} {
    set name [string trim $name]
    if {[string index $name 0] eq "\\"} {
        set name [string range $name 1 end]
    }
    if {[regexp {^(.*)\[(\d+)\]$} $name -> base bit]} {
        set name ${base}_$bit
    }
    return [regsub -all {[^A-Za-z0-9_]} $name _]
}

# kit pin order for every cell subckt
proc read_cell_pins {path} {
    set text [regsub -all {\n\+} [read_text $path] " "]
    set pins [dict create]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell rest]} {
            set order {}
            foreach word $rest {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend order $word
            }
            dict set pins $cell $order
        }
    }
    return $pins
}

proc group_body {text open_at} {
    set depth 0
    set length [string length $text]
    for {set i $open_at} {$i < $length} {incr i} {
        set char [string index $text $i]
        if {$char eq "\{"} {
            incr depth
        } elseif {$char eq "\}"} {
            incr depth -1
            if {$depth == 0} {
                return [string range $text [expr {$open_at + 1}] [expr {$i - 1}]]
            }
        }
    }
    fail "unbalanced group in the Liberty"
}

# output pins of the cells in use, from the Liberty
proc read_outputs {path cells} {
    set text [read_text $path]
    set outputs [dict create]
    foreach cell $cells {
        set start [string first "cell (\"$cell\")" $text]
        if {$start < 0} {
            fail "cell $cell is not in the Liberty $path"
        }
        set body [group_body $text [string first "\{" $text $start]]
        set found {}
        foreach {match pin} [regexp -all -inline {\ypin\s*\("?([^")]+)"?\)} $body] {
            set at [string first $match $body]
            set pin_body [group_body $body [string first "\{" $body $at]]
            for {set pass 0} {$pass < 20} {incr pass} {
                set stripped [regsub -all {\{[^{}]*\}} $pin_body ""]
                if {$stripped eq $pin_body} {
                    break
                }
                set pin_body $stripped
            }
            if {[regexp {direction\s*:\s*"?output"?} $pin_body]} {
                lappend found $pin
            }
        }
        dict set outputs $cell $found
    }
    return $outputs
}

if {[llength $argv] != 4} {
    fail "usage: verilog_to_spice.tcl NETLIST.v CELLS.spice LIBERTY.lib OUT.spice"
}
lassign $argv verilog_path cells_path liberty_path out_path

set verilog [read_text $verilog_path]
set verilog [regsub -all {/\*.*?\*/} $verilog ""]
set verilog [regsub -all {//[^\n]*} $verilog ""]

if {[regexp -all {\ymodule\y} $verilog] != 1} {
    fail "$verilog_path must hold exactly one module"
}
if {![regexp {\ymodule\s+(\S+)\s*\(([^)]*)\)\s*;(.*)\yendmodule\y} $verilog -> module port_text body]} {
    fail "no module found in $verilog_path"
}
set ports {}
foreach port [split $port_text ,] {
    lappend ports [spice_name $port]
}

# statements of the module body
set aliases [dict create]
set instances {}
foreach statement [split $body ";"] {
    set statement [string trim [regsub -all {\s+} $statement " "]]
    if {$statement eq ""} {
        continue
    }
    set keyword [lindex [split $statement " "] 0]
    if {$keyword in {input output wire inout}} {
        if {[regexp {\[} $statement]} {
            fail "bus declaration not supported: $statement"
        }
        continue
    }
    if {$keyword eq "assign"} {
        if {![regexp {^assign (\S+) = (\S+)$} $statement -> left right]} {
            fail "cannot map: $statement"
        }
        if {[regexp {'} $right]} {
            fail "constant $right on [spice_name $left] needs a tie cell"
        }
        set right [spice_name $right]
        if {$right in $ports || [dict exists $aliases $right]} {
            fail "cannot map $statement, because $right would join two named nets"
        }
        dict set aliases $right [spice_name $left]
        continue
    }
    if {![regexp {^(\S+) (\S+) \((.*)\)$} $statement -> cell name connections]} {
        fail "cannot map: $statement"
    }
    set pins [dict create]
    foreach connection [split $connections ,] {
        if {![regexp {^\s*\.(\w+)\s*\((.*)\)\s*$} $connection -> pin net]} {
            fail "instance $name of $cell has a connection it cannot map: $connection"
        }
        set net [string trim $net]
        if {$net eq ""} {
            continue
        }
        if {[regexp {'} $net] || [regexp {^\{} $net]} {
            fail "instance $name of $cell pin $pin is driven by $net, which needs a tie cell"
        }
        dict set pins $pin [spice_name $net]
    }
    lappend instances [list $cell [spice_name $name] $pins]
}
if {[llength $instances] == 0} {
    fail "$verilog_path has no cells"
}

proc resolve {aliases net} {
    for {set hop 0} {$hop < 100} {incr hop} {
        if {![dict exists $aliases $net]} {
            return $net
        }
        set net [dict get $aliases $net]
    }
    fail "assign loop at $net"
}

set cell_pins [read_cell_pins $cells_path]
set used {}
foreach instance $instances {
    set cell [lindex $instance 0]
    if {![dict exists $cell_pins $cell]} {
        fail "cell $cell is not in $cells_path"
    }
    if {$cell ni $used} {
        lappend used $cell
    }
}
set outputs [read_outputs $liberty_path $used]

set supplies {VPWR vdd VPB vdd VGND vss VNB vss}
set lines {}
lappend lines "* $module on sky130_fd_sc_hd cells, generated from $verilog_path by tools/verilog_to_spice.tcl"
lappend lines ".subckt $module [join $ports { }] vdd vss"
foreach instance $instances {
    lassign $instance cell name pins
    set words [list X$name]
    foreach pin [dict get $cell_pins $cell] {
        if {[dict exists $supplies $pin]} {
            lappend words [dict get $supplies $pin]
        } elseif {[dict exists $pins $pin]} {
            lappend words [resolve $aliases [dict get $pins $pin]]
            dict unset pins $pin
        } elseif {$pin in [dict get $outputs $cell]} {
            lappend words unconnected_${name}_$pin
        } else {
            fail "instance $name of $cell leaves input $pin unconnected"
        }
    }
    if {[dict size $pins] > 0} {
        fail "instance $name of $cell uses pins [dict keys $pins] that the kit subckt does not have"
    }
    lappend words $cell
    lappend lines [join $words " "]
}
lappend lines ".ends $module"

file mkdir [file dirname $out_path]
set channel [open $out_path w]
puts $channel [join $lines "\n"]
close $channel
puts "verilog_to_spice: $module, [llength $instances] cells, written to $out_path"
