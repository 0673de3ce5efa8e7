// =============================================================================================
// rx_gearbox.sv           8:16 gearbox, clk125 gate, reset release
// =============================================================================================
module rx_gearbox (
    input  logic        ck250,
    input  logic        rst_n,
    input  logic [7:0]  rxd,
    output logic        clk125,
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
    // clk125 edge. The gate stays shut in reset. Its enable comes straight from a flop of its
    // own, gate_open, which toggles against ph once the reset is released: the gearbox's flops are
    // balanced against the leaves behind the gate, so their clock comes over 2 ns after the
    // gate's at the slow corner, and the enable has no time for logic. running copies
    // release_chain[1], so that no signal is both a reset and data (synthesis merges the two).
    logic running;
    logic gate_open;

    always_ff @(posedge ck250 or negedge rst_n)
        if (!rst_n) begin
            running   <= 1'b0;
            gate_open <= 1'b0;
        end else begin
            running   <= release_chain[0];
            gate_open <= running ? !gate_open : release_chain[0];
        end

    rx_clock_gate clock_gate (.clk(ck250), .enable(gate_open), .gated(clk125));
endmodule
