// Free-running ring, div8 and reference around ctrl
`timescale 1fs/1fs

module monitor_tb ();

    // Settings written by the cocotb test, in femtoseconds
    logic        restart = 1'b1;
    logic [31:0] ring_half = 32'd125_000;
    logic [31:0] tree_delay = 32'd0;
    logic [31:0] ref_delay = 32'd1;

    localparam longint REF_HALF = 2_000_000;

    logic       ring = 1'b0, refclk = 1'b0, clk_div8 = 1'b0;
    logic [3:0] state = 4'b0000;

    logic       rst_n = 1'b1, preset_en = 1'b0, preset_track = 1'b0;
    logic [4:0] ratio = 5'd16, preset_band = 5'd16, preset_icp = 5'd16;
    logic [9:0] preset_fine = 10'd512;
    logic [2:0] mon_win = 3'd0;
    logic [9:0] mon_min = 10'd0, mon_max = 10'd1023;

    logic [4:0] band, icp;
    logic [9:0] fine;
    logic [3:0] p;
    logic [2:0] s;
    logic       cp_en, bias_fast, lock, lol, cal_fail, ratio_bad, fine_rail_hi, fine_rail_lo;
    logic [9:0] mon_count;
    logic       mon_flag;

    // Run the ring while restart is low
    always begin
        ring = 1'b0;
        wait (!restart);
        while (!restart) begin
            #(ring_half) ring = 1'b1;
            #(ring_half) ring = 1'b0;
        end
    end

    // Step the Johnson state on each ring rising edge
    always @(posedge ring or posedge restart)
        if (restart)
            state <= 4'b0000;
        else
            state <= {state[2:0], !state[3]};

    // Delay state[0] through the clock tree, without swallowing edges
    always @(state[0])
        clk_div8 <= #(tree_delay) state[0];

    // Run the reference from its own delay after restart
    always begin
        refclk = 1'b0;
        wait (!restart);
        #(ref_delay);
        while (!restart) begin
            refclk = 1'b1;
            #(REF_HALF) refclk = 1'b0;
            #(REF_HALF);
        end
    end

    // The loop stays open: fb and the detector are idle
    ctrl dut (
        .refclk(refclk), .fb(1'b0), .bb(1'b0), .clk_div8(clk_div8), .state(state), .rst_n(rst_n),
        .ratio(ratio), .mon_win(mon_win), .mon_min(mon_min), .mon_max(mon_max),
        .preset_en(preset_en), .preset_band(preset_band),
        .preset_fine(preset_fine), .preset_icp(preset_icp), .preset_track(preset_track),
        .band(band), .fine(fine), .icp(icp), .cp_en(cp_en), .bias_fast(bias_fast), .p(p), .s(s),
        .lock(lock), .lol(lol), .cal_fail(cal_fail), .ratio_bad(ratio_bad),
        .fine_rail_hi(fine_rail_hi), .fine_rail_lo(fine_rail_lo),
        .mon_count(mon_count), .mon_flag(mon_flag)
    );

endmodule
