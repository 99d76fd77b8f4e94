# every supply pin of every instance in the routed database must be on a supply net of its own kind
read_db $::env(SUPPLY_ODB)

set unconnected 0
set checked 0
foreach inst [[ord::get_db_block] getInsts] {
    foreach iterm [$inst getITerms] {
        set type [[$iterm getMTerm] getSigType]
        if {$type ni {POWER GROUND}} {
            continue
        }
        incr checked
        set net [$iterm getNet]
        if {$net eq "NULL" || [$net getSigType] ne $type} {
            puts "unsupplied [$inst getName] [[$iterm getMTerm] getName]"
            incr unconnected
        }
    }
}
puts "supply_pins = $checked"
puts "unsupplied_pins = $unconnected"
