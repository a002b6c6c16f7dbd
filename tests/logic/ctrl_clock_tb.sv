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
    logic       count_clear = 1'b1;

    logic       bb, rst_n, preset_en;
    logic [4:0] ratio, preset_band, preset_icp;
    logic [9:0] preset_fine;

    logic [4:0] band, icp;
    logic [9:0] fine;
    logic [3:0] p;
    logic [2:0] s;
    logic       cp_en, fine_rail_hi, fine_rail_lo;

    logic [31:0] tick = 0;
    logic        fb_raw, fb_gate = 1'b0, fb, clk_div8;
    logic [31:0] up_count, down_count;

    // Count quarter ring periods
    always #(QUARTER_PS) tick <= restart ? 32'd0 : tick + 32'd1;

    // Divide the ring by N for fb and by 8 for the logic, shifted by phase quarters
    assign fb_raw   = !restart && (tick % (4 * divide)) < 2 * divide;
    assign clk_div8 = !restart && ((tick + phase) % 32) < 16;

    // Gate fb only while it is low
    always @(negedge fb_raw or posedge restart)
        fb_gate <= restart ? 1'b0 : fb_enable;
    assign fb = fb_raw && fb_gate;

    ctrl dut (
        .fb(fb), .bb(bb), .clk_div8(clk_div8), .rst_n(rst_n),
        .ratio(ratio), .preset_en(preset_en), .preset_band(preset_band),
        .preset_fine(preset_fine), .preset_icp(preset_icp),
        .band(band), .fine(fine), .icp(icp), .cp_en(cp_en), .p(p), .s(s),
        .fine_rail_hi(fine_rail_hi), .fine_rail_lo(fine_rail_lo)
    );

    // Count the sign events that reach the accumulator
    always @(posedge clk_div8 or posedge count_clear)
        if (count_clear) begin
            up_count   <= 0;
            down_count <= 0;
        end else if (!dut.reset) begin
            up_count   <= up_count + dut.up_event;
            down_count <= down_count + dut.down_event;
        end

endmodule
