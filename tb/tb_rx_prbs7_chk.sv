// =============================================================================================
// tb_rx_prbs7_chk.sv      lock, reference and counts of the PRBS7 checker
// =============================================================================================
`timescale 1ns / 1ps
module tb_rx_prbs7_chk;
    logic        clk         = 1'b0;
    logic        rst_n       = 1'b1;
    logic        clear       = 1'b0;
    logic        acquire     = 1'b0;
    logic        count       = 1'b0;
    logic        count_clear = 1'b0;
    logic [15:0] w           = 16'h0000;

    logic        locked;
    logic        transitions_seen;
    logic [15:0] reference;
    logic [15:0] reference_prev;
    logic [31:0] errors;
    logic [31:0] bits;

    rx_prbs7_chk dut (.*);

    always #4 clk = ~clk;

    int passed = 0;
    int failed = 0;

    task automatic result(input string name, input bit ok, input string why);
        if (ok) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s: %s", name, why);
        end
    endtask

    // =========================================================================================
    // words
    // =========================================================================================
    // The lane's PRBS7 (seed 0x7F, new bit = s[6] ^ s[5] shifted in at the bottom) runs on
    // every cycle, one word each falling edge, whatever the checker is shown.
    typedef enum { PRBS, CONSTANT, INVERTED } source_t;

    source_t     source        = CONSTANT;
    logic [15:0] constant_word = 16'h0000;
    int          flip_word     = -1;
    int          words         = 0;
    logic [6:0]  prbs          = 7'h7F;
    logic [15:0] last_w        = 16'h0000;

    always @(negedge clk) begin
        logic [15:0] v;
        for (int k = 0; k < 16; k++) begin
            v[k] = prbs[6] ^ prbs[5];
            prbs = {prbs[5:0], v[k]};
        end
        last_w = w;
        case (source)
            PRBS:     w = v;
            INVERTED: w = ~v;
            default:  w = constant_word;
        endcase
        if (words == flip_word)
            w[7] = !w[7];
        words++;
    end

    task automatic restart(input source_t kind, input logic [15:0] value);
        @(negedge clk);
        source        = kind;
        constant_word = value;
        clear         = 1'b1;
        acquire       = 1'b0;
        count         = 1'b0;
        @(negedge clk);
        clear   = 1'b0;
        acquire = 1'b1;
    endtask

    task automatic clear_counts();
        @(negedge clk);
        count_clear = 1'b1;
        @(negedge clk);
        count_clear = 1'b0;
    endtask

    // =========================================================================================
    // cases
    // =========================================================================================
    initial begin
        int lock_words;
        int mismatches;

        #1 rst_n = 1'b0;
        #10 rst_n = 1'b1;

        // --- PRBS7 after garbage locks within a few words and the reference follows the data
        restart(CONSTANT, 16'hDEAD);
        @(negedge clk);
        source     = PRBS;
        lock_words = -1;
        for (int n = 1; n <= 20; n++) begin
            @(negedge clk);
            if (locked && lock_words < 0) lock_words = n;
        end
        result("PRBS7 locks within 4 words", lock_words > 0 && lock_words <= 4,
               $sformatf("locked after %0d words", lock_words));

        mismatches = 0;
        for (int n = 0; n < 50; n++) begin
            @(negedge clk);
            #1;
            if (reference !== w || reference_prev !== {w[14:0], last_w[15]}) mismatches++;
        end
        result("reference equals the word and its previous bits", mismatches == 0,
               $sformatf("%0d mismatches in 50 words", mismatches));

        // --- counts in data mode: one inverted bit is one error
        acquire = 1'b0;
        count   = 1'b1;
        clear_counts();
        flip_word = words + 40;
        repeat (100) @(negedge clk);
        count = 1'b0;
        @(negedge clk);   // the counts lag the word by a cycle
        result("one bit error counts once", errors == 1, $sformatf("%0d errors", errors));
        result("bits count 16 a word", bits == 16 * 100, $sformatf("%0d bits", bits));

        // --- the lock holds through forced (non-PRBS) words
        source = CONSTANT;
        repeat (30) @(negedge clk);
        source = PRBS;
        count  = 1'b1;
        clear_counts();
        repeat (20) @(negedge clk);
        count = 1'b0;
        result("the reference free-runs without re-seeding", locked && errors == 0,
               $sformatf("locked %b, %0d errors", locked, errors));

        // --- idle and stuck inputs never lock
        restart(CONSTANT, 16'h0000);
        repeat (200) @(negedge clk);
        result("all zeros never lock and see no transitions", !locked && !transitions_seen,
               $sformatf("locked %b transitions %b", locked, transitions_seen));

        restart(CONSTANT, 16'hFFFF);
        repeat (200) @(negedge clk);
        result("all ones never lock and see no transitions", !locked && !transitions_seen,
               $sformatf("locked %b transitions %b", locked, transitions_seen));

        restart(CONSTANT, 16'h5555);
        repeat (200) @(negedge clk);
        result("a clock pattern never locks but has transitions", !locked && transitions_seen,
               $sformatf("locked %b transitions %b", locked, transitions_seen));

        restart(CONSTANT, 16'h0001);
        repeat (200) @(negedge clk);
        result("two transitions a word are too few", !locked && !transitions_seen,
               $sformatf("locked %b transitions %b", locked, transitions_seen));

        restart(INVERTED, 16'h0000);
        repeat (200) @(negedge clk);
        result("inverted PRBS7 never locks", !locked && transitions_seen,
               $sformatf("locked %b transitions %b", locked, transitions_seen));

        // --- saturation, from counts placed near the top
        restart(PRBS, 16'h0000);
        repeat (10) @(negedge clk);
        acquire = 1'b0;
        source  = INVERTED;
        count   = 1'b1;
        dut.errors = 32'hFFFF_FFC0;
        dut.bits   = 32'hFFFF_FFC0;
        repeat (6) @(negedge clk);
        count = 1'b0;
        result("counters saturate", errors == 32'hFFFF_FFFF && bits == 32'hFFFF_FFFF,
               $sformatf("errors %h bits %h", errors, bits));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "tb_rx_prbs7_chk: %0d failed", failed);
        $finish;
    end
endmodule
