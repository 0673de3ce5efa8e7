// tb_rx_gearbox: self-checking Icarus bench of rtl/rx_gearbox.sv. Ends on "N passed, N failed".
//
// Default: the cases below. Any unknown (x or z) output after reset fails.
//   reset       clk125 and word are 0 while rst_n is low
//   order       bytes b0, b1, b2, ... give words {b1, b0}, {b3, b2}, ... in order (bit order:
//               word[0] is bit 0 of the earlier byte)
//   bit_order   bytes 01 then 80 give word 8001, not 0180 or a bit-reversed 0180 / 8001 swap
//   clock       clk125 has twice ck250's period
//   rereset     a reset in the middle of a run restarts the framing at the next byte
// File mode (the lane): +in=FILE +n=COUNT +out=FILE feeds COUNT hex bytes (x allowed) and writes
// each word after the first complete one, one hex word a line.
`timescale 1ns / 1ps
module tb_rx_gearbox;
    logic        ck250 = 1'b0;
    logic        rst_n = 1'b0;
    logic [7:0]  rxd = 8'h00;
    logic        clk125;
    logic [15:0] word;

    rx_gearbox dut (.ck250(ck250), .rst_n(rst_n), .rxd(rxd), .clk125(clk125), .word(word));

    always #2 ck250 = ~ck250;  // 250 MHz

    int passed = 0, failed = 0;

    task automatic result(input string name, input bit ok, input string why);
        if (ok) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s: %s", name, why);
        end
    endtask

    // unknown outputs after reset: checked on every ck250 falling edge while rst_n is high
    int unknowns = 0;
    always @(negedge ck250)
        if (rst_n === 1'b1 && ($isunknown(word) || $isunknown(clk125))) unknowns++;

    // words seen at each rising clk125 edge
    logic [15:0] seen[$];
    always @(posedge clk125) seen.push_back(word);

    // feed bytes: each byte is set on a falling ck250 edge and taken on the next rising one
    task automatic feed(input logic [7:0] b);
        @(negedge ck250);
        rxd = b;
    endtask

    task automatic do_reset();
        @(negedge ck250);
        rst_n = 1'b0;
        repeat (3) @(negedge ck250);
        rst_n = 1'b1;
    endtask

    function automatic logic [7:0] byte_n(input int n);
        return 8'((n * 37 + 5) ^ (n >> 2));
    endfunction

    // Feed bytes 0..2m-1 after a reset, then check the words seen in order.
    task automatic run_order(input string name, input int m, input int salt);
        logic [15:0] want;
        bit ok = 1;
        string why = "";
        do_reset();
        // the byte present at the first rising edge after reset is byte 0
        rxd = byte_n(salt);
        seen.delete();
        for (int k = 1; k < 2 * m + 4; k++) feed(byte_n(k + salt));
        @(negedge ck250);
        // seen[0] is the reset word at the first clk125 edge; word i follows at seen[i + 1]
        if (seen.size() < m + 1) begin
            ok = 0;
            why = $sformatf("%0d words seen, want at least %0d", seen.size(), m + 1);
        end else begin
            for (int i = 0; i < m; i++) begin
                want = {byte_n(2 * i + 1 + salt), byte_n(2 * i + salt)};
                if (seen[i + 1] !== want) begin
                    ok = 0;
                    why = $sformatf("word %0d is %h, want %h", i, seen[i + 1], want);
                    break;
                end
            end
        end
        result(name, ok, why);
    endtask

    string in_path, out_path;
    int n_in;
    localparam int MAXN = 8192;
    logic [7:0] mem[0:MAXN-1];
    int fo;
    time t_rise[$];

    initial begin
        if ($value$plusargs("in=%s", in_path)) begin
            // ---- file mode (the lane) ----
            if (!$value$plusargs("n=%d", n_in) || !$value$plusargs("out=%s", out_path)) begin
                $display("error: file mode needs +in=FILE +n=COUNT +out=FILE");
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
            do_reset();
            rxd = mem[0];
            seen.delete();
            for (int k = 1; k < n_in; k++) feed(mem[k]);
            feed(8'h00);
            feed(8'h00);
            @(negedge ck250);
            // seen[0] is the reset word; the last word may hold the two padding bytes
            for (int i = 1; i < seen.size() && 2 * i <= n_in; i++) $fdisplay(fo, "%h", seen[i]);
            $fclose(fo);
            $display("%0d bytes in, %0d words out", n_in, (seen.size() - 1 < n_in / 2) ? seen.size() - 1 : n_in / 2);
            $finish;
        end

        // ---- self-checking cases ----
        repeat (2) @(negedge ck250);
        result("reset", clk125 === 1'b0 && word === 16'h0000,
               $sformatf("clk125 %b word %h in reset", clk125, word));
        rst_n = 1'b1;
        run_order("order", 40, 0);

        // bit order: 01 then 80 -> 8001
        do_reset();
        rxd = 8'h01;
        seen.delete();
        feed(8'h80);
        feed(8'h00);
        feed(8'h00);
        feed(8'h00);
        @(negedge ck250);
        result("bit_order", seen.size() >= 2 && seen[1] === 16'h8001,
               $sformatf("word %h, want 8001", seen.size() >= 2 ? seen[1] : 16'hxxxx));

        // clk125 period
        t_rise.delete();
        repeat (3) begin
            @(posedge clk125);
            t_rise.push_back($time);
        end
        result("clock", (t_rise[1] - t_rise[0]) == 8 && (t_rise[2] - t_rise[1]) == 8,
               $sformatf("clk125 period %0d ns, want 8", t_rise[1] - t_rise[0]));

        run_order("rereset", 20, 7);

        result("no_unknown", unknowns == 0, $sformatf("%0d unknown outputs after reset", unknowns));
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "%0d case(s) failed", failed);
        $finish;
    end
endmodule
