// Frequency monitor

module freq_monitor (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       reset,
    input  logic       loaded,
    input  logic [9:0] edges,
    input  logic [2:0] mon_win,
    input  logic [9:0] mon_min,
    input  logic [9:0] mon_max,
    output logic [9:0] mon_count,
    output logic       mon_flag
);

    // Codes above 4 would let a 5.5 GHz ring wrap the 10-bit reading.
    localparam logic [2:0] LARGEST_CODE = 3'd4;

    logic [2:0] code;
    logic [6:0] captures, remaining;
    logic [9:0] opened, reading;
    logic       primed, closing;

    // Four captures a 16-cycle window
    assign code     = mon_win > LARGEST_CODE ? LARGEST_CODE : mon_win;
    assign captures = 7'd4 << code;

    // Count edges since the window opened
    // The edge counts wrap at 1024, so the difference is exact up to 1023.
    assign reading = edges - opened;
    assign closing = primed && remaining == 7'd1;

    // Open a window on the first capture after reset and on every close
    // The code is taken as each window opens, so a change to mon_win never
    // shortens the window under way.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            primed    <= 1'b0;
            remaining <= 7'd0;
            opened    <= '0;
        end else if (reset) begin
            primed    <= 1'b0;
            remaining <= 7'd0;
        end else if (loaded) begin
            primed <= 1'b1;
            if (!primed || closing) begin
                opened    <= edges;
                remaining <= captures;
            end else begin
                remaining <= remaining - 7'd1;
            end
        end

    // Hold the reading and its flag until the next close
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            mon_count <= '0;
            mon_flag  <= 1'b0;
        end else if (!reset && loaded && closing) begin
            mon_count <= reading;
            mon_flag  <= reading < mon_min || reading > mon_max;
        end

endmodule
