// Fine gain calibration

module gain_cal #(
    // With Kp tracking the fine gain, icp = ICP_NUM * N / dc puts alpha at 0.18
    // for ICP_NUM = 0.18 * 128 * 1023 / (23,500 codes/V * 2.71 uA * 5 kOhm) = 74, with Kp/Kfine
    // and Iu from the model bench at tt
    parameter int ICP_NUM = 74,
    // Smallest fine span accepted, ring cycles per 128 reference cycles
    parameter int DC_MIN = 32,
    // Fine span assumed until a calibration, 1.9 steps of 80 MHz at tt
    parameter int DC_DEFAULT = 78
) (
    input  logic        clk,
    input  logic        reset,
    input  logic        start,
    input  logic        rescale,
    input  logic        abort,
    input  logic [4:0]  ratio_n,
    input  logic        count_done,
    input  logic [11:0] count_total,
    output logic        count_start,
    output logic        fine_load,
    output logic [9:0]  fine_value,
    output logic        icp_load,
    output logic [4:0]  icp_value,
    output logic        done,
    output logic        fail,
    output logic [13:0] gain,
    output logic        fine_steep
);

    // Fine codes per ring cycle of a 32-cycle count in 6 fraction bits, 4092 * 64 / dc
    localparam int GAIN_NUM = 4092 * 64;
    localparam logic [11:0] SPAN_DEFAULT = 12'(DC_DEFAULT);
    localparam logic [13:0] GAIN_DEFAULT = 14'((GAIN_NUM + DC_DEFAULT / 2) / DC_DEFAULT);

    localparam logic [2:0] IDLE     = 3'd0;
    localparam logic [2:0] LOW      = 3'd1;
    localparam logic [2:0] HIGH     = 3'd2;
    localparam logic [2:0] DIV_FINE = 3'd3;
    localparam logic [2:0] DIV_ICP  = 3'd4;
    localparam logic [2:0] DIV_GAIN = 3'd5;
    localparam logic [2:0] PREPARE  = 3'd6;

    logic [2:0]  phase;
    logic        calibrating;
    logic [11:0] span;
    logic [11:0] low_count, target, offset;
    logic [12:0] span_signed;
    logic [11:0] span_new;
    logic [4:0]  icp_clamped;
    logic        refused;
    logic [9:0]  fine_result;
    logic        rescale_now;

    logic        divide_start, divide_done;
    logic [23:0] numerator, quotient;
    logic [13:0] denominator;
    logic [3:0]  quotient_bits;

    assign target      = {ratio_n, 7'd0};

    // Track one step shift lower on a steep fine DAC
    // beta grows as Kfine / f_out, that is as dc / N, while icp holds
    // above dc = 7 N (slow and low ratios) the tracking step is halved so that
    // the peaking of the jitter transfer stays under 1.5 dB with beta below
    // alpha^2 / 4 at the lowest sigma of the budget.
    assign fine_steep  = span > 12'(ratio_n) * 12'd7;

    // Rescale icp for a new ratio, restarting one already running
    assign rescale_now = rescale && !abort && (phase == IDLE || (phase == DIV_ICP && !calibrating));
    assign span_signed = {1'b0, count_total} - {1'b0, low_count};
    assign span_new    = span_signed[11:0];
    assign icp_clamped = quotient[23:5] != '0 ? 5'd31 : quotient[4:0] == 5'd0 ? 5'd1 : quotient[4:0];

    // Refuse a dead fine DAC or a target outside the fine span
    assign refused = span_signed[12] || span_new < 12'(DC_MIN)
                  || target < low_count || target > count_total;

    // Launch the divisions, each rounded by adding half the divisor
    // fine = 1023 (128N - c0) / dc, icp = ICP_NUM N / dc, gain = GAIN_NUM / dc
    always_comb begin
        divide_start  = 1'b0;
        numerator     = '0;
        quotient_bits = 4'd0;
        if (phase == PREPARE) begin
            divide_start  = 1'b1;
            numerator     = {12'd0, offset} * 24'd2046 + {12'd0, span};
            quotient_bits = 4'd11;
        end else if ((phase == DIV_FINE && divide_done) || rescale_now) begin
            divide_start  = 1'b1;
            numerator     = 24'(ratio_n * 2 * ICP_NUM) + 24'(span);
            quotient_bits = 4'd6;
        end else if (phase == DIV_ICP && divide_done && calibrating) begin
            divide_start  = 1'b1;
            numerator     = 24'(2 * GAIN_NUM) + 24'(span);
            quotient_bits = 4'd14;
        end
        denominator = {1'b0, span, 1'b0};
    end

    shift_divide #(.NUM_WIDTH(24), .DEN_WIDTH(14)) divider (
        .clk        (clk),
        .reset      (reset || abort),
        .start      (divide_start),
        .numerator  (numerator),
        .denominator(denominator),
        .bits       (quotient_bits),
        .done       (divide_done),
        .quotient   (quotient)
    );

    // Codes and results
    always_comb begin
        count_start = 1'b0;
        fine_load   = 1'b0;
        fine_value  = fine_result;
        icp_load    = 1'b0;
        icp_value   = icp_clamped;
        done        = 1'b0;
        fail        = 1'b0;
        if (start && !abort) begin
            count_start = 1'b1;
            fine_load   = 1'b1;
            fine_value  = 10'd0;
        end else if (phase == LOW && count_done) begin
            count_start = 1'b1;
            fine_load   = 1'b1;
            fine_value  = 10'd1023;
        end else if (phase == HIGH && count_done) begin
            fail = refused;
        end else if (phase == DIV_ICP && divide_done && !rescale_now) begin
            icp_load = 1'b1;
            done     = !calibrating;
        end else if (phase == DIV_GAIN && divide_done) begin
            fine_load = 1'b1;
            done      = 1'b1;
        end
    end

    always_ff @(posedge clk)
        if (reset || abort) begin
            phase       <= IDLE;
            calibrating <= 1'b0;
            low_count   <= 12'd0;
            offset      <= 12'd0;
            fine_result <= 10'd512;
            if (reset) begin
                span <= SPAN_DEFAULT;
                gain <= GAIN_DEFAULT;
            end
        end else if (start) begin
            phase       <= LOW;
            calibrating <= 1'b1;
        end else begin
            case (phase)
                IDLE, DIV_ICP:
                    if (rescale_now) begin
                        phase       <= DIV_ICP;
                        calibrating <= 1'b0;
                    end else if (phase == DIV_ICP && divide_done) begin
                        phase <= calibrating ? DIV_GAIN : IDLE;
                    end
                LOW:
                    if (count_done) begin
                        phase     <= HIGH;
                        low_count <= count_total;
                    end
                HIGH:
                    if (count_done) begin
                        phase <= refused ? IDLE : PREPARE;
                        if (!refused) begin
                            span   <= span_new;
                            offset <= target - low_count;
                        end
                    end
                PREPARE:
                    phase <= DIV_FINE;
                DIV_FINE:
                    if (divide_done) begin
                        phase       <= DIV_ICP;
                        fine_result <= quotient[23:10] != '0 ? 10'd1023 : quotient[9:0];
                    end
                DIV_GAIN:
                    if (divide_done) begin
                        phase <= IDLE;
                        gain  <= quotient[13:0];
                    end
                default:
                    phase <= IDLE;
            endcase
        end

endmodule
