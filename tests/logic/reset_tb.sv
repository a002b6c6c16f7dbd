// Reset test of ctrl for unknown outputs
`timescale 1ps/1ps

module reset_tb;

    localparam int OUTPUT_BITS = 46;

    logic       ring = 1'b0, refclk = 1'b0, fb = 1'b0, bb = 1'b0, rst_n = 1'b1;
    logic       clocks_on = 1'b0;
    logic [3:0] state = 4'b0000;
    logic       clk_div8;
    logic [4:0] ratio = 5'd13;
    logic       preset_en = 1'b0, preset_track = 1'b0;
    logic [4:0] preset_band = 5'd5, preset_icp = 5'd27;
    logic [9:0] preset_fine = 10'd700;
    logic [2:0] mon_win = 3'd1;
    logic [9:0] mon_min = 10'd40, mon_max = 10'd60;

    logic [4:0] band, icp;
    logic [9:0] fine;
    logic [3:0] p;
    logic [2:0] s;
    logic       cp_en, bias_fast, lock, lol, cal_fail, ratio_bad, fine_rail_hi, fine_rail_lo;
    logic [9:0] mon_count;
    logic       mon_flag;

    logic [OUTPUT_BITS-1:0] outputs, unknown_bits;
    integer      checks = 0, wrong_levels = 0;
    integer      unknowns, bit_index, round, cycle, fb_count = 0;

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

    assign outputs = {band, fine, icp, cp_en, bias_fast, p, s, lock, lol, cal_fail, ratio_bad, fine_rail_hi, fine_rail_lo,
                      mon_count, mon_flag};

    // Run a 4 GHz ring, its Johnson divider and a 250 MHz reference
    // clk_div8 follows state[0] through 150 ps of clock tree, fb is ring/13.
    always #125 if (clocks_on) ring = !ring;
    always #2000 if (clocks_on) refclk = !refclk;
    always @(posedge ring) state <= {state[2:0], !state[3]};
    assign #150 clk_div8 = state[0];
    always @(posedge ring) begin
        fb_count = fb_count == 12 ? 0 : fb_count + 1;
        fb <= fb_count < 6;
    end

    // Change the detector sign after each fb edge
    integer seed = 7;
    always @(posedge fb) #40 bb = $random(seed) & 1;

    // Mark every output bit that is x or z
    task automatic check(input string when);
        checks = checks + 1;
        for (int index = 0; index < OUTPUT_BITS; index++)
            if ($isunknown(outputs[index])) unknown_bits[index] = 1'b1;
        if ($isunknown(outputs))
            $display("unknown outputs %s: %b", when, outputs);
    endtask

    // Count a bias_fast level other than the one wanted
    // The filter is bypassed in reset and until the loop closes. With presets
    // the loop closes on the third clock edge after release, once the
    // synchroniser has let go of reset.
    task automatic check_bypass(input string when, input logic wanted);
        if (bias_fast !== wanted) begin
            wrong_levels = wrong_levels + 1;
            $display("bias_fast %b %s, wanted %b", bias_fast, when, wanted);
        end
    endtask

    initial begin
        unknown_bits = '0;
        for (round = 0; round < 3; round++) begin
            preset_en    = round != 0;
            preset_track = round == 2;
            $display("reset round %0d, preset_en = %0d, preset_track = %0d", round, preset_en, preset_track);

            // assert reset with the clocks stopped
            #2000 rst_n = 1'b0;
            #1000 check("in reset, no clock");
            check_bypass("in reset, no clock", 1'b1);

            // run the clocks in reset
            clocks_on = 1'b1;
            repeat (4) @(posedge clk_div8);
            #100 check("in reset, clocks running");
            check_bypass("in reset, clocks running", 1'b1);

            // release and watch the outputs through the first modes
            #333 rst_n = 1'b1;
            for (cycle = 0; cycle < 400; cycle++) begin
                @(posedge clk_div8);
                #100 check("after release");
                check_bypass("after release", cycle < 2 || !preset_en);
            end
            $display("round %0d ends in mode %0d", round, dut.mode);
            clocks_on = 1'b0;
        end

        unknowns = 0;
        for (bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            unknowns = unknowns + unknown_bits[bit_index];
        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $display("reset_bypass_errors = %0d", wrong_levels);
        if (unknowns != 0)
            $fatal(1, "ctrl drove %0d unknown output bits after reset", unknowns);
        if (wrong_levels != 0)
            $fatal(1, "bias_fast was wrong at %0d checks", wrong_levels);
        $finish;
    end

endmodule
