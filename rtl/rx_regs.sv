// =============================================================================================
// rx_regs.sv              APB3 register file of the receiver logic
// =============================================================================================
module rx_regs (
    input  logic             clk,
    input  logic             rst_n,

    input  logic             psel,
    input  logic             penable,
    input  logic             pwrite,
    input  logic [7:0]       paddr,
    input  logic [31:0]      pwdata,
    output logic [31:0]      prdata,
    output logic             pready,
    output logic             pslverr,

    output logic             start,
    output logic             trim_ovr,
    output logic             th_ovr,
    output logic             force_ovr,
    output logic             cal_ovr,
    output logic [2:0]       ctle,
    output logic [8:0]       margin,
    output logic [3:0][8:0]  trim_set,
    output logic [3:0][8:0]  th_set,
    output logic             counters_clear,
    output logic [23:0]      cal_timeout,
    output logic [23:0]      lock_timeout,
    output logic [23:0]      train_timeout,
    output logic [3:0]       coarse_step,
    output logic [3:0]       fine_step,
    output logic [3:0]       matches_log2,
    output logic [3:0]       holdoff,
    output logic [7:0]       coarse_updates,
    output logic [2:0]       fine_log2,
    output logic [3:0]       votes_log2,
    output logic [4:0]       force_bits,

    input  logic [2:0]       state,
    input  logic [3:0]       cause,
    input  logic             locked,
    input  logic             inverted,
    input  logic             clip,
    input  logic [3:0]       trim_range_end,
    input  logic [3:0][8:0]  trim_used,
    input  logic [3:0][8:0]  level_first,
    input  logic [3:0][8:0]  level_second,
    input  logic [31:0]      errors,
    input  logic [31:0]      bits,
    input  logic [7:0]       slips
);
    // address map
    localparam logic [5:0] CTRL          = 6'h00;
    localparam logic [5:0] STATUS        = 6'h01;
    localparam logic [5:0] CTLE          = 6'h02;
    localparam logic [5:0] MARGIN        = 6'h03;
    localparam logic [5:0] TRIM0         = 6'h04;
    localparam logic [5:0] TH0           = 6'h08;
    localparam logic [5:0] LEVEL0        = 6'h0C;
    localparam logic [5:0] ERRORS        = 6'h10;
    localparam logic [5:0] BITS          = 6'h11;
    localparam logic [5:0] CAL_TIMEOUT   = 6'h12;
    localparam logic [5:0] LOCK_TIMEOUT  = 6'h13;
    localparam logic [5:0] TRAIN_TIMEOUT = 6'h14;
    localparam logic [5:0] LMS           = 6'h15;
    localparam logic [5:0] CAL           = 6'h16;
    localparam logic [5:0] FORCE         = 6'h17;
    localparam logic [5:0] ID            = 6'h18;

    localparam logic [31:0] ID_VALUE     = 32'h4C56_0002;

    logic [5:0]  index;
    logic [1:0]  slicer;
    logic        mapped;
    logic        write;
    logic [31:0] value;
    logic [8:0]  first;
    logic [8:0]  second;
    logic [7:0]  fine_field;

    // A threshold in use is the midpoint of its slicer's two levels unless overridden. It is
    // read from a register a cycle behind the levels, to keep the adder out of the path to
    // prdata. An APB read comes two edges after a write, so it never sees the lag.
    function automatic logic [8:0] midpoint(input logic [8:0] a, input logic [8:0] b);
        return {a[8], a[8:1]} + {b[8], b[8:1]} + {8'd0, a[0] & b[0]};
    endfunction

    logic [3:0][8:0] threshold;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            threshold <= '0;
        else
            for (int s = 0; s < 4; s++)
                threshold[s] <= th_ovr ? th_set[s] : midpoint(level_first[s], level_second[s]);

    assign first  = level_first[slicer];
    assign second = level_second[slicer];

    assign index  = paddr[7:2];
    assign slicer = paddr[3:2];
    assign mapped = paddr[1:0] == 2'b00 && index <= ID;
    assign write  = psel && penable && pwrite && mapped;

    // read
    always_comb begin
        case (index)
            CTRL:          value = {27'd0, cal_ovr, force_ovr, th_ovr, trim_ovr, 1'b0};
            STATUS:        value = {slips, 4'd0, trim_range_end, 1'b0, inverted, clip, locked,
                                    cause, 3'd0, state == 3'd7, state == 3'd4, state};
            CTLE:          value = {29'd0, ctle};
            MARGIN:        value = {23'd0, margin};
            ERRORS:        value = errors;
            BITS:          value = bits;
            CAL_TIMEOUT:   value = {8'd0, cal_timeout};
            LOCK_TIMEOUT:  value = {8'd0, lock_timeout};
            TRAIN_TIMEOUT: value = {8'd0, train_timeout};
            LMS:           value = {fine_field, coarse_updates, holdoff, matches_log2,
                                    fine_step, coarse_step};
            CAL:           value = {28'd0, votes_log2};
            FORCE:         value = {27'd0, force_bits};
            ID:            value = ID_VALUE;
            default:
                case (index[5:2])
                    TRIM0[5:2]:  value = {23'd0, trim_used[slicer]};
                    TH0[5:2]:    value = {23'd0, threshold[slicer]};
                    LEVEL0[5:2]: value = {7'd0, second, 7'd0, first};
                    default:     value = 32'd0;
                endcase
        endcase
    end

    assign prdata  = (psel && !pwrite && mapped) ? value : 32'd0;
    assign pready  = 1'b1;
    assign pslverr = psel && penable && !mapped;

    // write
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start          <= 1'b0;
            counters_clear <= 1'b0;
            trim_ovr       <= 1'b0;
            th_ovr         <= 1'b0;
            force_ovr      <= 1'b0;
            cal_ovr        <= 1'b0;
            ctle           <= 3'd4;
            margin         <= 9'd0;
            trim_set       <= '0;
            th_set         <= '0;
            cal_timeout    <= 24'h00_4000;
            lock_timeout   <= 24'h00_4000;
            train_timeout  <= 24'h04_0000;
            // The coarse stage reaches 330 codes, so that a level beyond full scale meets the
            // range end from any trim. The hold-off covers the code flop, 50 ns of DAC settling,
            // the demux, the gearbox and the word register. Fine steps of 1 code do not leave
            // the coarse end point within the 16 fine updates.
            coarse_step    <= 4'd15;
            fine_step      <= 4'd3;
            matches_log2   <= 4'd3;
            holdoff        <= 4'd10;
            coarse_updates <= 8'd22;
            fine_field     <= 8'd4;
            fine_log2      <= 3'd4;
            votes_log2     <= 4'd8;
            force_bits     <= 5'd0;
        end else begin
            start          <= write && index == CTRL && pwdata[0];
            counters_clear <= write && (index == ERRORS || index == BITS);

            if (write)
                case (index)
                    CTRL:          {cal_ovr, force_ovr, th_ovr, trim_ovr} <= pwdata[4:1];
                    CTLE:          ctle          <= pwdata[2:0];
                    MARGIN:        margin        <= pwdata[8:0];
                    CAL_TIMEOUT:   cal_timeout   <= pwdata[23:0];
                    LOCK_TIMEOUT:  lock_timeout  <= pwdata[23:0];
                    TRAIN_TIMEOUT: train_timeout <= pwdata[23:0];
                    LMS: begin
                        {fine_field, coarse_updates} <= pwdata[31:16];
                        {holdoff, matches_log2, fine_step, coarse_step} <= pwdata[15:0];

                        // Fine updates are 2^LMS[31:24], at most 128. The limit is taken here
                        // rather than on every read of fine_field, to keep the compare out of
                        // the path to the mean.
                        fine_log2 <= pwdata[31:24] > 8'd7 ? 3'd7 : pwdata[26:24];
                    end
                    CAL:           votes_log2    <= pwdata[3:0];
                    FORCE:         force_bits    <= pwdata[4:0];
                    default:
                        case (index[5:2])
                            TRIM0[5:2]: trim_set[slicer] <= pwdata[8:0];
                            TH0[5:2]:   th_set[slicer]   <= pwdata[8:0];
                            default:    ;
                        endcase
                endcase
        end
    end
endmodule
