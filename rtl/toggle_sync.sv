// Toggle synchroniser with edge detect

module toggle_sync (
    input  logic clk,
    input  logic rst_n,
    input  logic toggle,
    output logic event_pulse
);

    logic meta, stable, last;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            meta   <= 1'b0;
            stable <= 1'b0;
            last   <= 1'b0;
        end else begin
            meta   <= toggle;
            stable <= meta;
            last   <= stable;
        end

    assign event_pulse = stable ^ last;

endmodule
