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

    typedef enum logic [1:0] {PAUSE, WINDOW, DRAIN, HOLD} state_t;

    state_t                 state;
    logic [TIMER_WIDTH-1:0] timer;
    logic [4:0]             trial;
    logic                   window;
    logic [1:0]             reset_sync;
    logic                   running;
    logic                   window_meta, window_sync, window_last;
    logic [15:0]            count;
    logic                   counting_meta, counting_sync;
    logic signed [16:0]     residual;

    // Synchronise the release of pgood
    always_ff @(posedge clk1 or negedge pgood)
        if (!pgood) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign running = reset_sync[1];

    // Count clk2 inside the synchronised window
    // The clk2 flops take pgood's release unsynchronised: at that moment each one's input
    // already equals its reset value, since the window is held low, so none can go metastable.
    always_ff @(posedge clk2 or negedge pgood)
        if (!pgood) begin
            window_meta <= 1'b0;
            window_sync <= 1'b0;
            window_last <= 1'b0;
            count       <= '0;
        end else begin
            window_meta <= window;
            window_sync <= window_meta;
            window_last <= window_sync;
            if (window_sync && !window_last) count <= 16'd1;
            else if (window_sync && count != 16'hFFFF) count <= count + 16'd1;
        end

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
    always_ff @(posedge clk1 or negedge running)
        if (!running) begin
            state  <= PAUSE;
            timer  <= TIMER_WIDTH'(START - 1);
            cal    <= 1'b1;
            trim   <= 5'b10000;
            trial  <= 5'b10000;
            window <= 1'b0;
            dout   <= '0;
            res    <= '0;
            sat    <= 1'b0;
            done   <= 1'b0;
        end else begin
            case (state)
                PAUSE:
                    if (timer != 0) begin
                        timer <= timer - 1'b1;
                    end else begin
                        window <= 1'b1;
                        timer  <= cal ? TIMER_WIDTH'(STEP - 1)
                                      : TIMER_WIDTH'((32'd1 << (N_BASE + 32'(nsel))) - 1);
                        state  <= WINDOW;
                    end

                WINDOW:
                    if (timer != 0) begin
                        timer <= timer - 1'b1;
                    end else begin
                        window <= 1'b0;
                        state  <= DRAIN;
                    end

                DRAIN:
                    if (!counting_sync) begin
                        if (!cal) begin
                            dout  <= count;
                            done  <= 1'b1;
                            state <= HOLD;
                        end else if (trial == 0) begin
                            res   <= residual > 127  ? 8'h7F
                                   : residual < -128 ? 8'h80 : residual[7:0];
                            sat   <= trim == 5'b00000 || trim == 5'b11111;
                            cal   <= 1'b0;
                            timer <= TIMER_WIDTH'(SETTLE - 1);
                            state <= PAUSE;
                        end else begin
                            trim  <= (32'(count) > STEP ? trim : trim & ~trial) | (trial >> 1);
                            trial <= trial >> 1;
                            timer <= TIMER_WIDTH'(1);
                            state <= PAUSE;
                        end
                    end

                HOLD: ;
            endcase
        end

endmodule
