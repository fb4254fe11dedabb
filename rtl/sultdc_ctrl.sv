// sultdc conversion controller

module sultdc_ctrl #(
    parameter int STEP_LOG2 = 10,
    parameter int N_BASE    = 10,
    parameter int SETTLE    = 16,
    parameter int START     = 1536
) (
    input  logic        clk1,
    input  logic        clk2,
    input  logic        pgood,
    input  logic [1:0]  nsel,
    output logic        cal,
    output logic [4:0]  trim,
    output logic [15:0] dout,
    output logic [7:0]  res,
    output logic        sat,
    output logic        done
);

    localparam int STEP        = 1 << STEP_LOG2;
    localparam int READOUT_MAX = 1 << (N_BASE + 3);
    localparam int WAIT_MAX    = START > SETTLE ? START : SETTLE;
    localparam int WINDOW_MAX  = READOUT_MAX > STEP ? READOUT_MAX : STEP;
    localparam int TIMER_WIDTH = $clog2(WAIT_MAX > WINDOW_MAX ? WAIT_MAX : WINDOW_MAX);
    localparam int LOW_WIDTH   = 4;
    localparam int HIGH_WIDTH  = TIMER_WIDTH - LOW_WIDTH;

    typedef enum logic [1:0] {PAUSE, WINDOW, DRAIN, HOLD} state_t;

    state_t                 state, state_next;
    logic [TIMER_WIDTH-1:0] timer, timer_next;
    logic [LOW_WIDTH-1:0]   timer_low;
    logic [HIGH_WIDTH-1:0]  timer_high;
    logic [4:0]             trial;
    logic                   window, window_next;
    logic [1:0]             reset_sync;
    logic                   running;
    logic                   window_meta, window_sync, window_last;
    logic [3:0]             count_low;
    logic [11:0]            count_high;
    logic [15:0]            count, count_next;
    logic                   counting_meta, counting_sync;
    logic signed [16:0]     residual;
    logic                   drain_end, timer_enable, step_enable;
    logic                   count_low_enable, count_high_enable;
    logic                   clk1_timer, clk1_step, clk1_load;
    logic                   clk2_low, clk2_high;

    // Synchronise the release of pgood
    always_ff @(posedge clk1 or negedge pgood)
        if (!pgood) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign running = reset_sync[1];

    // Pass the window to clk2
    // The clk2 flops take pgood's release unsynchronised: at that moment each one's input
    // already equals its reset value, since the window is held low, so none can go metastable.
    always_ff @(posedge clk2 or negedge pgood)
        if (!pgood) begin
            window_meta <= 1'b0;
            window_sync <= 1'b0;
            window_last <= 1'b0;
        end else begin
            window_meta <= window;
            window_sync <= window_meta;
            window_last <= window_sync;
        end

    // Count clk2 inside the synchronised window
    // Only the low nibble sees every clk2 edge of a window. The upper bits are clocked on the
    // nibble's carry and on the window's first edge, which loads 1, and both gates stay shut
    // outside the windows.
    assign count            = {count_high, count_low};
    assign count_next       = !window_last ? 16'd1 : count == 16'hFFFF ? count : count + 16'd1;
    assign count_low_enable = window_sync;
    assign count_high_enable = window_sync && (!window_last || count_low == 4'hF);

    sultdc_clock_gate count_low_gate (.clk(clk2), .enable(count_low_enable), .gated_clk(clk2_low));
    sultdc_clock_gate count_high_gate (.clk(clk2), .enable(count_high_enable), .gated_clk(clk2_high));

    always_ff @(posedge clk2_low or negedge pgood)
        if (!pgood) count_low <= '0;
        else        count_low <= count_next[3:0];

    always_ff @(posedge clk2_high or negedge pgood)
        if (!pgood) count_high <= '0;
        else        count_high <= count_next[15:4];

    // Bring the counter's running flag back to clk1
    always_ff @(posedge clk1 or negedge running)
        if (!running) begin
            counting_meta <= 1'b0;
            counting_sync <= 1'b0;
        end else begin
            counting_meta <= window_sync;
            counting_sync <= counting_meta;
        end

    assign residual = signed'({1'b0, count}) - 17'(STEP);

    // Sequence the search, the residual window and the readout
    // The count is read, and the trim changed, only once the counter's flag has come back low
    // through two clk1 flops: in cal the clocks nearly match, so the counter stops one or two
    // clk2 periods after the window closes.
    assign timer     = {timer_high, timer_low};
    assign drain_end = state == DRAIN && !counting_sync;

    always_comb begin
        state_next  = state;
        window_next = window;
        timer_next  = timer;
        case (state)
            PAUSE:
                if (timer != 0) begin
                    timer_next = timer - 1'b1;
                end else begin
                    window_next = 1'b1;
                    timer_next  = cal ? TIMER_WIDTH'(STEP - 1)
                                      : TIMER_WIDTH'((32'd1 << (N_BASE + 32'(nsel))) - 1);
                    state_next  = WINDOW;
                end

            WINDOW:
                if (timer != 0) begin
                    timer_next = timer - 1'b1;
                end else begin
                    window_next = 1'b0;
                    state_next  = DRAIN;
                end

            DRAIN:
                if (drain_end) begin
                    if (!cal) begin
                        state_next = HOLD;
                    end else begin
                        timer_next = trial == 0 ? TIMER_WIDTH'(SETTLE - 1) : TIMER_WIDTH'(1);
                        state_next = PAUSE;
                    end
                end

            HOLD: ;
        endcase
    end

    // Gate the clk1 registers
    // Only the timer's low nibble runs every clk1 period. The state, the window and the upper
    // timer bits move when the nibble reaches zero or a drain ends, and the results load only
    // as a drain ends. In HOLD only the synchronisers are clocked.
    assign timer_enable = state == PAUSE || state == WINDOW || drain_end;
    assign step_enable  = (state == PAUSE || state == WINDOW) && timer_low == 0 || drain_end;

    sultdc_clock_gate timer_gate (.clk(clk1), .enable(timer_enable), .gated_clk(clk1_timer));
    sultdc_clock_gate step_gate (.clk(clk1), .enable(step_enable), .gated_clk(clk1_step));
    sultdc_clock_gate load_gate (.clk(clk1), .enable(drain_end), .gated_clk(clk1_load));

    always_ff @(posedge clk1_timer or negedge running)
        if (!running) timer_low <= LOW_WIDTH'(START - 1);
        else          timer_low <= timer_next[LOW_WIDTH-1:0];

    always_ff @(posedge clk1_step or negedge running)
        if (!running) begin
            state      <= PAUSE;
            window     <= 1'b0;
            timer_high <= HIGH_WIDTH'((START - 1) >> LOW_WIDTH);
        end else begin
            state      <= state_next;
            window     <= window_next;
            timer_high <= timer_next[TIMER_WIDTH-1:LOW_WIDTH];
        end

    // Load the trim, the residual and the readout as a drain ends
    always_ff @(posedge clk1_load or negedge running)
        if (!running) begin
            cal   <= 1'b1;
            trim  <= 5'b10000;
            trial <= 5'b10000;
            dout  <= '0;
            res   <= '0;
            sat   <= 1'b0;
            done  <= 1'b0;
        end else if (!cal) begin
            dout <= count;
            done <= 1'b1;
        end else if (trial == 0) begin
            res <= residual > 127  ? 8'h7F
                 : residual < -128 ? 8'h80 : residual[7:0];
            sat <= trim == 5'b00000 || trim == 5'b11111;
            cal <= 1'b0;
        end else begin
            trim  <= (32'(count) > STEP ? trim : trim & ~trial) | (trial >> 1);
            trial <= trial >> 1;
        end

endmodule
