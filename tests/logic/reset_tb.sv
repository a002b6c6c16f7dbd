// Reset test of ctrl for unknown outputs
`timescale 1ps/1ps

module reset_tb;

    logic       fb = 1'b0, bb = 1'b0, clk_div8 = 1'b0, rst_n = 1'b1;
    logic       clocks_on = 1'b0;
    logic [4:0] ratio = 5'd13;
    logic       preset_en = 1'b0;
    logic [4:0] preset_band = 5'd5, preset_icp = 5'd27;
    logic [9:0] preset_fine = 10'd700;

    logic [4:0] band, icp;
    logic [9:0] fine;
    logic [3:0] p;
    logic [2:0] s;
    logic       cp_en, fine_rail_hi, fine_rail_lo;

    logic [29:0] outputs, unknown_bits;
    integer      checks = 0;
    integer      unknowns, bit_index, round, cycle;

    ctrl dut (
        .fb(fb), .bb(bb), .clk_div8(clk_div8), .rst_n(rst_n),
        .ratio(ratio), .preset_en(preset_en), .preset_band(preset_band),
        .preset_fine(preset_fine), .preset_icp(preset_icp),
        .band(band), .fine(fine), .icp(icp), .cp_en(cp_en), .p(p), .s(s),
        .fine_rail_hi(fine_rail_hi), .fine_rail_lo(fine_rail_lo)
    );

    assign outputs = {band, fine, icp, cp_en, p, s, fine_rail_hi, fine_rail_lo};

    // Run the ring-derived clocks, logic at ring/8 and fb at ring/13
    always #1000 if (clocks_on) clk_div8 = !clk_div8;
    always #1625 if (clocks_on) fb = !fb;

    // Change the detector sign after each fb edge
    integer seed = 7;
    always @(posedge fb) #40 bb = $random(seed) & 1;

    // Mark every output bit that is x or z
    task automatic check(input string when);
        checks = checks + 1;
        for (int index = 0; index < 30; index++)
            if ($isunknown(outputs[index])) unknown_bits[index] = 1'b1;
        if ($isunknown(outputs))
            $display("unknown outputs %s: %b", when, outputs);
    endtask

    initial begin
        unknown_bits = '0;
        for (round = 0; round < 2; round++) begin
            $display("reset round %0d, preset_en = %0d", round, round);
            preset_en = round[0];

            // assert reset with the clocks stopped
            #2000 rst_n = 1'b0;
            #1000 check("in reset, no clock");

            // run the clocks in reset
            clocks_on = 1'b1;
            repeat (4) @(posedge clk_div8);
            #100 check("in reset, clocks running");

            // release and watch the outputs
            #333 rst_n = 1'b1;
            for (cycle = 0; cycle < 200; cycle++) begin
                @(posedge clk_div8);
                #100 check("after release");
            end
            clocks_on = 1'b0;
        end

        unknowns = 0;
        for (bit_index = 0; bit_index < 30; bit_index++)
            unknowns = unknowns + unknown_bits[bit_index];
        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        if (unknowns != 0)
            $fatal(1, "ctrl drove %0d unknown output bits after reset", unknowns);
        $finish;
    end

endmodule
