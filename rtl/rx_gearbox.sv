// =============================================================================================
// rx_gearbox.sv           8:16 gearbox, clk125 gate, reset release
// =============================================================================================
module rx_gearbox (
    input  logic        ck250,
    input  logic        rst_n,
    input  logic [7:0]  rxd,
    output logic        clk125,
    output logic        clk125_open,
    output logic        rst_sync_n,
    output logic [15:0] word
);
    // reset release
    // Asserted at once, released two ck250 edges later, so that ph and every clk125 flop leave
    // reset clear of a ck250 edge.
    logic [1:0] release_chain;

    always_ff @(posedge ck250 or negedge rst_n)
        if (!rst_n) release_chain <= 2'b00;
        else        release_chain <= {release_chain[0], 1'b1};

    assign rst_sync_n = release_chain[1];

    // framing
    // rxd[0] is the earliest bit of a byte, word[7:0] the earlier byte. The first byte after
    // reset is the low byte of the first word.
    logic       ph;
    logic [7:0] early;

    always_ff @(posedge ck250 or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            ph    <= 1'b0;
            early <= 8'h00;
            word  <= 16'h0000;
        end else begin
            ph <= ~ph;
            if (!ph) early <= rxd;
            else     word  <= {rxd, early};
        end
    end

    // clk125
    // ck250 passes on the edges where ph rises, so word changes half a clk125 period from each
    // clk125 edge. The gates stay shut in reset. clk125_open opens the logic's own gates, one for
    // each block, on the same edges.
    assign clk125_open = !ph && rst_sync_n;

    rx_clock_gate clock_gate (.clk(ck250), .enable(clk125_open), .gated(clk125));
endmodule
