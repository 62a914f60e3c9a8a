// Testbench that drives the Baylof model through cases with known answers.
`timescale 1ns / 1ps
module known_tb;

    real        vdd = 0.0;
    logic [3:0] trim = 4'd8;
    logic [1:0] range = 2'b10;
    logic       pd = 1'b0;
    logic       clk = 1'b0;
    logic       clock_enable = 1'b1;
    logic       rst_n = 1'b0;
    real        iout0, iout1, iout2, iout3;
    logic       bias_ok, ready;
    real        rise_time = -1.0;

    baylof_model dut (
        .vdd(vdd), .trim(trim), .range(range), .pd(pd), .clk(clk), .rst_n(rst_n),
        .iout0(iout0), .iout1(iout1), .iout2(iout2), .iout3(iout3),
        .bias_ok(bias_ok), .ready(ready)
    );

    always #62.5 if (clock_enable) clk = ~clk;

    always @(posedge bias_ok) rise_time = $realtime;

    // hold error one reference time constant after the first rise of bias_ok
    initial begin
        @(posedge bias_ok);
        #4000 $display("case early error=%.9e", dut.vhold - dut.vpgate);
    end

    initial begin
        real hold_before, time_before, width, current_before;

        // SUPPLY RAMP, 0.01 V EVERY 100 NS
        #1 rst_n = 1'b1;
        for (int step = 1; step <= 120; step++) begin
            #100;
            vdd = 0.01 * step;
            if (step == 80) $display("case below bias_ok=%0d iout=%.6e", bias_ok, iout0);
        end

        // STEADY REFRESH
        #1500000;
        @(posedge dut.refresh);
        #0.001 $display("case settled ready=%0d offset=%.9e iout=%.9e rise=%.3f", ready,
                        dut.hold_at_rise - dut.vpgate, iout0, rise_time);

        // STOPPED CLOCK
        @(negedge dut.refresh);
        @(negedge clk);
        clock_enable = 1'b0;
        #1000;
        hold_before = dut.vhold;
        time_before = dut.last_time;
        #100000;
        $display("case stopped hold_change=%.9e elapsed=%.9e iout=%.9e", dut.vhold - hold_before,
                 dut.last_time - time_before, iout0);

        // ONE REFRESH PULSE
        clock_enable = 1'b1;
        @(posedge dut.refresh);
        #0.001 hold_before = dut.hold_at_rise - dut.vpgate;
        time_before = $realtime;
        @(negedge dut.refresh);
        #0.001 width = ($realtime - time_before) * 1e-9;
        $display("case pulse before=%.9e after=%.9e width=%.9e", hold_before, dut.vhold - dut.vpgate, width);

        // SUPPLY DROP AND RECOVERY
        vdd = 0.8;
        #1 $display("case dropped bias_ok=%0d ready=%0d iout=%.6e", bias_ok, ready, iout0);
        #10000 vdd = 1.2;
        time_before = $realtime;
        @(posedge bias_ok);
        $display("case recovered delay=%.3f", $realtime - time_before);

        // CLOCK LOST, 150 US AFTER THE LAST EDGE
        #1500000;
        @(negedge clk);
        clock_enable = 1'b0;
        time_before = $realtime;
        @(posedge dut.clk_lost);
        #0.001 $display("case lost detect=%.3f refresh=%0d", $realtime - time_before, dut.refresh);
        #200000 $display("case held error=%.9e", dut.vhold - dut.vpgate);
        clock_enable = 1'b1;
        time_before = $realtime;
        @(negedge dut.clk_lost);
        $display("case returned release=%.3f", $realtime - time_before);

        // RANGE 11B
        current_before = iout0;
        range = 2'b11;
        #0.001 $display("case range before=%.9e after=%.9e", current_before, iout0);
        range = 2'b10;

        // PD WITH THE CLOCK STOPPED, AND THE WAKE
        @(negedge clk);
        clock_enable = 1'b0;
        #1000 pd = 1'b1;
        #1 $display("case pd bias_ok=%0d refresh=%0d bypass=%0d ready=%0d iout=%.6e", bias_ok, dut.refresh,
                    dut.bypass, ready, iout0);
        #10000 clock_enable = 1'b1;
        pd = 1'b0;
        time_before = $realtime;
        @(posedge bias_ok);
        $display("case woken delay=%.3f", $realtime - time_before);
        $finish;
    end

endmodule
