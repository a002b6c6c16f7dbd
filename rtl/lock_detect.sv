// Lock and loss-of-lock detection

module lock_detect (
    input  logic        clk,
    input  logic        reset,
    input  logic        closed,
    input  logic        tracking,
    input  logic        up,
    input  logic        down,
    input  logic        level,
    input  logic        tick,
    input  logic [7:0]  cycles,
    input  logic [4:0]  ratio_n,
    input  logic [9:0]  fine,
    output logic        lock,
    output logic        lol,
    output logic        lost_lock
);

    // Each event is a pair of detector signs, so 32 pairs within 16 are 64
    // signs within 32, and 128 pairs past 112 are 256 signs past 224
    localparam logic [4:0]        JUDGED_PAIRS  = 5'd31;
    localparam logic signed [6:0] PAIR_SUM_OK   = 7'sd16;
    localparam logic signed [8:0] RUNNING_LIMIT = 9'sd112;
    localparam int                HISTORY_PAIRS = 128;
    localparam logic [9:0]        RAIL_MARGIN   = 10'd16;

    logic        pair;
    logic [4:0]  judged;
    logic signed [6:0] pair_value, judged_sum, judged_next;
    logic        signs_ok;

    logic [1:0]  window_ticks;
    logic [9:0]  window_sum, window_total, target;
    logic [10:0] window_error;
    logic [2:0]  good_windows;
    logic        far_window, far_last;

    logic [HISTORY_PAIRS-1:0] history_up, history_down;
    logic signed [8:0] running_sum, running_next;
    logic        running_far, running_last;
    logic        near_rail, losing, lost;

    assign pair        = up || down || level;
    assign pair_value  = up ? 7'sd1 : down ? -7'sd1 : 7'sd0;
    assign judged_next = judged_sum + pair_value;

    // Judge 64 signs at a time from the start of tracking
    // A loss of lock starts the judgement again.
    always_ff @(posedge clk)
        if (reset || !tracking || (lock && lost)) begin
            judged     <= 5'd0;
            judged_sum <= 7'sd0;
            signs_ok   <= 1'b0;
        end else if (pair) begin
            judged     <= judged + 5'd1;
            judged_sum <= judged == JUDGED_PAIRS ? 7'sd0 : judged_next;
            if (judged == JUDGED_PAIRS)
                signs_ok <= judged_next <= PAIR_SUM_OK && judged_next >= -PAIR_SUM_OK;
        end

    // Read 16-cycle windows against 16N
    assign target       = {1'b0, ratio_n, 4'd0};
    assign window_total = window_sum + {2'd0, cycles};
    assign window_error = window_total >= target ? {1'b0, window_total - target} : {1'b0, target - window_total};
    assign far_window   = window_error >= 11'd16;

    always_ff @(posedge clk)
        if (reset || !closed) begin
            window_ticks <= 2'd0;
            window_sum   <= 10'd0;
            good_windows <= 3'd0;
            far_last     <= 1'b0;
        end else begin
            if (tick) begin
                window_ticks <= window_ticks + 2'd1;
                window_sum   <= window_ticks == 2'd3 ? 10'd0 : window_total;
                if (window_ticks == 2'd3) begin
                    far_last <= far_window;
                    if (window_error > 11'd8)
                        good_windows <= 3'd0;
                    else if (good_windows != 3'd4)
                        good_windows <= good_windows + 3'd1;
                end
            end
            if (lock && lost)
                good_windows <= 3'd0;
        end

    // Sum the last 256 signs for loss of lock
    assign running_next = running_sum + 9'(pair_value)
                        - (history_up[HISTORY_PAIRS-1] ? 9'sd1 : history_down[HISTORY_PAIRS-1] ? -9'sd1 : 9'sd0);
    assign running_far  = running_next > RUNNING_LIMIT || running_next < -RUNNING_LIMIT;

    always_ff @(posedge clk)
        if (reset || !tracking) begin
            history_up   <= '0;
            history_down <= '0;
            running_sum  <= 9'sd0;
            running_last <= 1'b0;
        end else if (pair) begin
            history_up   <= {history_up[HISTORY_PAIRS-2:0], up};
            history_down <= {history_down[HISTORY_PAIRS-2:0], down};
            running_sum  <= running_next;
            running_last <= running_far;
        end

    // Lose lock on two far windows, two far running sums or a fine code near a rail
    // The verdict is registered, one logic cycle late, to keep the adders
    // out of the clearing paths.
    assign near_rail = fine < RAIL_MARGIN || fine > 10'd1023 - RAIL_MARGIN;
    assign losing    = near_rail
                    || (tick && window_ticks == 2'd3 && far_window && far_last)
                    || (pair && running_far && running_last);

    always_ff @(posedge clk)
        lost <= !reset && losing;

    assign lost_lock = tracking && lock && lost;

    always_ff @(posedge clk)
        if (reset) begin
            lock <= 1'b0;
            lol  <= 1'b0;
        end else if (!tracking) begin
            lock <= 1'b0;
        end else if (lost_lock) begin
            lock <= 1'b0;
            lol  <= 1'b1;
        end else if (!lock && signs_ok && good_windows == 3'd4 && !near_rail) begin
            lock <= 1'b1;
        end

endmodule
