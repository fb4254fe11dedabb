`timescale 1ns / 1fs

// sultdc controller testbench

module ctrl_tb;

    parameter int STEP_LOG2 = 10;
    parameter int N_BASE    = 10;
    parameter int SETTLE    = 16;
    parameter int START     = 1536;

    // Case settings, from plusargs
    real    t1_cal, t1_readout, t2_mid, trim_step, clk2_offset;
    real    pgood_rise, glitch_at, glitch_ns, drop_at, drop_ns;
    int     nsel_value, max_periods;

    logic       clk1, clk2, pgood;
    logic [1:0] nsel;
    logic       cal, sat, done;
    logic [4:0] trim;
    logic [15:0] dout;
    logic [7:0] res;

    real last_clk2, next_clk2;
    int  periods;

    sultdc_ctrl #(
        .STEP_LOG2(STEP_LOG2),
        .N_BASE(N_BASE),
        .SETTLE(SETTLE),
        .START(START)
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

    function automatic real clk2_period(input logic [4:0] code);
        return t2_mid * (1.0 + trim_step * ($itor(code) - 16.0));
    endfunction

    // Read the case
    initial begin
        t1_cal = 1000.0; t1_readout = 900.0; t2_mid = 1000.0; trim_step = 0.0045;
        clk2_offset = 0.0; pgood_rise = 3000.0;
        glitch_at = -1.0; glitch_ns = 0.0; drop_at = -1.0; drop_ns = 0.0;
        nsel_value = 0; max_periods = 40000;
        void'($value$plusargs("t1_cal=%f", t1_cal));
        void'($value$plusargs("t1_readout=%f", t1_readout));
        void'($value$plusargs("t2_mid=%f", t2_mid));
        void'($value$plusargs("trim_step=%f", trim_step));
        void'($value$plusargs("clk2_offset=%f", clk2_offset));
        void'($value$plusargs("pgood_rise=%f", pgood_rise));
        void'($value$plusargs("glitch_at=%f", glitch_at));
        void'($value$plusargs("glitch_ns=%f", glitch_ns));
        void'($value$plusargs("drop_at=%f", drop_at));
        void'($value$plusargs("drop_ns=%f", drop_ns));
        void'($value$plusargs("nsel=%d", nsel_value));
        void'($value$plusargs("max_periods=%d", max_periods));
        nsel = nsel_value[1:0];
        $display("case t1_cal=%.6f t1_readout=%.6f t2_mid=%.6f trim_step=%.6f nsel=%0d",
                 t1_cal, t1_readout, t2_mid, trim_step, nsel_value);
    end

    // Drive clk1 at its cal or readout period
    // The next period is picked at each falling edge, so a change of cal on a rising edge
    // is never raced.
    initial begin : clk1_source
        real rise, fall, period;
        clk1 = 1'b0;
        period = t1_cal;
        rise = period;
        forever begin
            #(rise - $realtime) clk1 = 1'b1;
            fall = rise + period / 2.0;
            #(fall - $realtime) clk1 = 1'b0;
            period = cal === 1'b0 ? t1_readout : t1_cal;
            rise = fall + period / 2.0;
        end
    end

    // Drive clk2 at the period of the trim code on each rising edge
    initial begin : clk2_source
        real period;
        clk2 = 1'b0;
        #0.001;
        next_clk2 = clk2_offset;
        last_clk2 = clk2_offset - clk2_period(5'b10000);
        forever begin
            #(next_clk2 - $realtime) clk2 = 1'b1;
            period = clk2_period(trim === 5'bxxxxx ? 5'b10000 : trim);
            last_clk2 = next_clk2;
            next_clk2 = next_clk2 + period;
            #(period / 2.0) clk2 = 1'b0;
        end
    end

    // Drive pgood, with its glitch and its drop
    initial begin
        pgood = 1'b0;
        #(pgood_rise) pgood = 1'b1;
        if (glitch_at > 0.0) begin
            #(glitch_at - $realtime) pgood = 1'b0;
            #(glitch_ns) pgood = 1'b1;
            $display("glitch at %.3f ns for %.3f ns", glitch_at, glitch_ns);
        end
        if (drop_at > 0.0) begin
            #(drop_at - $realtime) pgood = 1'b0;
            #(drop_ns) pgood = 1'b1;
            $display("drop at %.3f ns for %.3f ns", drop_at, drop_ns);
        end
    end

    always @(negedge pgood) $display("reset at %.3f ns", $realtime);

    // Log each window's opening with clk2's phase
    always @(posedge dut.window)
        $display("open at %.3f ns code %0d cal %0d phase %.12f", $realtime, trim, cal,
                 ($realtime - last_clk2) / (next_clk2 - last_clk2));

    // Log each count as the controller leaves its drain state with it
    always @(posedge clk1) begin : read_log
        logic [15:0] count_seen;
        logic [4:0]  code_seen;
        logic        cal_seen;
        if (dut.running && dut.state == dut.DRAIN) begin
            count_seen = dut.count;
            code_seen  = trim;
            cal_seen   = cal;
            #0.001;
            if (dut.state != dut.DRAIN)
                $display("read at %.3f ns code %0d cal %0d count %0d", $realtime - 0.001,
                         code_seen, cal_seen, count_seen);
        end
    end

    // Stop a fixed count of periods after done, or at the limit
    initial begin
        periods = 0;
        forever begin
            @(posedge clk1);
            periods = periods + 1;
            if (done === 1'b1) begin
                repeat (64) begin
                    @(posedge clk1);
                    if (done !== 1'b1) $display("error: done fell after %0d periods", periods);
                end
                $display("result code %0d res %0d sat %0d dout %0d done %0d cal %0d",
                         trim, $signed(res), sat, dout, done, cal);
                $finish;
            end
            if (periods >= max_periods) begin
                $display("error: no done after %0d clk1 periods", periods);
                $finish;
            end
        end
    end

endmodule
