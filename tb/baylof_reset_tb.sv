// Reset test of the real-number model and its sequencer, counting outputs that are not 0 or 1.
`timescale 1ns / 1ps

module baylof_reset_tb;

    localparam realtime HalfPeriod = 62.5ns;
    localparam real Nominal = 1.2;
    localparam real Brownout = 0.7;
    localparam int Checkpoints = 9;

    real        vdd = 0.0;
    logic [3:0] trim = 4'b1000;
    logic [1:0] range = 2'b10;
    logic       pd;
    logic       clk = 1'b0;
    logic       clock_enable = 1'b0;
    logic       rst_n;
    real        iout0, iout1, iout2, iout3;
    logic       bias_ok;
    logic       ready;

    int unknown_outputs = 0;
    int checkpoints = 0;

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

    initial begin
        #0.137ns;
        forever #HalfPeriod if (clock_enable) clk = ~clk;
    end

    // UNKNOWN OUTPUTS
    // Each bit is compared with === against x and z, because $isunknown in Icarus 13 gives
    // true for known values.
    function automatic int unknown_bits(input logic value);
        return (value === 1'bx || value === 1'bz) ? 1 : 0;
    endfunction

    task automatic count_unknowns(input string where);
        logic [4:0] bits;
        real currents [4];
        int found = 0;

        bits = {ready, bias_ok, DUT.sequencer.refresh, DUT.sequencer.bypass, DUT.clk_lost};
        currents = '{iout0, iout1, iout2, iout3};
        for (int index = 0; index < 5; index++) found += unknown_bits(bits[index]);
        for (int index = 0; index < 4; index++)
            if (currents[index] != currents[index]) found++;
        checkpoints++;
        unknown_outputs += found;
        $display("%s: ready=%b bias_ok=%b refresh=%b bypass=%b clk_lost=%b iout0=%g unknown=%0d", where,
                 ready, bias_ok, DUT.sequencer.refresh, DUT.sequencer.bypass, DUT.clk_lost, iout0, found);
    endtask

    task automatic ramp_supply(input real target, input realtime duration);
        real start = vdd;
        int steps = int'(duration / 10ns);
        for (int step = 1; step <= steps; step++) begin
            #10ns vdd = start + (target - start) * step / steps;
        end
    endtask

    task automatic mid_cycle;
        @(negedge clk);
        #20ns;
    endtask

    // SEQUENCE
    // rst_n and pd go from unknown to low, as at power-up, so that the asynchronous reset acts
    // before the first clock.
    initial begin
        #0.01ns rst_n = 1'b0;
        pd = 1'b0;
        #1ns count_unknowns("reset before any clock or supply");

        clock_enable = 1'b1;
        ramp_supply(Nominal, 10us);
        #20us count_unknowns("reset held after the supply ramp");

        mid_cycle();
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1ns count_unknowns("three clocks after rst_n release");

        #100us;
        mid_cycle();
        rst_n = 1'b0;
        #1ns count_unknowns("rst_n asserted in run");
        repeat (3) @(posedge clk);
        #1ns count_unknowns("three clocks into rst_n in run");

        mid_cycle();
        rst_n = 1'b1;
        #100us;
        ramp_supply(Brownout, 1us);
        #20us count_unknowns("bias_ok fall on a supply dip");

        ramp_supply(Nominal, 10us);
        #100us;
        mid_cycle();
        clock_enable = 1'b0;
        #10us count_unknowns("clock stopped in run");

        pd = 1'b1;
        #1ns count_unknowns("pd asserted with the clock stopped");

        clock_enable = 1'b1;
        #5us;
        mid_cycle();
        pd = 1'b0;
        repeat (3) @(posedge clk);
        #1ns count_unknowns("three clocks after pd release");

        if (checkpoints != Checkpoints) $display("FAIL: %0d checkpoints, expected %0d", checkpoints, Checkpoints);
        $display("reset_checkpoints = %0d", checkpoints);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        #1ms;
        $display("FAIL %0t: time limit, the sequence did not finish", $time);
        $finish;
    end

endmodule
