// =============================================================================================
// rx_clock_gate.sv        latch-based clock gate on ck250
// =============================================================================================
module rx_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);
`ifdef SYNTHESIS
    // The kit's integrated gate, so that the tree builder and the timer see a clock-gating cell.
    sky130_fd_sc_hd__dlclkp_4 gate (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
    logic open;

    always_latch
        if (!clk) open = enable;

    assign gated = clk & open;
`endif
endmodule
