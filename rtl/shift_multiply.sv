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

    // Add the multiplicand for two multiplier bits a cycle, low bits first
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
                product   <= product + (remaining[0] ? addend : '0) + (remaining[1] ? addend << 1 : '0);
                addend    <= addend << 2;
                remaining <= remaining >> 2;
                if (remaining[B_WIDTH-1:2] == '0) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end

endmodule
