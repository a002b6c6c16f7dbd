// Sequential shift-subtract divider

module shift_divide #(
    parameter int NUM_WIDTH = 24,
    parameter int DEN_WIDTH = 14
) (
    input  logic                 clk,
    input  logic                 reset,
    input  logic                 start,
    input  logic [NUM_WIDTH-1:0] numerator,
    input  logic [DEN_WIDTH-1:0] denominator,
    input  logic [3:0]           bits,
    output logic                 done,
    output logic [NUM_WIDTH-1:0] quotient
);

    // The caller keeps numerator below denominator * 2^bits, so the quotient
    // has bits bits and one subtraction a cycle settles each of them.
    localparam int WIDE = NUM_WIDTH + 16;

    logic [NUM_WIDTH-1:0] remainder;
    logic [WIDE-1:0]      shifted;
    logic [3:0]           left;
    logic                 busy;
    logic                 fits;

    // Compare against the divisor at the current bit
    assign fits = WIDE'(remainder) >= shifted;

    always_ff @(posedge clk)
        if (reset) begin
            busy      <= 1'b0;
            done      <= 1'b0;
            left      <= 4'd0;
            remainder <= '0;
            shifted   <= '0;
            quotient  <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy      <= bits != 4'd0;
                done      <= bits == 4'd0;
                left      <= bits;
                remainder <= numerator;
                shifted   <= WIDE'(denominator) << (bits - 4'd1);
                quotient  <= '0;
            end else if (busy) begin
                if (fits)
                    remainder <= remainder - NUM_WIDTH'(shifted);
                quotient <= {quotient[NUM_WIDTH-2:0], fits};
                shifted  <= shifted >> 1;
                left     <= left - 4'd1;
                if (left == 4'd1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end

endmodule
