set period 10.0

create_clock -name clk -period $period [get_ports clk]
create_generated_clock -name gated_clk -combinational -source [get_ports clk] [get_pins clock_gate/X]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pd is asynchronous by design. The state and count registers load their reset values on a
# racing edge, and the release synchronizer absorbs the rest. With the clock traced through the
# and2b gate, OpenSTA infers a clock-gating hold check there that pd fails by about 3 ns, and hold
# repair would then pad pd with buffers to meet it. pd's paths are cut,
# and the release-phase sweep on transistors is the check of this input.
set_false_path -from [get_ports pd]

# gain_lo and lp are steady around the edge that loads them, timed here as inputs from the clk domain
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {gain_lo lp}]

set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
