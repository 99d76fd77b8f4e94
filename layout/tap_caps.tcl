set taps {g1 g2 g3 g4 d1 d2 d3 d4}
set estimate 10.0

proc farads {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnu]?)$} $text -> value unit] && $unit ne ""} {
        return [expr {$value * [dict get $scale [string tolower $unit]]}]
    }
    return [expr {double($text)}]
}

set file [open [lindex $argv 0]]
set total {}
foreach tap $taps {
    dict set total $tap {vss 0.0 mid 0.0 other 0.0}
}
while {[gets $file line] >= 0} {
    if {![regexp -nocase {^c} $line]} continue
    lassign $line name a b value
    set farad [farads $value]
    foreach {tap other} [list $a $b $b $a] {
        if {$tap ni $taps} continue
        set cell [string index $tap 1]
        if {$other eq "vss"} {
            set group vss
        } elseif {$other eq "xcell${cell}_mid"} {
            set group mid
        } else {
            set group other
        }
        dict set total $tap $group [expr {[dict get $total $tap $group] + $farad * 1e15}]
    }
}
close $file

puts [format "%-4s %8s %8s %8s %8s %8s" tap vss mid other total excess]
foreach tap $taps {
    set parts [dict get $total $tap]
    set sum [expr {[dict get $parts vss] + [dict get $parts mid] + [dict get $parts other]}]
    puts [format "%-4s %8.1f %8.1f %8.1f %8.1f %8.1f" $tap [dict get $parts vss] [dict get $parts mid] \
        [dict get $parts other] $sum [expr {$sum - $estimate}]]
}
