// =============================================================================================
// rx_prbs7_chk.sv         self-seeding PRBS7 checker on 16-bit words
// =============================================================================================
module rx_prbs7_chk (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        acquire,
    input  logic        count,
    input  logic        count_clear,
    input  logic [15:0] w,
    output logic        locked,
    output logic        inverted,
    output logic        transitions_seen,
    output logic [15:0] reference,
    output logic [15:0] reference_prev,
    output logic [31:0] errors,
    output logic [31:0] bits,
    output logic [7:0]  slips
);
    // Bit 0 of every vector here is the earliest. Bit n = bit n-7 XOR bit n-6.
    logic [6:0]  history;       // last 7 received bits
    logic [6:0]  lfsr;          // last 7 reference bits
    logic        matched;       // previous word predicted without a miss
    logic        flipped;       // previous word mispredicted at every bit
    logic [4:0]  last_toggles;  // transitions in the previous word
    logic [4:0]  older_toggles; // transitions in the word before that
    logic [5:0]  window;        // transitions in the previous word and the one before
    logic        watched;       // the previous word was watched
    logic [1:0]  warmup;
    logic        watching;

    // self-synchronous prediction
    // Inverted PRBS7 misses every prediction, because the complement of a bit is not the XOR
    // of the complements of the two bits behind it.
    logic [22:0] received;
    logic [15:0] miss;
    logic        clean;
    logic        all_missed;

    always_comb begin
        received = {w, history};
        for (int k = 0; k < 16; k++)
            miss[k] = w[k] ^ received[k] ^ received[k + 1];
        clean      = miss == 16'h0000;
        all_missed = miss == 16'hFFFF;
    end

    // free-running reference, in the received polarity
    // Inverted PRBS7 obeys bit n = NOT (bit n-7 XOR bit n-6), so the reference runs in the
    // polarity that it locked on and needs no inverter on its outputs.
    logic [22:0] expected;

    always_comb begin
        expected = {16'h0000, lfsr};
        for (int k = 0; k < 16; k++)
            expected[k + 7] = expected[k] ^ expected[k + 1] ^ inverted;
        reference      = expected[22:7];
        reference_prev = expected[21:6];
    end

    // transitions and mismatches
    logic [15:0] toggles;
    logic [15:0] mismatch;
    logic [4:0]  toggle_count;
    logic [4:0]  mismatch_count;

    always_comb begin
        toggles        = w ^ {w[14:0], history[6]};
        mismatch       = w ^ reference;
        toggle_count   = 5'd0;
        mismatch_count = 5'd0;
        for (int k = 0; k < 16; k++) begin
            toggle_count   = toggle_count + {4'd0, toggles[k]};
            mismatch_count = mismatch_count + {4'd0, mismatch[k]};
        end
    end

    // The lock rule waits three words after entry, but the first window that counts
    // transitions for cause 3 still holds a word decided in calibration.
    // Outside acquisition the reference re-seeds only while counting in data mode, after a
    // loss of lock, because training forces slicers and its received bits are not data.
    // The transitions are counted over the two words before the current one, from registered
    // counts, to keep the count out of the path to the reference's seed. transitions_seen takes
    // the same window a word late, with the words watched then.
    logic true_run;
    logic inverted_run;
    logic lock_now;

    assign window       = {1'b0, last_toggles} + {1'b0, older_toggles};
    assign watching     = acquire ? warmup == 2'd3 : count;
    assign true_run     = matched && clean && w[15:9] != 7'h00;
    assign inverted_run = flipped && all_missed && w[15:9] != 7'h7F;
    assign lock_now     = watching && !locked && (true_run || inverted_run) && window >= 6'd8;

    // loss of lock
    // Lock is dropped when more than 4 of the 16 bits of a word are wrong in 4 words running
    // while counting in data mode.
    logic        counting;
    logic [4:0]  counted;
    logic        bad_word;
    logic [1:0]  bad_words;
    logic        lose;

    assign bad_word = counting && locked && counted > 5'd4;
    assign lose     = bad_word && bad_words == 2'd3;

    // history, lock, polarity
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history          <= 7'd0;
            lfsr             <= 7'd0;
            matched          <= 1'b0;
            flipped          <= 1'b0;
            last_toggles     <= 5'd0;
            older_toggles    <= 5'd0;
            watched          <= 1'b0;
            warmup           <= 2'd0;
            bad_words        <= 2'd0;
            locked           <= 1'b0;
            inverted         <= 1'b0;
            transitions_seen <= 1'b0;
        end else begin
            history       <= w[15:9];
            matched       <= clean;
            flipped       <= all_missed;
            last_toggles  <= toggle_count;
            older_toggles <= last_toggles;
            watched       <= watching;
            warmup        <= !acquire ? 2'd0 : (warmup == 2'd3) ? warmup : warmup + 2'd1;
            bad_words     <= bad_word ? bad_words + 2'd1 : 2'd0;
            lfsr          <= lock_now ? w[15:9] : expected[22:16];

            if (clear) begin
                locked           <= 1'b0;
                inverted         <= 1'b0;
                transitions_seen <= 1'b0;
            end else begin
                if (lock_now) begin
                    locked   <= 1'b1;
                    inverted <= inverted_run;
                end else if (lose) begin
                    locked <= 1'b0;
                end
                if (watched && window >= 6'd8)
                    transitions_seen <= 1'b1;
            end
        end
    end

    // error, bit and slip counts
    // The mismatches of a word are registered before they are added, to keep the 32-bit adders
    // out of the reference's path. A word is added only while the lock holds, so the counts stop
    // on the cycle after a loss.
    logic [32:0] errors_sum;
    logic [32:0] bits_sum;

    assign errors_sum = {1'b0, errors} + {28'd0, counted};
    assign bits_sum   = {1'b0, bits} + 33'd16;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            counting <= 1'b0;
            counted  <= 5'd0;
            errors   <= 32'd0;
            bits     <= 32'd0;
            slips    <= 8'd0;
        end else if (clear || count_clear) begin
            counting <= 1'b0;
            counted  <= 5'd0;
            errors   <= 32'd0;
            bits     <= 32'd0;
            slips    <= 8'd0;
        end else begin
            counting <= count && locked && !acquire;
            counted  <= mismatch_count;
            if (counting && locked) begin
                errors <= errors_sum[32] ? 32'hFFFF_FFFF : errors_sum[31:0];
                bits   <= bits_sum[32]   ? 32'hFFFF_FFFF : bits_sum[31:0];
            end
            if (lose && slips != 8'hFF)
                slips <= slips + 8'd1;
        end
    end
endmodule
