# Baylof

Baylof is a low-noise current reference and bias distribution IP for IHP SG13G2. It sinks four
matched 10 uA currents for the comparators and clock buffers of on-die converters, from one
1.08 to 1.32 V supply between -20 and 105 C, on sg13_lv devices. A constant-gm reference sets
the current, and a duty-cycled switched-RC filter on the reference's PMOS gate line removes its
noise above a corner near 1.1 kHz. The filter closes for one 8 MHz clock in eight, so its
300 kOhm rppd and 60 pF cap_cmim act as about 2.3 MOhm. A SystemVerilog sequencer clocks it.

```
 trim[3:0]
     |
+----v------------+ pgate  +-------------+ pgate_hold +--------------+ vbn, vcn +----------------+
| beta_multiplier |------->| bias_filter |----------->| cascode_bias |--------->| output_mirrors |--> iout0..iout3
+----^------------+   |    +--^------^---+            +------^-------+          +----------------+
     | ngate, pgate   |       |      |                       |
+----+------+         +-------|------|-----------------------+  (unfiltered pgate for the vcn branch)
|  startup  |--> bias_ok      |      |
+-----------+     |        refresh  bypass
                  v           ^      ^
      clk, rst_n --> refresh_sequencer (RTL) --> ready
```

## Results

The figures come from CI's `signoff run` of revision d8f8d03 on a clean clone (`.ci/run`,
28 minutes). Every analog block is simulated as its schematic with junction areas and estimated
wire loads. Noise figures are estimates that combine .noise with the filter's measured transfer.
The verdict of that run is SIGNOFF OPEN: every failing item is on the pending list.

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| iout_mid_code | 9.5 to 10.5 uA | 10.06 uA | tt | schematic | met |
| iout_trimmed | 6.5 to 16 uA | 8.36 uA (13.0 uA at the other end) | ss_cold, 0.4 V | schematic | met |
| noise_integrated | at most 5 nA rms | 2.22 nA rms | ff_hot | schematic, estimate | met |
| noise_integrated_stretch | at most 3 nA rms | 2.22 nA rms | ff_hot | schematic, estimate | met |
| noise_reduction | at least 6 dB | 6.28 dB | ss_cold | schematic, estimate | met |
| output_mismatch | sigma at most 1% | 0.13% | tt, 50 samples | schematic | met |
| refresh_spur | at most 0.2% | 0.11% | tt | schematic | met |
| settle_time | at most 100 us | 38 us | ss_cold | schematic | met |
| settle_time_slow_ramp (own row, 1 ms ramp) | at most 100 us | 0 us | every corner | schematic | met |
| function_typical | 9.5 to 10.5 uA | 10.06 uA | tt | schematic | met |
| function_corners | 6.5 to 16 uA | 8.35 uA (12.9 uA at the other end) | ss_cold | schematic | met |
| supply_current | at most 60 uA | 21.0 uA | tt | schematic | met |
| startup | at least 90% | 94.0% | ss_cold, 10 us ramp | schematic | met |
| reference_loop_gain | at most -3 dB | -7.4 dB | ff_hot | schematic | met |
| model_agreement | at most 2% | not built | | | pending |
| logic_bench, logic_reset | 0 | not built as sign-off benches | | | pending |
| flow_setup_slack, flow_hold_slack, flow_violations | | not built | | | pending |

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| trim3..trim0 | in, static | current trim, mid code 1000b, a higher code lowers the current by 2.4 to 3.6% a step |
| clk | in | 8 MHz clock for the sequencer |
| rst_n | in | asynchronous reset of the sequencer, active low |
| iout0..iout3 | out | 10 uA sinks, 0.4 to 1.0 V |
| ready | out | high once the filter has settled and refresh is running |
| bias_ok | out | reference running and supply above its trip point (0.77 to 0.97 V over the corners) |

## Using the project

The sign-off command `signoff` is a tool that the project needs; it is installed on the
development machine and is not part of this repository. Only its last line `SIGNOFF PASS` means
signed off; `SIGNOFF OPEN` means that every failing item is on the pending list
(`signoff/pending`), which CI prints.

Run the tests and build the logic:

    make test

Run the sign-off, every configuration in `signoff/`:

    make signoff

`.ci/run` does both from a clean tree, as CI does. The kits, ngspice 45, Icarus Verilog and
Yosys are expected where the development machine has them (`PDK_ROOT=/opt/pdk`).

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, and the top level |
| rtl/ | the refresh sequencer and its d_cosim wrapper |
| benches/ | ngspice decks and Python command benches, one per bench of the configuration |
| measure/ | measurements in Python |
| tests/ | pytest, with planted circuit faults in tests/faults/ |
| tb/ | the sequencer's Icarus testbench and its d_cosim check |
| mk/ | make rules of the logic: Icarus build, Yosys synthesis, the cells' transistor netlist |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, noise budget and design failures |
