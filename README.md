# Baylof

Baylof is a low-noise current reference and bias distribution IP for IHP SG13G2. It sinks four
matched 10 uA currents for the comparators and clock buffers of on-die converters, from one
1.08 to 1.32 V supply between -20 and 105 C, on sg13_lv devices. A constant-gm reference sets
the current, and a duty-cycled switched-RC filter on the reference's PMOS gate line removes its
noise above a corner near 1.1 kHz. The filter closes for one 8 MHz clock in eight, so its
300 kOhm rppd and 60 pF cap_cmim act as about 2.3 MOhm. A SystemVerilog sequencer clocks it.
Two static pins scale the outputs to 2.5, 5, 10 or 20 uA, a pd pin turns the IP off, and a
clock watch holds the filter closed when the clock stops.

```
 trim[3:0], pd                                        range[1:0], pd                    pd
     |                                                      |                           |
+----v------------+ pgate  +-------------+ pgate_hold +--------------+ vbn, vcn +----------------+
| beta_multiplier |------->| bias_filter |----------->| cascode_bias |--------->| output_mirrors |--> iout0..iout3
+----^------------+   |    +--^------^---+            +------^-------+          +----------------+
     | ngate, pgate   |       |      |                       |
+----+------+         +-------|------|-----------------------+  (unfiltered pgate for the vcn branch)
|  startup  |--> bias_ok      |      |
+-----------+     |        refresh  bypass
                  v           ^      ^
  clk, rst_n, pd --> refresh_sequencer (RTL) --> ready
   |                        ^ clk_lost
   +--> clock_watch --------+  (two timers on a pgate copy, emptied by each clock phase)
```

## Results

The last clean-clone run of CI (`.ci/run` on revision 91d6eb6, 48 minutes on 8 cores) gave
SIGNOFF PASS for bias_filter and output_mirrors and SIGNOFF FAIL for baylof. The model bench at
ss_cold lost one operating point of its current table at -20 C, so model_agreement,
model_refresh_offset and model_settle had no value there, and the planted fault
source_resistor_length_slip was not counted as caught, because the model bench at tt also lost
that operating point under the fault. The model bench now retries its table without the
start-up's first guess where the guess fails. That change was run by itself at the three corners
(`signoff sim`), not in a whole CI run. Every other row of the Baylof specification and of the
modes was met in that run. The table below gives the figures of the run before it (revision
28598ab), which differs in the supply and model runs alone, and where that run lacked a figure,
the run of 91d6eb6 or the bench run named.
bias_filter and output_mirrors are drawn, and every bench of the whole circuit simulates them as
extracted from their layouts (Magic, capacitance only). The other blocks are simulated as
schematics with junction areas and estimated wire loads, and so are the nets of the top level.
Noise figures are estimates that combine .noise with the filter's transfer measured in transient.
The datasheet (doc/datasheet.rst) gives the least, typical and greatest value of every row from
the earlier CI run of 2242ed7; it was not regenerated.

| row | limit | worst | where | source | status |
|---|---|---|---|---|---|
| iout_mid_code | 9.5 to 10.5 uA | 9.98 uA | tt | extracted core | met |
| iout_trimmed | 6.5 to 16 uA | 8.30 uA (13.16 uA at the other end) | ss_cold, 0.4 V | extracted core | met |
| noise_integrated | at most 5 nA rms | 2.17 nA rms | ff_hot | extracted core, estimate | met |
| noise_integrated_stretch | at most 3 nA rms | 2.17 nA rms | ff_hot | extracted core, estimate | met |
| noise_reduction | at least 6 dB | 7.00 dB | ss_cold | extracted core, estimate | met |
| output_mismatch | sigma at most 1% | 0.191% | ss_cold, 50 samples a corner | extracted core | met |
| refresh_spur | at most 0.2% | 0.152% | tt, 10 us ramp | extracted core | met |
| settle_time | at most 100 us | 37 us | ss_cold, 10 us ramp | extracted core | met |
| function_typical | 9.5 to 10.5 uA | 9.98 uA | tt, 1 ms ramp | extracted core | met |
| function_corners | 6.5 to 16 uA | 8.33 uA (13.02 uA at the other end) | ss_cold, 10 us ramp | extracted core | met |
| supply_current | at most 60 uA | 21.4 uA | tt (run of 91d6eb6) | extracted core | met |
| startup | at least 90% | 92.9% | ss_cold, 10 us ramp | extracted core | met |
| reference_loop_gain | at most -3 dB | -7.41 dB | ff_hot | extracted core | met |
| model_agreement | at most 2% | 0.073% at tt, no value at ss_cold in either run | tt, ff_hot (run of 91d6eb6) | model against the extracted core | missed at ss_cold in CI |
| logic_bench | 0 failures | 0 of 18,309 checks | | model with the sequencer's RTL | met |
| logic_reset | 0 unknown outputs | 0 | | model with the sequencer's RTL | met |
| flow_setup_slack | at least 0 ns | 98.81 ns | slow and fast, 5% derate | routed sequencer | met |
| flow_hold_slack | at least 0 ns | 0.098 ns | slow and fast, 5% derate | routed sequencer | met |
| flow_violations | 0 | 0 | | routed sequencer | met |
| bias_ok_rise (own row) | at most 10 us | 2.80 us | ss_cold, code 3 | extracted core | met |
| bias_ok_trip (own row) | at most 1.08 V | 0.962 V | ss_cold, 30 samples | schematic | met |
| model_iout (own row) | 9.5 to 10.5 uA | 9.99 uA | tt (run of 91d6eb6) | model | met |
| model_refresh_offset (own row) | -0.9 to 0.9 mV | no value at ss_cold in CI | | model | missed at ss_cold in CI |
| model_settle (own row) | at most 100 us | no value at ss_cold in CI | | model | missed at ss_cold in CI |
| bias_filter: filter_reduction | at least 6 dB | 14.43 dB | ff_hot | extracted | met |
| output_mirrors: mirror_mismatch | sigma at most 1% | 0.159% | ss_cold, 50 samples | extracted | met |

Two budgets of the architecture are missed as well and stay on the pending list, although the
rows that they serve hold:

- The outputs reach 93.1% of their final value 20 us after a 10 us ramp at ss_cold, short of the
  95% start-up budget, although the startup row's 90% holds (`signoff sim` of the settle bench on
  revision 525b4f9). The start-up's kick and run latches are separate, so bias_ok rises within
  2.8 us of the ramp's end at every trim code and corner (`make bias-ok-codes`, outside CI).
- The leakage into the hold node is about 370 pA at ff_hot (6.94 mV/ms in the model bench's
  run with both switches open), past the 260 pA budget. The hold offset that the budget protects
  is 0.52 mV against the 0.9 mV of model_refresh_offset (model bench at ff_hot on revision
  525b4f9).

The corner crossings (doc/crossings.rst) ran each block's shortest bench at ten crossings of
process, supply, temperature and passives, outside CI. Every row held there.

### Model, logic and flow

model/baylof_model.sv is the real-number model of the IP for the chip's own simulations, with
the sequencer's RTL inside it. The model bench takes its parameters from block runs at each
corner and compares it with a short whole-circuit run (doc/model.rst). The sequencer goes
through the kit's stock OpenROAD flow on sg13g2_stdcell (flow/, `make flow`), timed at the slow
and fast corners with a 5% derate, with pd and clk_lost as asynchronous inputs. In the flow bench
of the run above it has 82 cells and 1,520 um2 of cells on a 120 by 120 um die.

### Layout

| block | size | area | plot |
|---|---|---|---|
| bias_filter | 204.8 by 218.3 um | 44,714 um2 | doc/bias_filter.png |
| output_mirrors | 83.2 by 135.8 um | 11,295 um2 | doc/output_mirrors.png |

Both are clean in the kit's DRC deck and match their schematics in LVS in that run. The project's
own rule script (layout/rules.py) also measures LU.b and the wide-metal spacing rules of the
Baylof specification on each GDS, because the kit's LU.b check does not cover every N+ point.
The power-down switches and their inverter sit left of the cascode row of output_mirrors, and a
0.73 pF cap_cmim from each cascode source node to vss lies over the unit rows, so its outline is
unchanged. bias_filter's refresh phases come from long drivers that both switch on the refresh
edge, so the switches' edges take 0.25 to 1 ns and the refresh spur stays below 0.06% at every
crossing of supply and temperature (doc/crossings.rst). `signoff run signoff/output_mirrors.toml` on
revision 2bda028 gave SIGNOFF PASS with them: clean in DRC, matched in LVS, mirror_mismatch at
most 0.166% (ss_cold, 50 samples) and the layout fault caught.

### CI time

CI is held to 200 CPU minutes of benches and 30 minutes on 8 cores, with no single run over 15
minutes, so that a machine of 2 cores also finishes within CI's 120 minutes. It misses all three
and stays on the pending list as ci_time. CI prints the CPU time of every run and bench from the
runs' own logs (measure/cpu_table.py). In CI's clean-clone run of revision 28598ab on 8 cores the
benches took 302 CPU minutes and CI 46 minutes, against 337 and 46.5 in the run of 2242ed7:

| bench | runs | CPU minutes, 28598ab | longest run | CPU minutes, 2242ed7 |
|---|---|---|---|---|
| settle | 6, both ramps at 3 corners | 100.3 | 21.1 (ff_hot, 1 ms ramp) | 112 |
| pd_wake | 3 | 44.6 | 15.5 (ff_hot) | 54 |
| clock_stop | 3, both stop levels in one run | 39.4 | 13.5 (ff_hot) | 53 (6 runs) |
| noise | 3 | 19.6 | 6.7 | 41 |
| range_mismatch | 300 operating points | 19.2 | under 0.1 | |
| power_down | 3, 6 for pd_output, and 8 for two faults | 15.4 | 1.4 | |
| range_trim, model, trim, mismatch | 6, 3, 6 and 150 | 11.4, 10.9, 9.9 and 9.6 | 6.6 (model at ff_hot) | |
| the other eleven benches | | 21.0 | 1.1 | |

The clocked runs of the whole circuit take xtrtol 7, the two clock-stop levels share one run, the
noise multitone steps at 10 ns with trapezoidal integration and each mismatch sample is an
operating point (doc/failures.rst, with each change judged at its rows' tightest corner). Run one
bench at a time, each change saved 25 to 60% of its run's CPU time, but in CI the same runs took
up to 20% more CPU time than in those single runs, and the clocked runs still set CI's time. The
1 ms ramp settle runs take 21 minutes each. signoff starts
the benches in the order of their first row, and the locked rows come first, so the wake and
clock-stop runs start 15 to 25 minutes into the sign-off and end it. On 2 cores the benches'
302 CPU minutes alone would take about 150 minutes, past CI's limit. A CI run pinned to 2 cores
was not made.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| trim3..trim0 | in, static | current trim, mid code 1000b, a higher code lowers the current by 2.4 to 3.6% a step |
| range1..range0 | in, static | output range, each output 2.5 uA x 2^range (2.5, 5, 10 or 20 uA), 10b is the specification's 10 uA |
| pd | in | power-down, active high, asynchronous; every wake is a cold start |
| clk | in | 8 MHz clock for the sequencer and the clock watch |
| rst_n | in | asynchronous reset of the sequencer, active low |
| iout0..iout3 | out | sinks of 2.5 uA x 2^range, 0.4 to 1.0 V; in pd at most 10 nA either way, and below about 0.2 V they source current from vdd |
| clk_lost | out | high while the clock watch sees no clock edge; refresh is then held closed |
| ready | out | high once the filter has settled and refresh is running |
| bias_ok | out | reference running and supply above its trip point (0.78 to 0.96 V over the corners and 30 samples) |

## Modes

Every row of the Baylof specification runs at range 10b with pd low and the clock running. Three
modes go beyond it, each with rows of the project's own in signoff/baylof.toml (architecture,
"Mode rows"). The figures are from the CI run named under Results.

### Output range

range1 and range0 set each output to 2.5 uA x 2^range. Ms keeps its 10 uA at every range, and
cascode_bias switches 2, 4, 8 or 16 of its diode's output-sized units onto it, so the reference,
the filter, the hold node and the start-up are the same at every range. The vcn branch switches
its units with the diode, and the trim acts alike at every range. `make range-records` gives
each range's compliance, supply current and noise at tt (doc/range_records.csv):

| range | nominal | at 0.4 V | at 1.0 V | 1% compliance | supply, outputs excluded | noise, 1 kHz to 1 MHz (estimate) |
|---|---|---|---|---|---|---|
| 00b | 2.5 uA | 2.57 uA | 2.58 uA | 0.25 V | 17.6 uA | 0.81 nA rms |
| 01b | 5 uA | 5.04 uA | 5.05 uA | 0.25 V | 17.6 uA | 1.20 nA rms |
| 10b | 10 uA | 9.98 uA | 10.01 uA | 0.30 V | 17.6 uA | 1.90 nA rms |
| 11b | 20 uA | 19.73 uA | 19.86 uA | 0.40 V | 20.0 uA | 3.20 nA rms |

The compliance is the least output voltage at which the current lies within 1% of its value at
1.0 V. The supply current is that of the analog blocks with the sequencer's pins in reset
(make range-records on revision 425f261).

| row | limit | least | greatest | where |
|---|---|---|---|---|
| range_mid_code | 0.95 to 1.05 of nominal | 0.986 (11b) | 1.027 (00b) | tt, mid code |
| range_trimmed | 0.65 to 1.6 of nominal | 0.824 | 1.393 | ss_cold 0.4 V to ff_hot 1.0 V, all ranges |
| range_mismatch | sigma at most 1% | 0.057% | 0.244% | 50 samples at 00b and 11b, every corner |

### Power-down

pd high turns Baylof off at any moment, with or without the clock. pgate goes to vdd and ngate
to vss, the start-up's kick is held off, its supply comparator's foot opens and its kick and run
latches are cleared, vbn and vcn are pulled to vss, and the clock watch's timers are emptied. In
output_mirrors a PMOS pulls each cascode's source to vdd, so the cascode, its gate at vss, blocks
its output. pd also resets the sequencer asynchronously, so refresh and bypass close and ready
falls at once, and its release passes the two-stage synchroniser. Every wake is a cold start:
kick, bias_ok, 512 settle clocks, refresh.

The power-down figures below come from `signoff sim signoff/baylof.toml power_down` and
`pd_wake` on revision 4fdc1e5 at each corner, outside CI.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| pd_supply, clock stopped | at most 100 nA at tt | 62.3 nA | 4.4 nA | 2,099 nA | met (row at tt) |
| supply in pd, clock running | printed | 2.84 uA | 2.33 uA | 6.01 uA | sequencer's share 2.76, 2.31 and 4.78 uA |
| pd_output at 1.0 V | at most 10 nA | 0.017 nA | 0.003 nA | 0.144 nA | met |
| pd_output at 0.4 V | at most 10 nA | 0.001 nA | 0.0001 nA | 0.004 nA, sourced | met |
| pd_wake | at most 100 us | 25 us | 43 us | 19 us | met |

Each output's four units still leak about 55 nA at Vgs = 0 at ff_hot, but that leakage now comes
from vdd through the switches, and the cascode keeps it off the output (doc/failures.rst).
pd_output is the magnitude of the current, because an output held low in pd sources current from
vdd through its cascode: at tt 0.05 nA at 0.2 V, 2.0 nA at 0.1 V and 79 nA at 0 V (power_down
with the output at each voltage, revision 4fdc1e5).

The wake is slowest at ss_cold, where pgate settles with the hold capacitor on it for about 40 us
after pd falls. The 512 clocks of the settle phase cover that, so the bypass opens on a settled
hold node (DR24). The switches left pd_wake as it was in the CI run named under Results at all
three corners.

### Clock-loss hold

clock_watch has two timers, small cap_cmim capacitors charged by copies of the reference current
taken from pgate, one emptied while clk is high and one while it is low. When either passes its
detector's threshold, clk_lost rises, and a keeper holds the timer until the next edge of the
other phase empties it. The sequencer then holds refresh high (refresh = refresh_q or clk_lost),
so the filter becomes a continuous RC and the outputs keep their value without the filtering.
When edges return, clk_lost falls within a few ns and refresh resumes where its count stood.

| row | limit | least | greatest | where |
|---|---|---|---|---|
| clock_loss_detect | at most 5 us | 2.46 us | 3.08 us | ff_hot, ss_cold, clock watch bench |
| clock_stop | at most 0.5% | 0.063% | 0.267% | 1 ms stop high or low and 200 us after, every corner |
| clock_loss_false | 0 rises | 0 | 0 | every settle run |

## Using the project

The sign-off command `signoff` is a tool that the project needs; it is installed on the
development machine and is not part of this repository. Only its last line `SIGNOFF PASS` means
signed off; `SIGNOFF OPEN` means that every failing item is on the pending list
(`signoff/pending`), which CI prints.

Run the tests and build the logic:

    make test

Run the sign-off, every configuration in `signoff/`:

    make signoff

`.ci/run` does both from a clean tree, as CI does. The kits, ngspice 45, Icarus Verilog, Yosys,
KLayout (its Python module), Magic, netgen and the OpenROAD flow scripts (`$FLOW_HOME`) are expected where the development machine has them
(`PDK_ROOT=/opt/pdk`). The datasheet's curves also need the Python package matplotlib (pip),
which CI does not use.

Other targets:

| target | what it does |
|---|---|
| `make layout` | writes build/layout/CELL.gds for each drawn block |
| `make check-layout` | the project's LU.b and wide-metal spacing checks on each GDS (CI runs it) |
| `make layout-plots` | redraws doc/CELL.png from each GDS |
| `make crossings` | each block's shortest bench at every corner crossing, recorded in doc/crossings.csv |
| `make bias-ok-codes` | bias_ok after a 10 us ramp at every trim code, at tt, ss_cold and ff_hot |
| `make model-records` | the model's records too long for CI: trim transfer, ramps, a supply drop and a stopped clock, and its settle time against the settle bench's at tt, ss_cold and ff_hot (doc/model.rst); run it with `make -j6` |
| `make range-records` | each output range's compliance, supply current and noise estimate at tt, ss_cold and ff_hot, written to doc/range_records.csv; run it with `make -j3` |
| `make cosim-check` | the sequencer through d_cosim and the kit's buffers with its clock counts checked (tb/sequencer_cosim_tb.sp; CI runs it) |
| `make flow` | the sequencer through the stock OpenROAD flow in build/flow |
| `make datasheet` | regenerates doc/electrical_table.rst from the sign-off run in `$(CI_RUN)` (default build) |
| `make datasheet-curves` | runs the datasheet's sweeps under build/datasheet and redraws its curves (matplotlib) |

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, and the top level |
| rtl/ | the refresh sequencer and its d_cosim wrapper |
| benches/ | ngspice decks and Python command benches, one per bench of the configuration |
| measure/ | measurements in Python |
| tests/ | pytest, with planted circuit, layout and logic faults in tests/faults/ |
| layout/ | klayout.db scripts of the drawn blocks, the module of drawing primitives that they share, the rule script and the plot script |
| crossings/ | the corner crossings and their record script |
| datasheet/ | the configuration of the datasheet's sweeps |
| model/ | the real-number model |
| flow/ | the OpenROAD flow's configuration, constraints and scripts for the sequencer |
| tb/ | the sequencer's testbenches: alone, around the model, the reset test, and its d_cosim check |
| mk/ | make rules of the logic (Icarus build, Yosys synthesis, the cells' transistor netlist, the flow), the layout, the model's records, the crossings and the datasheet |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, noise budget, crossings, design failures and plots |
