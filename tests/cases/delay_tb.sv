// Integral path timing of ctrl
`timescale 1ps/1ps

module delay_tb;

    logic       refclk = 1'b0;
    logic       fb = 1'b0;
    logic       bb = 1'b0;
    logic       clk_div8 = 1'b0;
    logic [3:0] state = 4'b0000;
    logic       rst_n = 1'b1;
    logic [4:0] ratio = 5'd16;

    logic [4:0] band, icp;
    logic [9:0] fine;
    logic [3:0] p;
    logic [2:0] s;
    logic       cp_en, lock, lol, cal_fail, ratio_bad, fine_rail_hi, fine_rail_lo;
    logic [9:0] mon_count;
    logic       mon_flag;

    ctrl dut (
        .refclk(refclk), .fb(fb), .bb(bb), .clk_div8(clk_div8), .state(state), .rst_n(rst_n),
        .ratio(ratio), .mon_win(3'd0), .mon_min(10'd0), .mon_max(10'd1023),
        .preset_en(1'b1), .preset_band(5'd16), .preset_fine(10'd512),
        .preset_icp(5'd16), .preset_track(1'b1),
        .band(band), .fine(fine), .icp(icp), .cp_en(cp_en), .p(p), .s(s),
        .lock(lock), .lol(lol), .cal_fail(cal_fail), .ratio_bad(ratio_bad),
        .fine_rail_hi(fine_rail_hi), .fine_rail_lo(fine_rail_lo),
        .mon_count(mon_count), .mon_flag(mon_flag)
    );

    localparam real PERIOD = 4000.0;

    function automatic logic [3:0] johnson(input int count);
        case (count % 8)
            0: return 4'b0001;
            1: return 4'b0011;
            2: return 4'b0111;
            3: return 4'b1111;
            4: return 4'b1110;
            5: return 4'b1100;
            6: return 4'b1000;
            default: return 4'b0000;
        endcase
    endfunction

    int n = 16;
    int phase = 0;
    int first = 40;
    int decision = 30;
    int tree = 150;
    int edges;

    // Take the ratio, the div8 phase, the first late sign and the timing from plusargs
    initial begin
        void'($value$plusargs("n=%d", n));
        void'($value$plusargs("phase=%d", phase));
        void'($value$plusargs("first=%d", first));
        void'($value$plusargs("decision=%d", decision));
        void'($value$plusargs("tree=%d", tree));
        ratio = 5'(n);
        edges = n * 64;
    end

    // Hold reset over the first reference cycles
    initial begin
        #1;
        rst_n = 1'b0;
        #(3 * PERIOD);
        rst_n = 1'b1;
    end

    // Run the ring at exactly n times the reference, fb on every n-th edge
    initial begin
        #(PERIOD / 2);
        for (int k = 1; k <= edges; k++) begin
            #(k * PERIOD / n + PERIOD / 2 - $realtime);
            state = johnson(k + phase);
            if ((k + phase) % 8 == 0)
                clk_div8 <= #(tree) 1'b1;
            if ((k + phase) % 8 == 4)
                clk_div8 <= #(tree) 1'b0;
            if (k % n == 0)
                fb = 1'b1;
            if (k % n == n / 2)
                fb = 1'b0;
        end
        $finish;
    end

    // Reference in phase with fb
    always #(PERIOD / 2) refclk = !refclk;

    // Late signs at fb edges first and first + 1, early ones elsewhere
    int sign_index = 0;
    always @(posedge fb) begin
        bb <= #(decision) sign_index == first || sign_index == first + 1;
        $display("sign %0d %0t", sign_index, $time);
        sign_index++;
    end

    // Report what the front end and the accumulator do
    always @(dut.up_toggle) $display("up %0t", $time);
    always @(dut.level_toggle) $display("level %0t", $time);
    always @(dut.accumulator.acc) $display("acc %0t %0d", $time, dut.accumulator.acc);
    logic tracked = 1'b0;
    always @(posedge clk_div8) begin
        if (dut.mode == 3'd4)
            tracked <= 1'b1;
        else if (tracked)
            $display("mode %0t %0d", $time, dut.mode);
    end

endmodule
