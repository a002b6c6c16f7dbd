// Ring-cycle count

module ring_count (
    input  logic       refclk,
    input  logic       clk_div8,
    input  logic [3:0] state,
    input  logic       rst_n,
    input  logic       reset,
    output logic       tick,
    output logic [7:0] cycles,
    output logic       loaded,
    output logic [9:0] edges
);

    // Totals run modulo 2^13 ring cycles, eight to a clk_div8 edge.
    localparam int WIDTH = 10;
    localparam int TOTAL_BITS = WIDTH + 3;

    logic [WIDTH-1:0]      count_rise, count_fall;
    logic [WIDTH-1:0]      held_rise, held_fall;
    logic [3:0]            held_state;
    logic                  word_toggle, word_ready;

    logic [WIDTH-1:0]      word_rise, word_fall;
    logic [3:0]            word_state;
    logic                  decoded, primed;
    logic [2:0]            ring_phase;
    logic [TOTAL_BITS-1:0] total, latest, previous, difference;

    // Decode Gray to binary
    function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] gray);
        for (int i = 0; i < WIDTH; i++)
            gray_to_binary[i] = ^(gray >> i);
    endfunction

    // Ring cycles since clk_div8 rose, before its tree delay
    // Codes outside the sequence occur only before div8 corrects itself.
    function automatic logic [2:0] johnson_phase(input logic [3:0] code);
        case (code)
            4'b0001: johnson_phase = 3'd0;
            4'b0011: johnson_phase = 3'd1;
            4'b0111: johnson_phase = 3'd2;
            4'b1111: johnson_phase = 3'd3;
            4'b1110: johnson_phase = 3'd4;
            4'b1100: johnson_phase = 3'd5;
            4'b1000: johnson_phase = 3'd6;
            default: johnson_phase = 3'd7;
        endcase
    endfunction

    // Count clk_div8 edges
    gray_count #(.WIDTH(WIDTH)) counter (
        .clk  (clk_div8),
        .rst_n(rst_n),
        .rise (count_rise),
        .fall (count_fall)
    );

    // Capture the word every four reference cycles
    front_ref #(.WIDTH(WIDTH)) front (
        .refclk    (refclk),
        .rst_n     (rst_n),
        .count_rise(count_rise),
        .count_fall(count_fall),
        .state     (state),
        .held_rise (held_rise),
        .held_fall (held_fall),
        .held_state(held_state),
        .toggle    (word_toggle)
    );

    // Bring the capture toggle into the logic clock
    toggle_sync word_sync (
        .clk        (clk_div8),
        .rst_n      (rst_n),
        .toggle     (word_toggle),
        .event_pulse(word_ready)
    );

    // Load the held word
    // The word crosses as data without its own synchroniser. It has been
    // stable since the toggle and stays so until the next capture 16 ns later.
    always_ff @(posedge clk_div8 or negedge rst_n)
        if (!rst_n) begin
            word_rise  <= '0;
            word_fall  <= '0;
            word_state <= 4'b0000;
            loaded     <= 1'b0;
        end else begin
            loaded <= word_ready && !reset;
            if (word_ready) begin
                word_rise  <= held_rise;
                word_fall  <= held_fall;
                word_state <= held_state;
            end
        end

    // Choose the settled copy
    // In k = 0..3 the rising copy may be changing under a tree delay of up
    // to four ring cycles, but the falling copy has settled one edge behind
    // it. In k = 4..7 the rising copy has settled.
    assign ring_phase = johnson_phase(word_state);
    assign edges      = ring_phase[2] ? gray_to_binary(word_rise)
                                      : gray_to_binary(word_fall) + 1'b1;
    assign total      = {edges, ring_phase};

    // Register the total
    always_ff @(posedge clk_div8 or negedge rst_n)
        if (!rst_n) begin
            latest  <= '0;
            decoded <= 1'b0;
        end else begin
            decoded <= loaded && !reset;
            if (loaded)
                latest <= total;
        end

    // Difference consecutive totals
    assign difference = latest - previous;

    // Deliver from the second total after reset
    // A difference past 255 cannot come from a running ring and saturates
    // rather than wrapping.
    always_ff @(posedge clk_div8 or negedge rst_n)
        if (!rst_n) begin
            previous <= '0;
            primed   <= 1'b0;
            tick     <= 1'b0;
            cycles   <= 8'd0;
        end else if (reset) begin
            primed <= 1'b0;
            tick   <= 1'b0;
        end else begin
            tick <= decoded && primed;
            if (decoded) begin
                previous <= latest;
                primed   <= 1'b1;
                if (primed)
                    cycles <= difference[TOTAL_BITS-1:8] != '0 ? 8'hff : difference[7:0];
            end
        end

endmodule
