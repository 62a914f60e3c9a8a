# Baylof

Baylof is a low-noise current reference and bias distribution IP for IHP SG13G2. It sinks four
matched 10 uA currents for the comparators and clock buffers of on-die converters, from one
1.08 to 1.32 V supply between -20 and 105 C, on sg13_lv devices. A constant-gm reference sets
the current, and a duty-cycled switched-RC filter on the reference's PMOS gate line removes its
noise above a corner near 1.1 kHz. The filter closes for one 8 MHz clock in eight, so its
300 kOhm rppd and 60 pF cap_cmim act as a 2.4 MOhm resistor. A SystemVerilog sequencer clocks it.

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

RESULTS_TABLE

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| trim3..trim0 | in, static | current trim, mid code 1000b, a higher code lowers the current by 2.4 to 3.6% a step |
| clk | in | 8 MHz clock for the sequencer |
| rst_n | in | asynchronous reset of the sequencer, active low |
| iout0..iout3 | out | 10 uA sinks, 0.4 to 1.0 V |
| ready | out | high once the filter has settled and refresh is running |
| bias_ok | out | reference running and supply above its trip point (0.8 to 0.97 V over corners) |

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
