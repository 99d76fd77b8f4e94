# the simulated netlist carries the plain and2b_1 as the clock gate, so the flow must not resize or remove it
set_dont_touch [get_cells clock_gate]
