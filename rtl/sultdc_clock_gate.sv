// sultdc clock gate

module sultdc_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

    // The kit's gate latches enable while clk is low, so gated_clk never glitches
    sky130_fd_sc_hd__dlclkp_1 gate_cell (
        .CLK(clk),
        .GATE(enable),
        .GCLK(gated_clk)
    );

endmodule
