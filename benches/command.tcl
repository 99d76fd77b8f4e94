# procedures of the command benches. the caller defines fail

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set, so this is not a signoff run"
    }
    return $::env($name)
}

# ngspice exits with 0 after many errors, so its log is read too. extra is a further pattern that
# voids the run, and the log's text is returned
proc run_ngspice {directory deck log {extra {}}} {
    set here [pwd]
    cd $directory
    set status [catch {exec -ignorestderr ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$status} {
        fail "ngspice stopped in $deck ($message); see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line] || [regexp {singular matrix|Timestep too small|simulation\(s\) aborted} $line]
                || ($extra ne "" && [regexp -nocase $extra $line])} {
            fail "ngspice reported \"[string trim $line]\" in $deck; see $log"
        }
    }
    return $text
}
