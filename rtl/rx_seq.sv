// =============================================================================================
// rx_seq.sv               offset cal, lock, train, data, with time-outs
// =============================================================================================
module rx_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        trim_ovr,
    input  logic        th_ovr,
    input  logic [23:0] cal_timeout,
    input  logic [23:0] lock_timeout,
    input  logic [23:0] train_timeout,
    input  logic        cal_busy,
    input  logic [3:0]  cal_range_end,
    input  logic        locked,
    input  logic        transitions_seen,
    input  logic        lms_busy,
    input  logic        lms_range_end,
    output logic [2:0]  state,
    output logic [3:0]  cause,
    output logic        cal_begin,
    output logic        lms_begin
);
    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] CAL    = 3'd1;
    localparam logic [2:0] LOCK   = 3'd2;
    localparam logic [2:0] TRAIN  = 3'd3;
    localparam logic [2:0] DATA   = 3'd4;
    localparam logic [2:0] FAILED = 3'd7;

    localparam logic [3:0] CAL_TIMEOUT     = 4'd1;
    localparam logic [3:0] TRIM_RANGE_END  = 4'd2;
    localparam logic [3:0] NO_TRANSITIONS  = 4'd3;
    localparam logic [3:0] LOCK_TIMEOUT    = 4'd4;
    localparam logic [3:0] TRAIN_TIMEOUT   = 4'd5;
    localparam logic [3:0] LEVEL_RANGE_END = 4'd6;

    // A state's time-out is loaded on entry, so a new limit applies from the next entry.
    // Expiry is kept in a flop, set as remaining steps from 1 to 0, so that the 24-bit compare
    // stays out of the decrement and the state multiplexers. A load clears it, unless the limit
    // loaded is 0.
    logic [23:0] remaining;
    logic        timed_out;
    logic        cal_zero;
    logic        lock_zero;
    logic        train_zero;
    logic        last_count;

    assign cal_zero   = cal_timeout == 24'd0;
    assign lock_zero  = lock_timeout == 24'd0;
    assign train_zero = train_timeout == 24'd0;
    assign last_count = remaining == 24'd1;

    // The engines raise busy one cycle after their begin pulse, which is why a begin cycle
    // never counts as finished.
    logic cal_finished;
    logic lms_finished;

    assign cal_finished = !cal_begin && !cal_busy;
    assign lms_finished = !lms_begin && !lms_busy;

    // states
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            cause     <= 4'd0;
            remaining <= 24'd0;
            timed_out <= 1'b1;
            cal_begin <= 1'b0;
            lms_begin <= 1'b0;
        end else begin
            cal_begin <= 1'b0;
            lms_begin <= 1'b0;
            if (!timed_out) begin
                remaining <= remaining - 24'd1;
                timed_out <= last_count;
            end

            if (start) begin
                cause     <= 4'd0;
                remaining <= trim_ovr ? lock_timeout : cal_timeout;
                timed_out <= trim_ovr ? lock_zero : cal_zero;
                if (trim_ovr) begin
                    state <= LOCK;
                end else begin
                    state     <= CAL;
                    cal_begin <= 1'b1;
                end
            end else begin
                case (state)
                    CAL:
                        if (cal_finished) begin
                            remaining <= lock_timeout;
                            timed_out <= lock_zero;
                            if (cal_range_end != 4'b0000) begin
                                state <= FAILED;
                                cause <= TRIM_RANGE_END;
                            end else begin
                                state <= LOCK;
                            end
                        end else if (timed_out) begin
                            state <= FAILED;
                            cause <= CAL_TIMEOUT;
                        end

                    LOCK:
                        if (locked) begin
                            remaining <= train_timeout;
                            timed_out <= train_zero;
                            if (th_ovr) begin
                                state <= DATA;
                            end else begin
                                state     <= TRAIN;
                                lms_begin <= 1'b1;
                            end
                        end else if (timed_out) begin
                            state <= FAILED;
                            cause <= transitions_seen ? LOCK_TIMEOUT : NO_TRANSITIONS;
                        end

                    TRAIN:
                        if (lms_range_end) begin
                            state <= FAILED;
                            cause <= LEVEL_RANGE_END;
                        end else if (lms_finished) begin
                            state <= DATA;
                        end else if (timed_out) begin
                            state <= FAILED;
                            cause <= TRAIN_TIMEOUT;
                        end

                    default: ;
                endcase
            end
        end
    end
endmodule
