// Loop sequencer

module sequencer #(
    parameter int ICP_NUM = 108,
    parameter int DC_MIN = 32,
    parameter int DC_DEFAULT = 104,
    // Bias settling before a band search, in ticks of 4 reference cycles
    // The first tick comes about 40 ns after release, so 24 ticks start the
    // band search 0.417 to 0.440 us after it, at clk_div8 of 584 to 190 MHz,
    // and 0.368 to 0.384 us after a search request from the closed loop.
    parameter int SETTLE_TICKS = 24
) (
    input  logic        clk,
    input  logic        reset,
    input  logic        preset_en,
    input  logic        preset_track,
    input  logic [4:0]  start_band,
    input  logic [4:0]  start_icp,
    input  logic        tick,
    input  logic [7:0]  cycles,
    input  logic [4:0]  ratio_n,
    input  logic        ratio_step,
    input  logic        ratio_up,
    input  logic        ratio_jump,
    input  logic [9:0]  code,
    input  logic        gear_done,
    input  logic        lost_lock,
    input  logic        rail_hi,
    input  logic        rail_lo,
    input  logic [7:0]  band_step,
    output logic [2:0]  mode,
    output logic [4:0]  band,
    output logic [4:0]  icp,
    output logic        step_load,
    output logic [7:0]  step_value,
    output logic        fine_load,
    output logic [9:0]  fine_value,
    output logic        gear_start,
    output logic        gear_wide,
    output logic        cal_fail,
    output logic        fine_steep,
    output logic [1:0]  step_drop,
    output logic        bias_fast
);

    // Mode codes, the same in ctrl
    localparam logic [2:0] RESET     = 3'd0;
    localparam logic [2:0] SEARCH    = 3'd1;
    localparam logic [2:0] CALIBRATE = 3'd2;
    localparam logic [2:0] ACQUIRE   = 3'd3;
    localparam logic [2:0] TRACK     = 3'd4;
    localparam logic [2:0] RELOCK    = 3'd5;
    localparam logic [2:0] FAIL      = 3'd6;

    localparam logic [5:0] SEARCH_TICKS    = 6'd4;
    localparam logic [5:0] CALIBRATE_TICKS = 6'd32;
    localparam logic [5:0] FAR_TICKS       = 6'd16;
    localparam logic [5:0] RELOCK_TICKS    = 6'd4;
    localparam logic [4:0] LAST_BAND       = 5'd31;
    localparam logic signed [13:0] MID_FINE = 14'sd512;

    // A 16-cycle count resolves one ring cycle, 78 to 120 fine codes, so a
    // landing this close to a rail may lie past it.
    localparam logic signed [13:0] LANDING_MARGIN = 14'sd128;

    localparam logic [2:0] WALK    = 3'd0;
    localparam logic [2:0] COUNT   = 3'd1;
    localparam logic [2:0] CORRECT = 3'd2;
    localparam logic [2:0] DECIDE  = 3'd3;
    localparam logic [2:0] LEARN   = 3'd4;

    logic [4:0]  settle;
    logic [2:0]  relock_phase;
    logic        relock_again, relock_done, relock_landed;
    logic [4:0]  relock_band;
    logic signed [5:0]  walked;
    logic [5:0]  walked_size;
    logic signed [13:0] relock_fine, half_gain, recentre_signed, landing;
    logic signed [13:0] upper_fine, lower_fine;
    logic [9:0]  relock_clamped, corrected;
    logic [9:0]  recentre, searched_recentre, learned_recentre;
    logic        learned, recentre_stale, recentre_start, recentre_busy, recentre_done, recentre_ready;
    logic [7:0]  product_step;
    logic [13:0] product_gain;
    logic [21:0] recentre_product;
    logic signed [12:0] count_error, correction;
    logic        error_negative;
    logic [11:0] error_size;
    logic        correct_done, counted, correct_start;
    logic [25:0] correct_product;
    logic [20:0] correct_rounded;
    logic [10:0] correct_size;
    logic        learn_start, learn_done;
    logic [12:0] learn_quotient;
    logic [10:0] learn_step;
    logic        learn_lower;
    logic signed [12:0] learn_next;

    logic        search_request, search_hold, search_wait;
    logic        search_start, relock_start, calibrate_start, relock_apply, relock_count, relock_finish;
    logic        rail_step;
    logic        count_start, count_done;
    logic [5:0]  count_length;
    logic [11:0] count_total;

    logic        search_band_load, search_count_start, search_done;
    logic [4:0]  search_band;
    logic        cal_count_start, cal_count_short, cal_fine_load, cal_icp_load, cal_done, cal_refused;
    logic        cal_band_load, cal_busy;
    logic [9:0]  cal_fine;
    logic [4:0]  cal_icp, cal_band;
    logic [13:0] gain;

    // Mode changes asked for in this cycle
    // A loss of lock searches again from the start, and lol stays set.
    // A search asked for while the filter is in waits the bias wait first,
    // with the bypass open: the bias slices rejoin the gate line with faded
    // gates, and the DAC current collapses for up to 200 ns as they recharge.
    // Ratio changes during that wait reach the search through ratio_n.
    assign search_request = !reset && !search_wait && (
        (ratio_jump && mode != RESET && mode != FAIL)
        || (ratio_step && (mode == SEARCH || mode == CALIBRATE))
        || (lost_lock && mode == TRACK));
    assign search_hold  = search_request && !bias_fast;
    assign search_start = !reset && (
        ((mode == RESET && !preset_en || search_wait) && tick && settle == 5'(SETTLE_TICKS - 1))
        || (search_request && bias_fast));
    assign relock_start    = ratio_step && !search_request && (mode == ACQUIRE || mode == TRACK || mode == RELOCK);
    assign calibrate_start = mode == SEARCH && search_done && !search_start;
    assign relock_apply    = mode == RELOCK && relock_phase == WALK && !relock_start && !search_request && recentre_ready
                          && !(relock_fine > upper_fine && relock_band != LAST_BAND)
                          && !(relock_fine < lower_fine && relock_band != 5'd0);
    assign relock_count    = relock_apply && !relock_again;
    assign relock_finish   = relock_apply && relock_again;
    assign rail_step       = mode == ACQUIRE && !relock_start && !search_request && !gear_done && recentre_ready
                          && ((rail_hi && band != LAST_BAND) || (rail_lo && band != 5'd0));

    // Count ring cycles for whichever step asks
    assign count_start  = search_count_start || cal_count_start || relock_count;
    assign count_length = cal_count_start ? (cal_count_short ? FAR_TICKS : CALIBRATE_TICKS)
                        : relock_count ? RELOCK_TICKS : SEARCH_TICKS;

    window_count window (
        .clk   (clk),
        .reset (reset),
        .tick  (tick),
        .cycles(cycles),
        .start (count_start),
        .length(count_length),
        .done  (count_done),
        .total (count_total)
    );

    band_search search (
        .clk        (clk),
        .reset      (reset),
        .start      (search_start),
        .target     ({3'd0, ratio_n, 4'd0}),
        .count_done (count_done && mode == SEARCH),
        .count_total(count_total),
        .band_load  (search_band_load),
        .band_value (search_band),
        .count_start(search_count_start),
        .done       (search_done),
        .step_value (step_value)
    );

    gain_cal #(.ICP_NUM(ICP_NUM), .DC_MIN(DC_MIN), .DC_DEFAULT(DC_DEFAULT)) calibration (
        .clk        (clk),
        .reset      (reset),
        .start      (calibrate_start),
        .abort      (search_start || search_hold),
        .follow     (mode == ACQUIRE || mode == TRACK || mode == RELOCK),
        .ratio_n    (ratio_n),
        .home       (search_band),
        .band       (band),
        .count_done (count_done && mode == CALIBRATE),
        .count_total(count_total),
        .count_start(cal_count_start),
        .count_short(cal_count_short),
        .band_load  (cal_band_load),
        .band_value (cal_band),
        .fine_load  (cal_fine_load),
        .fine_value (cal_fine),
        .icp_load   (cal_icp_load),
        .icp_value  (cal_icp),
        .done       (cal_done),
        .fail       (cal_refused),
        .busy       (cal_busy),
        .gain       (gain),
        .fine_steep (fine_steep),
        .step_drop  (step_drop)
    );

    // Multiply the band step by the fine gain whenever either changes
    // The product is ready a few cycles after calibration, long before the
    // fine code can reach a rail, and the relock waits for it.
    assign step_load      = mode == SEARCH && search_done && !search_start;
    assign recentre_stale = band_step != product_step || gain != product_gain;
    assign recentre_start = recentre_stale && !recentre_busy;
    assign recentre_ready = !recentre_stale && !recentre_busy;

    shift_multiply #(.A_WIDTH(14), .B_WIDTH(8)) recentre_multiply (
        .clk         (clk),
        .reset       (reset),
        .start       (recentre_start),
        .multiplicand(gain),
        .multiplier  (band_step),
        .busy        (recentre_busy),
        .done        (recentre_done),
        .product     (recentre_product)
    );

    always_ff @(posedge clk)
        if (reset) begin
            product_step      <= 8'd0;
            product_gain      <= 14'd0;
            searched_recentre <= 10'd512;
        end else begin
            if (recentre_start) begin
                product_step <= band_step;
                product_gain <= gain;
            end
            if (recentre_done)
                searched_recentre <= recentre_product[21:15] != '0 ? 10'd1023 : recentre_product[14:5];
        end

    // Fine codes of one band step and of one ratio step
    assign recentre        = learned ? learned_recentre : searched_recentre;
    assign recentre_signed = {4'd0, recentre};
    assign half_gain       = {1'b0, gain[13:1]} + {13'd0, gain[0]};
    assign upper_fine      = MID_FINE + {5'd0, recentre[9:1]};
    assign lower_fine      = MID_FINE - {5'd0, recentre[9:1]};
    assign relock_clamped  = relock_fine < 0 ? 10'd0 : relock_fine > 14'sd1023 ? 10'd1023 : relock_fine[9:0];

    // Correct the fine code from the 16-cycle count
    // One ring cycle of that count is gain / 32 fine codes, rounded away from zero.
    // The count is 16 cycles and not 32 to start the gear 64 ns sooner. Its
    // coarser landing, up to 20 MHz off, is within the wide gear's reach.
    // The product waits for the rescale to the landing band, whose gain it takes.
    assign correct_start = mode == RELOCK && relock_phase == COUNT && (count_done || counted) && !cal_busy;
    assign count_error = $signed({4'd0, ratio_n, 4'd0}) - $signed({1'b0, count_total});
    assign error_size  = count_error[12] ? 12'(-count_error) : 12'(count_error);

    shift_multiply #(.A_WIDTH(14), .B_WIDTH(12)) correct_multiply (
        .clk         (clk),
        .reset       (reset),
        .start       (correct_start),
        .multiplicand(gain),
        .multiplier  (error_size),
        .busy        (),
        .done        (correct_done),
        .product     (correct_product)
    );

    assign correct_rounded = (correct_product[25:5] + {20'd0, correct_product[4]});
    assign correct_size    = correct_rounded[20:11] != '0 ? 11'd2047 : correct_rounded[10:0];
    assign corrected       = landing < 0 ? 10'd0 : landing > 14'sd1023 ? 10'd1023 : landing[9:0];
    assign relock_landed   = landing >= LANDING_MARGIN && landing <= 14'sd1023 - LANDING_MARGIN;
    assign relock_done     = mode == RELOCK && relock_phase == DECIDE && relock_landed;

    // Learn the band step from a landing outside the fine range
    // A band step read from 16-cycle counts can be a third off, which over
    // four bands walked is more than the fine range. The count error over
    // the bands walked gives the step again, and the walk from the landing
    // is repeated once with it, without another count, before the gear.
    assign walked_size = walked[5] ? -walked : walked;
    assign learn_start = mode == RELOCK && relock_phase == DECIDE
                      && !relock_landed && walked != 6'sd0;

    shift_divide #(.NUM_WIDTH(13), .DEN_WIDTH(7)) learn_divider (
        .clk        (clk),
        .reset      (reset),
        .start      (learn_start),
        .numerator  ({correction[12] ? 12'(-correction) : 12'(correction), 1'b0} + {7'd0, walked_size}),
        .denominator({walked_size, 1'b0}),
        .bits       (4'd12),
        .done       (learn_done),
        .quotient   (learn_quotient)
    );

    assign learn_step = learn_quotient[12:11] != 2'd0 ? 11'h7ff : learn_quotient[10:0];
    assign learn_next = learn_lower ? $signed({3'd0, recentre}) - $signed({2'd0, learn_step})
                                    : $signed({3'd0, recentre}) + $signed({2'd0, learn_step});

    // Fine code loads and gear restarts
    always_comb begin
        fine_load  = 1'b0;
        fine_value = 10'd512;
        gear_start = 1'b0;
        gear_wide  = 1'b1;
        if (search_start || search_hold) begin
            fine_load = 1'b1;
        end else if (relock_start) begin

            // hold the codes while a relock starts
            fine_load = 1'b0;
        end else if (cal_fine_load) begin
            fine_load  = 1'b1;
            fine_value = cal_fine;
            gear_start = cal_done;
            gear_wide  = 1'b0;
        end else if (mode == CALIBRATE && cal_refused) begin
            fine_load = 1'b1;
        end else if (relock_apply) begin
            fine_load  = 1'b1;
            fine_value = relock_clamped;
            gear_start = relock_finish;
        end else if (relock_done) begin
            fine_load  = 1'b1;
            fine_value = corrected;
            gear_start = 1'b1;
        end else if (rail_step) begin
            fine_load  = 1'b1;
            fine_value = rail_hi ? 10'd1023 - recentre : recentre;
            gear_start = 1'b1;
        end
    end

    // Step the modes
    // bias_fast is registered with each mode change, so the bias filter's
    // bypass never sees a decoding glitch. It is high until the loop closes,
    // in FAIL too, and again from every search request.
    always_ff @(posedge clk)
        if (reset) begin
            mode             <= RESET;
            bias_fast        <= 1'b1;
            band             <= start_band;
            icp              <= start_icp;
            settle           <= 5'd0;
            search_wait      <= 1'b0;
            cal_fail         <= 1'b0;
            relock_phase     <= WALK;
            relock_again     <= 1'b0;
            counted          <= 1'b0;
            relock_band      <= start_band;
            relock_fine      <= MID_FINE;
            walked           <= 6'sd0;
            learned          <= 1'b0;
            learned_recentre <= 10'd512;
            learn_lower      <= 1'b0;
            error_negative   <= 1'b0;
            correction       <= 13'sd0;
            landing          <= MID_FINE;
        end else begin

            // pump code from calibration or rescaling
            if (cal_icp_load)
                icp <= cal_icp;

            // forget a learnt band step once another is recorded
            if (recentre_start && band_step != product_step)
                learned <= 1'b0;

            if (search_start) begin
                mode        <= SEARCH;
                bias_fast   <= 1'b1;
                band        <= search_band;
                learned     <= 1'b0;
                search_wait <= 1'b0;
            end else if (search_hold) begin

                // open the bypass and wait for the bias, holding the band
                mode        <= SEARCH;
                bias_fast   <= 1'b1;
                learned     <= 1'b0;
                search_wait <= 1'b1;
                settle      <= 5'd0;
            end else if (relock_start) begin

                // add one ratio step of f_ref, continuing a walk under way
                mode         <= RELOCK;
                bias_fast    <= 1'b0;
                relock_phase <= WALK;
                relock_again <= 1'b0;
                counted      <= 1'b0;
                if (mode == RELOCK && relock_phase == WALK) begin
                    relock_fine <= ratio_up ? relock_fine + half_gain : relock_fine - half_gain;
                end else begin
                    walked      <= 6'sd0;
                    relock_band <= band;
                    relock_fine <= ratio_up ? $signed({4'd0, code}) + half_gain : $signed({4'd0, code}) - half_gain;
                end
            end else begin
                case (mode)
                    RESET:
                        if (preset_en) begin
                            mode      <= preset_track ? TRACK : ACQUIRE;
                            bias_fast <= 1'b0;
                        end else if (tick)
                            settle <= settle + 5'd1;
                    SEARCH:
                        if (search_wait) begin
                            if (tick)
                                settle <= settle + 5'd1;
                        end else if (search_band_load) begin
                            band <= search_band;
                            if (search_done)
                                mode <= CALIBRATE;
                        end
                    CALIBRATE: begin
                        if (cal_band_load)
                            band <= cal_band;
                        if (cal_refused) begin
                            mode     <= FAIL;
                            cal_fail <= 1'b1;
                        end else if (cal_done) begin
                            mode      <= ACQUIRE;
                            bias_fast <= 1'b0;
                        end
                    end
                    ACQUIRE:
                        if (gear_done) begin
                            mode <= TRACK;
                        end else if (rail_step) begin

                            // step the band toward the rail
                            band <= rail_hi ? band + 5'd1 : band - 5'd1;
                        end
                    RELOCK:
                        case (relock_phase)
                            WALK:

                                // walk the band until the fine code is within half a step of mid
                                if (recentre_ready) begin
                                    if (relock_fine > upper_fine && relock_band != LAST_BAND) begin
                                        relock_band <= relock_band + 5'd1;
                                        relock_fine <= relock_fine - recentre_signed;
                                        walked      <= walked + 6'sd1;
                                    end else if (relock_fine < lower_fine && relock_band != 5'd0) begin
                                        relock_band <= relock_band - 5'd1;
                                        relock_fine <= relock_fine + recentre_signed;
                                        walked      <= walked - 6'sd1;
                                    end else begin
                                        band         <= relock_band;
                                        relock_fine  <= $signed({4'd0, relock_clamped});
                                        relock_phase <= relock_again ? WALK : COUNT;
                                        if (relock_again)
                                            mode <= ACQUIRE;
                                    end
                                end
                            COUNT:
                                if (correct_start) begin
                                    relock_phase   <= CORRECT;
                                    error_negative <= count_error[12];
                                    counted        <= 1'b0;
                                end else if (count_done) begin
                                    counted <= 1'b1;
                                end
                            CORRECT:
                                if (correct_done) begin
                                    relock_phase <= DECIDE;
                                    correction   <= error_negative ? -$signed({2'd0, correct_size})
                                                                   : $signed({2'd0, correct_size});
                                    landing      <= $signed({4'd0, relock_clamped})
                                                  + (error_negative ? -$signed({3'd0, correct_size})
                                                                    : $signed({3'd0, correct_size}));
                                end
                            DECIDE:
                                if (relock_done) begin
                                    mode         <= ACQUIRE;
                                    relock_phase <= WALK;
                                end else begin

                                    // walk again from the landing, learning the step first
                                    relock_fine  <= landing;
                                    relock_again <= 1'b1;
                                    learn_lower  <= correction[12] == walked[5];
                                    relock_phase <= learn_start ? LEARN : WALK;
                                    walked       <= 6'sd0;
                                end
                            default:
                                if (learn_done) begin
                                    learned          <= 1'b1;
                                    learned_recentre <= learn_next < 13'sd64 ? 10'd64
                                                      : learn_next > 13'sd1023 ? 10'd1023 : learn_next[9:0];
                                    relock_phase     <= WALK;
                                end
                        endcase
                    default: ;
                endcase
            end
        end

endmodule
