`timescale 1ns / 1ps

// sultdc controller for d_cosim, product START

module ctrl_powerup (
    input  logic [2:0]  in,
    output logic [31:0] out
);

    logic        cal, sat, done;
    logic [4:0]  trim;
    logic [15:0] dout;
    logic [7:0]  res;

    // Bit order, first d_cosim node = MSB: in = {pgood, clk2, clk1}, out = {done, sat, res[7:0], dout[15:0], trim[4:0], cal}
    assign out = {done, sat, res, dout, trim, cal};

    // The search and readout of the whole bench (16-period windows, 64-period readout), with the RTL's own START
    sultdc_ctrl #(
        .STEP_LOG2(4),
        .N_BASE(6),
        .SETTLE(16)
    ) ctrl (
        .clk1(in[0]),
        .clk2(in[1]),
        .pgood(in[2]),
        .nsel(2'b00),
        .cal(cal),
        .trim(trim),
        .dout(dout),
        .res(res),
        .sat(sat),
        .done(done)
    );

endmodule
