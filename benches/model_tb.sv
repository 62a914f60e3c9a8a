// Testbench that runs the Baylof model into its refresh steady state and prints its settled figures.
`timescale 1ns / 1ps
module model_tb;

    localparam realtime HalfPeriod = 62.5ns;  // 8 MHz
    localparam realtime Ramp = 10us;
    localparam realtime Sample = 100ns;
    localparam int      Samples = 20000;

    real        vdd = 0.0;
    real        supply = 1.2;
    int         code = 8;
    real        settle_us = 2000.0;
    logic [3:0] trim;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        iout0, iout1, iout2, iout3;
    logic       bias_ok, ready;
    real        trace[Samples];

    baylof_model dut (
        .vdd(vdd), .trim(trim), .range(2'b10), .pd(1'b0), .clk(clk), .rst_n(rst_n),
        .iout0(iout0), .iout1(iout1), .iout2(iout2), .iout3(iout3),
        .bias_ok(bias_ok), .ready(ready)
    );

    always #(HalfPeriod) clk = ~clk;

    // SUPPLY RAMP
    initial begin
        if (!$value$plusargs("vdd=%f", supply)) $fatal(1, "model_tb: no +vdd");
        void'($value$plusargs("code=%d", code));
        void'($value$plusargs("settle_us=%f", settle_us));
        trim = code[3:0];
        #1ns rst_n = 1'b1;
        for (int step = 1; step <= 100; step++) begin
            #(Ramp / 100);
            vdd = supply * step / 100.0;
        end
    end

    // OUTPUT TRACE AFTER THE RAMP
    initial begin
        #(Ramp + 1ns);
        for (int sample = 0; sample < Samples; sample++) begin
            trace[sample] = iout0;
            #(Sample);
        end
    end

    // SETTLED FIGURES
    initial begin
        real total, offset;
        int  last_out;
        #(settle_us * 1us);
        if (ready !== 1'b1 || bias_ok !== 1'b1) $fatal(1, "model_tb: not in refresh after %g us", settle_us);

        @(posedge dut.refresh);
        #1ps offset = dut.hold_at_rise - dut.vpgate;
        total = 0.0;
        for (int sample = 0; sample < 1000; sample++) begin
            #1ns total += iout0;
        end
        $display("model iout_ua = %.6f", total / 1000.0 * 1e6);

        // the settle bench's 1% band around the settled current
        last_out = -1;
        for (int sample = 0; sample < Samples && sample * Sample < (settle_us * 1us - Ramp); sample++)
            if (trace[sample] < 0.99 * total / 1000.0 || trace[sample] > 1.01 * total / 1000.0) last_out = sample;
        $display("model settle_us = %.3f", (last_out + 1) * Sample / 1us);
        $display("model refresh_offset_mv = %.6f", offset * 1e3);
        $display("model all_equal = %0d", iout0 == iout1 && iout1 == iout2 && iout2 == iout3);
        $finish;
    end

endmodule
