# run from the project's root by signoff, once for each corner

proc fail {message} {
    puts stderr "core_contact: $message"
    exit 1
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set, so this is not a signoff run"
    }
    return $::env($name)
}

proc read_file {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

set root [pwd]
set run_dir [file normalize [environment SIGNOFF_DIR]]
set header [environment SIGNOFF_HEADER]
set corner [environment SIGNOFF_CORNER]
set pdk [environment PDK_ROOT]
set signoff_netlist [environment SIGNOFF_NETLIST]
set tech [file join $root build/layout/contact/sky130A.tech]
set gds [file join $root build/layout/distamp_core.gds]
if {![file readable $tech]} {
    fail "no $tech; make layout writes it"
}

# extraction without diffusion-contact resistance
set extraction [file join $run_dir contact]
set log [file join $run_dir contact.log]
set ::env(CONTACT_TECH) $tech
set ::env(CONTACT_GDS) $gds
set ::env(CONTACT_DIR) $extraction
set started [clock milliseconds]
if {[catch {exec -ignorestderr magic -dnull -noconsole -rcfile $pdk/sky130A/libs.tech/magic/sky130A.magicrc \
        [file join $root layout/core_contact.tcl] < /dev/null > $log 2>@1} message]} {
    fail "the extraction failed ($message); see $log"
}
set extract_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
set netlist [file join $extraction distamp_core.spice]
if {![regexp {core_contact: (\d+) resistors} [read_file $log] -> resistors] || ![file exists $netlist]} {
    fail "the extraction wrote no netlist; see $log"
}

# the same devices as signoff's extraction, counted by model and size
proc devices {path} {
    set counts [dict create]
    foreach line [split [read_file $path] \n] {
        if {![string match -nocase {x*} $line]} {
            continue
        }
        set model {}
        set size {}
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[string match sky130_* $word]} {
                set model $word
            } elseif {[regexp {^([wl])=(\S+)$} $word -> key value]} {
                lappend size $key=$value
            }
        }
        if {$model eq ""} {
            fail "no model in \"[string range $line 0 80]\" of $path"
        }
        dict incr counts [list $model [lsort $size]]
    }
    return $counts
}
set own [devices $netlist]
set theirs [devices $signoff_netlist]
foreach key [lsort -unique [concat [dict keys $own] [dict keys $theirs]]] {
    set mine [expr {[dict exists $own $key] ? [dict get $own $key] : 0}]
    set other [expr {[dict exists $theirs $key] ? [dict get $theirs $key] : 0}]
    if {$mine != $other} {
        fail "$mine devices of $key here against $other in signoff's extraction"
    }
}

# the core_dc deck on that netlist, with its includes from the project's root
set lines [split [read_file [file join $root benches/core_dc.sp]] \n]
set deck [open [file join $run_dir core_contact.sp] w]
puts $deck "[lindex $lines 0], on the extraction without diffusion-contact resistance, at $corner"
puts $deck ".include $header"
puts $deck ".include $netlist"
foreach line [lrange $lines 1 end] {
    if {[regexp -nocase {^\.include\s+(\S+)} $line -> path]} {
        if {$path eq "ip/distamp_core.spice"} {
            continue
        }
        set line ".include [file join $root $path]"
    }
    puts $deck $line
}
close $deck

# ngspice exits with 0 after many errors, so its log is read as well
set log [file join $run_dir core_contact.log]
set started [clock milliseconds]
cd $run_dir
set status [catch {exec -ignorestderr ngspice -b core_contact.sp > $log 2>@1} message]
cd $root
set simulate_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
set text [read_file $log]
if {$status} {
    fail "ngspice stopped ($message); see $log"
}
foreach line [split $text \n] {
    if {[regexp -nocase {^\s*error} $line] || [regexp {singular matrix|Timestep too small|simulation\(s\) aborted|no such vector|no such command|Unable to open|Undefined parameter|is not a valid} $line]} {
        fail "ngspice reported \"[string trim $line]\"; see $log"
    }
}

set figures [dict create]
foreach line [split $text \n] {
    if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value] && [string is double -strict $value]} {
        dict set figures $name $value
    }
}
foreach name {cell_current_ma cell1_ma cell2_ma cell3_ma cell4_ma spread_percent vgb_v y21_ms} {
    if {![dict exists $figures $name]} {
        fail "the deck printed no $name; see $log"
    }
    puts "${name}_stand_in = [dict get $figures $name]"
}
puts "devices_stand_in = [tcl::mathop::+ {*}[dict values $own]]"
puts "resistors_stand_in = $resistors"
puts "extract_seconds_stand_in = $extract_seconds"
puts "simulate_seconds_stand_in = $simulate_seconds"
