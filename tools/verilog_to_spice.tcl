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

# tokens of a structural netlist as {kind text} pairs, kind name, number or symbol. An escaped
# name runs from its backslash to the next white space, which ends it and is not part of it.
proc tokenize {text} {
    set tokens {}
    set length [string length $text]
    set i 0
    while {$i < $length} {
        set char [string index $text $i]
        set next [string index $text [expr {$i + 1}]]
        if {[string is space $char]} {
            incr i
        } elseif {$char eq "/" && $next eq "/"} {
            set end [string first "\n" $text $i]
            set i [expr {$end < 0 ? $length : $end + 1}]
        } elseif {$char eq "/" && $next eq "*"} {
            set end [string first "*/" $text [expr {$i + 2}]]
            if {$end < 0} {
                fail "comment left open at character $i"
            }
            set i [expr {$end + 2}]
        } elseif {$char eq "\\"} {
            if {![regexp -start [expr {$i + 1}] {\A(\S+)(\s)} $text -> name]} {
                fail "escaped name at character $i has no name or no white space after it"
            }
            lappend tokens [list name $name]
            set i [expr {$i + 1 + [string length $name]}]
        } elseif {[regexp -start $i {\A[A-Za-z_][A-Za-z0-9_$]*} $text name]} {
            lappend tokens [list name $name]
            set i [expr {$i + [string length $name]}]
        } elseif {[regexp -start $i {\A([0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|[0-9]+)} $text number]} {
            lappend tokens [list number $number]
            set i [expr {$i + [string length $number]}]
        } elseif {[string first $char "(),;.=\[\]:\{\}"] >= 0} {
            lappend tokens [list symbol $char]
            incr i
        } else {
            fail "unexpected character '$char' at character $i"
        }
    }
    return $tokens
}

# reader over the token list
proc peek {} {
    global tokens position
    return [lindex $tokens $position]
}

proc take {} {
    global tokens position
    if {$position >= [llength $tokens]} {
        fail "the netlist ends inside a statement"
    }
    set token [lindex $tokens $position]
    incr position
    return $token
}

proc expect {symbol} {
    lassign [take] kind text
    if {$kind ne "symbol" || $text ne $symbol} {
        fail "expected '$symbol' but found '$text'"
    }
}

proc take_name {what} {
    lassign [take] kind text
    if {$kind ne "name"} {
        fail "expected $what but found '$text'"
    }
    return $text
}

proc at_symbol {symbol} {
    lassign [peek] kind text
    return [expr {$kind eq "symbol" && $text eq $symbol}]
}

# a net in a connection or an assign: a name, or a bit of a bus, which is refused
proc take_net {where} {
    lassign [peek] kind text
    if {$kind eq "number"} {
        fail "$where is driven by the constant $text, which needs a tie cell"
    }
    if {$kind eq "symbol" && $text eq "\{"} {
        fail "$where is driven by a concatenation, which the netlist writer does not take"
    }
    set name [take_name "a net for $where"]
    if {[at_symbol "\["]} {
        fail "$where uses a bit of the bus $name, and buses are not supported"
    }
    return $name
}

# SPICE names keep letters, digits and underscores, and a name that two Verilog nets or two
# instances would share is refused
proc spice_name {name {space net}} {
    global spice_names
    if {[regexp {^(.*)\[(\d+)\]$} $name -> base bit]} {
        set mapped ${base}_$bit
    } else {
        set mapped $name
    }
    set mapped [regsub -all {[^A-Za-z0-9_]} $mapped _]
    set key [list $space $mapped]
    if {[dict exists $spice_names $key] && [dict get $spice_names $key] ne $name} {
        fail "the $space names '[dict get $spice_names $key]' and '$name' would both become $mapped"
    }
    dict set spice_names $key $name
    return $mapped
}

# kit pin order and device count of every cell subckt
proc read_cells {path} {
    global cell_devices
    set text [regsub -all {\n\+} [read_text $path] " "]
    set pins [dict create]
    set cell ""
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
            dict set cell_devices $cell 0
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set cell ""
        } elseif {$cell ne "" && [regexp {^\s*[A-Za-z]} $line]} {
            dict incr cell_devices $cell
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

proc resolve {aliases net} {
    for {set hop 0} {$hop < 100} {incr hop} {
        if {![dict exists $aliases $net]} {
            return $net
        }
        set net [dict get $aliases $net]
    }
    fail "assign loop at $net"
}

if {[llength $argv] < 4 || [llength $argv] > 5} {
    fail "usage: verilog_to_spice.tcl NETLIST.v CELLS.spice LIBERTY.lib OUT.spice ?PORTS?"
}
lassign $argv verilog_path cells_path liberty_path out_path port_order

set tokens [tokenize [read_text $verilog_path]]
set position 0
set spice_names [dict create]

# module header, ports by name only
if {[take_name "module"] ne "module"} {
    fail "$verilog_path does not start with a module"
}
set module [take_name "the module's name"]
set ports {}
expect "("
if {![at_symbol ")"]} {
    while {1} {
        lappend ports [spice_name [take_name "a port of $module"]]
        if {[at_symbol ")"]} {
            break
        }
        expect ","
    }
}
expect ")"
expect ";"

# declarations, assigns and cell instances up to endmodule
set declared [dict create]
set aliases [dict create]
set instances {}
while {1} {
    set keyword [take_name "a statement or endmodule"]
    if {$keyword eq "endmodule"} {
        break
    }
    if {$keyword eq "module"} {
        fail "$verilog_path must hold exactly one module"
    }
    if {$keyword in {input output inout wire}} {
        if {[at_symbol "\["]} {
            fail "bus declaration after $keyword is not supported"
        }
        while {1} {
            set net [take_name "a name after $keyword"]
            dict set declared [spice_name $net] $keyword
            if {[at_symbol ";"]} {
                break
            }
            expect ","
        }
        expect ";"
        continue
    }
    if {$keyword eq "assign"} {
        set left [spice_name [take_net "an assign"]]
        expect "="
        set right [spice_name [take_net "the assign to $left"]]
        expect ";"
        if {$right in $ports || [dict exists $aliases $right]} {
            fail "cannot map the assign of $right to $left, because $right would join two named nets"
        }
        dict set aliases $right $left
        continue
    }

    # an instance: CELL NAME ( .PIN ( NET ) , ... ) ;
    set cell $keyword
    set name [spice_name [take_name "the name of an instance of $cell"] instance]
    set pins [dict create]
    expect "("
    if {![at_symbol ")"]} {
        while {1} {
            expect "."
            set pin [take_name "a pin of $name"]
            expect "("
            if {![at_symbol ")"]} {
                if {[dict exists $pins $pin]} {
                    fail "instance $name of $cell connects $pin twice"
                }
                dict set pins $pin [spice_name [take_net "pin $pin of $name"]]
            }
            expect ")"
            if {[at_symbol ")"]} {
                break
            }
            expect ","
        }
    }
    expect ")"
    expect ";"
    lappend instances [list $cell $name $pins]
}
if {$position != [llength $tokens]} {
    fail "[lindex [peek] 1] follows endmodule"
}
if {[llength $instances] == 0} {
    fail "$verilog_path has no cells"
}
foreach port $ports {
    if {![dict exists $declared $port] || [dict get $declared $port] eq "wire"} {
        fail "port $port of $module has no direction"
    }
}

# the subcircuit's ports in the order asked for, supplies last
if {$port_order ne ""} {
    set order [split $port_order ,]
    if {[lsort $order] ne [lsort $ports]} {
        fail "$module has the ports [lsort $ports], not [lsort $order]"
    }
    set ports $order
}

# every net that an instance or assign uses must be declared
foreach instance $instances {
    lassign $instance cell name pins
    dict for {pin net} $pins {
        if {![dict exists $declared $net]} {
            fail "net $net on pin $pin of $name is not declared"
        }
    }
}

set cell_devices [dict create]
set cell_pins [read_cells $cells_path]
set used {}
set physical 0
set kept {}
foreach instance $instances {
    set cell [lindex $instance 0]
    if {![dict exists $cell_pins $cell]} {
        fail "cell $cell is not in $cells_path"
    }
    # tap and fill cells hold no device, so they are left out on both sides of LVS, and decaps are kept
    if {[dict get $cell_devices $cell] == 0} {
        incr physical
        continue
    }
    lappend kept $instance
    if {$cell ni $used} {
        lappend used $cell
    }
}
set outputs [read_outputs $liberty_path $used]

set supplies {VPWR vdd VPB vdd VGND vss VNB vss}
set lines {}
lappend lines "* $module on sky130_fd_sc_hd cells, written from $verilog_path by tools/verilog_to_spice.tcl"
lappend lines ".subckt $module [join $ports { }] vdd vss"
foreach instance $kept {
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
puts "verilog_to_spice: $module, [llength $kept] cells and $physical physical-only cells left out, written to $out_path"
