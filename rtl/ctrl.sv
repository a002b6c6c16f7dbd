// RIDAL loop control

module ctrl #(
    parameter int STEP_SHIFT = 4,
    parameter int ICP_NUM = 108,
    parameter int DC_MIN = 32,
    parameter int DC_DEFAULT = 104,
    // Band step assumed until a search, ring cycles a 16-cycle count
    parameter int BAND_STEP_DEFAULT = 5,
    parameter int SETTLE_TICKS = 24
) (
    input  logic       refclk,
    input  logic       fb,
    input  logic       bb,
    input  logic       clk_div8,
    input  logic [3:0] state,
    input  logic       rst_n,
    input  logic [4:0] ratio,
    input  logic [2:0] mon_win,
    input  logic [9:0] mon_min,
    input  logic [9:0] mon_max,
    input  logic       preset_en,
    input  logic [4:0] preset_band,
    input  logic [9:0] preset_fine,
    input  logic [4:0] preset_icp,
    input  logic       preset_track,
    output logic [4:0] band,
    output logic [9:0] fine,
    output logic [4:0] icp,
    output logic       cp_en,
    output logic       bias_fast,
    output logic [3:0] p,
    output logic [2:0] s,
    output logic       lock,
    output logic       lol,
    output logic       cal_fail,
    output logic       ratio_bad,
    output logic       fine_rail_hi,
    output logic       fine_rail_lo,
    output logic [9:0] mon_count,
    output logic       mon_flag
);

    // Mode codes of ctrl.mode, the same in the sequencer
    localparam logic [2:0] RESET     = 3'd0;
    localparam logic [2:0] SEARCH    = 3'd1;
    localparam logic [2:0] CALIBRATE = 3'd2;
    localparam logic [2:0] ACQUIRE   = 3'd3;
    localparam logic [2:0] TRACK     = 3'd4;
    localparam logic [2:0] RELOCK    = 3'd5;
    localparam logic [2:0] FAIL      = 3'd6;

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

    logic       tick;
    logic [7:0] cycles;
    logic       count_loaded;
    logic [9:0] count_edges;
    logic       up_toggle, down_toggle, level_toggle;
    logic       up_event, down_event, level_event;

    logic [2:0] mode;
    logic [3:0] gear_shift;
    logic [7:0] band_step;
    logic [4:0] ratio_n, ratio_next, band_q, icp_q;
    logic       ratio_step, ratio_up, ratio_jump, ratio_bad_q;
    logic       fine_load, gear_start, gear_wide, gear_done, closed, tracking;
    logic       fine_steep;
    logic [1:0] step_drop;
    logic       step_load;
    logic [7:0] step_value;
    logic [9:0] fine_value, fine_q, code;
    logic       rail_hi_q, rail_lo_q;
    logic       lock_q, lol_q, lost_lock, cal_fail_q, bias_fast_q;
    logic [6:0] divider_fb;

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

    // Count ring cycles every four reference cycles
    ring_count counter (
        .refclk  (refclk),
        .clk_div8(clk_div8),
        .state   (state),
        .rst_n   (rst_n),
        .reset   (reset),
        .tick    (tick),
        .cycles  (cycles),
        .loaded  (count_loaded),
        .edges   (count_edges)
    );

    // Read the ring over abutting windows in every mode
    freq_monitor monitor (
        .clk      (clk_div8),
        .rst_n    (rst_n),
        .reset    (reset),
        .loaded   (count_loaded),
        .edges    (count_edges),
        .mon_win  (mon_win),
        .mon_min  (mon_min),
        .mon_max  (mon_max),
        .mon_count(mon_count),
        .mon_flag (mon_flag)
    );

    // Pair detector signs in the fb domain
    front_fb front (
        .fb          (fb),
        .rst_n       (rst_n),
        .bb          (bb),
        .up_toggle   (up_toggle),
        .down_toggle (down_toggle),
        .level_toggle(level_toggle)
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

    toggle_sync level_sync (
        .clk        (clk_div8),
        .rst_n      (rst_n),
        .toggle     (level_toggle),
        .event_pulse(level_event)
    );

    // Qualify the ratio
    ratio_qual qualifier (
        .clk       (clk_div8),
        .reset     (reset),
        .ratio     (ratio),
        .ratio_n   (ratio_n),
        .ratio_next(ratio_next),
        .ratio_bad (ratio_bad_q),
        .step      (ratio_step),
        .up        (ratio_up),
        .jump      (ratio_jump)
    );

    // Run the modes
    sequencer #(
        .ICP_NUM     (ICP_NUM),
        .DC_MIN      (DC_MIN),
        .DC_DEFAULT  (DC_DEFAULT),
        .SETTLE_TICKS(SETTLE_TICKS)
    ) modes (
        .clk         (clk_div8),
        .reset       (reset),
        .preset_en   (preset_en),
        .preset_track(preset_track),
        .start_band  (start_band),
        .start_icp   (start_icp),
        .tick        (tick),
        .cycles      (cycles),
        .ratio_n     (ratio_n),
        .ratio_step  (ratio_step),
        .ratio_up    (ratio_up),
        .ratio_jump  (ratio_jump),
        .code        (code),
        .gear_done   (gear_done),
        .lost_lock   (lost_lock),
        .rail_hi     (rail_hi_q),
        .rail_lo     (rail_lo_q),
        .band_step   (band_step),
        .mode        (mode),
        .band        (band_q),
        .icp         (icp_q),
        .step_load   (step_load),
        .step_value  (step_value),
        .fine_load   (fine_load),
        .fine_value  (fine_value),
        .gear_start  (gear_start),
        .gear_wide   (gear_wide),
        .cal_fail    (cal_fail_q),
        .fine_steep  (fine_steep),
        .step_drop   (step_drop),
        .bias_fast   (bias_fast_q)
    );

    // Record the band step of the search
    // Benches may overwrite it to test a relock with a misread step.
    always_ff @(posedge clk_div8)
        if (reset)
            band_step <= 8'(BAND_STEP_DEFAULT);
        else if (step_load)
            band_step <= step_value;

    // Close the loop in acquisition and tracking
    assign closed   = mode == ACQUIRE || mode == TRACK;
    assign tracking = mode == TRACK;

    // Integrate the signs into the fine code
    integral #(.STEP_SHIFT(STEP_SHIFT)) accumulator (
        .clk           (clk_div8),
        .reset         (reset),
        .start_code    (start_fine),
        .start_tracking(preset_en && preset_track),
        .load          (fine_load),
        .load_code     (fine_value),
        .gear_start    (gear_start),
        .gear_wide     (gear_wide),
        .fine_steep    (fine_steep),
        .step_drop     (step_drop),
        .enable        (closed),
        .up            (up_event),
        .down          (down_event),
        .level         (level_event),
        .fine          (fine_q),
        .code          (code),
        .gear_shift    (gear_shift),
        .gear_done     (gear_done),
        .rail_hi       (rail_hi_q),
        .rail_lo       (rail_lo_q)
    );

    // Judge lock while tracking
    lock_detect judge (
        .clk      (clk_div8),
        .reset    (reset),
        .closed   (closed),
        .tracking (tracking),
        .up       (up_event),
        .down     (down_event),
        .level    (level_event),
        .tick     (tick),
        .cycles   (cycles),
        .ratio_n  (ratio_n),
        .fine     (code),
        .lock     (lock_q),
        .lol      (lol_q),
        .lost_lock(lost_lock)
    );

    // Launch P and S from the fb domain
    // The word is offered on the edge at which ratio_n takes the new ratio,
    // because every fb period the counter spends at the old N while the ring
    // runs at the new codes slips the phase by about T/N.
    divider_launch launch (
        .clk       (clk_div8),
        .fb        (fb),
        .rst_n     (rst_n),
        .reset     (reset),
        .start_code(start_divider),
        .code      (divider_code(ratio_next)),
        .divider   (divider_fb)
    );

    // Show the reset codes while reset is asserted
    // The registers load the same codes on the clock edges before release,
    // so the outputs are defined from the moment rst_n falls, with or
    // without a running clock. The pump stays off in reset, presets or not,
    // so that the first reference edge can be placed before the loop closes.
    // The bias filter stays bypassed in reset, so the gate line settles from
    // the moment rst_n falls.
    // P and S keep the start code after release until the fb domain has
    // launched its first word, one to two fb periods later.
    assign band         = reset ? start_band : band_q;
    assign fine         = reset ? start_fine : fine_q;
    assign icp          = reset ? start_icp  : icp_q;
    assign cp_en        = reset ? 1'b0       : closed;
    assign bias_fast    = reset ? 1'b1       : bias_fast_q;
    assign {p, s}       = divider_fb;
    assign lock         = reset ? 1'b0 : lock_q;
    assign lol          = reset ? 1'b0 : lol_q;
    assign cal_fail     = reset ? 1'b0 : cal_fail_q;
    assign ratio_bad    = reset ? !ratio_ok(ratio) : ratio_bad_q;
    assign fine_rail_hi = reset ? start_fine == 10'h3ff : rail_hi_q;
    assign fine_rail_lo = reset ? start_fine == 10'h000 : rail_lo_q;

endmodule
