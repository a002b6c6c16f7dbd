// Ring-cycle window count

module window_count #(
    // Logic cycles from a capture in the reference domain to its tick in ring_count
    parameter int COUNT_DELAY = 5
) (
    input  logic        clk,
    input  logic        reset,
    input  logic        tick,
    input  logic [7:0]  cycles,
    input  logic        start,
    input  logic [5:0]  length,
    output logic        done,
    output logic [11:0] total
);

    // Least spacing over two ticks for one or two dropped intervals
    // A change made on the cycle after a count comes COUNT_DELAY + 2 cycles
    // after its capture, one made between ticks up to COUNT_DELAY cycles
    // before the capture that ends the next tick, and each needs a cycle to
    // settle. Two tick intervals of S cycles cover k intervals of delay d
    // when k * S >= 2 (d + 1).
    localparam logic [4:0] ALIGNED_ONE = 5'(2 * (COUNT_DELAY + 3));
    localparam logic [4:0] ALIGNED_TWO = 5'(COUNT_DELAY + 3);
    localparam logic [4:0] BETWEEN_ONE = 5'(2 * (COUNT_DELAY + 1));
    localparam logic [4:0] BETWEEN_TWO = 5'(COUNT_DELAY + 1);

    logic [4:0]  spacing, since_tick;
    logic [3:0]  since_last;
    logic        ticked, aligned, last;
    logic [2:0]  discard, aligned_skip, between_skip;
    logic [5:0]  taken, wanted;
    logic        busy;
    logic [11:0] sum, running;
    logic [12:0] wide_total;

    // Measure two tick spacings in logic cycles
    always_ff @(posedge clk)
        if (reset) begin
            since_tick <= 5'd0;
            since_last <= 4'd0;
            spacing    <= 5'd0;
            ticked     <= 1'b0;
        end else begin
            ticked <= tick;
            if (tick) begin
                since_last <= 4'd1;
                since_tick <= {1'b0, since_last} + 5'd1;
                spacing    <= since_tick;
            end else begin
                if (since_last != 4'hf)
                    since_last <= since_last + 4'd1;
                if (since_tick != 5'h1f)
                    since_tick <= since_tick + 5'd1;
            end
        end

    // Decide how many intervals the code change can reach
    // At N = 16 and 4 GHz a change made after a count drops one interval, and
    // one made between ticks drops the rest of the current interval and one
    // more. Slower logic clocks drop one or two more. Each counted interval
    // then starts at least a logic cycle after the change.
    assign aligned      = tick || ticked;
    assign aligned_skip = spacing >= ALIGNED_ONE ? 3'd1 : spacing >= ALIGNED_TWO ? 3'd2 : 3'd3;
    assign between_skip = spacing >= BETWEEN_ONE ? 3'd2 : spacing >= BETWEEN_TWO ? 3'd3 : 3'd4;

    // Drop the settling ticks, then sum
    assign wide_total = {1'b0, sum} + {5'd0, cycles};
    assign running    = wide_total[12] ? 12'hfff : wide_total[11:0];
    assign last       = discard == 3'd0 && taken + 6'd1 == wanted;

    always_ff @(posedge clk)
        if (reset) begin
            busy    <= 1'b0;
            discard <= 3'd0;
            taken   <= 6'd0;
            wanted  <= 6'd0;
            sum     <= 12'd0;
            done    <= 1'b0;
            total   <= 12'd0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy    <= 1'b1;
                discard <= aligned ? aligned_skip : between_skip;
                taken   <= 6'd0;
                wanted  <= length;
                sum     <= 12'd0;
            end else if (busy && tick) begin
                if (discard != 3'd0) begin
                    discard <= discard - 3'd1;
                end else begin
                    sum   <= running;
                    taken <= taken + 6'd1;
                end

                // report the total the cycle after the last tick
                // It saturates rather than wraps, above 8 GHz over 128 reference cycles.
                if (last) begin
                    busy  <= 1'b0;
                    done  <= 1'b1;
                    total <= running;
                end
            end
        end

endmodule
