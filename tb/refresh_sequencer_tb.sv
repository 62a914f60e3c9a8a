// Self-checking testbench for the refresh sequencer.
`timescale 1ns / 1ps

module refresh_sequencer_tb;

    localparam realtime HalfPeriod = 62.5ns;  // 8 MHz
    localparam int SettleClocks = 512;
    localparam int RefreshPeriod = 8;
    localparam int MinimumChecks = 1000;

    logic clk = 1'b0;
    logic clock_enable = 1'b0;
    logic rst_n = 1'b1;
    logic bias_ok = 1'b0;
    logic pd = 1'b0;
    logic clk_lost = 1'b0;
    logic refresh;
    logic bypass;
    logic ready;

    int errors = 0;
    int checks = 0;
    int unknowns = 0;
    int edges = 0;
    bit reset_seen = 1'b0;

    refresh_sequencer dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .pd       (pd),
        .bias_ok  (bias_ok),
        .clk_lost (clk_lost),
        .refresh  (refresh),
        .bypass   (bypass),
        .ready    (ready)
    );

    // CLOCK
    always #HalfPeriod if (clock_enable) clk = ~clk;

    always @(posedge clk) edges++;

    // UNKNOWN MONITOR
    always @(refresh or bypass or ready or negedge clk) begin
        if (reset_seen && (^{refresh, bypass, ready}) === 1'bx) begin
            errors++;
            unknowns++;
            $display("FAIL %0t: unknown output refresh=%b bypass=%b ready=%b",
                     $time, refresh, bypass, ready);
        end
    end

    // CHECKS
    task automatic expect_outputs(input logic want_refresh, input logic want_bypass,
                                  input logic want_ready, input string where);
        checks++;
        if ((^{refresh, bypass, ready}) === 1'bx) unknowns++;
        if (refresh !== want_refresh || bypass !== want_bypass || ready !== want_ready) begin
            errors++;
            $display("FAIL %0t: %s: refresh=%b bypass=%b ready=%b, expected %b %b %b",
                     $time, where, refresh, bypass, ready, want_refresh, want_bypass, want_ready);
        end
    endtask

    task automatic expect_reset(input string where);
        expect_outputs(1'b1, 1'b1, 1'b0, where);
    endtask

    task automatic next_edge;
        @(posedge clk);
        #1ns;
    endtask

    // Inputs change in the low half of the clock, away from both edges.
    task automatic mid_cycle;
        @(negedge clk);
        #20ns;
    endtask

    task automatic hold_reset(input int count, input string where);
        repeat (count) begin
            next_edge();
            expect_reset(where);
        end
    endtask

    // Reset state up to edge done_edge - 1, then clock 0 of the run state.
    task automatic expect_settle(input int done_edge, input string where);
        for (int edge_index = 1; edge_index < done_edge; edge_index++) begin
            next_edge();
            expect_reset(where);
        end
        next_edge();
        expect_outputs(1'b1, 1'b0, 1'b1, {where, ", first run clock"});
    endtask

    task automatic expect_run(input int first_clock, input int count, input string where);
        for (int clock = first_clock; clock < first_clock + count; clock++) begin
            next_edge();
            expect_outputs(clock % RefreshPeriod == 0, 1'b0, 1'b1, where);
        end
    endtask

    task automatic expect_lost(input int first_clock, input int count, input string where);
        for (int clock = first_clock; clock < first_clock + count; clock++) begin
            next_edge();
            expect_outputs(1'b1, 1'b0, 1'b1, where);
        end
    endtask

    // SEQUENCE
    initial begin
        int edge_before;

        #5ns rst_n = 1'b0;
        #1ns expect_reset("asynchronous reset before any clock");
        reset_seen = 1'b1;
        #10ns clock_enable = 1'b1;
        hold_reset(5, "rst_n low");

        // bias_ok low keeps the reset state
        mid_cycle();
        rst_n = 1'b1;
        hold_reset(300, "rst_n released, bias_ok low");

        // two bias_ok stages, then the settle clocks
        mid_cycle();
        bias_ok = 1'b1;
        expect_settle(2 + SettleClocks, "settle after bias_ok");
        expect_run(1, 8 * RefreshPeriod + 3, "refresh run");

        // bias_ok fall, seen on the third edge
        mid_cycle();
        bias_ok = 1'b0;
        expect_run(8 * RefreshPeriod + 4, 2, "bias_ok fall in synchroniser");
        next_edge();
        expect_reset("bias_ok fall");
        hold_reset(20, "bias_ok low again");

        // the count restarts from zero
        mid_cycle();
        bias_ok = 1'b1;
        expect_settle(2 + SettleClocks, "second settle");
        expect_run(1, 13, "second run");

        // rst_n asserted between edges
        mid_cycle();
        edge_before = edges;
        rst_n = 1'b0;
        #1ns expect_reset("asynchronous reset in run");
        if (edges != edge_before) begin
            errors++;
            $display("FAIL %0t: a clock edge fell inside the asynchronous reset check", $time);
        end
        hold_reset(5, "rst_n low in run");

        // two rst_n stages and two bias_ok stages with bias_ok already high
        mid_cycle();
        rst_n = 1'b1;
        expect_settle(4 + SettleClocks, "settle after rst_n");
        expect_run(1, 17, "third run");

        // clock lost mid-period: refresh follows clk_lost at once and the count stands
        mid_cycle();
        clock_enable = 1'b0;
        #1us clk_lost = 1'b1;
        #1ns expect_outputs(1'b1, 1'b0, 1'b1, "clk_lost with the clock stopped");
        #5us expect_outputs(1'b1, 1'b0, 1'b1, "clk_lost held, clock stopped");

        // edges return before clk_lost falls
        clock_enable = 1'b1;
        expect_lost(18, 3, "edges back, clk_lost still high");
        mid_cycle();
        clk_lost = 1'b0;
        #1ns expect_outputs(1'b0, 1'b0, 1'b1, "clk_lost falls in refresh clock 4");
        expect_run(21, 20, "count resumes after the clock loss");

        // pd with the clock stopped resets at once
        mid_cycle();
        clock_enable = 1'b0;
        #1us pd = 1'b1;
        #1ns expect_reset("pd with the clock stopped");
        #10us expect_reset("pd held, clock stopped");
        clock_enable = 1'b1;
        hold_reset(20, "pd held, clock running");

        // the release of pd is synchronised as that of rst_n
        mid_cycle();
        pd = 1'b0;
        expect_settle(4 + SettleClocks, "settle after pd");
        expect_run(1, 17, "run after pd");

        // a pd pulse between two edges
        mid_cycle();
        pd = 1'b1;
        #1ns expect_reset("short pd pulse in run");
        #5ns pd = 1'b0;
        expect_settle(4 + SettleClocks, "settle after a short pd pulse");
        expect_run(1, 9, "run after the short pd pulse");

        $display("refresh_sequencer_tb: checks=%0d errors=%0d unknowns=%0d", checks, errors, unknowns);
        if (errors == 0 && checks >= MinimumChecks) $display("PASS");
        else $display("FAIL");
        $finish;
    end

    initial begin
        #2ms;
        $display("FAIL %0t: timeout", $time);
        $display("refresh_sequencer_tb: checks=%0d errors=%0d unknowns=%0d", checks, errors + 1, unknowns);
        $display("FAIL");
        $finish;
    end

endmodule
