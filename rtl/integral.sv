// Integral accumulator with gear and dither

module integral #(
    // Step per detector sign is 2^STEP_SHIFT of an 18-bit accumulator whose
    // top 10 bits are the fine code, so one sign moves the ring by
    // Kfine * 2^(STEP_SHIFT - 8) and beta = sqrt(2/pi)/sigma * Kfine * 2^(STEP_SHIFT - 8) / (f_out * f_ref),
    // with Kfine in Hz per fine code and sigma the rms time error at the detector.
    // STEP_SHIFT = 4 at Kfine = 0.19 MHz gives 12 kHz per sign and beta = 0.0025 at 4 GHz and sigma = 3.8 ps.
    // Gain calibration lowers the tracking shift by step_drop as the fine DAC
    // steepens. The gear runs from a base of STEP_SHIFT, one lower on a
    // steep fine DAC (fine_steep), ends on a turn one shift above that base
    // and settles over 2 SETTLE_PAIRS pairs before it tracks.
    parameter int STEP_SHIFT = 4,
    // Acquisition starts 2^NARROW_STEPS above the gear's base, one code a
    // sign at a base of 4, from a calibration or a preset, whose error is the 2 MHz of a
    // 128-cycle count, and 2^WIDE_STEPS above, four codes a sign, from a
    // relock or a rail step, whose 16-cycle count leaves up to 20 MHz and whose
    // band step up to 10 MHz.
    parameter int NARROW_STEPS = 4,
    parameter int WIDE_STEPS = 6,
    // Pairs held at a gear start while the proportional path pulls the phase in
    parameter int HOLD_PAIRS = 20,
    // Pairs of the old step a reversal takes back, at shifts of the base + 3 and up
    parameter int TAKE_BACK = 3,
    // Pairs after a halving to a small step before a reversal counts again
    parameter int DWELL_PAIRS = 2,
    // Largest lean of the last four pairs at which a level pair ends the gear
    parameter int LEVEL_LEAN = 2,
    // Pairs after the gear at two and then one shift above the gear's base
    parameter int SETTLE_PAIRS = 16
) (
    input  logic       clk,
    input  logic       reset,
    input  logic [9:0] start_code,
    input  logic       start_tracking,
    input  logic       load,
    input  logic [9:0] load_code,
    input  logic       gear_start,
    input  logic       gear_wide,
    input  logic       fine_steep,
    input  logic [1:0] step_drop,
    input  logic       enable,
    input  logic       up,
    input  logic       down,
    input  logic       level,
    output logic [9:0] fine,
    output logic [9:0] code,
    output logic [3:0] gear_shift,
    output logic       gear_done,
    output logic       rail_hi,
    output logic       rail_lo
);

    // Cap the accumulator at 1023 with empty low bits, so the dither carry
    // can never lift the code past 1023 and wrap it to 0 on ten wires.
    localparam logic [17:0] ACC_MAX     = {10'h3ff, 8'h00};
    localparam logic [4:0]  HOLD_START   = 5'(HOLD_PAIRS);

    // The ladder of shifts, from the gear's base up, and the tracking shift
    logic [3:0] base_shift, track_shift, narrow_shift, wide_shift, back_shift, dwell_shift;
    assign base_shift   = 4'(STEP_SHIFT) - {3'd0, fine_steep};
    assign track_shift  = 4'(STEP_SHIFT) - {2'd0, step_drop};
    assign narrow_shift = base_shift + 4'(NARROW_STEPS);
    assign wide_shift   = base_shift + 4'(WIDE_STEPS);
    assign back_shift   = base_shift + 4'd3;
    assign dwell_shift  = base_shift + 4'd2;

    function automatic logic [17:0] saturated_raise(input logic [17:0] value, input logic [19:0] step);
        logic [19:0] sum;
        sum = {2'b00, value} + step;
        return sum > {2'b00, ACC_MAX} ? ACC_MAX : sum[17:0];
    endfunction

    function automatic logic [17:0] saturated_lower(input logic [17:0] value, input logic [19:0] step);
        logic [19:0] difference;
        difference = {2'b00, value} - step;
        return difference[19] ? 18'd0 : difference[17:0];
    endfunction

    logic [17:0] acc;
    logic [7:0]  residue;
    logic        last_up, have_last;
    logic        step_event, pair_event, reversal, level_cross, turning;
    logic [4:0]  hold;
    logic [1:0]  dwell;
    logic [1:0]  stepped, taken;
    logic [3:0]  shift_now, shift_next, shift_drop;
    logic [19:0] full_step, half_step, back_step;
    logic [17:0] raised_full, raised_back, lowered_full, lowered_back;
    logic [17:0] acc_next;
    logic [8:0]  dither_sum;
    logic [3:0]  recent_up, recent_down;
    logic [2:0]  recent_ups, recent_downs;
    logic [5:0]  settle;

    // Hold the first pairs after a gear start
    // The pump comes on at any phase, up to 1.9 ns off after a relock, and
    // the proportional path pulls it in over 20 to 35 cycles at alpha of 0.18
    // down to 0.12, while the signs tell the phase and not the frequency.
    // The pull-in is exponential, about 30 ns a time constant at the low
    // gains, and signs taken on its tail wind the integral up. Twenty pairs
    // gave the shortest worst relock of the holds tried (4 to 28) with the
    // level-pair rule below. A preset start holds none: its bench has placed
    // the phase within about 100 ps, and a hold would spend 40 of the
    // transistor lock run's 42 cycles.
    assign step_event = enable && up != down && hold == 5'd0;
    assign pair_event = enable && (up || down || level);

    // Cut the step at a reversal of the summed sign
    // At four shifts above tracking and up a reversal quarters the step, since
    // the take-back below leaves less than a quarter of the old step; below
    // that it halves it. The quartering saved 50 to 150 ns of relock at slow
    // in the closed-loop relock trials. At the small steps the phase sits within the detector's
    // noise right after a halving, so the pairs of the dwell neither reverse
    // nor set the direction, which stays that of the halving pair.
    assign reversal   = step_event && have_last && up != last_up && dwell == 2'd0 && settle == 6'd0;
    assign shift_drop = gear_shift >= base_shift + 4'd4 ? 4'd2 : 4'd1;
    assign shift_next = gear_shift == base_shift + 4'd1 ? dwell_shift : gear_shift - shift_drop;
    assign shift_now  = turning && gear_shift > base_shift ? shift_next : gear_shift;
    assign gear_done  = turning && gear_shift == base_shift + 4'd1;

    // Count a level pair as a reversal at the two smallest steps
    // Once the phase sits at the detector's zero most pairs are level, so a
    // reversal of two summed pairs waits for noise. A level pair after the
    // dwell is taken as the crossing instead. At the last gear step it counts
    // only while the last four pairs lean by at most LEVEL_LEAN, because a
    // level pair inside a run of steps one way ended the gear with 2 to 4
    // codes left, and the first lock judgement then failed.
    assign recent_ups   = 3'(recent_up[0]) + 3'(recent_up[1]) + 3'(recent_up[2]) + 3'(recent_up[3]);
    assign recent_downs = 3'(recent_down[0]) + 3'(recent_down[1]) + 3'(recent_down[2]) + 3'(recent_down[3]);
    assign level_cross = enable && level && up == down && hold == 5'd0 && have_last && dwell == 2'd0 && settle == 6'd0
                      && gear_shift > base_shift && gear_shift <= dwell_shift
                      && (gear_shift != base_shift + 4'd1
                          || (recent_ups <= recent_downs + 3'(LEVEL_LEAN) && recent_downs <= recent_ups + 3'(LEVEL_LEAN)));
    assign turning     = reversal || level_cross;

    // Take back the overshoot of the loop's lag at a reversal
    // A reversal shows 9 to 13 cycles after the frequency crossed, the phase
    // lag of the proportional path and the integral path's delay, so at the
    // large steps the integral has overshot by about TAKE_BACK pairs. The
    // reversing pair moves back by those pairs of the old step, but never by
    // more pairs than it has stepped since the last reversal, and then by one
    // pair of the new step.
    assign full_step = 20'd2 << gear_shift;
    assign half_step = gear_shift > base_shift ? 20'd2 << (gear_shift - shift_drop) : full_step;
    assign taken     = stepped < 2'(TAKE_BACK) ? stepped : 2'(TAKE_BACK);
    assign back_step = gear_shift >= back_shift ? half_step + 20'(taken) * full_step : half_step;

    // Step and saturate, both steps ready before the sign arrives
    // The sign comes through its synchroniser late in the cycle, so it only
    // selects among sums formed from registers. The sums still take about
    // 1.8 ns at the kit's slow cells, over the 1.25 ns of 800 MHz.
    assign raised_full  = saturated_raise(acc, full_step);
    assign raised_back  = saturated_raise(acc, back_step);
    assign lowered_full = saturated_lower(acc, full_step);
    assign lowered_back = saturated_lower(acc, back_step);

    assign acc_next = !step_event ? acc
                    : up ? (reversal ? raised_back : raised_full)
                    : (reversal ? lowered_back : lowered_full);

    // Add the dropped bits to the residue, first order
    assign dither_sum = {1'b0, residue} + {1'b0, acc[7:0]};

    always_ff @(posedge clk)
        if (reset) begin
            acc        <= {start_code, 8'h00};
            residue    <= 8'h00;
            fine       <= start_code;
            gear_shift <= start_tracking ? track_shift : narrow_shift;
            hold       <= 5'd0;
            dwell      <= 2'd0;
            have_last  <= 1'b0;
            last_up    <= 1'b0;
            stepped    <= 2'd0;
            recent_up   <= 4'd0;
            recent_down <= 4'd0;
            settle      <= 6'd0;
        end else begin

            // keep the last four pairs
            if (gear_start) begin
                recent_up   <= 4'd0;
                recent_down <= 4'd0;
            end else if (pair_event) begin
                recent_up   <= {recent_up[2:0], up && !down};
                recent_down <= {recent_down[2:0], down && !up};
            end

            residue <= dither_sum[7:0];
            fine    <= acc[17:8] + {9'd0, dither_sum[8]};

            // load a code, or take the pair
            if (load)
                acc <= {load_code, 8'h00};
            else
                acc <= acc_next;

            // restart the gear, or count the held pairs, or follow the reversals
            if (gear_start) begin
                gear_shift <= gear_wide ? wide_shift : narrow_shift;
                hold       <= HOLD_START;
                dwell      <= 2'd0;
                have_last  <= 1'b0;
                stepped    <= 2'd0;
                settle     <= 6'd0;
            end else if (hold != 5'd0) begin
                if (pair_event)
                    hold <= hold - 5'd1;
            end else if (settle != 6'd0) begin

                // settle two and then one shift above the base before tracking
                // The gear ends on noisy pairs with up to 3 codes left, about 1 ps
                // of static phase a code. At the tracking step of 1/16 or 1/32 of
                // a code a pair the first 64-sign lock judgement then failed on the
                // lean, and a second took the relock past 1 us. At 1/4 of a code
                // the lean is worked off within the first judgement. One shift above
                // the base, it no longer moves the phase past the detector's noise.
                if (pair_event) begin
                    settle <= settle - 6'd1;
                    if (settle == 6'(SETTLE_PAIRS + 1))
                        gear_shift <= base_shift + 4'd1;
                    if (settle == 6'd1)
                        gear_shift <= track_shift;
                end
            end else if (turning) begin
                gear_shift <= shift_now;
                settle     <= gear_done ? 6'(2 * SETTLE_PAIRS) : 6'd0;
                stepped    <= reversal ? 2'd1 : 2'd0;
                dwell      <= shift_now > base_shift && shift_now <= dwell_shift ? 2'(DWELL_PAIRS) : 2'd0;
                last_up    <= reversal ? up : last_up;
            end else if (step_event) begin
                if (stepped != 2'd3)
                    stepped <= stepped + 2'd1;
                if (dwell != 2'd0)
                    dwell <= dwell - 2'd1;
                else
                    last_up <= up;
                have_last <= 1'b1;
            end
        end

    assign code    = acc[17:8];
    assign rail_hi = acc == ACC_MAX;
    assign rail_lo = acc == 18'd0;

endmodule
