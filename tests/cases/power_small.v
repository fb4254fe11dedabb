// small routed netlist for the power bench's conversion tests
module sultdc_ctrl (clk1,
    pgood,
    q,
    trim);
 input clk1;
 input pgood;
 output q;
 output [1:0] trim;

 wire _000_;
 wire \count[0] ;
 wire clknet_0_clk1;

 sky130_fd_sc_hd__clkbuf_1 clkbuf_0_clk1 (.A(clk1),
    .X(clknet_0_clk1));
 sky130_fd_sc_hd__dfrtp_1 \count[0]$_DFF_PN0_  (.D(_000_),
    .Q(\count[0] ),
    .RESET_B(pgood),
    .CLK(clknet_0_clk1));
 sky130_fd_sc_hd__inv_1 _1_ (.A(\count[0] ),
    .Y(_000_));
 sky130_fd_sc_hd__inv_1 _2_ (.A(_000_),
    .Y(trim[1]));
 sky130_fd_sc_hd__conb_1 _3_ (.LO(trim[0]));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 assign q = \count[0] ;
endmodule
