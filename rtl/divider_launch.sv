// Divider code launch from the fb domain

module divider_launch (
    input  logic       clk,
    input  logic       fb,
    input  logic       rst_n,
    input  logic       reset,
    input  logic [6:0] start_code,
    input  logic [6:0] code,
    output logic [6:0] divider
);

    logic       offer, request, busy, sent;
    logic       take, hold, acknowledge, acknowledged;
    logic [6:0] word, launched;

    // Offer a changed code once the last one is acknowledged
    // The first word after reset is offered even when it equals the start
    // code, because its arrival ends the hold on the start code.
    assign offer = !reset && !busy && (!sent || word != code);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            request <= 1'b0;
            busy    <= 1'b0;
            sent    <= 1'b0;
        end else if (offer) begin
            request <= !request;
            busy    <= 1'b1;
            sent    <= 1'b1;
        end else if (acknowledged) begin
            busy <= 1'b0;
        end

    // Hold the word until the fb domain acknowledges it
    always_ff @(posedge clk)
        if (offer)
            word <= code;

    // Bring the request into the fb domain
    toggle_sync request_sync (
        .clk        (fb),
        .rst_n      (rst_n),
        .toggle     (request),
        .event_pulse(take)
    );

    // Launch the word and acknowledge it on the falling edge
    // fb falls one prescaler cycle (three ring cycles) after the reload, so
    // P and S settle far from the counter's sampling edge on either side.
    // take comes from the rising edge before, a half-cycle path of at least
    // 680 ps at 4.4 GHz, which saves an fb period of relock slip.
    always_ff @(negedge fb or negedge rst_n)
        if (!rst_n) begin
            hold        <= 1'b1;
            acknowledge <= 1'b0;
        end else if (take) begin
            hold        <= 1'b0;
            acknowledge <= !acknowledge;
        end

    always_ff @(negedge fb)
        if (take)
            launched <= word;

    toggle_sync acknowledge_sync (
        .clk        (clk),
        .rst_n      (rst_n),
        .toggle     (acknowledge),
        .event_pulse(acknowledged)
    );

    // Show the start code from reset until the first word is launched
    assign divider = hold ? start_code : launched;

endmodule
