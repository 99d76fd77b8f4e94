# the clock gate is the plain and2b_1 on pd and clk that the RTL bench models, so the flow must not resize or remove it
set_dont_touch [get_cells clock_gate]
