`timescale 1ns / 1ps

// sultdc controller for d_cosim

module ctrl_cosim #(
    parameter int START = 16
) (
    input  logic [2:0]  in,
    output logic [31:0] out
);

    logic        cal, sat, done;
    logic [4:0]  trim;
    logic [15:0] dout;
    logic [7:0]  res;

    // Bit order, first d_cosim node = MSB: in = {pgood, clk2, clk1}, out = {done, sat, res[7:0], dout[15:0], trim[4:0], cal}
    assign out = {done, sat, res, dout, trim, cal};

    // START of 16 covers the gate lines' recovery from the kicked start only: the whole bench starts
    // from the divider's operating point, and the settle bench holds the product's default against its
    // settling from power-up. The power-up build sets the RTL's own 1536.
    sultdc_ctrl #(
        .STEP_LOG2(4),
        .N_BASE(6),
        .SETTLE(16),
        .START(START)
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
