# the grid's global connection skips a dont_touch instance, so the gate is released for it and
# flow/keep_gate.tcl holds it again once the grid is connected
unset_dont_touch [get_cells clock_gate]
