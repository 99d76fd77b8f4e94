* small_seq on sky130_fd_sc_hd cells, written from tests/cases/routed/routed.v by tools/verilog_to_spice.tcl
.subckt small_seq clk pd ready vdd vss
Xclock_gate pd clk vss vss vdd vdd gated_clk sky130_fd_sc_hd__and2b_1
Xclkbuf_0_gated_clk gated_clk vss vss vdd vdd clknet_0_gated_clk sky130_fd_sc_hd__clkbuf_8
X_45_ pd vss vss vdd vdd _00_ sky130_fd_sc_hd__inv_1
Xstate_0___DFF_PP0__1 vss vss vdd vdd tie unconnected_state_0___DFF_PP0__1_LO sky130_fd_sc_hd__conb_1
Xstate_0___DFF_PP0_ clknet_0_gated_clk tie _00_ vss vss vdd vdd state_0 sky130_fd_sc_hd__dfrtp_1
Xa_b_buffer state_0 vss vss vdd vdd a_b sky130_fd_sc_hd__buf_1
Xoutput1 a_b vss vss vdd vdd ready sky130_fd_sc_hd__clkdlybuf4s15_1
XPHY_0 vss vss vdd vdd sky130_fd_sc_hd__decap_3
.ends small_seq
