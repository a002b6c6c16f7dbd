// Integral accumulator with dither

module integral #(
    // Step per detector sign is 2^STEP_SHIFT of an 18-bit accumulator whose
    // top 10 bits are the fine code, so one sign moves the ring by
    // Kfine * 2^(STEP_SHIFT - 8) and beta = sqrt(2/pi)/sigma * Kfine * 2^(STEP_SHIFT - 8) / (f_out * f_ref),
    // with Kfine in Hz per fine code and sigma the rms time error at the detector.
    // STEP_SHIFT = 4 at Kfine = 0.19 MHz gives 12 kHz per sign and beta = 0.0025 at 4 GHz and sigma = 3.8 ps.
    parameter int STEP_SHIFT = 4
) (
    input  logic       clk,
    input  logic       reset,
    input  logic [9:0] start_code,
    input  logic       enable,
    input  logic       up,
    input  logic       down,
    output logic [9:0] fine,
    output logic       rail_hi,
    output logic       rail_lo
);

    // Cap the accumulator at 1023 with empty low bits, so the dither carry
    // can never lift the code past 1023 and wrap it to 0 on ten wires.
    localparam logic [17:0] ACC_MAX = {10'h3ff, 8'h00};
    localparam logic [19:0] PAIR_STEP = 20'd1 << (STEP_SHIFT + 1);

    logic [17:0] acc;
    logic [7:0]  residue;
    logic [19:0] widened, raised, lowered;
    logic [17:0] acc_next;
    logic [8:0]  dither_sum;

    // Step and saturate
    assign widened = {2'b00, acc};
    assign raised  = widened + PAIR_STEP;
    assign lowered = widened - PAIR_STEP;

    assign acc_next = !enable || up == down ? acc
                    : up ? (raised > {2'b00, ACC_MAX} ? ACC_MAX : raised[17:0])
                    : (lowered[19] ? 18'd0 : lowered[17:0]);

    // Add the dropped bits to the residue, first order
    assign dither_sum = {1'b0, residue} + {1'b0, acc[7:0]};

    always_ff @(posedge clk)
        if (reset) begin
            acc     <= {start_code, 8'h00};
            residue <= 8'h00;
            fine    <= start_code;
        end else begin
            acc     <= acc_next;
            residue <= dither_sum[7:0];
            fine    <= acc[17:8] + {9'd0, dither_sum[8]};
        end

    assign rail_hi = acc == ACC_MAX;
    assign rail_lo = acc == 18'd0;

endmodule
