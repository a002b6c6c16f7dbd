// RIDAL loop control

module ctrl #(
    parameter int STEP_SHIFT = 4
) (
    input  logic       fb,
    input  logic       bb,
    input  logic       clk_div8,
    input  logic       rst_n,
    input  logic [4:0] ratio,
    input  logic       preset_en,
    input  logic [4:0] preset_band,
    input  logic [9:0] preset_fine,
    input  logic [4:0] preset_icp,
    output logic [4:0] band,
    output logic [9:0] fine,
    output logic [4:0] icp,
    output logic       cp_en,
    output logic [3:0] p,
    output logic [2:0] s,
    output logic       fine_rail_hi,
    output logic       fine_rail_lo
);

    localparam logic [4:0] MID_BAND = 5'd16;
    localparam logic [9:0] MID_FINE = 10'd512;
    localparam logic [4:0] MID_ICP  = 5'd16;

    // Split N into P and S, S = 2 + N mod 2 and N = 2P + S
    function automatic logic [6:0] divider_code(input logic [4:0] n);
        logic [4:0] swallow;
        logic [4:0] pairs;
        swallow = 5'd2 + {4'd0, n[0]};
        pairs = (n - swallow) >> 1;
        return {pairs[3:0], swallow[2:0]};
    endfunction

    function automatic logic ratio_ok(input logic [4:0] n);
        return n >= 5'd10 && n <= 5'd16;
    endfunction

    logic       reset;
    logic [4:0] start_band, start_icp;
    logic [9:0] start_fine;
    logic [6:0] start_divider;

    logic       up_toggle, down_toggle;
    logic       up_event, down_event;

    logic [4:0] band_q, icp_q;
    logic       tracking;
    logic [4:0] ratio_meta, ratio_sync;
    logic [6:0] divider_q;
    logic [9:0] fine_q;
    logic       rail_hi_q, rail_lo_q;

    // Synchronise the reset release to the logic clock
    reset_sync release_sync (
        .clk  (clk_div8),
        .rst_n(rst_n),
        .reset(reset)
    );

    // Choose the codes loaded at reset
    assign start_band    = preset_en ? preset_band : MID_BAND;
    assign start_fine    = preset_en ? preset_fine : MID_FINE;
    assign start_icp     = preset_en ? preset_icp  : MID_ICP;
    assign start_divider = divider_code(ratio_ok(ratio) ? ratio : 5'd16);

    // Pair detector signs in the fb domain
    front_fb front (
        .fb         (fb),
        .rst_n      (rst_n),
        .bb         (bb),
        .up_toggle  (up_toggle),
        .down_toggle(down_toggle)
    );

    // Bring the toggles into the logic clock
    toggle_sync up_sync (
        .clk        (clk_div8),
        .rst_n      (rst_n),
        .toggle     (up_toggle),
        .event_pulse(up_event)
    );

    toggle_sync down_sync (
        .clk        (clk_div8),
        .rst_n      (rst_n),
        .toggle     (down_toggle),
        .event_pulse(down_event)
    );

    // Integrate the signs into the fine code
    integral #(.STEP_SHIFT(STEP_SHIFT)) accumulator (
        .clk       (clk_div8),
        .reset     (reset),
        .start_code(start_fine),
        .enable    (tracking),
        .up        (up_event),
        .down      (down_event),
        .fine      (fine_q),
        .rail_hi   (rail_hi_q),
        .rail_lo   (rail_lo_q)
    );

    // Hold band, pump code and mode
    always_ff @(posedge clk_div8)
        if (reset) begin
            band_q   <= start_band;
            icp_q    <= start_icp;
            tracking <= preset_en;
        end

    // Take a ratio in 10..16, keep the last good one otherwise
    always_ff @(posedge clk_div8) begin
        ratio_meta <= ratio;
        ratio_sync <= ratio_meta;
        if (reset)
            divider_q <= start_divider;
        else if (ratio_ok(ratio_sync))
            divider_q <= divider_code(ratio_sync);
    end

    // Show the reset codes while reset is asserted
    // The registers load the same codes on the clock edges before release,
    // so the outputs are defined from the moment rst_n falls, with or
    // without a running clock. The pump stays off in reset, presets or not,
    // so that the first reference edge can be placed before the loop closes.
    assign band         = reset ? start_band : band_q;
    assign fine         = reset ? start_fine : fine_q;
    assign icp          = reset ? start_icp  : icp_q;
    assign cp_en        = reset ? 1'b0       : tracking;
    assign {p, s}       = reset ? start_divider : divider_q;
    assign fine_rail_hi = reset ? start_fine == 10'h3ff : rail_hi_q;
    assign fine_rail_lo = reset ? start_fine == 10'h000 : rail_lo_q;

endmodule
