// Sequential shift-add multiplier

module shift_multiply #(
    parameter int A_WIDTH = 14,
    parameter int B_WIDTH = 12
) (
    input  logic                       clk,
    input  logic                       reset,
    input  logic                       start,
    input  logic [A_WIDTH-1:0]         multiplicand,
    input  logic [B_WIDTH-1:0]         multiplier,
    output logic                       busy,
    output logic                       done,
    output logic [A_WIDTH+B_WIDTH-1:0] product
);

    logic [A_WIDTH+B_WIDTH-1:0] addend;
    logic [B_WIDTH-1:0]         remaining;

    // Add the multiplicand for each multiplier bit, low bit first
    always_ff @(posedge clk)
        if (reset) begin
            busy      <= 1'b0;
            done      <= 1'b0;
            product   <= '0;
            addend    <= '0;
            remaining <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy      <= 1'b1;
                product   <= '0;
                addend    <= {{B_WIDTH{1'b0}}, multiplicand};
                remaining <= multiplier;
            end else if (busy) begin
                if (remaining[0])
                    product <= product + addend;
                addend    <= addend << 1;
                remaining <= remaining >> 1;
                if (remaining[B_WIDTH-1:1] == '0) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end

endmodule
