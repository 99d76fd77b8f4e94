# runs the sparam bench at the five corners and leaves build/touchstone/distamp_CORNER.s2p

set corners {tt ss_hot ss_cold ff_hot ff_cold}
set top build/touchstone
set out $top/run

proc fail {text} {
    puts stderr "touchstone: $text"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc logged {path name} {
    set found ""
    foreach line [split [read_text $path] \n] {
        if {[regexp "^$name = (\\S+)\$" [string trim $line] -> value] && [string is double -strict $value]} {
            set found $value
        }
    }
    if {$found eq ""} {
        fail "$path gives no $name"
    }
    return $found
}

file mkdir $top
set command [list signoff sim signoff/distamp.toml sparam --corner [join $corners ,] --samples 0 -j 2 --out $out]
puts [join $command]
if {[catch {exec -ignorestderr {*}$command 2>@1} output]} {
    puts $output
    fail "signoff sim failed"
}
puts $output

foreach corner $corners {
    set folder $out/spec/sparam/$corner
    set data [read_text $folder/sparam.s2p]
    if {![regexp -line {^# Hz S RI R 50$} $data]} {
        fail "$folder/sparam.s2p has no '# Hz S RI R 50' option line"
    }
    set code [expr {int([logged $folder/run.log trim_code])}]
    set rd [format %.2f [logged $folder/run.log rd_ohm]]
    set core schematic
    if {[regexp -line {^\* distamp_core, extracted} [read_text $folder/cells.spice]]} {
        set core extracted
    }

    set target $top/distamp_$corner.s2p
    set handle [open $target w]
    puts $handle "! abovegig_distamp at $corner, $core core, trim code $code (Rd $rd ohm at 27 C)"
    puts $handle "! ports 1 and 2 are 50 ohm, outside the bench's 159 pF dc blocks, with the 0.4 uH choke from vdd at out"
    puts $handle "! [join $command { }]"
    puts -nonewline $handle $data
    close $handle
    puts "touchstone: $target, code $code, $core core"
}
