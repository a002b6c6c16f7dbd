// Ratio qualification

module ratio_qual (
    input  logic       clk,
    input  logic       reset,
    input  logic [4:0] ratio,
    output logic [4:0] ratio_n,
    output logic [4:0] ratio_next,
    output logic       ratio_bad,
    output logic       step,
    output logic       up,
    output logic       jump
);

    logic [4:0] meta, sampled, previous;
    logic [1:0] same;
    logic       stable, good, one_step;

    function automatic logic ratio_ok(input logic [4:0] n);
        return n >= 5'd10 && n <= 5'd16;
    endfunction

    // Take the ratio once four samples in a row agree
    // The bits may cross the clock edge at different times, so a changing
    // value can read as any mix for a cycle or two before it settles.
    assign stable   = same >= 2'd2 && sampled == previous;
    assign good     = ratio_ok(sampled);
    assign one_step = sampled == ratio_n + 5'd1 || sampled + 5'd1 == ratio_n;

    // Show the ratio that the next edge takes, so the divider word can leave with it
    assign ratio_next = stable && good ? sampled : ratio_n;

    always_ff @(posedge clk) begin
        meta     <= ratio;
        sampled  <= meta;
        previous <= sampled;
        if (reset) begin
            same      <= 2'd0;
            ratio_n   <= ratio_ok(ratio) ? ratio : 5'd16;
            ratio_bad <= !ratio_ok(ratio);
            step      <= 1'b0;
            up        <= 1'b0;
            jump      <= 1'b0;
        end else begin
            same <= sampled != previous ? 2'd0 : same == 2'd3 ? 2'd3 : same + 2'd1;
            step <= 1'b0;
            jump <= 1'b0;
            if (stable) begin
                ratio_bad <= !good;
                if (good && sampled != ratio_n) begin
                    ratio_n <= sampled;
                    step    <= one_step;
                    jump    <= !one_step;
                    up      <= sampled > ratio_n;
                end
            end
        end
    end

endmodule
