module small_seq (ready,
    clk,
    pd);
 output ready;
 input clk;
 input pd;

 wire _00_;
 wire net1;
 wire \state[0] ;
 wire \a.b ;
 wire tie;
 wire gated_clk;
 wire clknet_0_gated_clk;

 // comment with \escaped and ; inside
 sky130_fd_sc_hd__and2b_1 clock_gate (.A_N(pd),
    .B(clk),
    .X(gated_clk));
 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_gated_clk (.A(gated_clk),
    .X(clknet_0_gated_clk));
 sky130_fd_sc_hd__inv_1 _45_ (.A(pd),
    .Y(_00_));
 sky130_fd_sc_hd__conb_1 \state[0]$_DFF_PP0__1  (.HI(tie));
 sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PP0_  (.D(tie),
    .Q(\state[0] ),
    .RESET_B(_00_),
    .CLK(clknet_0_gated_clk));
 sky130_fd_sc_hd__buf_1 \a.b$buffer  (.A(state[0]),
    .X(\a.b ));
 sky130_fd_sc_hd__clkdlybuf4s15_1 output1 (.A(\a.b ),
    .X(net1));
 /* block comment */
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 ();
 sky130_fd_sc_hd__fill_2 FILLER_0_0 ();
 sky130_fd_sc_hd__decap_3 PHY_0 ();
 assign ready = net1;
endmodule
