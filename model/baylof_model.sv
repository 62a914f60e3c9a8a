// Real-number model of the Baylof current reference, with the refresh sequencer's RTL inside.
`timescale 1ns / 1ps
module baylof_model (
    input  real        vdd,      // supply, V
    input  logic [3:0] trim,
    input  logic [1:0] range,    // output 2.5 uA x 2^range at mid code
    input  logic       pd,
    input  logic       clk,
    input  logic       rst_n,
    output real        iout0,    // sunk current, A
    output real        iout1,
    output real        iout2,
    output real        iout3,
    output logic       bias_ok,
    output logic       ready
);

    parameter real TEMP = 27.0;               // C, unless the parameter file sets temp
    parameter real UPDATE_INTERVAL = 1000.0;  // ns between output updates without other events
    parameter real PULSE_LONGEST = 187.5;     // ns, a longer refresh high relaxes with RC

    localparam int Codes = 16;
    localparam int Temperatures = 3;
    localparam int Scalars = 19;
    localparam int Count = 2 * Temperatures * Codes + Scalars;

    // PARAMETERS
    // Defaults are from the model bench at tt on the circuits of 9d8c889 (signoff sim signoff/baylof.toml
    // model --corner tt), currents at 0.4 V with refresh and bypass closed.
    string names [Count];
    bit    parameters_read = 1'b0;
    real   values [Count];
    bit    seen [Count];

    real temp_points [Temperatures] = '{-20.0, 27.0, 105.0};
    real current_table [Temperatures][Codes];  // A, reset held, output at 0.4 V
    real pgate_table [Temperatures][Codes];    // V
    real didv_table [Temperatures];            // A/V of hold voltage
    real temperature;                          // C
    real tau_bypass;                           // s, bypass closed
    real tau_refresh;                          // s, refresh held high (RC)
    real step;                                 // a, share of the error removed by one refresh pulse
    real charge_step;                          // V, q/C left by one refresh pulse
    real drift;                                // V/s, Ig/C with both switches open
    real trip;                                 // V, supply at which bias_ok can rise
    real startup_delay;                        // s, from the trip to bias_ok
    real reference_offset;                     // V, pgate less its settled value as bias_ok rises
    real tau_reference;                        // s, pgate's settling after bias_ok
    real range_ratio [4];                      // output at each range over that at 10b
    real clock_detect;                         // s, last clock edge to the rise of clk_lost
    real clock_release;                        // s, first returning edge to the fall of clk_lost

    function automatic string temp_label(int index);
        return index == 0 ? "m20" : index == 1 ? "27" : "105";
    endfunction

    function automatic void set_defaults();
        int index;
        real current_ua [Temperatures][Codes] = '{
            '{10.8035, 10.4164, 10.0573, 9.7201, 9.4072, 9.1110, 8.8327, 8.5706,
              8.3257, 8.0923, 7.8703, 7.6614, 7.4616, 7.2736, 7.0926, 6.9226},
            '{12.9875, 12.5202, 12.0841, 11.6769, 11.2946, 10.9371, 10.5991, 10.2830,
              9.9819, 9.7006, 9.4313, 9.1796, 8.9358, 8.7094, 8.4900, 8.2856},
            '{16.6492, 16.0745, 15.5289, 15.0217, 14.5329, 14.0835, 13.6523, 13.2520,
              12.8570, 12.4994, 12.1523, 11.8310, 11.5121, 11.2225, 10.9379, 10.6757}};
        real pgate_v [Temperatures][Codes] = '{
            '{0.63520, 0.63910, 0.64278, 0.64631, 0.64965, 0.65286, 0.65594, 0.65888,
              0.66168, 0.66439, 0.66701, 0.66951, 0.67194, 0.67426, 0.67653, 0.67869},
            '{0.61840, 0.62310, 0.62757, 0.63183, 0.63590, 0.63977, 0.64350, 0.64704,
              0.65047, 0.65373, 0.65690, 0.65991, 0.66286, 0.66565, 0.66839, 0.67098},
            '{0.59518, 0.60138, 0.60734, 0.61295, 0.61841, 0.62351, 0.62846, 0.63311,
              0.63776, 0.64203, 0.64622, 0.65016, 0.65411, 0.65775, 0.66137, 0.66475}};
        string scalar_names [Scalars] = '{"didv_m20", "didv_27", "didv_105", "tau_bypass", "tau_refresh",
                                          "step", "charge_step", "drift", "trip", "startup_delay",
                                          "reference_offset", "tau_reference", "range_ratio_0",
                                          "range_ratio_1", "range_ratio_2", "range_ratio_3", "clock_detect",
                                          "clock_release", "temp"};
        real scalar_values [Scalars] = '{-8.681e-05, -8.704e-05, -8.445e-05, 6.19e-06, 2.347e-05,
                                         0.007042, -1.873e-06, 1.768, 0.866, 9.196e-06,
                                         0.0, 5.0e-06, 0.25, 0.5, 1.0, 2.0, 2.0e-06,
                                         0.5e-06, TEMP};
        index = 0;
        for (int t = 0; t < Temperatures; t++)
            for (int code = 0; code < Codes; code++) begin
                names[index] = $sformatf("current_%s_%0d", temp_label(t), code);
                values[index] = current_ua[t][code] * 1.0e-6;
                index++;
                names[index] = $sformatf("pgate_%s_%0d", temp_label(t), code);
                values[index] = pgate_v[t][code];
                index++;
            end
        for (int s = 0; s < Scalars; s++) begin
            names[index] = scalar_names[s];
            values[index] = scalar_values[s];
            index++;
        end
    endfunction

    function automatic real lookup(string name);
        for (int i = 0; i < Count; i++)
            if (names[i] == name) return values[i];
        $fatal(1, "baylof_model: no parameter %s", name);
        return 0.0;
    endfunction

    task automatic read_parameters(string path);
        int file, found, index, line_number;
        string line, name, rest;
        real value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "baylof_model: cannot open %s", path);
        line_number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0) break;
            line_number++;
            found = $sscanf(line, "%s %f %s", name, value, rest);
            if (found <= 0 || name.substr(0, 0) == "#") continue;
            if (found != 2) $fatal(1, "baylof_model: %s line %0d is not 'name value': %s", path, line_number, line);
            index = -1;
            for (int i = 0; i < Count; i++)
                if (names[i] == name) index = i;
            if (index < 0) $fatal(1, "baylof_model: %s line %0d: unknown name %s", path, line_number, name);
            if (seen[index]) $fatal(1, "baylof_model: %s line %0d: %s given twice", path, line_number, name);
            values[index] = value;
            seen[index] = 1'b1;
        end
        $fclose(file);

        // temp may come from TEMP instead of the file
        for (int i = 0; i < Count; i++)
            if (!seen[i] && names[i] != "temp")
                $fatal(1, "baylof_model: %s has no line for %s", path, names[i]);
    endtask

    initial begin
        string path;
        set_defaults();
        if ($value$plusargs("baylof_params=%s", path)) read_parameters(path);
        for (int t = 0; t < Temperatures; t++) begin
            for (int code = 0; code < Codes; code++) begin
                current_table[t][code] = lookup($sformatf("current_%s_%0d", temp_label(t), code));
                pgate_table[t][code] = lookup($sformatf("pgate_%s_%0d", temp_label(t), code));
            end
            didv_table[t] = lookup({"didv_", temp_label(t)});
        end
        temperature = lookup("temp");
        tau_bypass = lookup("tau_bypass");
        tau_refresh = lookup("tau_refresh");
        step = lookup("step");
        charge_step = lookup("charge_step");
        drift = lookup("drift");
        trip = lookup("trip");
        startup_delay = lookup("startup_delay");
        reference_offset = lookup("reference_offset");
        tau_reference = lookup("tau_reference");
        for (int r = 0; r < 4; r++) range_ratio[r] = lookup($sformatf("range_ratio_%0d", r));
        clock_detect = lookup("clock_detect");
        clock_release = lookup("clock_release");
        if (tau_bypass <= 0.0 || tau_refresh <= 0.0 || step <= 0.0 || step >= 1.0 || startup_delay < 0.0
            || tau_reference <= 0.0 || clock_detect <= 0.0 || clock_release < 0.0)
            $fatal(1, "baylof_model: time constants and step out of range");
        for (int r = 0; r < 4; r++)
            if (range_ratio[r] <= 0.0) $fatal(1, "baylof_model: range ratio %0d is not positive", r);
        parameters_read = 1'b1;
    end

    // CLOCK WATCH
    // Its timers run on a copy of the reference current, so clk_lost can rise only while the
    // reference runs. It falls a fixed time after the first returning edge.
    logic    clk_lost = 1'b0;
    realtime edge_returned = -1.0;

    initial forever begin
        wait (parameters_read);
        fork : watch
            @(clk);
            #(clock_detect * 1.0e9) if (bias_ok === 1'b1 && pd !== 1'b1) clk_lost = 1'b1;
        join_any
        disable watch;
    end

    always @(clk) if (clk_lost) begin
        if (edge_returned < 0.0) edge_returned = $realtime;
        if ($realtime - edge_returned >= clock_release * 1.0e9) begin
            clk_lost = 1'b0;
            edge_returned = -1.0;
        end
    end

    always @(posedge pd) begin
        clk_lost = 1'b0;
        edge_returned = -1.0;
    end

    // SEQUENCER
    logic refresh, bypass;

    refresh_sequencer sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .pd       (pd),
        .bias_ok  (bias_ok),
        .clk_lost (clk_lost),
        .refresh  (refresh),
        .bypass   (bypass),
        .ready    (ready)
    );

    // TEMPERATURE INTERPOLATION
    function automatic real at_temperature(real cold, real room, real hot);
        if (temperature <= temp_points[1])
            return cold + (room - cold) * (temperature - temp_points[0]) / (temp_points[1] - temp_points[0]);
        return room + (hot - room) * (temperature - temp_points[1]) / (temp_points[2] - temp_points[1]);
    endfunction

    function automatic real settled_current(int code);
        return at_temperature(current_table[0][code], current_table[1][code], current_table[2][code]);
    endfunction

    function automatic real pgate_voltage(int code);
        return at_temperature(pgate_table[0][code], pgate_table[1][code], pgate_table[2][code]);
    endfunction

    function automatic real didv();
        return at_temperature(didv_table[0], didv_table[1], didv_table[2]);
    endfunction

    // SUPPLY TRIP AND START-UP DELAY
    // pd clears the start-up as a supply below the trip does, so every wake is a cold start.
    logic supply_above = 1'b0;
    logic enabled;
    real  bias_ok_rise = 0.0;   // s

    always @(vdd) supply_above = vdd >= trip;

    assign enabled = supply_above && pd === 1'b0;

    initial bias_ok = 1'b0;

    always @(negedge enabled) bias_ok = 1'b0;

    initial forever begin
        @(posedge enabled);
        fork : rising
            #(startup_delay * 1.0e9) begin
                bias_ok_rise = $realtime * 1.0e-9;
                bias_ok = 1'b1;
            end
            @(negedge enabled);
        join_any
        disable rising;
    end

    // HOLD NODE
    real vpgate = 0.0;          // V
    real vhold = 0.0;           // V
    real last_time = 0.0;       // s
    real refresh_rise = 0.0;    // s
    real hold_at_rise = 0.0;    // V
    logic refresh_seen = 1'b0;
    logic [3:0] code;

    // pgate less its settled value, which decays from bias_ok's rise with the reference's own time constant.
    function automatic real pgate_excursion(real at);
        return reference_offset * $exp(-(at - bias_ok_rise) / tau_reference);
    endfunction

    // The hold error follows a pgate error a that decays with tau_reference through a first-order
    // lag tau, so both exponentials are kept. Returns the hold error after elapsed.
    function automatic real follow(real error, real a, real tau, real elapsed);
        real k;
        if ($abs(tau_reference - tau) < 1.0e-3 * tau)
            return (error + a * elapsed / tau) * $exp(-elapsed / tau);
        k = tau_reference / (tau_reference - tau);
        return a * k * $exp(-elapsed / tau_reference) + (error - a * k) * $exp(-elapsed / tau);
    endfunction

    // Advance the hold voltage exactly from last_time to now in the present switch state.
    task automatic advance();
        real now, elapsed, a;
        now = $realtime * 1.0e-9;
        elapsed = now - last_time;
        last_time = now;
        if (elapsed <= 0.0) return;
        a = pgate_excursion(now - elapsed);
        if (!bias_ok) begin
            // The switches are closed in reset, so the reference starts with the hold capacitor
            // on pgate, and the start-up delay already holds that time.
            vhold = vpgate + reference_offset;
        end else if (bypass === 1'b1) begin
            // pgate's settling was measured with the hold capacitor on it through the closed
            // switches, so the hold node carries that excursion, and only a departure from it
            // decays with the bypass time constant.
            vhold = vpgate + pgate_excursion(now) + (vhold - vpgate - a) * $exp(-elapsed / tau_bypass);
        end else if (refresh === 1'b1 && now - refresh_rise > PULSE_LONGEST * 1.0e-9) begin
            vhold = vpgate + drift * tau_refresh + follow(vhold - vpgate - drift * tau_refresh, a, tau_refresh, elapsed);
        end else begin
            vhold = vhold + drift * elapsed;
        end
    endtask

    // A refresh pulse applies the filter's step and the switch charge once, at its fall.
    task automatic end_of_pulse();
        real width;
        width = $realtime * 1.0e-9 - refresh_rise;
        if (bypass !== 1'b1 && width <= PULSE_LONGEST * 1.0e-9)
            vhold = hold_at_rise + step * (vpgate + pgate_excursion(refresh_rise) - hold_at_rise) + charge_step
                    + drift * width;
    endtask

    task automatic update_outputs();
        real current;
        current = 0.0;
        if (bias_ok && ^code !== 1'bx && ^range !== 1'bx)
            current = range_ratio[range] * (settled_current(code) + didv() * (vhold - vpgate));
        if (current < 0.0) current = 0.0;
        iout0 = current;
        iout1 = current;
        iout2 = current;
        iout3 = current;
    endtask

    always @(vdd or trim or range or pd or clk or rst_n or bias_ok or refresh or bypass) begin
        advance();
        code = trim;
        if (^code !== 1'bx) vpgate = pgate_voltage(code);
        if (refresh === 1'b1 && !refresh_seen) begin
            refresh_rise = last_time;
            hold_at_rise = vhold;
        end
        if (refresh !== 1'b1 && refresh_seen) end_of_pulse();
        refresh_seen = refresh === 1'b1;
        update_outputs();
    end

    always #(UPDATE_INTERVAL) begin
        advance();
        update_outputs();
    end

endmodule
