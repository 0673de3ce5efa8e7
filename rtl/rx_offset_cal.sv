// =============================================================================================
// rx_offset_cal.sv        bisection on one phase's two slicer trims
// =============================================================================================
module rx_offset_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        begin_cal,
    input  logic        enable,
    input  logic        vote_done,
    input  logic        more_ones,
    output logic        counting,
    output logic        vote_restart,
    output logic        busy,
    output logic        force_plus,
    output logic [6:0]  trim_plus,
    output logic [6:0]  trim_minus,
    output logic [1:0]  range_end
);
    localparam logic [2:0] FINAL = 3'd6;

    logic        minus;      // 0 while the "+" slicer is searched
    logic [2:0]  compare;    // 0..5 steps of 32..1, 6 the final compare
    logic [2:0]  settle;
    logic        settled;

    assign force_plus   = !minus;
    assign counting     = busy && enable && settled;
    assign vote_restart = busy && enable && settled && vote_done;

    // next trial
    logic signed [6:0] trial;
    logic signed [6:0] step;
    logic signed [6:0] result;

    always_comb begin
        trial = minus ? trim_minus : trim_plus;
        step  = 7'sd32 >>> compare;
        if (compare == FINAL)
            result = more_ones ? trial : trial - 7'sd1;
        else
            result = more_ones ? trial + step : trial - step;
    end

    // search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy       <= 1'b0;
            minus      <= 1'b0;
            compare    <= 3'd0;
            settle     <= 3'd0;
            settled    <= 1'b0;
            trim_plus  <= 7'd0;
            trim_minus <= 7'd0;
            range_end  <= 2'b00;
        end else if (clear || begin_cal) begin
            busy       <= begin_cal;
            minus      <= 1'b0;
            compare    <= 3'd0;
            settle     <= 3'd0;
            settled    <= 1'b0;
            trim_plus  <= 7'd0;
            trim_minus <= 7'd0;
            range_end  <= 2'b00;
        end else if (!enable) begin
            busy <= 1'b0;
        end else if (busy) begin
            // Eight words are dropped after each trim change. The demux and gearbox delay the
            // decisions by two to three words, so the first counted bits see the DAC about 40 ns
            // after its step; the late steps of the search move the trim by only an LSB or two.
            if (!settled) begin
                settle  <= settle + 3'd1;
                settled <= settle == 3'd7;
            end else if (vote_done) begin
                settled <= 1'b0;
                if (minus) trim_minus <= result;
                else       trim_plus  <= result;

                if (compare != FINAL) begin
                    compare <= compare + 3'd1;
                end else begin
                    compare          <= 3'd0;
                    minus            <= 1'b1;
                    busy             <= !minus;
                    range_end[minus] <= result == -7'sd64 || result == 7'sd63;
                end
            end
        end
    end
endmodule
