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
    output logic        transitions_seen,
    output logic [15:0] reference,
    output logic [15:0] reference_prev,
    output logic [31:0] errors,
    output logic [31:0] bits
);
    // Bit 0 of every vector here is the earliest. Bit n = bit n-7 XOR bit n-6.
    logic [6:0]  history;       // last 7 received bits
    logic [6:0]  lfsr;          // last 7 reference bits
    logic [5:0]  run;           // correctly predicted bits in a row, saturates at 32
    logic [4:0]  last_toggles;  // transitions in the previous word
    logic [1:0]  warmup;
    logic        watching;

    // self-synchronous prediction
    logic [22:0] received;
    logic [15:0] miss;

    always_comb begin
        received = {w, history};
        for (int k = 0; k < 16; k++)
            miss[k] = w[k] ^ received[k] ^ received[k + 1];
    end

    // free-running reference
    logic [22:0] expected;

    always_comb begin
        expected = {16'h0000, lfsr};
        for (int k = 0; k < 16; k++)
            expected[k + 7] = expected[k] ^ expected[k + 1];
        reference      = expected[22:7];
        reference_prev = expected[21:6];
    end

    // run of good predictions
    logic [4:0] tail;
    logic [5:0] run_next;

    always_comb begin
        tail = 5'd0;
        for (int k = 0; k < 16; k++)
            tail = miss[k] ? 5'd0 : tail + 5'd1;
        if (miss == 16'h0000)
            run_next = (run >= 6'd16) ? 6'd32 : run + 6'd16;
        else
            run_next = {1'b0, tail};
    end

    // transitions and mismatches
    logic [15:0] toggles;
    logic [15:0] mismatch;
    logic [4:0]  toggle_count;
    logic [4:0]  mismatch_count;
    logic [5:0]  window_toggles;

    always_comb begin
        toggles        = w ^ {w[14:0], history[6]};
        mismatch       = w ^ reference;
        toggle_count   = 5'd0;
        mismatch_count = 5'd0;
        for (int k = 0; k < 16; k++) begin
            toggle_count   = toggle_count + {4'd0, toggles[k]};
            mismatch_count = mismatch_count + {4'd0, mismatch[k]};
        end
        window_toggles = {1'b0, toggle_count} + {1'b0, last_toggles};
    end

    // The first three words of an acquisition were decided before it began (the demux and
    // gearbox pipeline, then the previous word of the window), so they are not looked at.
    logic lock_now;

    assign watching = acquire && warmup == 2'd3;
    assign lock_now = watching && !locked && run_next[5] && window_toggles >= 6'd8
                      && w[15:9] != 7'd0;

    // history, run, lock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history          <= 7'd0;
            lfsr             <= 7'd0;
            run              <= 6'd0;
            last_toggles     <= 5'd0;
            warmup           <= 2'd0;
            locked           <= 1'b0;
            transitions_seen <= 1'b0;
        end else begin
            history      <= w[15:9];
            run          <= run_next;
            last_toggles <= toggle_count;
            lfsr         <= lock_now ? w[15:9] : expected[22:16];
            warmup       <= !acquire ? 2'd0 : (warmup == 2'd3) ? warmup : warmup + 2'd1;

            // After lock the reference never re-seeds: training forces slicers and the received
            // bits are then not data.
            if (clear) begin
                locked           <= 1'b0;
                transitions_seen <= 1'b0;
            end else begin
                if (lock_now)
                    locked <= 1'b1;
                if (watching && window_toggles >= 6'd8)
                    transitions_seen <= 1'b1;
            end
        end
    end

    // error and bit counts
    // The mismatches of a word are registered before they are added, to keep the 32-bit adders
    // out of the reference's path.
    logic        counting;
    logic [4:0]  counted;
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
        end else if (clear || count_clear) begin
            counting <= 1'b0;
            counted  <= 5'd0;
            errors   <= 32'd0;
            bits     <= 32'd0;
        end else begin
            counting <= count && locked && !acquire;
            counted  <= mismatch_count;
            if (counting) begin
                errors <= errors_sum[32] ? 32'hFFFF_FFFF : errors_sum[31:0];
                bits   <= bits_sum[32]   ? 32'hFFFF_FFFF : bits_sum[31:0];
            end
        end
    end
endmodule
