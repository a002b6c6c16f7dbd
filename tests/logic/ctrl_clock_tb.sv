// Ring-derived clocks around ctrl
`timescale 1ps/1ps

module ctrl_clock_tb #(
    parameter int QUARTER_PS = 64
) ();

    // Settings written by the cocotb bench
    logic       restart = 1'b1;
    logic       fb_enable = 1'b0;
    logic [4:0] divide = 5'd10;
    logic [4:0] phase = 5'd0;
    logic [4:0] tree = 5'd2;
    logic [7:0] ref_quarters = 8'd40;
    logic       count_clear = 1'b1;

    logic       bb, rst_n, preset_en, preset_track;
    logic [4:0] ratio, preset_band, preset_icp;
    logic [9:0] preset_fine;
    logic [2:0] mon_win = 3'd0;
    logic [9:0] mon_min = 10'd0;
    logic [9:0] mon_max = 10'd1023;

    logic [4:0] band, icp;
    logic [9:0] fine;
    logic [3:0] p;
    logic [2:0] s;
    logic       cp_en, bias_fast, lock, lol, cal_fail, ratio_bad, fine_rail_hi, fine_rail_lo;
    logic [9:0] mon_count;
    logic       mon_flag;

    logic [31:0] tick = 0;
    logic        fb_raw, fb_gate = 1'b0, fb, clk_div8, refclk;
    logic [3:0]  state;
    logic [2:0]  johnson;
    logic [31:0] up_count, down_count, level_count;

    // Count quarter ring periods
    always #(QUARTER_PS) tick <= restart ? 32'd0 : tick + 32'd1;

    // Divide the ring by N for fb and by 8 for the logic, shifted by phase quarters
    // The Johnson state steps on each ring rising edge and clk_div8 follows
    // state[0] by tree quarters of the clock-tree delay.
    assign fb_raw   = !restart && (tick % (4 * divide)) < 2 * divide;
    assign johnson  = ((tick + phase) / 4) % 8;
    assign state    = restart ? 4'b0000 : johnson < 4 ? 4'b1111 >> (3 - johnson) : 4'b1111 << (johnson - 3);
    assign clk_div8 = !restart && ((tick + phase + 32 - tree) % 32) < 16;
    assign refclk   = !restart && (tick % ref_quarters) < ref_quarters / 2;

    // Gate fb only while it is low, a quarter before it would rise
    // The front end takes each sign on fb's falling edge, so a gate taken
    // there would let one more pulse through after the bench stops fb.
    always @(tick or posedge restart)
        if (restart)
            fb_gate <= 1'b0;
        else if (tick % (4 * divide) == 4 * divide - 1)
            fb_gate <= fb_enable;
    assign fb = fb_raw && fb_gate;

    ctrl dut (
        .refclk(refclk), .fb(fb), .bb(bb), .clk_div8(clk_div8), .state(state), .rst_n(rst_n),
        .ratio(ratio), .mon_win(mon_win), .mon_min(mon_min), .mon_max(mon_max),
        .preset_en(preset_en), .preset_band(preset_band),
        .preset_fine(preset_fine), .preset_icp(preset_icp), .preset_track(preset_track),
        .band(band), .fine(fine), .icp(icp), .cp_en(cp_en), .bias_fast(bias_fast), .p(p), .s(s),
        .lock(lock), .lol(lol), .cal_fail(cal_fail), .ratio_bad(ratio_bad),
        .fine_rail_hi(fine_rail_hi), .fine_rail_lo(fine_rail_lo),
        .mon_count(mon_count), .mon_flag(mon_flag)
    );

    // Count the sign events that reach the accumulator
    always @(posedge clk_div8 or posedge count_clear)
        if (count_clear) begin
            up_count    <= 0;
            down_count  <= 0;
            level_count <= 0;
        end else if (!dut.reset) begin
            up_count    <= up_count + dut.up_event;
            down_count  <= down_count + dut.down_event;
            level_count <= level_count + dut.level_event;
        end

endmodule
