# writes signoff's results table into README.md between the results markers

if {[llength $argv] != 3} {
    puts stderr "usage: results.tcl TABLE.md REPORT.json README.md"
    exit 2
}
lassign $argv table_path report_path readme_path

foreach path [list $table_path $report_path $readme_path] {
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

set stamp "Written by `make results` from the last whole run of `signoff run signoff/distamp.toml` (verdict SIGNOFF $verdict). \"On the schematic\" means the cells' SPICE with estimated wire loads, not an extracted layout."
set body "$begin\n$stamp\n\n$table\n$end"
set readme "[string range $readme 0 [expr {$first - 1}]]$body[string range $readme [expr {$last + [string length $end]}] end]"

set handle [open $readme_path w]
puts -nonewline $handle $readme
close $handle
puts "results: $readme_path updated"
