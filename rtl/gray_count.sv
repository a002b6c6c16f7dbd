// Gray count of clk_div8 rising edges

module gray_count #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] rise,
    output logic [WIDTH-1:0] fall
);

    logic [WIDTH-1:0] binary, binary_next;

    assign binary_next = binary + 1'b1;

    // Count rising edges from the reset release
    // Each Gray flop changes only when its own bit does, so one wire moves
    // per edge and a sample from another clock reads the old or the new count.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            binary <= '0;
            rise   <= '0;
        end else begin
            binary <= binary_next;
            rise   <= binary_next ^ (binary_next >> 1);
        end

    // Copy on the falling edge
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            fall <= '0;
        else
            fall <= rise;

endmodule
