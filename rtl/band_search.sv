// Band search on 16-cycle ring counts

module band_search (
    input  logic        clk,
    input  logic        reset,
    input  logic        start,
    input  logic [11:0] target,
    input  logic        count_done,
    input  logic [11:0] count_total,
    output logic        band_load,
    output logic [4:0]  band_value,
    output logic        count_start,
    output logic        done,
    output logic [7:0]  step_value
);

    localparam logic [1:0] IDLE      = 2'd0;
    localparam logic [1:0] TRIAL     = 2'd1;
    localparam logic [1:0] NEIGHBOUR = 2'd2;

    logic [1:0]  phase;
    logic [4:0]  trial, low_band;
    logic [2:0]  bit_index;
    logic [11:0] kept_count;
    logic        kept_high;

    logic        below;
    logic [4:0]  settled;
    logic [11:0] low_count, high_count;
    logic [12:0] step_signed, low_error, high_error;
    logic [4:0]  chosen;

    // Keep the trial bit while the count stays at or below the target
    assign below   = count_total <= target;
    assign settled = below ? trial : trial & ~(5'd1 << bit_index);

    // Pair the neighbour count with the one kept
    assign low_count   = kept_high ? count_total : kept_count;
    assign high_count  = kept_high ? kept_count : count_total;
    assign step_signed = {1'b0, high_count} - {1'b0, low_count};
    assign low_error   = target >= low_count ? {1'b0, target - low_count} : {1'b0, low_count - target};
    assign high_error  = high_count >= target ? {1'b0, high_count - target} : {1'b0, target - high_count};
    assign chosen      = low_error <= high_error ? low_band : low_band + 5'd1;

    // Record the band step, at least one ring cycle
    assign step_value = step_signed[12] || step_signed == 13'd0 ? 8'd1
                      : step_signed[11:8] != 4'd0 ? 8'hff : step_signed[7:0];

    // Trial codes and results
    always_comb begin
        band_load   = 1'b0;
        band_value  = trial;
        count_start = 1'b0;
        done        = 1'b0;
        if (start) begin
            band_load   = 1'b1;
            band_value  = 5'd16;
            count_start = 1'b1;
        end else if (count_done && phase == TRIAL) begin
            band_load   = 1'b1;
            count_start = 1'b1;
            if (bit_index != 3'd0)
                band_value = settled | (5'd1 << (bit_index - 3'd1));
            else if (below && settled == 5'd31)
                band_value = 5'd30;
            else if (below)
                band_value = settled + 5'd1;
            else
                band_value = settled;
        end else if (count_done && phase == NEIGHBOUR) begin
            band_load  = 1'b1;
            band_value = chosen;
            done       = 1'b1;
        end
    end

    always_ff @(posedge clk)
        if (reset) begin
            phase      <= IDLE;
            trial      <= 5'd16;
            bit_index  <= 3'd4;
            low_band   <= 5'd0;
            kept_count <= 12'd0;
            kept_high  <= 1'b0;
        end else if (start) begin
            phase     <= TRIAL;
            trial     <= 5'd16;
            bit_index <= 3'd4;
        end else if (count_done && phase == TRIAL) begin
            trial     <= band_value;
            bit_index <= bit_index - 3'd1;
            if (bit_index == 3'd0) begin

                // measure the other band of the pair around the target
                phase      <= NEIGHBOUR;
                kept_count <= count_total;
                kept_high  <= !below || settled == 5'd31;
                low_band   <= below && settled == 5'd31 ? 5'd30 : settled;
            end
        end else if (count_done && phase == NEIGHBOUR) begin
            phase <= IDLE;
        end

endmodule
