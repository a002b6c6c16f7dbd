// Reference-domain count capture

module front_ref #(
    parameter int WIDTH = 10
) (
    input  logic             refclk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] count_rise,
    input  logic [WIDTH-1:0] count_fall,
    input  logic [3:0]       state,
    output logic [WIDTH-1:0] held_rise,
    output logic [WIDTH-1:0] held_fall,
    output logic [3:0]       held_state,
    output logic             toggle
);

    logic       armed_meta, armed;
    logic [1:0] phase;

    // Release the reset on refclk edges
    always_ff @(posedge refclk or negedge rst_n)
        if (!rst_n) begin
            armed_meta <= 1'b0;
            armed      <= 1'b0;
        end else begin
            armed_meta <= 1'b1;
            armed      <= armed_meta;
        end

    // Capture every fourth reference cycle
    // The Gray counts and the Johnson state each change one bit at a time,
    // so every sample is an old or a new value, never a mix. The word is held
    // four reference cycles (16 ns) and the logic loads it two to three logic
    // periods after the toggle, at most 10.4 ns at 2.3 GHz, plus one period
    // when the synchroniser's first flop misses the toggle.
    always_ff @(posedge refclk or negedge rst_n)
        if (!rst_n) begin
            phase      <= 2'd0;
            held_rise  <= '0;
            held_fall  <= '0;
            held_state <= 4'b0000;
            toggle     <= 1'b0;
        end else if (armed) begin
            phase <= phase + 2'd1;
            if (phase == 2'd3) begin
                held_rise  <= count_rise;
                held_fall  <= count_fall;
                held_state <= state;
                toggle     <= !toggle;
            end
        end

endmodule
