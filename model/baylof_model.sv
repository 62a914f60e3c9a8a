// Real-number model of the Baylof current reference, with the refresh sequencer's RTL inside.
`timescale 1ns / 1ps
module baylof_model (
    input  real        vdd,      // supply, V
    input  logic [3:0] trim,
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
    localparam int Scalars = 11;
    localparam int Count = 2 * Temperatures * Codes + Scalars;

    // PARAMETERS
    // Defaults are estimates from the architecture until the model bench has run at tt.
    string names [Count];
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

    function automatic string temp_label(int index);
        return index == 0 ? "m20" : index == 1 ? "27" : "105";
    endfunction

    function automatic void set_defaults();
        int index;
        real mid [Temperatures] = '{10.30e-6, 10.00e-6, 9.60e-6};
        real gate [Temperatures] = '{0.620, 0.650, 0.690};
        real scalar_values [Scalars] = '{-90.0e-6, -75.0e-6, -55.0e-6, 4.0e-6, 18.0e-6, 6.9e-3,
                                         0.0, 1.1, 0.866, 8.0e-6, TEMP};
        string scalar_names [Scalars] = '{"didv_m20", "didv_27", "didv_105", "tau_bypass", "tau_refresh",
                                          "step", "charge_step", "drift", "trip", "startup_delay",
                                          "temp"};
        index = 0;
        for (int t = 0; t < Temperatures; t++)
            for (int code = 0; code < Codes; code++) begin
                names[index] = $sformatf("current_%s_%0d", temp_label(t), code);
                values[index] = mid[t] * (1.0 - 0.03 * (code - 8));
                index++;
                names[index] = $sformatf("pgate_%s_%0d", temp_label(t), code);
                values[index] = gate[t] - 0.004 * (code - 8);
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
        if (tau_bypass <= 0.0 || tau_refresh <= 0.0 || step <= 0.0 || step >= 1.0 || startup_delay < 0.0)
            $fatal(1, "baylof_model: time constants and step out of range");
    end

    // SEQUENCER
    logic refresh, bypass;

    refresh_sequencer sequencer (
        .clk     (clk),
        .rst_n   (rst_n),
        .bias_ok (bias_ok),
        .refresh (refresh),
        .bypass  (bypass),
        .ready   (ready)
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
    logic supply_above = 1'b0;

    always @(vdd) supply_above = vdd >= trip;

    initial bias_ok = 1'b0;

    always @(negedge supply_above) bias_ok = 1'b0;

    initial forever begin
        @(posedge supply_above);
        fork : rising
            #(startup_delay * 1.0e9) bias_ok = 1'b1;
            @(negedge supply_above);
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

    // Advance the hold voltage exactly from last_time to now in the present switch state.
    task automatic advance();
        real now, elapsed;
        now = $realtime * 1.0e-9;
        elapsed = now - last_time;
        last_time = now;
        if (elapsed <= 0.0) return;
        if (!bias_ok) begin
            // reference off, so pgate and the hold capacitor sit at the supply
            vpgate = vdd;
            vhold = vdd;
        end else if (bypass === 1'b1) begin
            vhold = vpgate + (vhold - vpgate) * $exp(-elapsed / tau_bypass);
        end else if (refresh === 1'b1 && now - refresh_rise > PULSE_LONGEST * 1.0e-9) begin
            vhold = vpgate + drift * tau_refresh + (vhold - vpgate - drift * tau_refresh) * $exp(-elapsed / tau_refresh);
        end else begin
            vhold = vhold + drift * elapsed;
        end
    endtask

    // A refresh pulse applies the filter's step and the switch charge once, at its fall.
    task automatic end_of_pulse();
        real width;
        width = $realtime * 1.0e-9 - refresh_rise;
        if (bypass !== 1'b1 && width <= PULSE_LONGEST * 1.0e-9)
            vhold = hold_at_rise + step * (vpgate - hold_at_rise) + charge_step + drift * width;
    endtask

    task automatic update_outputs();
        real current;
        current = 0.0;
        if (bias_ok && ^code !== 1'bx)
            current = settled_current(code) + didv() * (vhold - vpgate);
        if (current < 0.0) current = 0.0;
        iout0 = current;
        iout1 = current;
        iout2 = current;
        iout3 = current;
    endtask

    always @(vdd or trim or clk or rst_n or bias_ok or refresh or bypass) begin
        advance();
        code = trim;
        if (bias_ok && ^code !== 1'bx) vpgate = pgate_voltage(code);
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
