// =============================================================================================
// rx_lms.sv               sign-sign LMS on one phase's four data levels
// =============================================================================================
module rx_lms (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        begin_train,
    input  logic        enable,
    input  logic [3:0]  coarse_step,
    input  logic [3:0]  fine_step,
    input  logic [7:0]  coarse_updates,
    input  logic [2:0]  fine_log2,
    input  logic [3:0]  holdoff,
    input  logic [8:0]  trim_plus,
    input  logic [8:0]  trim_minus,
    input  logic [7:0]  current,
    input  logic [7:0]  previous,
    input  logic        vote_done,
    input  logic        more_ones,
    input  logic        more_zeros,
    output logic [7:0]  match,
    output logic        counting,
    output logic        vote_restart,
    output logic        busy,
    output logic        range_end,
    output logic        force_plus,
    output logic [8:0]  level,
    output logic [8:0]  level_11,
    output logic [8:0]  level_10,
    output logic [8:0]  level_01,
    output logic [8:0]  level_00
);
    // Targets in order, as (previous, current): 0 = (1,1), 1 = (1,0), 2 = (0,1), 3 = (0,0).
    logic [1:0] target;
    logic       fine;
    logic [7:0] updates;
    logic       stage_done;
    logic [3:0] settle;
    logic [7:0] fine_updates;

    assign fine_updates = 8'd1 << fine_log2;

    assign force_plus = !target[1];
    assign match      = ~(previous ^ {8{!target[1]}}) & ~(current ^ {8{!target[0]}});
    assign stage_done = updates == (fine ? fine_updates : coarse_updates);
    assign counting   = busy && enable && !stage_done && settle == 4'd0;

    // Every update, new pattern or step restarts the vote, which drops the words still in its
    // pipeline, and then counts nothing for `holdoff` words. Decisions taken before the new code
    // reached the slicer would otherwise make the loop circle its target by several steps.
    assign vote_restart = busy && enable && (stage_done || vote_done);

    always_comb
        case (target)
            2'd0:    level = level_11;
            2'd1:    level = level_10;
            2'd2:    level = level_01;
            default: level = level_00;
        endcase

    // next level, both ways, ahead of the vote
    logic [8:0]  trim;
    logic [9:0]  step;
    logic [9:0]  up;
    logic [9:0]  down;
    logic [10:0] code_up;
    logic [10:0] code_down;
    logic        up_out;
    logic        down_out;

    always_comb begin
        trim      = target[1] ? trim_minus : trim_plus;
        step      = {6'd0, fine ? fine_step : coarse_step};
        up        = {level[8], level} + step;
        down      = {level[8], level} - step;
        code_up   = {{2{trim[8]}}, trim} + {{2{level[8]}}, level} + {1'b0, step};
        code_down = {{2{trim[8]}}, trim} + {{2{level[8]}}, level} - {1'b0, step};
        up_out    = $signed(code_up) > 11'sd255 || $signed(code_up) < -11'sd256;
        down_out  = $signed(code_down) > 11'sd255 || $signed(code_down) < -11'sd256;
    end

    function automatic logic [8:0] saturate(input logic [9:0] value);
        case (value[9:8])
            2'b01:   return 9'h0FF;
            2'b10:   return 9'h100;
            default: return value[8:0];
        endcase
    endfunction

    logic       move;
    logic [8:0] moved;

    assign move  = more_ones || more_zeros;
    assign moved = more_ones ? saturate(up) : saturate(down);

    // fine-stage mean
    // A sign-sign level is only a median of the values behind its pattern, and where h2 and h3
    // split them in two pairs the fine stage walks between the pairs. The level kept is the mean
    // of the level after each fine update, which lies near the centre of that zone.
    logic [15:0] sum;
    logic [15:0] sum_next;
    logic [15:0] rounded;
    logic [8:0]  mean;

    assign sum_next = sum + {{7{level[8]}}, (move ? moved : level)};
    assign rounded  = fine_log2 == 3'd0 ? sum : sum + (16'd1 << (fine_log2 - 3'd1));
    assign mean     = 9'($signed(rounded) >>> fine_log2);

    // training
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            range_end <= 1'b0;
            target    <= 2'd0;
            fine      <= 1'b0;
            updates   <= 8'd0;
            settle    <= 4'd0;
            sum       <= 16'd0;
            level_11  <= 9'd0;
            level_10  <= 9'd0;
            level_01  <= 9'd0;
            level_00  <= 9'd0;
        end else if (clear || begin_train) begin
            busy      <= begin_train;
            range_end <= 1'b0;
            target    <= 2'd0;
            fine      <= 1'b0;
            updates   <= 8'd0;
            settle    <= holdoff;
            sum       <= 16'd0;
            level_11  <= 9'd0;
            level_10  <= 9'd0;
            level_01  <= 9'd0;
            level_00  <= 9'd0;
        end else if (!enable) begin
            busy <= 1'b0;
        end else if (busy) begin
            if (settle != 4'd0)
                settle <= settle - 4'd1;

            if (stage_done) begin
                settle  <= holdoff;
                updates <= 8'd0;
                fine    <= !fine;
                sum     <= 16'd0;
                if (fine) begin
                    target <= target + 2'd1;
                    busy   <= target != 2'd3;
                    case (target)
                        2'd0:    level_11 <= mean;
                        2'd1:    level_10 <= mean;
                        2'd2:    level_01 <= mean;
                        default: level_00 <= mean;
                    endcase
                end
            end else if (vote_done) begin
                settle  <= holdoff;
                updates <= updates + 8'd1;
                if (fine)
                    sum <= sum_next;
                if (move)
                    case (target)
                        2'd0:    level_11 <= moved;
                        2'd1:    level_10 <= moved;
                        2'd2:    level_01 <= moved;
                        default: level_00 <= moved;
                    endcase
                if (more_ones ? up_out : more_zeros && down_out) begin
                    range_end <= 1'b1;
                    busy      <= 1'b0;
                end
            end
        end
    end
endmodule
