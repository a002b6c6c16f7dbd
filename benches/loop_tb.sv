// Closed-loop top of ctrl
`timescale 1ps/1ps

module loop_tb;

    // Inputs written by the cocotb plant driver
    // rst_n starts high, because an initial low level is no edge and would
    // leave the asynchronously reset flops unknown.
    logic       refclk = 1'b0;
    logic       fb = 1'b0;
    logic       bb = 1'b0;
    logic       clk_div8 = 1'b0;
    logic [3:0] state = 4'b0000;
    logic       rst_n = 1'b1;
    logic [4:0] ratio = 5'd16;
    logic [2:0] mon_win = 3'd0;
    logic [9:0] mon_min = 10'd0;
    logic [9:0] mon_max = 10'd1023;
    logic       preset_en = 1'b0;
    logic [4:0] preset_band = 5'd16;
    logic [9:0] preset_fine = 10'd512;
    logic [4:0] preset_icp = 5'd16;
    logic       preset_track = 1'b0;

    logic [4:0] band, icp;
    logic [9:0] fine;
    logic [3:0] p;
    logic [2:0] s;
    logic       cp_en, bias_fast, lock, lol, cal_fail, ratio_bad;
    logic       fine_rail_hi, fine_rail_lo;
    logic [9:0] mon_count;
    logic       mon_flag;

    // Outputs and peeks packed for one read a logic cycle
    logic [69:0] watch;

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

    assign watch = {8'(dut.gear_shift), 8'(dut.mode), 8'(dut.band_step), band, fine, icp, cp_en, bias_fast, p, s,
                    lock, lol, cal_fail, ratio_bad, fine_rail_hi, fine_rail_lo, mon_count, mon_flag};

endmodule
