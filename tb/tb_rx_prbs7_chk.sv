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
    logic        inverted;
    logic        transitions_seen;
    logic [15:0] reference;
    logic [15:0] reference_prev;
    logic [31:0] errors;
    logic [31:0] bits;
    logic [7:0]  slips;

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
    // every cycle, one word each falling edge, whatever the checker is shown. Events are set by
    // word number, so that they never race the clock: a slip ahead of word slip_word (+1 drops a
    // bit, -1 repeats the last one), burst_mask on burst_words words from burst_word, and random
    // errors at error_ppm from word random_from to random_to. Every inverted bit is counted in
    // injected.
    typedef enum { PRBS, CONSTANT, INVERTED, PRBS15 } source_t;

    source_t     source        = CONSTANT;
    logic [15:0] constant_word = 16'h0000;
    int          flip_word     = -1;
    int          slip_word     = -1;
    int          slip          = 0;
    int          burst_word    = -1;
    int          burst_words   = 0;
    logic [15:0] burst_mask    = 16'h0000;
    int          random_from   = -1;
    int          random_to     = -1;
    int          error_ppm     = 0;
    int          injected      = 0;
    int          seed          = 1;
    int          words         = 0;
    logic [6:0]  prbs          = 7'h7F;
    logic [14:0] prbs15        = 15'h7FFF;
    logic        last_bit      = 1'b1;
    logic [15:0] last_w        = 16'h0000;

    always @(negedge clk) begin
        logic [15:0] v;
        logic [15:0] u;
        logic [15:0] errors_in;

        if (words == slip_word && slip > 0)
            prbs = {prbs[5:0], prbs[6] ^ prbs[5]};
        for (int k = 0; k < 16; k++) begin
            if (k == 0 && words == slip_word && slip < 0) begin
                v[k] = last_bit;
            end else begin
                v[k] = prbs[6] ^ prbs[5];
                prbs = {prbs[5:0], v[k]};
            end
            u[k]   = prbs15[14] ^ prbs15[13];
            prbs15 = {prbs15[13:0], u[k]};
        end
        last_bit = v[15];

        errors_in = 16'h0000;
        if (words == flip_word)
            errors_in[7] = 1'b1;
        if (words >= burst_word && words < burst_word + burst_words)
            errors_in = errors_in | burst_mask;
        if (words >= random_from && words < random_to)
            for (int k = 0; k < 16; k++)
                if ($dist_uniform(seed, 0, 999999) < error_ppm) errors_in[k] = 1'b1;
        for (int k = 0; k < 16; k++)
            injected += errors_in[k];

        last_w = w;
        case (source)
            PRBS:     w = v ^ errors_in;
            INVERTED: w = ~v ^ errors_in;
            PRBS15:   w = u;
            default:  w = constant_word;
        endcase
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

    // A count that moves while the lock is off (other than a clear to 0) is counted here.
    int          grew_unlocked  = 0;
    logic        was_locked     = 1'b0;
    logic [31:0] errors_before  = 32'd0;
    logic [31:0] bits_before    = 32'd0;

    always @(negedge clk) begin
        if (!was_locked && (errors != errors_before || bits != bits_before)
            && !(errors == 32'd0 && bits == 32'd0))
            grew_unlocked++;
        was_locked    = locked;
        errors_before = errors;
        bits_before   = bits;
    end

    // The generator's PRBS7 state n bits on.
    function automatic logic [6:0] advance(input logic [6:0] state, input int n);
        for (int i = 0; i < n; i++)
            state = {state[5:0], state[6] ^ state[5]};
        return state;
    endfunction

    // Lock on the source, then count in data mode from cleared counters.
    task automatic lock_and_count(input source_t kind);
        restart(kind, 16'h0000);
        repeat (10) @(negedge clk);
        acquire = 1'b0;
        count   = 1'b1;
        clear_counts();
        repeat (4) @(negedge clk);
        #1;
    endtask

    // A slip ahead of the word `ahead` words on. Returns the words from the slipped word to the
    // lock held again (-1 if not within 40), and whether the lock was lost on the way.
    task automatic slip_and_relock(input int kind, input int ahead, output int relock,
                                   output bit lost);
        int at;
        at        = words + ahead;
        slip      = kind;
        slip_word = at;
        relock    = -1;
        lost      = 1'b0;
        while (words <= at) begin
            @(negedge clk);
            #1;
        end
        for (int n = 0; n < 40 && relock < 0; n++) begin
            @(negedge clk);
            #1;
            if (!locked) lost = 1'b1;
            else if (lost) relock = words - 1 - at;
        end
    endtask

    // =========================================================================================
    // cases
    // =========================================================================================
    // Words from the slipped word to the first word compared with the new reference: 4 words
    // running with more than 4 wrong bits fall within the first 8 after a slip, then one word
    // to drop the lock and one to re-seed.
    localparam int RELOCK_WORDS = 10;

    initial begin
        int lock_words;
        int mismatches;
        int relock;
        int worst;
        int unlocked;
        int errors_then;
        int bits_then;
        int injected_then;
        int slips_then;
        int ahead;
        int slip_from;
        int error_ppm_list[2] = '{1000, 10000};
        int slip_errors;
        int slip_sum;
        bit lost;
        bit all_ok;
        logic [127:0] used;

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
        result("PRBS7 locks within 4 words, not inverted", lock_words > 0 && lock_words <= 4
               && !inverted, $sformatf("locked after %0d words, inverted %b", lock_words, inverted));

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

        // --- idle, stuck and foreign inputs never lock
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

        restart(PRBS15, 16'h0000);
        repeat (2000) @(negedge clk);
        result("PRBS15 never locks", !locked && transitions_seen,
               $sformatf("locked %b transitions %b", locked, transitions_seen));

        // --- inverted PRBS7 (a swapped pair) locks with the flag and counts no error
        restart(INVERTED, 16'h0000);
        lock_words = -1;
        for (int n = 1; n <= 20; n++) begin
            @(negedge clk);
            if (locked && lock_words < 0) lock_words = n;
        end
        result("inverted PRBS7 locks within 4 words with the flag set",
               lock_words > 0 && lock_words <= 4 && inverted,
               $sformatf("locked after %0d words, inverted %b", lock_words, inverted));

        mismatches = 0;
        for (int n = 0; n < 50; n++) begin
            @(negedge clk);
            #1;
            if (reference !== w || reference_prev !== {w[14:0], last_w[15]}) mismatches++;
        end
        result("inverted: the reference equals the received word", mismatches == 0,
               $sformatf("%0d mismatches in 50 words", mismatches));

        acquire = 1'b0;
        count   = 1'b1;
        clear_counts();
        repeat (1000) @(negedge clk);
        result("inverted: no error in 1000 words", locked && inverted && errors == 0
               && bits == 16 * 999, $sformatf("locked %b inverted %b errors %0d bits %0d",
               locked, inverted, errors, bits));

        clear_counts();
        flip_word = words + 20;
        repeat (100) @(negedge clk);
        result("inverted: one bit error counts once", errors == 1, $sformatf("%0d errors", errors));

        // --- a slip in data mode: the lock is dropped and taken again, once per slip
        // Each slip is placed at a PRBS7 state not yet used for its direction, so that the
        // slipped word starts at each of the 127 positions once.
        lock_and_count(PRBS);
        worst       = 0;
        slip_errors = 0;
        slip_sum    = 0;
        all_ok      = 1'b1;
        for (int kind = -1; kind <= 1; kind += 2) begin
            used = '0;
            for (int n = 0; n < 127; n++) begin
                slips_then = slips;
                slip_from  = errors;
                ahead      = 3;
                while (used[advance(prbs, 16 * ahead)])
                    ahead++;
                used[advance(prbs, 16 * ahead)] = 1'b1;
                slip_and_relock(kind, ahead, relock, lost);
                repeat (8) @(negedge clk);
                errors_then = errors;
                bits_then   = bits;
                mismatches  = 0;
                for (int m = 0; m < 100; m++) begin
                    @(negedge clk);
                    #1;
                    if (reference !== w) mismatches++;
                end
                if (relock < 0 || !lost || slips != slips_then + 1 || errors != errors_then
                    || bits != bits_then + 16 * 100 || mismatches != 0) begin
                    if (all_ok)
                        $display("  slip %0d, step %0d: relock %0d lost %b slips %0d errors %0d -> %0d bits %0d -> %0d mismatches %0d",
                                 kind, n, relock, lost, slips, errors_then, errors, bits_then,
                                 bits, mismatches);
                    all_ok = 1'b0;
                end
                if (relock > worst) worst = relock;
                if (errors_then - slip_from > slip_errors) slip_errors = errors_then - slip_from;
                slip_sum += errors_then - slip_from;
            end
            all_ok = all_ok && used[127:1] == '1;
        end
        $display("  slip to lock again: worst %0d words; errors a slip: mean %0.1f, worst %0d",
                 worst, slip_sum / 254.0, slip_errors);
        result($sformatf("a slip at each of 127 positions, dropped or repeated bit, re-locks within %0d words",
                         RELOCK_WORDS), all_ok && worst <= RELOCK_WORDS,
               $sformatf("worst %0d words", worst));
        result("each slip is counted once and the error count stops growing", all_ok
               && slips == 8'd254, $sformatf("%0d slips", slips));

        lock_and_count(INVERTED);
        slip_and_relock(1, 3, relock, lost);
        repeat (20) @(negedge clk);
        errors_then = errors;
        repeat (100) @(negedge clk);
        result("inverted: a slip re-locks inverted", lost && relock >= 0 && relock <= RELOCK_WORDS
               && locked && inverted && slips == 1 && errors == errors_then,
               $sformatf("lost %b after %0d words inverted %b slips %0d errors %0d -> %0d", lost,
                         relock, inverted, slips, errors_then, errors));

        // --- errors short of the rule keep the lock and are counted exactly
        lock_and_count(PRBS);
        burst_mask  = 16'hFFFF;
        burst_words = 3;
        burst_word  = words + 5;
        unlocked    = 0;
        repeat (40) begin
            @(negedge clk);
            if (!locked) unlocked++;
        end
        result("a burst of 3 words all wrong keeps the lock", unlocked == 0 && errors == 48
               && slips == 0, $sformatf("%0d words unlocked, %0d errors, %0d slips", unlocked,
               errors, slips));

        clear_counts();
        burst_mask  = 16'h000F;
        burst_words = 40;
        burst_word  = words + 5;
        unlocked    = 0;
        repeat (60) begin
            @(negedge clk);
            if (!locked) unlocked++;
        end
        result("40 words of 4 wrong bits keep the lock", unlocked == 0 && errors == 160
               && slips == 0, $sformatf("%0d words unlocked, %0d errors, %0d slips", unlocked,
               errors, slips));

        clear_counts();
        burst_mask  = 16'h001F;
        burst_words = 3;
        burst_word  = words + 5;
        repeat (30) @(negedge clk);
        burst_words = 4;
        burst_word  = words + 5;
        repeat (30) @(negedge clk);
        result("3 words of 5 wrong bits keep the lock and 4 drop it", locked && slips == 1
               && errors == 35, $sformatf("locked %b, %0d slips, %0d errors", locked, slips,
               errors));

        foreach (error_ppm_list[i]) begin
            lock_and_count(PRBS);
            error_ppm     = error_ppm_list[i];
            injected_then = injected;
            random_from   = words + 5;
            random_to     = random_from + 20000;
            unlocked      = 0;
            repeat (20010) begin
                @(negedge clk);
                if (!locked) unlocked++;
            end
            result($sformatf("random errors at %0d ppm keep the lock and are counted exactly",
                             error_ppm), unlocked == 0 && slips == 0
                   && errors == injected - injected_then && errors > 0,
                   $sformatf("%0d words unlocked, %0d slips, %0d errors of %0d", unlocked,
                             slips, errors, injected - injected_then));
            error_ppm = 0;
        end

        // --- outside data-mode counting a slip is not acted on
        lock_and_count(PRBS);
        count = 1'b0;
        repeat (3) @(negedge clk);
        slip_and_relock(1, 3, relock, lost);
        repeat (20) @(negedge clk);
        #1;
        result("a slip while not counting keeps the lock and the old reference",
               !lost && locked && slips == 0 && reference !== w,
               $sformatf("lost %b locked %b slips %0d", lost, locked, slips));
        count = 1'b1;
        repeat (30) @(negedge clk);
        #1;
        result("counting again drops the stale lock and re-seeds", locked && slips == 1
               && reference === w, $sformatf("locked %b slips %0d", locked, slips));

        // --- while unlocked in data mode nothing is counted
        lock_and_count(PRBS);
        source = PRBS15;
        repeat (20) @(negedge clk);
        errors_then = errors;
        bits_then   = bits;
        unlocked    = 0;
        repeat (500) begin
            @(negedge clk);
            if (!locked) unlocked++;
        end
        result("foreign data in data mode: lock lost, counters stop", unlocked == 500
               && slips == 1 && errors == errors_then && bits == bits_then && bits_then > 0,
               $sformatf("%0d of 500 words unlocked, %0d slips, errors %0d -> %0d, bits %0d -> %0d",
                         unlocked, slips, errors_then, errors, bits_then, bits));
        result("no count moves while the lock is off", grew_unlocked == 0,
               $sformatf("%0d cycles", grew_unlocked));
        clear_counts();
        result("a counter clear clears the slips", slips == 0 && errors == 0 && bits == 0,
               $sformatf("slips %0d errors %0d bits %0d", slips, errors, bits));

        // --- saturation, from counts placed near the top
        lock_and_count(PRBS);
        dut.slips = 8'hFE;
        repeat (2) begin
            slip_and_relock(1, 3, relock, lost);
            repeat (10) @(negedge clk);
        end
        result("the slip count saturates", slips == 8'hFF, $sformatf("%0d slips", slips));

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
