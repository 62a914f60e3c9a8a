// Self-checking testbench of the refresh sequencer inside the real-number model.
`timescale 1ns / 1ps

module baylof_model_tb;

    localparam realtime HalfPeriod = 62.5ns;  // 8 MHz
    localparam int SettleClocks = 512;
    localparam int RefreshPeriod = 8;
    localparam real Nominal = 1.2;
    localparam real Brownout = 0.7;            // V, below the bias_ok trip at every corner
    localparam realtime RampTime = 10us;
    localparam realtime SettleBy = 100us;
    localparam realtime FirstRun = 1ms;
    localparam realtime WindowLength = 200us;
    localparam realtime ClockStop = 50us;
    localparam realtime PowerDown = 20us;
    localparam real ClockStopTolerance = 0.005;
    localparam realtime ClockReturn = 1us;     // clk_lost falls within a few clocks
    localparam real Tolerance = 0.01;
    localparam real DriftLimit = 0.001;        // of final, over the last 100 us of the first run
    localparam int Windows = 5;
    localparam int MinimumChecks = 10000;
    localparam int PrintedFailures = 40;

    real        vdd = 0.0;
    logic [3:0] trim = 4'b1000;
    logic [1:0] range = 2'b10;
    logic       pd = 1'b0;
    logic       clk = 1'b0;
    logic       clock_enable = 1'b1;
    logic       rst_n;
    real        iout0, iout1, iout2, iout3;
    logic       bias_ok;
    logic       ready;
    logic       refresh;
    logic       bypass;

    int failures = 0;
    int checks = 0;

    baylof_model DUT (
        .vdd     (vdd),
        .trim    (trim),
        .range   (range),
        .pd      (pd),
        .clk     (clk),
        .rst_n   (rst_n),
        .iout0   (iout0),
        .iout1   (iout1),
        .iout2   (iout2),
        .iout3   (iout3),
        .bias_ok (bias_ok),
        .ready   (ready)
    );

    assign refresh = DUT.sequencer.refresh;
    assign bypass  = DUT.sequencer.bypass;
    wire   clk_lost = DUT.clk_lost;

    // CLOCK
    // The first edge is put off the whole-nanosecond grid, where model events are likely to fall.
    initial begin
        #0.137ns;
        forever #HalfPeriod if (clock_enable) clk = ~clk;
    end

    // CHECKS
    function automatic void check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= PrintedFailures) $display("FAIL %0t: %s", $time, what);
        end
    endfunction

    function automatic bit is_nan(input real value);
        return value != value;
    endfunction

    // EXPECTED SEQUENCE
    // A cycle model of the sequencer as the architecture describes it: rst_n or pd asserted at once
    // and released through two stages, bias_ok through two more, 512 clocks of settle, then refresh on
    // clock 0 of every 8, and refresh held high while clk_lost is high. Each edge acts on the
    // synchronised values from before it, as a flop would.
    logic [1:0] reset_stages = 2'b00;
    logic [1:0] bias_stages = 2'b00;
    int         settle_count = 0;
    int         run_clock = 0;
    bit         expect_ready = 1'b0;
    bit         expect_refresh = 1'b1;
    bit         expect_bypass = 1'b1;
    int         edges = 0;
    int         released_edge = -1;        // first edge with both inputs through their stages
    int         ambiguous_samples = 0;
    realtime    bias_ok_changed = -1.0;

    always @(bias_ok) bias_ok_changed = $realtime;

    always @(negedge rst_n or posedge pd) begin
        reset_stages   = 2'b00;
        bias_stages    = 2'b00;
        settle_count   = 0;
        expect_ready   = 1'b0;
        expect_refresh = 1'b1;
        expect_bypass  = 1'b1;
    end

    always @(posedge clk) begin
        logic bias_sample;
        logic reset_local;
        logic bias_local;

        edges++;
        bias_sample = bias_ok;
        reset_local = reset_stages[1];
        bias_local  = bias_stages[1];

        // An input that moves in the very time step of an edge can be taken either way by the
        // flop, so the expected sequence follows the flop's first stage there.
        if (bias_ok_changed == $realtime && reset_local) begin
            ambiguous_samples++;
            #1ps bias_sample = DUT.sequencer.bias_sync[0];
        end

        if (!reset_local || !bias_local) begin
            settle_count   = 0;
            expect_ready   = 1'b0;
            expect_refresh = 1'b1;
            expect_bypass  = 1'b1;
            released_edge  = -1;
        end else if (!expect_ready) begin
            if (released_edge < 0) released_edge = edges;
            settle_count++;
            if (settle_count == SettleClocks) begin
                expect_ready  = 1'b1;
                expect_bypass = 1'b0;
                run_clock     = 0;
            end
        end else begin
            run_clock++;
            expect_refresh = run_clock % RefreshPeriod == 0;
        end

        if (rst_n && !pd) begin
            bias_stages  = reset_local ? {bias_stages[0], bias_sample} : 2'b00;
            reset_stages = {reset_stages[0], 1'b1};
        end
    end

    // OUTPUTS AGAINST THE EXPECTED SEQUENCE
    // Outputs are compared in the low half of every clock, away from both edges.
    string phase = "power-up";
    bit    ready_before = 1'b0;
    int    last_refresh_edge = -1;
    int    refresh_pulses = 0;
    int    settles_seen = 0;

    always @(negedge clk) begin
        check(refresh === (expect_refresh || clk_lost === 1'b1) && bypass === expect_bypass
              && ready === expect_ready,
              $sformatf("%s: refresh=%b bypass=%b ready=%b clk_lost=%b, expected %b %b %b", phase,
                        refresh, bypass, ready, clk_lost, expect_refresh, expect_bypass, expect_ready));

        // settle length, counted from the first edge with both inputs through their stages
        if (ready === 1'b1 && !ready_before) begin
            settles_seen++;
            check(released_edge > 0 && edges - released_edge + 1 == SettleClocks,
                  $sformatf("%s: ready rose %0d clocks after the synchronised release, not %0d",
                            phase, edges - released_edge + 1, SettleClocks));
            last_refresh_edge = -1;
        end

        // refresh high for exactly one clock in eight while the clock runs
        if (ready === 1'b1 && refresh === 1'b1 && clk_lost !== 1'b1) begin
            if (last_refresh_edge >= 0)
                check(edges - last_refresh_edge == RefreshPeriod,
                      $sformatf("%s: refresh pulses %0d clocks apart", phase, edges - last_refresh_edge));
            last_refresh_edge = edges;
            refresh_pulses++;
        end
        ready_before = ready === 1'b1;
    end

    // REFRESH WHILE THE CLOCK IS LOST
    always @(refresh or clk_lost) #0.001ns if (clk_lost === 1'b1)
        check(refresh === 1'b1, $sformatf("%s: refresh=%b while clk_lost is high", phase, refresh));

    // OUTPUT CURRENT
    // Each window keeps the extremes of every output, judged against the final value at the end.
    real     final_current [4];
    real     window_low [Windows][4];
    real     window_high [Windows][4];
    int      window_samples [Windows];
    int      window_nans [Windows];
    string   window_name [Windows];
    int      window = -1;

    function automatic real output_current(input int index);
        case (index)
            0: return iout0;
            1: return iout1;
            2: return iout2;
            default: return iout3;
        endcase
    endfunction

    always @(negedge clk) if (window >= 0) begin
        window_samples[window]++;
        for (int index = 0; index < 4; index++) begin
            real current;
            current = output_current(index);
            if (is_nan(current)) begin
                window_nans[window]++;
            end else begin
                if (current < window_low[window][index]) window_low[window][index] = current;
                if (current > window_high[window][index]) window_high[window][index] = current;
            end
        end
    end

    task automatic open_window(input int index, input string name);
        window_name[index] = name;
        window_samples[index] = 0;
        window_nans[index] = 0;
        for (int output_index = 0; output_index < 4; output_index++) begin
            window_low[index][output_index] = 1.0;
            window_high[index][output_index] = -1.0;
        end
        window = index;
    endtask

    task automatic judge_window(input int index);
        int expected_samples = int'(WindowLength / (2 * HalfPeriod)) - 2;
        check(window_samples[index] >= expected_samples,
              $sformatf("%s: %0d current samples", window_name[index], window_samples[index]));
        check(window_nans[index] == 0,
              $sformatf("%s: %0d samples of the current are NaN", window_name[index], window_nans[index]));
        for (int output_index = 0; output_index < 4; output_index++) begin
            real low = window_low[index][output_index];
            real high = window_high[index][output_index];
            real target = final_current[output_index];
            check(low >= target * (1.0 - Tolerance) && high <= target * (1.0 + Tolerance),
                  $sformatf("%s: iout%0d from %g to %g A against a final %g A", window_name[index],
                            output_index, low, high, target));
        end
    endtask

    // Mean of each output over one refresh period.
    real period_mean [4];

    task automatic average_period;
        for (int index = 0; index < 4; index++) period_mean[index] = 0.0;
        repeat (RefreshPeriod) begin
            @(negedge clk);
            for (int index = 0; index < 4; index++)
                period_mean[index] += output_current(index) / RefreshPeriod;
        end
    endtask

    // STIMULUS
    task automatic ramp_supply(input real target, input realtime duration);
        real start = vdd;
        int steps = int'(duration / 10ns);
        for (int step = 1; step <= steps; step++) begin
            #10ns vdd = start + (target - start) * step / steps;
        end
    endtask

    // Inputs change in the low half of the clock, away from both edges.
    task automatic mid_cycle;
        @(negedge clk);
        #20ns;
    endtask

    task automatic expect_reset_outputs(input string where);
        check(refresh === 1'b1 && bypass === 1'b1 && ready === 1'b0,
              $sformatf("%s: refresh=%b bypass=%b ready=%b, expected the reset state", where,
                        refresh, bypass, ready));
    endtask

    // SEQUENCE
    // rst_n goes from unknown to low, as at power-up, so that the asynchronous reset acts
    // before the first clock.
    initial begin
        realtime ramp_end;
        real earlier [4];
        logic [2:0] held;
        int edges_before;
        realtime stop_end;

        // power-up, rst_n released at the start of the ramp
        #0.01ns rst_n = 1'b0;
        #1us;
        mid_cycle();
        rst_n = 1'b1;
        ramp_supply(Nominal, RampTime);
        ramp_end = $realtime;

        #(SettleBy);
        check(bias_ok === 1'b1 && ready === 1'b1,
              $sformatf("power-up: bias_ok=%b ready=%b 100 us after the ramp", bias_ok, ready));
        phase = "first run";
        open_window(0, "first run");
        #(FirstRun - SettleBy - WindowLength - 100us);
        average_period();
        for (int index = 0; index < 4; index++) earlier[index] = period_mean[index];
        #(100us - RefreshPeriod * 2 * HalfPeriod);
        average_period();
        for (int index = 0; index < 4; index++) final_current[index] = period_mean[index];
        window = -1;
        for (int index = 0; index < 4; index++) begin
            check(final_current[index] > 1e-6 && final_current[index] < 1e-4,
                  $sformatf("final iout%0d of %g A", index, final_current[index]));
            check(earlier[index] <= final_current[index] * (1.0 + DriftLimit)
                  && earlier[index] >= final_current[index] * (1.0 - DriftLimit),
                  $sformatf("iout%0d still drifts, %g A 100 us before the final %g A", index,
                            earlier[index], final_current[index]));
        end

        // supply dip below the bias_ok trip
        mid_cycle();
        phase = "supply dip";
        ramp_supply(Brownout, 1us);
        #20us;
        check(bias_ok === 1'b0, $sformatf("supply dip: bias_ok=%b at %g V", bias_ok, vdd));
        expect_reset_outputs("supply dip");
        ramp_supply(Nominal, RampTime);
        #(SettleBy);
        phase = "after the supply dip";
        open_window(1, "after the supply dip");
        #(WindowLength);
        window = -1;

        // rst_n asserted between edges
        mid_cycle();
        phase = "rst_n in run";
        edges_before = edges;
        rst_n = 1'b0;
        #1ns expect_reset_outputs("asynchronous reset in run");
        check(edges == edges_before, "a clock edge fell inside the asynchronous reset check");
        repeat (5) @(posedge clk);
        mid_cycle();
        rst_n = 1'b1;
        #(SettleBy);
        phase = "after rst_n";
        open_window(2, "after rst_n");
        #(WindowLength);
        window = -1;

        // clock stopped low between two refresh pulses, then restarted
        @(posedge refresh);
        repeat (3) @(posedge clk);
        @(negedge clk);
        phase = "stopped clock";
        clock_enable = 1'b0;
        #1ns held = {refresh, bypass, ready};
        #(ClockStop);
        check(clk_lost === 1'b1 && {refresh, bypass, ready} === {1'b1, held[1:0]} && clk === 1'b0,
              $sformatf("stopped clock: clk_lost=%b, outputs moved from %b to %b", clk_lost, held,
                        {refresh, bypass, ready}));
        for (int index = 0; index < 4; index++)
            check(output_current(index) >= final_current[index] * (1.0 - ClockStopTolerance)
                  && output_current(index) <= final_current[index] * (1.0 + ClockStopTolerance),
                  $sformatf("stopped clock: iout%0d %g A against a final %g A", index, output_current(index),
                            final_current[index]));
        edges_before = edges;
        clock_enable = 1'b1;
        stop_end = $realtime;
        @(negedge clk_lost);
        check(edges > edges_before && $realtime - stop_end <= ClockReturn,
              $sformatf("clk_lost fell %0t after the clock returned", $realtime - stop_end));
        #(SettleBy);
        phase = "after the clock stop";
        open_window(3, "after the clock stop");
        #(WindowLength);
        window = -1;

        // pd with the clock stopped, then a wake with the clock running
        mid_cycle();
        phase = "pd";
        clock_enable = 1'b0;
        #1us pd = 1'b1;
        #1ns expect_reset_outputs("pd with the clock stopped");
        check(bias_ok === 1'b0 && clk_lost === 1'b0 && iout0 == 0.0 && iout3 == 0.0,
              $sformatf("pd: bias_ok=%b clk_lost=%b iout0=%g A", bias_ok, clk_lost, iout0));
        #(PowerDown);
        expect_reset_outputs("pd held");
        clock_enable = 1'b1;
        #(PowerDown);
        mid_cycle();
        pd = 1'b0;
        #(SettleBy);
        phase = "after pd";
        open_window(4, "after pd");
        #(WindowLength);
        window = -1;

        // RESULTS
        for (int index = 0; index < Windows; index++) judge_window(index);
        check(settles_seen == 4, $sformatf("%0d settle phases ended, expected 4", settles_seen));
        check(refresh_pulses > 1000, $sformatf("only %0d refresh pulses", refresh_pulses));
        $display("ambiguous_samples = %0d", ambiguous_samples);
        $display("checks = %0d", checks);
        if (checks < MinimumChecks) begin
            failures++;
            $display("FAIL: only %0d checks ran", checks);
        end
        $display("failures = %0d", failures);
        $finish;
    end

    // An early end prints no result at all, so the bench's script refuses the run.
    initial begin
        #5ms;
        $display("FAIL %0t: time limit, the sequence did not finish", $time);
        $finish;
    end

endmodule
