`timescale 1ns / 1ps

// sultdc controller reset test

module ctrl_reset_tb;

    logic        clk1, clk2, pgood;
    logic [1:0]  nsel;
    logic        cal, sat, done;
    logic [4:0]  trim;
    logic [15:0] dout;
    logic [7:0]  res;

    // Outputs found unknown, one bit each: cal trim dout res sat done
    logic [5:0] unknown;
    int         checks;

    sultdc_ctrl #(
        .STEP_LOG2(4),
        .N_BASE(6),
        .SETTLE(16),
        .START(16)
    ) dut (
        .clk1(clk1),
        .clk2(clk2),
        .pgood(pgood),
        .nsel(nsel),
        .cal(cal),
        .trim(trim),
        .dout(dout),
        .res(res),
        .sat(sat),
        .done(done)
    );

    // Run both clocks, unrelated
    initial begin
        clk1 = 1'b0;
        forever #500.0 clk1 = ~clk1;
    end

    initial begin
        clk2 = 1'b0;
        #137.0;
        forever #497.3 clk2 = ~clk2;
    end

    task automatic look(input string where);
        logic [5:0] found;
        found = {$isunknown(cal), $isunknown(trim), $isunknown(dout),
                 $isunknown(res), $isunknown(sat), $isunknown(done)};
        checks = checks + 1;
        if (found != 0)
            $display("unknown at %.3f ns (%s): cal %b trim %b dout %b res %b sat %b done %b",
                     $realtime, where, cal, trim, dout, res, sat, done);
        unknown = unknown | found;
    endtask

    initial begin
        unknown = '0;
        checks  = 0;
        nsel    = 2'b01;

        // Hold pgood low from time zero
        pgood = 1'b0;
        #1.0 look("time zero, pgood low");
        repeat (4) @(negedge clk1) look("pgood held low");

        // Release with the clocks running, then run through a conversion
        #211.0 pgood = 1'b1;
        repeat (300) @(negedge clk1) look("after release");
        if (done !== 1'b1) $display("error: no done after the first release");

        // Drop pgood mid-conversion and release again
        #3000.0 pgood = 1'b0;
        #1.0 look("pgood dropped");
        repeat (3) @(negedge clk1) look("pgood low again");
        #77.0 pgood = 1'b1;
        repeat (40) @(negedge clk1) look("after second release");

        $display("reset: %0d checks, unknown outputs %b (cal trim dout res sat done)", checks, unknown);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
