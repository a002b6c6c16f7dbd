// Feedback-domain sign front end

module front_fb (
    input  logic fb,
    input  logic rst_n,
    input  logic bb,
    output logic up_toggle,
    output logic down_toggle,
    output logic level_toggle
);

    logic armed_meta, armed;
    logic second, first_sign;

    // Release the reset on fb edges
    // Every flop here takes the falling edge of fb. The detector decides
    // 20 to 40 ps after fb rises (230 ps near metastability at fast), and fb
    // stays high for a whole prescaler cycle, so the falling edge takes the
    // sign of its own cycle where the rising edge would take the last one.
    always_ff @(negedge fb or negedge rst_n)
        if (!rst_n) begin
            armed_meta <= 1'b0;
            armed      <= 1'b0;
        end else begin
            armed_meta <= 1'b1;
            armed      <= armed_meta;
        end

    // Pair the signs and toggle on +2, -2 or 0
    // Each pair moves exactly one of three toggles, so only single-bit
    // toggles reach the logic clock and no data word crosses, and the logic
    // can count signs exactly. A toggle holds for at least two fb periods
    // (2.5 clk_div8 periods at N = 10), so the synchroniser takes every
    // change exactly once.
    always_ff @(negedge fb or negedge rst_n)
        if (!rst_n) begin
            second       <= 1'b0;
            first_sign   <= 1'b0;
            up_toggle    <= 1'b0;
            down_toggle  <= 1'b0;
            level_toggle <= 1'b0;
        end else if (armed) begin
            second <= !second;
            if (!second)
                first_sign <= bb;
            else if (first_sign && bb)
                up_toggle <= !up_toggle;
            else if (!first_sign && !bb)
                down_toggle <= !down_toggle;
            else
                level_toggle <= !level_toggle;
        end

endmodule
