# writes signoff's results table into README.md between the results markers

if {[llength $argv] < 5} {
    puts stderr "usage: results.tcl TABLE.md REPORT.json CORE.spice README.md CONFIG.toml..."
    exit 2
}
set configs [lassign $argv table_path report_path core_path readme_path]

foreach path [list $table_path $report_path $core_path $readme_path {*}$configs] {
    if {![file readable $path]} {
        puts stderr "results: $path is missing, so run signoff first"
        exit 1
    }
}

set handle [open $table_path]
set table [string trim [read $handle]]
close $handle
if {![string match "| Row | Limit |*" $table]} {
    puts stderr "results: $table_path does not start with signoff's table header"
    exit 1
}

# which netlists the run simulated, from the run's own copies beside the core's
set schematic_cells {}
foreach path [lsort [glob -directory [file dirname $core_path] *.spice]] {
    set handle [open $path]
    set head [gets $handle]
    close $handle
    if {![string match "*extracted*" $head]} {
        lappend schematic_cells [file rootname [file tail $path]]
    }
}
if {[llength $schematic_cells] == 0} {
    set core_source "extracted blocks"
} else {
    set core_source "extracted blocks, [join $schematic_cells {, }] schematic"
}

# each row's figure, by the words that signoff's table shows
set figures [dict create]
foreach path $configs {
    set handle [open $path]
    set about ""
    set figure ""
    foreach line [concat [split [read $handle] "\n"] {[end]}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$about ne "" && $figure ne ""} {
                dict set figures [string map {| \\|} $about] $figure
            }
            set about ""
            set figure ""
        } elseif {[regexp {^about\s*=\s*"(.*)"$} $line -> value]} {
            set about $value
        } elseif {[regexp {^figure\s*=\s*"(.*)"$} $line -> value]} {
            set figure $value
        }
    }
    close $handle
}

# the model compares with the transistors, and the logic rows come from Icarus and the flow
proc source_of {about} {
    global figures core_source
    if {![dict exists $figures $about]} {
        puts stderr "results: no row of the configuration is about '$about'"
        exit 1
    }
    switch -glob -- [dict get $figures $about] {
        model.* {return "model against the $core_source"}
        seq_sim.* {return "RTL in Icarus"}
        seq_flow.* {return "routed block, stock flow"}
        default {return $core_source}
    }
}

set rows {}
foreach line [split $table "\n"] {
    if {[string match "| Row | Limit |*" $line]} {
        lappend rows "$line Source |"
    } elseif {[string match "|---|*" $line]} {
        lappend rows "$line---|"
    } elseif {[string match "*| not measured |" $line]} {
        lappend rows "$line not run |"
    } elseif {[regexp {^\| (.*?) \| at (least|most) } $line -> about]} {
        lappend rows "$line [source_of $about] |"
    } else {
        puts stderr "results: $table_path has a line that is not a table row: $line"
        exit 1
    }
}
set table [join $rows "\n"]

set handle [open $report_path]
set report [read $handle]
close $handle
if {![regexp {"verdict":\s*"([^"]+)"} $report -> verdict]} {
    puts stderr "results: $report_path has no verdict"
    exit 1
}

set handle [open $readme_path]
set readme [read $handle]
close $handle

set begin "<!-- results begin -->"
set end "<!-- results end -->"
set first [string first $begin $readme]
set last [string first $end $readme]
if {$first < 0 || $last < $first} {
    puts stderr "results: $readme_path has no results markers"
    exit 1
}

set stamp "Written by `make results` from the last whole run of `signoff run signoff/distamp.toml` (verdict SIGNOFF $verdict). The Source column says what each figure comes from. For the analog rows it is the netlists that the run simulated, read from its own copies: the core, the cascode bias, the termination, the decoupling and the routed sequencer as their extractions with capacitance, and the line sections as SPICE netlists. The model rows compare the Verilog-A model with the extracted core, and the sequencer's logic rows come from its RTL in Icarus and its block routed by the stock OpenROAD flow."
set body "$begin\n$stamp\n\n$table\n$end"
set readme "[string range $readme 0 [expr {$first - 1}]]$body[string range $readme [expr {$last + [string length $end]}] end]"

set handle [open $readme_path w]
puts -nonewline $handle $readme
close $handle
puts "results: $readme_path updated"
