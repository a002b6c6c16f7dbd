// Reset synchroniser

module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic reset
);

    logic [1:0] release_chain;

    // Assert at once, release on the second clock edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            release_chain <= 2'b00;
        else
            release_chain <= {release_chain[0], 1'b1};

    assign reset = !release_chain[1];

endmodule
