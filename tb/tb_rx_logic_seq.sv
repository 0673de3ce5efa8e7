// =============================================================================================
// tb_rx_logic_seq.sv      rx_logic's sequence on a behavioural slicer quad
// =============================================================================================
`timescale 1ns / 1ps
module tb_rx_logic_seq;
    logic        ck250   = 1'b0;
    logic        rst_n   = 1'b1;
    logic [7:0]  rxd     = 8'h00;
    logic        psel    = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite  = 1'b0;
    logic [7:0]  paddr   = 8'h00;
    logic [31:0] pwdata  = 32'h0;

    logic        clk125;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        ctle_cal;
    logic [2:0]  ctle_code;
    logic [8:0]  th0_code, th1_code, th2_code, th3_code;
    logic        f0en, f0val, f1en, f1val;
    logic [15:0] word;

    rx_logic dut (.*);

    always #2 ck250 = ~ck250;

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
    // behavioural lane
    // =========================================================================================
    // Slicer input y = cursor s(n) + h1 s(n-1) + noise with s = +-1, in mV; the CTLE in cal gives
    // noise alone. Slicer s decides y > code x 2.5 mV + offset. The codes reach the slicers 40 ns
    // late (the DAC) and the decisions reach rxd two bytes late (the demux).
    localparam real LSB        = 2.5;
    localparam int  DAC_DELAY  = 10;
    localparam int  BYTE_DELAY = 2;

    typedef enum { LANE, STUCK, RANDOM } source_t;

    source_t    source     = LANE;
    logic [7:0] stuck_byte = 8'h00;
    real        cursor     = 150.0;
    real        h1         = 40.0;
    real        sigma      = 2.0;
    real        offset[4]  = '{0.0, 0.0, 0.0, 0.0};
    int         flip_at    = -1;     // byte count at which one decision is inverted

    logic [6:0]  tx        = 7'h7F;
    real         last_sign = -1.0;
    logic        last_bit  = 1'b0;
    int          bytes     = 0;
    logic [35:0] code_line[DAC_DELAY];
    logic [7:0]  byte_line[BYTE_DELAY];

    // Noise and random bits come from one seed (+seed=N, default 1).
    int seed = 1;

    initial void'($value$plusargs("seed=%d", seed));

    function automatic real noise();
        int sum;
        sum = 0;
        for (int i = 0; i < 12; i++)
            sum += $dist_uniform(seed, 0, 999);
        return sigma * (sum - 5994) / 288.4;
    endfunction

    always @(negedge ck250) begin
        logic [7:0]  b;
        logic [35:0] codes;
        real         y;
        real         sign;
        real         threshold;
        int          slicer;
        logic        plus;
        logic        next;

        codes = code_line[DAC_DELAY - 1];
        for (int i = DAC_DELAY - 1; i > 0; i--)
            code_line[i] = code_line[i - 1];
        code_line[0] = {th3_code, th2_code, th1_code, th0_code};

        for (int i = 0; i < 8; i++) begin
            next = tx[6] ^ tx[5];
            tx   = {tx[5:0], next};
            sign = next ? 1.0 : -1.0;
            y    = ctle_cal ? noise() : cursor * sign + h1 * last_sign + noise();
            last_sign = sign;

            // Even bits are phase 180 (slicers 2 and 3), odd bits phase 0.
            if (i % 2 == 1) plus = f0en ? f0val : last_bit;
            else            plus = f1en ? f1val : last_bit;
            slicer    = (i % 2 == 1 ? 0 : 2) + (plus ? 0 : 1);
            threshold = $signed(codes[9 * slicer +: 9]) * LSB + offset[slicer];
            b[i]      = y > threshold;
            last_bit  = b[i];
        end

        if (bytes == flip_at)
            b[3] = !b[3];
        if (source == STUCK)
            b = stuck_byte;
        else if (source == RANDOM)
            b = 8'($dist_uniform(seed, 0, 255));
        bytes++;

        rxd = byte_line[BYTE_DELAY - 1];
        for (int i = BYTE_DELAY - 1; i > 0; i--)
            byte_line[i] = byte_line[i - 1];
        byte_line[0] = b;
    end

    initial begin
        for (int i = 0; i < DAC_DELAY; i++) code_line[i] = '0;
        for (int i = 0; i < BYTE_DELAY; i++) byte_line[i] = '0;
    end

    // =========================================================================================
    // APB
    // =========================================================================================
    task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
        @(negedge clk125);
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = 1'b0;
        paddr   = address;
        @(negedge clk125);
        penable = 1'b1;
        #3 data = prdata;
        @(negedge clk125);
        psel    = 1'b0;
        penable = 1'b0;
    endtask

    task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
        @(negedge clk125);
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = 1'b1;
        paddr   = address;
        pwdata  = data;
        @(negedge clk125);
        penable = 1'b1;
        @(negedge clk125);
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    // =========================================================================================
    // sequence
    // =========================================================================================
    // clk125 cycles spent in each state of the last run
    int cycles_in[8];

    always @(posedge clk125)
        if (rst_n) cycles_in[dut.state]++;

    task automatic restart_lane(input source_t kind);
        source  = kind;
        flip_at = -1;
        #1 rst_n = 1'b0;
        repeat (3) @(posedge ck250);
        #1 rst_n = 1'b1;
        repeat (4) @(posedge clk125);
    endtask

    // Run from start until data or failed; limit in clk125 cycles.
    task automatic run_sequence(input logic [31:0] control, input int limit,
                                output logic [31:0] status);
        foreach (cycles_in[i]) cycles_in[i] = 0;
        apb_write(8'h00, control | 32'h1);
        for (int n = 0; n < limit; n += 64) begin
            repeat (64) @(posedge clk125);
            apb_read(8'h04, status);
            if (status[2:0] == 3'd4 || status[2:0] == 3'd7) return;
        end
    endtask

    function automatic int signed9(input logic [8:0] v);
        return $signed(v);
    endfunction

    function automatic bit near(input int value, input real target, input real tolerance);
        return value >= target - tolerance && value <= target + tolerance;
    endfunction

    // =========================================================================================
    // cases
    // =========================================================================================
    initial begin
        logic [31:0] status;
        logic [31:0] data;
        logic [31:0] level[4];
        int          trim[4];
        int          threshold[4];
        int          wrong;
        string       why;

        // --- a trained lane: offsets trimmed, levels at +-cursor +-h1, no errors in data
        offset = '{12.0, -7.0, 3.0, -20.0};
        restart_lane(LANE);
        run_sequence(32'h0, 20000, status);
        result("sequence reaches data", status[2:0] == 3'd4 && status[3] && !status[4]
               && status[12] && !status[13], $sformatf("STATUS %h", status));
        $display("offset cal = %0d cycles = %0d UI", cycles_in[1], 16 * cycles_in[1]);
        $display("lock = %0d cycles = %0d UI", cycles_in[2], 16 * cycles_in[2]);
        $display("training = %0d cycles = %0d UI", cycles_in[3], 16 * cycles_in[3]);

        wrong = 0;
        why   = "";
        for (int s = 0; s < 4; s++) begin
            apb_read(8'h10 + 8'(4 * s), data);
            trim[s] = signed9(data[8:0]);
            if (!near(trim[s], -offset[s] / LSB, 1.5)) wrong++;
            why = {why, $sformatf(" %0d", trim[s])};
        end
        result("trims cancel the slicer offsets within 1.5 LSB", wrong == 0, {"trims", why});

        wrong = 0;
        why   = "";
        for (int s = 0; s < 4; s++) begin
            real high;
            real low;
            apb_read(8'h30 + 8'(4 * s), level[s]);
            high = (s % 2 == 0) ? (cursor + h1) / LSB : (cursor - h1) / LSB;
            low  = (s % 2 == 0) ? (h1 - cursor) / LSB : (-h1 - cursor) / LSB;
            if (!near(signed9(level[s][8:0]), high, 3.0)
                || !near(signed9(level[s][24:16]), low, 3.0))
                wrong++;
            why = {why, $sformatf(" (%0d %0d)", signed9(level[s][8:0]), signed9(level[s][24:16]))};
        end
        $display("levels at reset decimation =%s", why);
        result("levels at +-cursor +-h1 within 3 LSB", wrong == 0, {"levels", why});

        wrong = 0;
        why   = "";
        for (int s = 0; s < 4; s++) begin
            apb_read(8'h20 + 8'(4 * s), data);
            threshold[s] = signed9(data[8:0]);
            if (threshold[s] != (signed9(level[s][8:0]) + signed9(level[s][24:16])) >>> 1)
                wrong++;
            why = {why, $sformatf(" %0d", threshold[s])};
        end
        result("thresholds are the level midpoints", wrong == 0, {"thresholds", why});
        result("data codes are trim + threshold", signed9(th0_code) == trim[0] + threshold[0]
               && signed9(th3_code) == trim[3] + threshold[3],
               $sformatf("codes %0d %0d", signed9(th0_code), signed9(th3_code)));

        apb_write(8'h40, 32'h0);
        repeat (2000) @(posedge clk125);
        apb_read(8'h40, data);
        apb_read(8'h44, status);
        result("data mode is error-free", data == 0 && status >= 32'd31000,
               $sformatf("%0d errors in %0d bits", data, status));

        flip_at = bytes + 100;
        repeat (200) @(posedge clk125);
        apb_read(8'h40, data);
        result("one bit error counts once", data == 1, $sformatf("%0d errors", data));
        apb_write(8'h44, 32'h0);
        apb_read(8'h40, data);
        apb_read(8'h44, status);
        result("a write to BITS clears both counters", data == 0 && status <= 16 * 8,
               $sformatf("errors %0d bits %0d", data, status));

        apb_write(8'h0C, 32'h1F6);   // -10
        repeat (8) @(posedge clk125);
        result("margin moves every data code", signed9(th0_code) == trim[0] + threshold[0] - 10
               && signed9(th2_code) == trim[2] + threshold[2] - 10,
               $sformatf("codes %0d %0d", signed9(th0_code), signed9(th2_code)));
        apb_write(8'h0C, 32'h0);

        // --- no hold-off: a longer decimation (32 matches an update) outruns the loop delay
        offset = '{12.0, -7.0, 3.0, -20.0};
        restart_lane(LANE);
        apb_write(8'h54, 32'h0640_0514);
        run_sequence(32'h0, 40000, status);
        wrong = 0;
        why   = "";
        for (int s = 0; s < 4; s++) begin
            real high;
            real low;
            apb_read(8'h30 + 8'(4 * s), level[s]);
            high = (s % 2 == 0) ? (cursor + h1) / LSB : (cursor - h1) / LSB;
            low  = (s % 2 == 0) ? (h1 - cursor) / LSB : (-h1 - cursor) / LSB;
            if (!near(signed9(level[s][8:0]), high, 3.0)
                || !near(signed9(level[s][24:16]), low, 3.0))
                wrong++;
            why = {why, $sformatf(" (%0d %0d)", signed9(level[s][8:0]), signed9(level[s][24:16]))};
        end
        $display("training at decimation 32 = %0d cycles = %0d UI", cycles_in[3],
                 16 * cycles_in[3]);
        $display("levels at decimation 32 =%s", why);
        result("levels within 3 LSB at decimation 32", status[2:0] == 3'd4 && wrong == 0,
               $sformatf("STATUS %h, levels%s", status, why));

        // --- votes shorter than a word: 2 decisions a compare, 2 matches an update
        restart_lane(LANE);
        apb_write(8'h58, 32'h1);
        apb_write(8'h54, 32'h0640_0114);
        run_sequence(32'h0, 20000, status);
        $display("offset cal at 2 votes = %0d cycles, training at 2 matches = %0d cycles",
                 cycles_in[1], cycles_in[3]);
        why = "";
        for (int s = 0; s < 4; s++) begin
            apb_read(8'h30 + 8'(4 * s), level[s]);
            why = {why, $sformatf(" (%0d %0d)", signed9(level[s][8:0]), signed9(level[s][24:16]))};
        end
        $display("levels at 2 matches =%s", why);
        apb_write(8'h40, 32'h0);
        repeat (1000) @(posedge clk125);
        apb_read(8'h40, data);
        result("short votes still reach an error-free data mode", status[2:0] == 3'd4 && data == 0,
               $sformatf("STATUS %h, %0d errors", status, data));

        // --- overrides: trims and thresholds from registers skip calibration and training
        restart_lane(LANE);
        offset = '{0.0, 0.0, 0.0, 0.0};
        apb_write(8'h10, 32'h003);
        apb_write(8'h24, 32'h1F0);   // -16
        apb_write(8'h20, 32'h010);
        apb_write(8'h28, 32'h010);
        apb_write(8'h2C, 32'h1F0);
        run_sequence(32'h6, 20000, status);
        result("overrides go from lock straight to data", status[2:0] == 3'd4
               && cycles_in[1] == 0 && cycles_in[3] == 0,
               $sformatf("STATUS %h, cal %0d cycles, train %0d", status, cycles_in[1],
                         cycles_in[3]));
        repeat (8) @(posedge clk125);
        result("override codes", signed9(th0_code) == 19 && signed9(th1_code) == -16,
               $sformatf("codes %0d %0d", signed9(th0_code), signed9(th1_code)));

        // --- failures
        offset = '{0.0, 0.0, 200.0, 0.0};
        restart_lane(LANE);
        run_sequence(32'h0, 20000, status);
        result("an offset beyond the trim range fails with cause 2 on slicer 2",
               status[2:0] == 3'd7 && status[4] && status[11:8] == 4'd2
               && status[19:16] == 4'b0100, $sformatf("STATUS %h", status));
        result("failed state releases the lane", !ctle_cal && !f0en && !f1en,
               $sformatf("cal %b f0en %b f1en %b", ctle_cal, f0en, f1en));
        offset = '{0.0, 0.0, 0.0, 0.0};

        restart_lane(LANE);
        apb_write(8'h58, 32'hF);
        run_sequence(32'h0, 40000, status);
        result("a vote longer than the time-out fails with cause 1",
               status[2:0] == 3'd7 && status[11:8] == 4'd1, $sformatf("STATUS %h", status));

        // Trims from registers: calibration on a stuck input would end at the trim range first.
        restart_lane(STUCK);
        stuck_byte = 8'h00;
        run_sequence(32'h2, 40000, status);
        result("rxd stuck at 0 never locks: cause 3", status[2:0] == 3'd7
               && status[11:8] == 4'd3 && !status[12], $sformatf("STATUS %h", status));

        restart_lane(STUCK);
        stuck_byte = 8'hFF;
        run_sequence(32'h2, 40000, status);
        result("rxd stuck at 1 never locks: cause 3", status[2:0] == 3'd7
               && status[11:8] == 4'd3 && !status[12], $sformatf("STATUS %h", status));

        restart_lane(RANDOM);
        run_sequence(32'h2, 40000, status);
        result("random bits never lock: cause 4", status[2:0] == 3'd7
               && status[11:8] == 4'd4 && !status[12], $sformatf("STATUS %h", status));

        cursor = 700.0;
        restart_lane(LANE);
        run_sequence(32'h0, 40000, status);
        result("a level beyond full scale fails with cause 6 and clip",
               status[2:0] == 3'd7 && status[11:8] == 4'd6 && status[13],
               $sformatf("STATUS %h", status));
        cursor = 150.0;

        restart_lane(LANE);
        apb_write(8'h50, 32'd100);
        run_sequence(32'h0, 20000, status);
        result("training past its time-out fails with cause 5",
               status[2:0] == 3'd7 && status[11:8] == 4'd5, $sformatf("STATUS %h", status));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "tb_rx_logic_seq: %0d failed", failed);
        $finish;
    end

    initial begin
        #10_000_000;
        $display("FAIL time limit: the bench did not finish");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1, "tb_rx_logic_seq: time limit");
    end
endmodule
