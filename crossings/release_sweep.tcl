set config signoff/distamp.toml
set corners {tt ss_hot ss_cold ff_hot ff_cold}

# --schematic simulates every block as its schematic, for a design whose layouts are being redrawn
set views {}
if {[lindex $argv 0] eq "--schematic"} {
    set views --schematic
    set argv [lrange $argv 1 end]
}
if {[llength $argv] > 0} {
    set corners $argv
}

# release is where pd's 100 ps fall starts, in units of 10 ps, over the cycle from 14.5 to 24.5 ns.
# pd's midpoint meets the clock's falling midpoint at 15.0 ns and its rising midpoint at 20.0 ns.
proc release_times {} {
    set times {}
    for {set t 1450} {$t <= 1550} {incr t 5} {lappend times $t}
    for {set t 1600} {$t <= 1900} {incr t 50} {lappend times $t}
    for {set t 1950} {$t <= 2050} {incr t 5} {lappend times $t}
    for {set t 2100} {$t <= 2400} {incr t 50} {lappend times $t}
    return $times
}

proc release_text {t} {
    format "%d.%02dn" [expr {$t / 100}] [expr {$t % 100}]
}

set releases {}
foreach t [release_times] {
    lappend releases [release_text $t]
}

set figures {tone_ns ready_ns wake_ns}
set failures 0
set rows {}
set overall {}

foreach corner $corners {
    set folder build/crossings/release/$corner
    file mkdir build/crossings/release
    puts stderr "release_sweep: wake at $corner, [llength $releases] releases"

    # signoff exits non-zero when a row misses, so its output is read either way
    set command [list signoff sim $config wake --corner $corner --samples 0 -j 1 {*}$views \
        --at release=[join $releases ,] --out $folder]
    catch {exec {*}$command 2>@1} output
    set handle [open $folder.log w]
    puts $handle $output
    close $handle

    set worst {}
    foreach release $releases {
        set line {}
        foreach candidate [split $output \n] {
            if {[string match "wake $corner release=$release:*" $candidate]} {
                set line $candidate
            }
        }
        set values [dict create]
        foreach {-> name value} [regexp -all -inline {(\w+)=([-+0-9.eE]+)} $line] {
            dict set values $name $value
        }

        set missing {}
        foreach name [concat pd_fall $figures] {
            if {![dict exists $values $name]} {lappend missing $name}
        }
        if {[llength $missing] > 0} {
            incr failures
            lappend rows [list $corner $release failed "no [join $missing {, }] (see $folder.log)"]
            continue
        }

        set middle [format %.3f [expr {[dict get $values pd_fall] * 1e9}]]
        set row [list $corner $release $middle]
        foreach name $figures {
            lappend row [format %.2f [dict get $values $name]]
        }
        lappend rows $row
        set wake [dict get $values wake_ns]
        if {$worst eq {} || $wake > [lindex $worst 1]} {
            set worst [list $release $wake]
        }
    }
    if {$worst ne {}} {
        lappend rows [list $corner worst {} {} {} [format %.2f [lindex $worst 1]] "at release=[lindex $worst 0]"]
        if {$overall eq {} || [lindex $worst 1] > [lindex $overall 1]} {
            set overall [concat $worst $corner]
        }
    }
}
if {$overall ne {}} {
    lassign $overall release wake corner
    lappend rows [list all worst {} {} {} [format %.2f $wake] "at release=$release ($corner)"]
}

puts [format "%-8s %-8s %-10s %8s %8s %8s" corner release pd_middle tone_ns ready_ns wake_ns]
foreach row $rows {
    lassign $row corner release middle tone ready wake note
    if {$middle eq "failed"} {
        puts [format "%-8s %-8s %s" $corner $release "failed: $tone"]
    } elseif {$release eq "worst"} {
        puts [format "%-8s %-8s %-10s %8s %8s %8s %s" $corner worst {} {} {} $wake $note]
    } else {
        puts [format "%-8s %-8s %-10s %8s %8s %8s" $corner $release $middle $tone $ready $wake]
    }
}

if {$failures > 0} {
    puts stderr "release_sweep: $failures runs gave no figures"
    exit 1
}
