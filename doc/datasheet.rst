Baylof datasheet
================

Baylof is a low-noise current reference and bias distribution IP for IHP SG13G2. It sinks four
matched 10 uA currents for the comparators and clock buffers of on-die converters, from one 1.08
to 1.32 V supply between -20 and 105 C, on sg13_lv devices. Its main figure is an integrated output
noise of at most 5 nA rms from 1 kHz to 1 MHz.

A constant-gm reference (beta_multiplier) sets the current, and a trim code of four static pins
adjusts its rppd source resistor. A duty-cycled switched-RC filter (bias_filter) sits on the
reference's PMOS gate line. Its switch joins a 300 kOhm rppd to a 60 pF cap_cmim hold capacitor
for one 8 MHz clock in eight, so the network acts as a resistor of about 2.3 MOhm and the corner
falls near 1.1 kHz. The cascode bias generator (cascode_bias) turns the held gate voltage into
the gate and cascode voltages of four cascoded NMOS sinks (output_mirrors). A SystemVerilog
sequencer (refresh_sequencer) times the switches from the chip's clock.

Block diagram
-------------

::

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

The hold node drives only the gate of the source device Ms in cascode_bias. Gate leakage into it
is budgeted at 260 pA at ff_hot, because every picoampere there becomes an offset across the
switched resistor.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - trim3 to trim0
     - input, static
     - current trim code, mid code 1000b
   * - range1, range0
     - input, static
     - output range, each output 2.5 uA x 2^range, 10b for 10 uA
   * - pd
     - input
     - power-down, active high, asynchronous
   * - clk
     - input
     - 8 MHz clock of the sequencer and of the clock watch
   * - rst_n
     - input
     - asynchronous reset of the sequencer, active low
   * - iout0 to iout3
     - output
     - sinks of 2.5 uA x 2^range, 10 uA at range 10b
   * - clk_lost
     - output
     - high while the clock watch sees no clock edge
   * - bias_ok
     - output
     - high while the reference runs and the supply is above its trip point
   * - ready
     - output
     - high once the filter has settled and refresh is running

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - supply, vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - junction temperature
     - -20
     - 27
     - 105
     - C
   * - output voltage, each iout
     - 0.4
     -
     - 1.0
     - V
   * - clock frequency, clk
     -
     - 8
     -
     - MHz
   * - supply ramp time
     - 0.01
     -
     - 1
     - ms

The sign-off corners are tt (1.2 V, 27 C), ss_cold (ss MOS, 1.08 V, -20 C, worst-case passives)
and ff_hot (ff MOS, 1.32 V, 105 C, best-case passives). Trim is set at 27 C, and the trimmed
current then follows the corner's supply and temperature.

Electrical characteristics
--------------------------

Every row of the sign-off configurations is listed with the least, typical and greatest value
that the run holds for it. Typical is tt. Where a bench prints one value for each output, typical
is the mean of those at tt, and the least and greatest cover every output, corner and sample.
A row held at particular conditions (a ramp, an output voltage or a trim code) has a line for
each.

The source column says what was simulated:

- extracted core: the whole circuit, with bias_filter and output_mirrors extracted from their
  layouts (Magic, capacitance only) and beta_multiplier, startup and cascode_bias as schematics
  with junction areas and estimated wire loads. The nets of the top level stay estimated.
- schematic: every block as a schematic (the bias_ok_trip bench holds only the reference and its
  start-up).
- extracted: the drawn block alone, in its own configuration.
- model: the real-number model of the IP, alone or with the sequencer's RTL in Icarus (the
  model and logic rows).
- routed layout: the sequencer after the OpenROAD flow (the flow rows).

The specification states iout_mid_code on schematic transistors. Its bench, like every
whole-circuit bench, holds the extracted core, so the line carries the extracted filter and
mirrors as well.

Noise rows are estimates. ngspice's .noise cannot see the switched filter, so the noise bench
combines .noise with the switch held closed and the filter's transfer measured in transient.
Rows marked pending are not built yet. Their lines fill in from the run once it holds them.

Note that signoff writes "schematic" in values.csv, and "met on the schematic" in its own table,
for every row of the baylof configuration, which is of kind models. The cells of each run name
the blocks that it simulated as extracted, and the source column is taken from them.

.. include:: electrical_table.rst

Curves
------

The curves below come from ``make datasheet-curves``, which runs three small benches of
datasheet/curves.toml through ``signoff sim`` (iv, code_sweep, powerup) and takes the noise
densities from the noise bench. Every run holds the extracted core.

.. include:: curves.rst

The layouts of the drawn blocks are plotted from the GDS that the layout scripts write
(``make layout-plots``).

.. figure:: bias_filter.png
   :width: 500px

   bias_filter, drawn by layout/bias_filter.py.

.. figure:: output_mirrors.png
   :width: 400px

   output_mirrors, drawn by layout/output_mirrors.py.

Using the IP
------------

Trim
~~~~

The trim pins are static. The mid code 1000b gives 10 uA at typical, and a higher code adds
resistance in the reference and lowers the current. The code is chosen at 27 C for the code
nearest 10 uA, and the same code serves all four outputs. The step and the span of each corner
are in the trim table above.

Clock and reset
~~~~~~~~~~~~~~~

clk is the chip's 8 MHz clock. rst_n is asserted asynchronously and released through a two-stage
synchroniser, and bias_ok passes through a synchroniser of its own. While either is low the
sequencer holds both filter switches closed (refresh and bypass high) and ready low, so the hold
capacitor follows the reference directly. Once both are high it counts 512 clocks (64 us), opens
the bypass, raises ready, and from then on closes the refresh switch for the first clock of every
eight.

The outputs carry current from the moment bias_ok rises, but they meet the noise figures only
after ready is high. A fall of bias_ok returns the sequencer to its reset state.

bias_ok and ready
~~~~~~~~~~~~~~~~~

bias_ok rises once the reference's loop carries current and the supply is above the trip point,
which lies below 1.08 V at every corner (bias_ok_trip). The time from the end of the supply ramp
to bias_ok is listed as bias_ok_rise for trim codes 0, 3, 8 and 15. ready follows bias_ok by the 512
clocks of the settle phase and the synchronisers.

Output range
~~~~~~~~~~~~

range1 and range0 are static and set each output to 2.5 uA x 2^range. Ms keeps its 10 uA, and
cascode_bias switches 2, 4, 8 or 16 output-sized units of its diode onto it, with the vcn branch
following, so the reference, the filter and the start-up do not change with the range. The trim
code acts alike at every range. At 20 uA the output units need more drain voltage, and the
compliance rises.

.. list-table:: Each range at tt, mid code (make range-records on revision 425f261, doc/range_records.csv)
   :header-rows: 1

   * - Range
     - Nominal, uA
     - At 0.4 V, uA
     - At 1.0 V, uA
     - 1% compliance, V
     - Supply, uA
     - Noise, nA rms (estimate)
     - Reduction at 10 kHz, dB
   * - 00b
     - 2.5
     - 2.568
     - 2.575
     - 0.25
     - 17.59
     - 0.808
     - 6.36
   * - 01b
     - 5
     - 5.040
     - 5.052
     - 0.25
     - 17.58
     - 1.199
     - 7.10
   * - 10b
     - 10
     - 9.982
     - 10.006
     - 0.30
     - 17.56
     - 1.900
     - 7.51
   * - 11b
     - 20
     - 19.734
     - 19.856
     - 0.40
     - 20.02
     - 3.198
     - 7.68

The supply current is that of the analog blocks, outputs excluded, with the sequencer's pins in
reset. The compliance is the least output voltage at which the current lies within 1% of its
value at 1.0 V. Noise is taken in refresh from 1 kHz to 1 MHz.

The rows range_mid_code, range_trimmed and range_mismatch in the electrical table hold the
ranges at mid code, trimmed at every corner, and their mismatch at 00b and 11b.

Power-down
~~~~~~~~~~

pd is asynchronous and may rise at any moment, also in start-up or the settle phase, with or
without the clock. In pd the reference's gates go to the rails, the start-up's kick and supply
comparator are cut off and its kick and run latches are cleared, vbn and vcn are pulled to vss, and
the clock watch's timers are emptied. In output_mirrors a small PMOS pulls each cascode's source to
vdd, so the cascode, its gate at vss, blocks its output, and the output units' leakage is drawn from
vdd. pd resets the sequencer at once, and its release is synchronised to clk, so a clock must run
for Baylof to wake. Every wake is a cold start, as after a supply ramp.

.. list-table:: Power-down, each corner (power_down and pd_wake benches, signoff sim on revision 4fdc1e5)
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - supply current, clock stopped (pd_supply, at most 100 nA at tt)
     - 62.3 nA
     - 4.4 nA
     - 2,099 nA
   * - supply current, clock running
     - 2.84 uA
     - 2.33 uA
     - 6.01 uA
   * - current at each output at 1.0 V (pd_output, at most 10 nA)
     - 0.017 nA
     - 0.003 nA
     - 0.144 nA
   * - current at each output at 0.4 V (pd_output, at most 10 nA)
     - 0.001 nA
     - 0.0001 nA
     - 0.004 nA, sourced
   * - wake, to within 1% of the refresh value (pd_wake, at most 100 us)
     - 25 us
     - 43 us
     - 19 us

With the clock running, nearly all of the current in pd is the sequencer's clock tree. pd_output
is the magnitude of the current, because in pd an output can source current as well as sink it.
An output that a powered-down load drags below about 0.2 V sources current from vdd through its
cascode. At tt it sources 0.05 nA at 0.2 V, 2.0 nA at 0.1 V and 79 nA at 0 V (power_down bench
with the output at each voltage, signoff sim at tt on revision 4fdc1e5).

Clock-loss hold
~~~~~~~~~~~~~~~

If clk stops, high or low, clk_lost rises within a few microseconds of the last edge and the
sequencer holds refresh high, so the hold capacitor stays on pgate through the filter's resistor,
a continuous RC with its corner near 8.8 kHz. The outputs keep their value and lose only the
filter's noise reduction while the clock is away. When edges return, clk_lost falls within a few
ns, and refresh resumes where its count stood. Holding rst_n low or raising pd also closes both
switches.

clk_lost rises 2.46 to 3.08 us after the last edge over the corners (clock_loss_detect) and never
rose in a settle run with the clock running (clock_loss_false). A 1 ms stop moves the outputs by
at most 0.267% from their value before it, during the stop and 200 us after (clock_stop).

Area
----

bias_filter and output_mirrors are drawn. The table of drawn blocks above gives the area of each
layout and its DRC (the kit's deck) and LVS result in the sign-off run. The sequencer goes through
the kit's stock OpenROAD flow on sg13g2_stdcell as a block of its own: 82 cells and 1,520 um2 of
cells on a 120 by 120 um die (flow bench). beta_multiplier, startup and cascode_bias are not drawn
and stay schematic, so the area of the whole IP is not known yet.

What was not run
----------------

- The settle bench's ramps and the noise and mismatch benches were not run at the corner
  crossings. They run at the three sign-off corners only. The refresh spur runs at every
  crossing through the spur bench (doc/crossings.rst).
- beta_multiplier, startup and cascode_bias are not drawn, so every whole-circuit figure holds
  their schematics with estimated wire loads.
- The drift with both switches open was simulated for tens of microseconds on transistors and
  for 1 ms in the model alone. With the clock watch, a stopped clock no longer leaves both
  switches open for longer than the detection time.
- The leakage into the hold node at ff_hot (about 370 pA) is past the architecture's 260 pA
  budget and stays on the pending list. The hold offset that the budget protects holds
  (model_refresh_offset).
- The power-up record and the noise density were run at tt alone.
- Noise is an estimate throughout. No periodic noise analysis was run.
- The trim transfer and the output curves hold the sequencer in reset (refresh and bypass high).
  They show the static current, not the refresh steady state.
- Each range's compliance, supply current and noise were run at tt alone (make range-records).
  range_mid_code runs at tt, range_trimmed and range_mismatch at every corner.
- The power-down figures with the switches in output_mirrors come from runs of the power-down
  and wake benches alone, not yet from a CI run. pd_supply is a row at tt alone and is printed at
  the other corners.
- pd_wake was run with one chain of pulses a corner: 1, 10 and 100 us and 1 ms, and 10 us with
  the clock stopped on the edge where pd rises. Other widths and clock phases were not run.
- The clock-stop runs stop the clock once, for 1 ms, high or low, starting from the refresh fixed
  point. Stops of other lengths and a clock that stops during the settle phase were not run.
- The outputs reach 92.8% of their final value 20 us after a 10 us ramp at ss_cold, against the
  startup row's 90% and short of the 95% start-up budget, which stays on the pending list (settle
  bench on revision 97de016). bias_ok rises within 2.8 us of the ramp's end at every trim code and
  corner (``make bias-ok-codes`` on revision 97de016). The sign-off row holds codes 0, 3, 8 and 15.
