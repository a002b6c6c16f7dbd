// Fine gain calibration

module gain_cal #(
    // icp = ICP_NUM * N / dc puts alpha at 0.18 at tt, where the pump pulses
    // ask 107.7 at N = 10 and 108.6 at N = 16. Fast asks 101 to 104 and slow
    // 117 to 120, so alpha runs from 0.16 at slow to 0.20 at fast.
    parameter int ICP_NUM = 108,
    // Smallest fine span accepted, ring cycles per 128 reference cycles
    parameter int DC_MIN = 32,
    // Fine span assumed until a calibration, two band steps of about 105 MHz at tt
    parameter int DC_DEFAULT = 104
) (
    input  logic        clk,
    input  logic        reset,
    input  logic        start,
    input  logic        abort,
    input  logic        follow,
    input  logic [4:0]  ratio_n,
    input  logic [4:0]  home,
    input  logic [4:0]  band,
    input  logic        count_done,
    input  logic [11:0] count_total,
    output logic        count_start,
    output logic        count_short,
    output logic        band_load,
    output logic [4:0]  band_value,
    output logic        fine_load,
    output logic [9:0]  fine_value,
    output logic        icp_load,
    output logic [4:0]  icp_value,
    output logic        done,
    output logic        fail,
    output logic        busy,
    output logic [13:0] gain,
    output logic        fine_steep,
    output logic [1:0]  step_drop
);

    // Fine codes per ring cycle of a 32-cycle count in 6 fraction bits, 4092 * 64 / dc
    localparam int GAIN_NUM = 4092 * 64;
    localparam logic [11:0] SPAN_DEFAULT = 12'(DC_DEFAULT);
    localparam logic [13:0] GAIN_DEFAULT = 14'((GAIN_NUM + DC_DEFAULT / 2) / DC_DEFAULT);

    localparam logic [3:0] IDLE     = 4'd0;
    localparam logic [3:0] FAR_LOW  = 4'd1;
    localparam logic [3:0] FAR_HIGH = 4'd2;
    localparam logic [3:0] LOW      = 4'd3;
    localparam logic [3:0] HIGH     = 4'd4;
    localparam logic [3:0] PREPARE  = 4'd5;
    localparam logic [3:0] DIV_FINE = 4'd6;
    localparam logic [3:0] DIV_ICP  = 4'd7;
    localparam logic [3:0] DIV_GAIN = 4'd8;
    localparam logic [3:0] SCALE    = 4'd9;
    localparam logic [3:0] FIND     = 4'd10;
    localparam logic [3:0] SLOPE    = 4'd11;
    localparam logic [3:0] DIV_SLOPE = 4'd12;

    // Bands of the span points, splitting the bands that N = 10 to 16 use at every corner
    localparam logic [4:0] POINT_LOW  = 5'd2;
    localparam logic [4:0] POINT_MID  = 5'd12;
    localparam logic [4:0] POINT_HIGH = 5'd22;

    logic [3:0]  phase;
    logic        calibrating, icp_go;
    logic [11:0] span, pivot_span, below_span, above_span;
    logic [4:0]  home_band, far_band, far_band_next, pivot_band, below_band, above_band, scaled_band;
    logic [4:0]  scaled_ratio;
    logic        far_second, slope_above, slope_down;
    logic [4:0]  slope_distance;
    logic [3:0]  slope_half;
    logic [11:0] outer_span;
    logic [8:0]  span_change;
    logic [11:0] low_count, far_low, target, offset;
    logic [12:0] span_signed, far_signed;
    logic [11:0] span_new, far_span, first_span, second_span;
    logic signed [15:0] slope, slope_lower, slope_upper;
    logic signed [5:0]  bands_away;
    logic signed [21:0] slope_product;
    logic signed [14:0] span_wide;
    logic [11:0] span_band;
    logic [4:0]  icp_clamped;
    logic        refused, far_refused, rescale_due;
    logic [9:0]  fine_result;

    logic        divide_start, divide_done;
    logic [23:0] numerator, quotient;
    logic [13:0] denominator;
    logic [3:0]  quotient_bits;

    assign target = {ratio_n, 7'd0};

    // Lower the tracking step as the fine DAC steepens
    // beta grows as dc / N while calibration holds alpha, and zeta goes as
    // alpha / sqrt(beta). The step drops one shift above dc = 5 N and two
    // above 10 N, so that dc / N times the step varies by at most two over
    // the 5.2 to 19 N that the corners span, and zeta stays at 1.1 or more
    // from the budget's sigma down to 1.4 ps. A zeta of 1.03 peaks 1.5 dB.
    // dc is the span of the band in use, so the choice follows a relock.
    assign step_drop = {1'b0, span > 12'(ratio_n) * 12'd5} + {1'b0, span > 12'(ratio_n) * 12'd10};

    // Start acquisition one shift lower above dc = 7 N
    // The gear's steps keep their size in Hz a sign from the former rule,
    // so that cold lock and relock keep their pace.
    assign fine_steep = span > 12'(ratio_n) * 12'd7;

    // Measure the span at the two points farthest from home
    // The fine gain falls by about a third from N = 10 to 16 and flattens
    // somewhere above band 10, so one line through two spans missed the pump
    // code by two to three at the middle and upper ratios. Every relock
    // rescales icp from a piecewise line through these spans and the home
    // span, with the middle one of the three as its pivot.
    assign far_band_next = home_band > 5'd17 ? POINT_MID : POINT_HIGH;
    assign far_band      = far_second ? far_band_next : home_band < 5'd7 ? POINT_MID : POINT_LOW;

    // Spans of the two counts, a far one over 64 cycles and doubled
    assign span_signed = {1'b0, count_total} - {1'b0, low_count};
    assign span_new    = span_signed[11:0];
    assign far_signed  = {1'b0, count_total} - {1'b0, far_low};
    assign far_span    = {far_signed[10:0], 1'b0};

    // Refuse a dead fine DAC or a target outside the fine span
    assign far_refused = far_signed[12] || far_signed[11] || far_span < 12'(DC_MIN);
    assign refused     = span_signed[12] || span_new < 12'(DC_MIN)
                      || target < low_count || target > count_total;

    assign slope = slope_down ? -$signed({1'b0, quotient[14:0]}) : $signed({1'b0, quotient[14:0]});

    // Span of the band in use, on the segment below or above the pivot, clamped to the accepted range
    assign bands_away    = $signed({1'b0, scaled_band}) - $signed({1'b0, pivot_band});
    assign slope_product = bands_away * (bands_away < 0 ? slope_lower : slope_upper);
    assign span_wide     = $signed({3'd0, pivot_span}) + 15'((slope_product + 22'sd32) >>> 6);

    // Span change over one segment, in 6 fraction bits a band after the division
    assign slope_distance = slope_above ? above_band - pivot_band : pivot_band - below_band;
    assign slope_half     = slope_distance[4:1];
    assign outer_span     = slope_above ? above_span : below_span;
    assign slope_down     = slope_above ? outer_span < pivot_span : outer_span > pivot_span;
    assign span_change    = outer_span > pivot_span
                          ? (outer_span - pivot_span > 12'd511 ? 9'd511 : 9'(outer_span - pivot_span))
                          : (pivot_span - outer_span > 12'd511 ? 9'd511 : 9'(pivot_span - outer_span));
    assign span_band     = span_wide < $signed(15'(DC_MIN)) ? 12'(DC_MIN)
                         : span_wide > 15'sd4095 ? 12'd4095 : span_wide[11:0];

    // Rescale once the ratio or the band differs from the last scaling
    assign rescale_due = follow && !start && !abort && phase == IDLE
                      && (ratio_n != scaled_ratio || band != scaled_band);
    assign busy        = phase != IDLE || rescale_due;
    assign icp_clamped = quotient[23:5] != '0 ? 5'd31 : quotient[4:0] == 5'd0 ? 5'd1 : quotient[4:0];

    // Launch the divisions, each rounded by adding half the divisor
    // fine = 1023 (128N - c0) / dc, icp = ICP_NUM N / dc, gain = GAIN_NUM / dc
    always_comb begin
        divide_start  = 1'b0;
        numerator     = '0;
        quotient_bits = 4'd0;
        if (phase == SLOPE) begin
            divide_start  = 1'b1;
            numerator     = 24'({span_change, 6'd0}) + 24'(slope_half);
            quotient_bits = 4'd15;
        end else if (phase == PREPARE) begin
            divide_start  = 1'b1;
            numerator     = {12'd0, offset} * 24'd2046 + {12'd0, span};
            quotient_bits = 4'd11;
        end else if ((phase == DIV_FINE && divide_done) || icp_go) begin
            divide_start  = 1'b1;
            numerator     = 24'(ratio_n * 2 * ICP_NUM) + 24'(span);
            quotient_bits = 4'd6;
        end else if (phase == DIV_ICP && divide_done) begin
            divide_start  = 1'b1;
            numerator     = 24'(2 * GAIN_NUM) + 24'(span);
            quotient_bits = 4'd14;
        end
        denominator = phase == SLOPE ? 14'(slope_distance) : {1'b0, span, 1'b0};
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
        count_short = 1'b0;
        band_load   = 1'b0;
        band_value  = home_band;
        fine_load   = 1'b0;
        fine_value  = fine_result;
        icp_load    = 1'b0;
        icp_value   = icp_clamped;
        done        = 1'b0;
        fail        = 1'b0;
        if (phase == FIND && !start) begin
            count_start = 1'b1;
            count_short = 1'b1;
            band_load   = 1'b1;
            band_value  = far_band;
            fine_load   = 1'b1;
            fine_value  = 10'd0;
        end else if (phase == FAR_LOW && count_done) begin
            count_start = 1'b1;
            count_short = 1'b1;
            fine_load   = 1'b1;
            fine_value  = 10'd1023;
        end else if (phase == FAR_HIGH && count_done) begin
            band_load   = 1'b1;
            band_value  = far_second ? home_band : far_band_next;
            fail        = far_refused;
            count_start = !far_refused;
            count_short = !far_second;
            fine_load   = !far_refused;
            fine_value  = 10'd0;
        end else if (phase == LOW && count_done) begin
            count_start = 1'b1;
            fine_load   = 1'b1;
            fine_value  = 10'd1023;
        end else if (phase == HIGH && count_done) begin
            fail = refused;
        end else if (phase == DIV_ICP && divide_done) begin
            icp_load = 1'b1;
        end else if (phase == DIV_GAIN && divide_done && calibrating) begin
            fine_load = 1'b1;
            done      = 1'b1;
        end
    end

    always_ff @(posedge clk)
        if (reset || abort) begin
            phase       <= IDLE;
            calibrating <= 1'b0;
            icp_go      <= 1'b0;
            low_count   <= 12'd0;
            far_low     <= 12'd0;
            far_second  <= 1'b0;
            slope_above <= 1'b0;
            offset      <= 12'd0;
            fine_result <= 10'd512;
            if (reset) begin
                span         <= SPAN_DEFAULT;
                pivot_span   <= SPAN_DEFAULT;
                below_span   <= SPAN_DEFAULT;
                above_span   <= SPAN_DEFAULT;
                first_span   <= SPAN_DEFAULT;
                second_span  <= SPAN_DEFAULT;
                slope_lower  <= 16'sd0;
                slope_upper  <= 16'sd0;
                home_band    <= 5'd0;
                pivot_band   <= 5'd0;
                below_band   <= 5'd0;
                above_band   <= 5'd0;
                scaled_band  <= band;
                scaled_ratio <= ratio_n;
                gain         <= GAIN_DEFAULT;
            end
        end else begin
            icp_go <= 1'b0;

            // follow the codes while nothing is scaled
            if (!follow) begin
                scaled_ratio <= ratio_n;
                scaled_band  <= band;
            end

            if (start) begin
                phase       <= FIND;
                calibrating <= 1'b1;
                home_band   <= home;
                far_second  <= 1'b0;
            end else begin
                case (phase)
                    IDLE:
                        if (rescale_due) begin
                            phase        <= SCALE;
                            calibrating  <= 1'b0;
                            scaled_ratio <= ratio_n;
                            scaled_band  <= band;
                        end
                    FIND:
                        phase <= FAR_LOW;
                    FAR_LOW:
                        if (count_done) begin
                            phase   <= FAR_HIGH;
                            far_low <= count_total;
                        end
                    FAR_HIGH:
                        if (count_done) begin
                            phase      <= far_refused ? IDLE : far_second ? LOW : FAR_LOW;
                            far_second <= 1'b1;
                            if (far_second)
                                second_span <= far_span;
                            else
                                first_span <= far_span;
                        end
                    LOW:
                        if (count_done) begin
                            phase     <= HIGH;
                            low_count <= count_total;
                        end
                    HIGH:
                        if (count_done) begin
                            phase       <= refused ? IDLE : SLOPE;
                            slope_above <= 1'b0;
                            if (!refused) begin
                                span   <= span_new;
                                offset <= target - low_count;

                                // order the three points by band
                                if (home_band < 5'd7) begin
                                    below_band <= home_band;   below_span <= span_new;
                                    pivot_band <= POINT_MID;   pivot_span <= first_span;
                                    above_band <= POINT_HIGH;  above_span <= second_span;
                                end else if (home_band > 5'd17) begin
                                    below_band <= POINT_LOW;   below_span <= first_span;
                                    pivot_band <= POINT_MID;   pivot_span <= second_span;
                                    above_band <= home_band;   above_span <= span_new;
                                end else begin
                                    below_band <= POINT_LOW;   below_span <= first_span;
                                    pivot_band <= home_band;   pivot_span <= span_new;
                                    above_band <= POINT_HIGH;  above_span <= second_span;
                                end
                            end
                        end
                    SLOPE:
                        phase <= DIV_SLOPE;
                    DIV_SLOPE:
                        if (divide_done) begin
                            phase       <= slope_above ? PREPARE : SLOPE;
                            slope_above <= 1'b1;
                            if (slope_above)
                                slope_upper <= slope;
                            else
                                slope_lower <= slope;
                        end
                    PREPARE:
                        phase <= DIV_FINE;
                    DIV_FINE:
                        if (divide_done) begin
                            phase       <= DIV_ICP;
                            fine_result <= quotient[23:10] != '0 ? 10'd1023 : quotient[9:0];
                        end
                    DIV_ICP:
                        if (divide_done)
                            phase <= DIV_GAIN;
                    DIV_GAIN:
                        if (divide_done) begin
                            phase <= IDLE;
                            gain  <= quotient[13:0];
                        end
                    SCALE: begin
                        phase  <= DIV_ICP;
                        span   <= span_band;
                        icp_go <= 1'b1;
                    end
                    default:
                        phase <= IDLE;
                endcase
            end
        end

endmodule
