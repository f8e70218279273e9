// Decimator testbench

`timescale 1ns / 1ps

module decimator_tb;

    localparam int PERIOD     = 20000;
    localparam int BLANK      = 96;
    localparam int MAX_CLOCKS = 120000;
    localparam int HISTORY    = 16384;
    localparam int SHOWN      = 10;

    logic               clk;
    logic               pd;
    logic               dp;
    logic               dn;
    logic [2:0]         m_sel;
    logic               pd_next;
    logic [2:0]         m_next;
    logic signed [13:0] count;
    logic               valid;

    decimator dut (.*);

    // Reference state
    int unsigned state;
    int          clocks;
    int          since_release;
    int          prefix [0:HISTORY];
    int          expected_count;
    int          mismatches;
    int          worst_error;
    int          first_valid;
    int          segment;
    int          windows;
    int          p_source;
    int          p_sink;

    // Draw a number with xorshift32
    function automatic int unsigned draw();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state;
    endfunction

    function automatic int window_of(input logic [2:0] code);
        return 256 << ((code > 3'd4) ? 3'd4 : code);
    endfunction

    // Record a first-valid error, keep the largest in magnitude
    task automatic note_first_valid(input int error);
        if ((error < 0 ? -error : error) > (worst_error < 0 ? -worst_error : worst_error))
            worst_error = error;
    endtask

    // Compare outputs with the reference, mid-cycle
    task automatic check();
        logic expected_valid;
        int   m;

        m = window_of(m_sel);
        expected_valid = since_release > BLANK && (since_release - BLANK) % m == 0;
        if (valid !== expected_valid || count !== 14'(expected_count)) begin
            mismatches++;
            if (mismatches <= SHOWN)
                $display("mismatch at clock %0d of segment %0d: valid %b count %0d, expected %b %0d",
                         since_release, segment, valid, count, expected_valid, expected_count);
        end
        if (valid === 1'b1 && first_valid == 0) begin
            first_valid = since_release;
            $display("segment %0d: first valid at clock %0d, error %0d clocks",
                     segment, since_release, since_release - (BLANK + m));
            note_first_valid(since_release - (BLANK + m));
        end
        if (expected_valid) begin
            windows++;
            $display("segment %0d: window %0d closed at clock %0d, count %0d, expected %0d",
                     segment, windows, since_release, count, expected_count);
        end
    endtask

    // Run one clock, with the next packet launched after the edge
    task automatic tick();
        logic sample_p;
        logic sample_n;
        int   delay;
        int   m;
        int   roll;

        sample_p = dp;
        sample_n = dn;
        clk = 1'b1;
        clocks++;
        if (clocks > MAX_CLOCKS) begin
            $display("summary: timeout after %0d clocks", clocks);
            $fatal(1, "clock limit reached");
        end

        if (pd) begin
            since_release = 0;
            expected_count = 0;
            first_valid = 0;
            windows = 0;
            prefix[0] = 0;
        end else begin
            since_release++;
            m = window_of(m_sel);
            prefix[since_release] = prefix[since_release - 1]
                + ((since_release > BLANK) ? (int'(sample_p) - int'(sample_n)) : 0);
            if (since_release > BLANK && (since_release - BLANK) % m == 0)
                expected_count = prefix[since_release] - prefix[since_release - m];
        end

        delay = 20 + draw() % 4981;
        #(delay);
        roll = draw() % 100;
        dp = roll < p_source;
        dn = !dp && roll >= 100 - p_sink;

        #(PERIOD / 2 - delay);
        clk = 1'b0;
        if (pd) begin
            if (valid !== 1'b0 || count !== 14'sd0) begin
                mismatches++;
                if (mismatches <= SHOWN)
                    $display("mismatch in power-down: valid %b count %0d", valid, count);
            end
        end else begin
            check();
        end

        // Move pd and m_sel between edges
        #(PERIOD / 4);
        pd = pd_next;
        m_sel = m_next;
        #(PERIOD / 4);
    endtask

    // Close a segment and hold power-down for some clocks
    task automatic power_down(input int hold, input logic [2:0] code);
        int m;

        pd_next = 1'b1;
        tick();
        m = window_of(m_sel);
        if (segment > 0 && first_valid == 0 && since_release >= BLANK + m) begin
            $display("segment %0d: no valid within %0d clocks", segment, since_release);
            note_first_valid(since_release - (BLANK + m) + 1);
        end

        m_next = code;
        repeat (hold - 1) tick();
        pd_next = 1'b0;
        tick();
        segment++;
    endtask

    // Run a segment of the plan
    task automatic run(input logic [2:0] code, input int hold, input int length,
                       input int source, input int sink);
        power_down(hold, code);
        p_source = source;
        p_sink = sink;
        $display("segment %0d: m_sel %0d (M = %0d), %0d clocks, %0d%% source, %0d%% sink",
                 segment, code, window_of(code), length, source, sink);
        repeat (length) tick();
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", state))
            state = 32'h1d2c3b4a;
        if (state == 0)
            state = 1;
        clocks = 0;
        mismatches = 0;
        worst_error = 0;
        segment = 0;
        since_release = 0;
        first_valid = 0;
        p_source = 30;
        p_sink = 30;
        clk = 1'b0;
        dp = 1'b0;
        dn = 1'b0;
        m_sel = 3'd0;
        $display("decimator_tb: seed %0d", state);

        // Power up in power-down
        pd = 1'b1;
        pd_next = 1'b1;
        m_next = 3'd0;
        #(PERIOD / 2);

        // Segments: code, power-down clocks, length, source and sink percent
        run(3'd0, 3, BLANK + 3 * 256 + 10, 40, 20);
        run(3'd1, 2, BLANK + 512 + 200, 20, 45);
        run(3'd1, 1, 50, 50, 10);
        run(3'd2, 4, BLANK + 2 * 1024 + 100, 35, 30);
        run(3'd3, 2, BLANK + 1000, 30, 30);
        run(3'd3, 3, BLANK + 2 * 2048 + 7, 10, 60);
        run(3'd4, 2, BLANK + 2 * 4096 + 1, 55, 15);
        run(3'd5, 1, BLANK + 4096 + 2000, 100, 0);
        run(3'd6, 2, BLANK + 2 * 4096 + 3, 0, 100);
        run(3'd7, 5, BLANK + 4096 + 1, 45, 40);
        run(3'd0, 1, BLANK + 4 * 256, 25, 50);
        power_down(2, 3'd0);

        $display("summary: clocks %0d", clocks);
        $display("summary: mismatches %0d", mismatches);
        $display("summary: first_valid_error %0d", worst_error);
        $display("summary: done");
        $finish;
    end

endmodule
