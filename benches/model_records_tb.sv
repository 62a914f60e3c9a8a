// Testbench for the records of the Baylof model: trim transfer, supply ramps, a supply drop and a stopped clock.
`timescale 1ns / 1ps
module model_records_tb;

    localparam realtime HalfPeriod = 62.5ns;  // 8 MHz

    real        vdd = 0.0;
    real        supply = 1.2;
    real        ramp_us = 10.0;
    string      mode = "transfer";
    logic [3:0] trim = 4'd8;
    logic       clk = 1'b0;
    logic       clock_enable = 1'b1;
    logic       rst_n = 1'b0;
    real        iout0, iout1, iout2, iout3;
    logic       bias_ok, ready;
    realtime    bias_ok_rise = -1.0, ready_rise = -1.0;

    baylof_model dut (
        .vdd(vdd), .trim(trim), .range(2'b10), .pd(1'b0), .clk(clk), .rst_n(rst_n),
        .iout0(iout0), .iout1(iout1), .iout2(iout2), .iout3(iout3),
        .bias_ok(bias_ok), .ready(ready)
    );

    always #(HalfPeriod) if (clock_enable) clk = ~clk;
    always @(posedge bias_ok) bias_ok_rise = $realtime;
    always @(posedge ready) ready_rise = $realtime;

    task automatic ramp_supply(real length_us);
        for (int step = 1; step <= 1000; step++) begin
            #(length_us * 1us / 1000);
            vdd = supply * step / 1000.0;
        end
    endtask

    // Mean output current over one refresh period from a refresh rise
    task automatic period_mean(output real mean);
        mean = 0.0;
        @(posedge dut.refresh);
        for (int sample = 0; sample < 1000; sample++) #1ns mean += iout0 / 1000.0;
    endtask

    // Time after the ramp's end from which the current stays within 1% of target
    task automatic settle_after(realtime ramp_end, real target, realtime stop);
        realtime last_out = ramp_end;
        while ($realtime < stop) begin
            #100ns;
            if (iout0 < 0.99 * target || iout0 > 1.01 * target) last_out = $realtime;
        end
        $display("record settle_us = %.2f", (last_out - ramp_end) / 1us);
    endtask

    initial begin
        real mean, target, hold_before, current_before;
        realtime ramp_end;
        void'($value$plusargs("mode=%s", mode));
        void'($value$plusargs("vdd=%f", supply));
        void'($value$plusargs("ramp_us=%f", ramp_us));
        #1ns rst_n = 1'b1;

        if (mode == "transfer") begin
            ramp_supply(10.0);
            for (int code = 0; code < 16; code++) begin
                trim = code[3:0];
                #1ms;
                period_mean(mean);
                $display("record code %0d iout_ua = %.4f", code, mean * 1e6);
            end
        end else if (mode == "ramp") begin
            target = dut.settled_current(8) + dut.didv() * (dut.charge_step + dut.drift * 1e-6) / dut.step;
            ramp_supply(ramp_us);
            ramp_end = $realtime;
            settle_after(ramp_end, target, ramp_end + 1ms);
            $display("record bias_ok_us = %.2f", (bias_ok_rise - ramp_end) / 1us);
            $display("record ready_us = %.2f", (ready_rise - ramp_end) / 1us);
        end else if (mode == "drop") begin
            ramp_supply(10.0);
            #1ms;
            period_mean(target);
            vdd = 0.7;
            #1ns $display("record dropped bias_ok = %0d iout_ua = %.4f", bias_ok, iout0 * 1e6);
            #20us vdd = supply;
            ramp_end = $realtime;
            settle_after(ramp_end, target, ramp_end + 500us);
            $display("record bias_ok_us = %.2f", (bias_ok_rise - ramp_end) / 1us);
            $display("record ready_us = %.2f", (ready_rise - ramp_end) / 1us);
        end else if (mode == "stopped") begin
            ramp_supply(10.0);
            #1ms;
            @(negedge dut.refresh);
            @(negedge clk);
            clock_enable = 1'b0;
            #1ns;
            hold_before = dut.vhold;
            current_before = iout0;
            #1ms;
            $display("record drift_mv_per_ms = %.4f", (dut.vhold - hold_before) * 1e3);
            $display("record current_change_pct = %.3f", 100.0 * (iout0 - current_before) / current_before);
        end else begin
            $fatal(1, "model_records_tb: unknown mode %s", mode);
        end
        $finish;
    end

endmodule
