// rx_gearbox: the 8:16 stage of the Luavel receiver. rxd[7:0] arrives at ck250 (the analog
// divider's 250 MHz clock, rising mid-way through each byte's stable 4 ns); word[15:0] leaves at
// clk125 = ck250 / 2, made here by the flop `ph` (the flow declares clk125 as a generated clock on
// a kit clock buffer that it places after that flop).
//
// Bit order (fixed; the lane's word compare and tb_rx_gearbox check it):
//   rxd[0] is the earliest bit of a byte and rxd[7] the latest (the lane wires rx_demux4 so);
//   word[7:0] is the earlier byte and word[15:8] the later, so word[0] is the earliest bit of the
//   word and word[15] the latest.
// Framing: after reset the first byte taken (at the first ck250 edge with rst_n high) is the low
// byte of the first word. A word changes on the ck250 edge where clk125 falls, so it is stable
// for a whole clk125 period around each rising clk125 edge.
// Reset (rst_n low, asynchronous): clk125 = 0, word = 0.
module rx_gearbox (
    input  logic        ck250,
    input  logic        rst_n,
    input  logic [7:0]  rxd,
    output logic        clk125,
    output logic [15:0] word
);
    logic       ph;     // clk125: 0 -> 1 on the edge that takes the low byte
    logic [7:0] early;  // the earlier byte of the word being assembled

    always_ff @(posedge ck250 or negedge rst_n) begin
        if (!rst_n) begin
            ph    <= 1'b0;
            early <= 8'h00;
            word  <= 16'h0000;
        end else begin
            ph <= ~ph;
            if (!ph) early <= rxd;             // clk125 rises: low byte
            else     word  <= {rxd, early};    // clk125 falls: high byte, word complete
        end
    end

    assign clk125 = ph;
endmodule
