set ports {g1 g2 g3 g4 d1 d2 d3 d4 vcas vsteer vgb iref icas bias_en lp_en lp vdd vss}

proc fail {message} {
    puts stderr "core_extract: $message"
    exit 1
}

proc read_file {path} {
    if {![file readable $path]} {
        fail "Magic wrote no [file tail $path]"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

foreach name {EXTRACT_TECH EXTRACT_GDS EXTRACT_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set tech [file normalize $env(EXTRACT_TECH)]
set gds [file normalize $env(EXTRACT_GDS)]
set folder [file normalize $env(EXTRACT_DIR)]
foreach path [list $tech $gds] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}

# the copy carries no diffusion resistance, contacts or sheet, because the device models hold it
tech load $tech
if {[tech name] ne "sky130A"} {
    fail "$tech is not the sky130A technology"
}
drc off
file mkdir $folder
cd $folder
foreach old [glob -nocomplain *.ext *.sim *.nodes *.spice] {
    file delete $old
}

gds read $gds
load distamp_core
flatten distamp_core_flat
load distamp_core_flat
select top cell
port makeall
extract style ngspice
extract all

# every column's vss pin is a port, joined ideally as the level above joins them
set vss_points {}
foreach line [split [read_file distamp_core_flat.ext] \n] {
    if {[regexp {^port "vss" \d+ (-?\d+) (-?\d+) } $line -> x y]} {
        lappend vss_points [list $x $y]
    }
}
if {[llength $vss_points] < 5} {
    fail "the drawing has [llength $vss_points] vss labels, not one at each column and the bias block"
}
puts "core_extract: [llength $vss_points] vss pins, joined as the level above joins them"

extract all
ext2sim labels on
ext2sim
extresist tolerance 0.001
extresist all
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice extresist on
ext2spice -o distamp_core_magic.spice

# every vss pin must be a port node of the resistance extraction
set drive {}
foreach line [split [read_file distamp_core_flat.res.ext] \n] {
    if {[regexp {^rnode "vss" \S+ \S+ (-?\d+) (-?\d+) } $line -> x y]} {
        lappend drive [list $x $y]
    }
}
if {[lsort $drive] ne [lsort $vss_points]} {
    fail "the resistance extraction put the vss port at [llength $drive] points ($drive), not at the [llength $vss_points] pins"
}

# schematic's port order, and Magic's floating marks dropped
set body {}
set found {}
set resistors 0
# Magic continues a long port list on + lines
regsub -all {\n\+} [read_file distamp_core_magic.spice] { } netlist
foreach line [split $netlist \n] {
    if {[regexp -nocase {^\.subckt\s+\S+\s+(.*)$} $line -> names]} {
        set found $names
        continue
    }
    if {[regexp -nocase {^\.(ends|end)\M} $line] || [string match {\**} $line] || $line eq ""} {
        continue
    }
    if {[string match {+*} $line]} {
        fail "Magic continued a line, which this script does not read: $line"
    }
    regsub {\s+\*\*FLOATING$} $line {} line
    if {[string match -nocase {r*} $line]} {
        incr resistors
    }
    lappend body $line
}
foreach port $ports {
    if {[lsearch -exact $found $port] < 0} {
        fail "the extraction has no port $port (it has: $found)"
    }
}
foreach port $found {
    if {[lsearch -exact $ports $port] < 0} {
        fail "the extraction has a port $port that the schematic lacks"
    }
}
if {$resistors == 0} {
    fail "the netlist holds no resistor"
}

set handle [open distamp_core.spice w]
puts $handle "* distamp_core, resistance extracted without diffusion resistance"
puts $handle ".subckt distamp_core $ports"
puts $handle [join $body \n]
puts $handle ".ends distamp_core"
close $handle
puts "core_extract: $resistors resistors in [file join $folder distamp_core.spice]"

quit -noprompt
