// =============================================================================================
// tb_rx_words.sv          the lane's bytes through the gearbox and PRBS7 checker
// =============================================================================================
// +in=FILE +n=COUNT +out=FILE: COUNT hex bytes in (x allowed), each word after the first complete
// one out, and a last line "checker: locked|unlocked errors N bits M". An unknown bit after lock
// counts as an error.
`timescale 1ns / 1ps
module tb_rx_words;
    logic        ck250 = 1'b0;
    logic        rst_n = 1'b1;
    logic [7:0]  rxd = 8'h00;
    logic        clk125;
    logic        rst_sync_n;
    logic [15:0] word;
    logic        locked, inverted, transitions_seen;
    logic [15:0] reference, reference_prev;
    logic [31:0] errors, bits;
    logic [7:0]  slips;
    logic        acquire, count;

    rx_gearbox gearbox (
        .ck250(ck250), .rst_n(rst_n), .rxd(rxd), .clk125(clk125), .rst_sync_n(rst_sync_n),
        .word(word)
    );

    // a word with an unknown bit goes in as 0; its unknown bits are counted apart
    logic [15:0] checked;
    always_comb checked = $isunknown(word) ? 16'h0000 : word;

    assign acquire = !locked;
    assign count   = locked;

    rx_prbs7_chk prbs_check (
        .clk(clk125), .rst_n(rst_sync_n), .clear(1'b0), .acquire(acquire), .count(count),
        .count_clear(1'b0), .w(checked), .locked(locked), .inverted(inverted),
        .transitions_seen(transitions_seen), .reference(reference), .reference_prev(reference_prev),
        .errors(errors), .bits(bits), .slips(slips)
    );

    always #2 ck250 = ~ck250;

    string in_path, out_path;
    int n_in;
    localparam int MAXN = 8192;
    logic [7:0] mem[0:MAXN-1];
    int fo;

    // unknown bits after lock
    int unknown_bits = 0;
    always @(posedge clk125)
        if (locked)
            for (int k = 0; k < 16; k++)
                if ($isunknown(word[k])) unknown_bits++;

    logic [15:0] seen[$];
    always @(posedge clk125) seen.push_back(word);

    // counts as they stand once the last word of real bytes is checked (seen[0] is the reset word)
    longint final_errors = -1, final_bits = -1;
    always @(negedge clk125)
        if (seen.size() - 1 == n_in / 2) begin
            final_errors = errors + unknown_bits;
            final_bits   = bits;
        end


    initial begin
        if (!$value$plusargs("in=%s", in_path) || !$value$plusargs("n=%d", n_in)
            || !$value$plusargs("out=%s", out_path)) begin
            $display("error: needs +in=FILE +n=COUNT +out=FILE");
            $fatal(1, "bad arguments");
        end
        if (n_in < 2 || n_in > MAXN) begin
            $display("error: +n=%0d is not in 2..%0d", n_in, MAXN);
            $fatal(1, "bad arguments");
        end
        $readmemh(in_path, mem, 0, n_in - 1);
        fo = $fopen(out_path, "w");
        if (fo == 0) begin
            $display("error: cannot write %s", out_path);
            $fatal(1, "bad arguments");
        end

        // reset, then one byte a ck250 period, set on the falling edge
        @(negedge ck250);
        rst_n = 1'b0;
        repeat (3) @(negedge ck250);
        rst_n = 1'b1;
        wait (rst_sync_n === 1'b1);
        @(negedge ck250);
        seen.delete();
        rxd = mem[0];
        for (int k = 1; k < n_in; k++) begin
            @(negedge ck250);
            rxd = mem[k];
        end
        repeat (2) begin
            @(negedge ck250);
            rxd = 8'h00;
        end
        @(negedge ck250);

        // seen[0] is the reset word; the last word may hold the two padding bytes
        for (int i = 1; i < seen.size() && 2 * i <= n_in; i++) $fdisplay(fo, "%h", seen[i]);
        $fclose(fo);
        $display("checker: %s errors %0d bits %0d", locked ? "locked" : "unlocked",
                 final_errors, final_bits);
        $finish;
    end
endmodule
