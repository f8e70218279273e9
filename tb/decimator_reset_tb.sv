// Decimator reset testbench

`timescale 1ns / 1ps

module decimator_reset_tb;

    localparam int PERIOD     = 20000;
    localparam int MAX_CLOCKS = 10000;
    localparam int SHOWN      = 10;

    logic               clk;
    logic               pd;
    logic               dp;
    logic               dn;
    logic [2:0]         m_sel;
    logic signed [13:0] count;
    logic               valid;

    decimator dut (.*);

    int unsigned state;
    int          clocks;
    int          checked;
    int          unknowns;
    logic        armed;
    logic        pd_next;
    logic        unknown_inputs;

    // Draw a number with xorshift32
    function automatic int unsigned draw();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state;
    endfunction

    // Count unknown output bits once pd has been seen at an edge
    task automatic check();
        int found;

        found = 0;
        for (int i = 0; i < 14; i++)
            if ($isunknown(count[i]))
                found++;
        if ($isunknown(valid))
            found++;
        if (armed) begin
            checked++;
            unknowns += found;
            if (found > 0 && unknowns <= SHOWN)
                $display("clock %0d: %0d unknown output bits (count %b, valid %b)", clocks, found, count, valid);
        end
    endtask

    // Run one clock, with unknown or random packets after the edge
    task automatic tick();
        int roll;

        clk = 1'b1;
        clocks++;
        if (clocks > MAX_CLOCKS) begin
            $display("summary: timeout after %0d clocks", clocks);
            $fatal(1, "clock limit reached");
        end
        if (pd)
            armed = 1'b1;

        #(1000);
        if (unknown_inputs) begin
            dp = 1'bx;
            dn = 1'bx;
        end else begin
            roll = draw() % 100;
            dp = roll < 40;
            dn = roll >= 70;
        end

        #(PERIOD / 2 - 1000);
        clk = 1'b0;
        check();

        #(PERIOD / 4);
        pd = pd_next;
        #(PERIOD / 4);
    endtask

    initial begin
        state = 32'h5eed1234;
        clocks = 0;
        checked = 0;
        unknowns = 0;
        armed = 1'b0;
        clk = 1'b0;
        pd = 1'b0;
        pd_next = 1'b0;
        dp = 1'bx;
        dn = 1'bx;
        m_sel = 3'bxxx;
        unknown_inputs = 1'b1;

        // Power up with pd low and every register unknown
        $display("decimator_reset_tb: power-up with pd low for 3 clocks");
        #(PERIOD / 2);
        repeat (2) tick();

        // Assert pd with unknown inputs
        $display("decimator_reset_tb: pd asserted at clock %0d", clocks + 1);
        pd_next = 1'b1;
        tick();
        repeat (3) tick();
        m_sel = 3'd2;
        pd_next = 1'b0;
        tick();

        // Release with unknown packets through half the blanking
        $display("decimator_reset_tb: pd released at clock %0d, M = 1024", clocks);
        repeat (48) tick();
        unknown_inputs = 1'b0;
        repeat (48 + 2 * 1024 + 300) tick();

        // Pulse pd mid-window, then run to the first valid again
        $display("decimator_reset_tb: pd pulse at clock %0d", clocks + 1);
        unknown_inputs = 1'b1;
        pd_next = 1'b1;
        tick();
        repeat (1) tick();
        pd_next = 1'b0;
        tick();
        repeat (48) tick();
        unknown_inputs = 1'b0;
        repeat (48 + 1024 + 10) tick();

        $display("summary: clocks %0d", clocks);
        $display("summary: checked %0d", checked);
        $display("summary: reset_unknowns %0d", unknowns);
        $display("summary: done");
        $finish;
    end

endmodule
