// Ring, div8 and reference around ring_count
`timescale 1fs/1fs

module ring_count_tb ();

    // Settings written by the cocotb bench, in femtoseconds
    logic        restart = 1'b1;
    logic        watch = 1'b0;
    logic [31:0] ring_half = 32'd200_000;
    logic [31:0] tree_delay = 32'd0;
    logic [31:0] ref_delay = 32'd1;

    localparam longint REF_HALF = 2_000_000;

    logic       ring = 1'b0, refclk = 1'b0, clk_div8 = 1'b0;
    logic [3:0] state = 4'b0000;
    logic       rst_n, reset, tick;
    logic [7:0] cycles;
    logic [8:0] outputs;

    logic [31:0] unknown_outputs = 0, long_ticks = 0;
    logic        tick_before = 1'b0;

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

    reset_sync release_sync (
        .clk  (clk_div8),
        .rst_n(rst_n),
        .reset(reset)
    );

    ring_count dut (
        .refclk  (refclk),
        .clk_div8(clk_div8),
        .state   (state),
        .rst_n   (rst_n),
        .reset   (reset),
        .tick    (tick),
        .cycles  (cycles)
    );

    // Count unknown outputs and ticks longer than one logic cycle
    // Icarus 13 reports a concatenation of known bits as unknown, so the
    // outputs are gathered on a wire first.
    assign outputs = {tick, cycles};

    always @(posedge clk_div8 or posedge refclk or negedge rst_n)
        if (watch && $isunknown(outputs))
            unknown_outputs <= unknown_outputs + 1;

    always @(posedge clk_div8) begin
        if (watch && tick === 1'b1 && tick_before === 1'b1)
            long_ticks <= long_ticks + 1;
        tick_before <= tick;
    end

endmodule
