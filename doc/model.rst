Real-number model
=================

The model (model/baylof_model.sv) is one SystemVerilog module with the chip's pins, for the
chip's own simulations in Icarus. It contains the refresh sequencer's RTL as the instance
``sequencer``, so refresh, bypass and ready come from the real logic, and only the analog part
is written as equations.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd
     - in, real
     - supply, V
   * - trim[3:0]
     - in
     - trim code, mid code 1000b
   * - range[1:0]
     - in
     - output range, 2.5 uA x 2^range at mid code
   * - pd
     - in
     - power-down, active high
   * - clk, rst_n
     - in
     - 8 MHz clock and asynchronous reset of the sequencer
   * - iout0..iout3
     - out, real
     - sunk currents, A
   * - bias_ok, ready
     - out
     - as on the chip

Equations
---------

The output current follows the hold voltage around the settled current of the code, scaled by
the range:

    iout = r(range) (I(code, T) + dI/dV (vhold - vpgate(code, T)))

I and vpgate are tables over the 16 codes at -20, 27 and 105 C, interpolated linearly in
temperature. dI/dV is given at the same three temperatures. The four outputs carry the same
current, and every output is zero while bias_ok is low.

The hold voltage is advanced exactly over the time since the last event, at every clock edge,
input change and every 1 us without other events, so a stopped clock still drifts:

- bypass closed: vhold relaxes to vpgate with tau_bypass.
- refresh held high for longer than 1.5 clocks: vhold relaxes with tau_refresh (the closed RC).
- otherwise: vhold drifts by Ig/C (``drift``).
- at the fall of each refresh pulse: vhold = v0 + a (vpgate - v0) + q/C + drift w, where v0 is
  the hold voltage at the pulse's rise and w its width.

In steady refresh the hold voltage before a pulse settles at vpgate + (q/C + drift T)/a, with T
the 1 us refresh period. That offset is the model's ``refresh_offset_mv``.

bias_ok is low while vdd is below ``trip`` or pd is high, and rises ``startup_delay`` after
both allow it, so every wake from pd is a cold start. The switches are closed in reset, so the
reference starts with the hold capacitor on pgate. When bias_ok rises, pgate still lies
``reference_offset`` from its settled value and settles with ``tau_reference``. That settling is
measured with the hold capacitor on pgate through the closed switches, so the hold node carries
the same excursion through the settle phase, and only a departure from it decays with
tau_bypass. After the bypass opens, the refresh pulses sample pgate with its remaining excursion.

pd resets the sequencer at once, as on the chip. The outputs are zero while bias_ok is low.

The clock watch is modelled by its times. While bias_ok is high and pd low, clk_lost rises
``clock_detect`` after the last clock edge, and the sequencer then holds refresh high, so the
hold node relaxes with tau_refresh. clk_lost falls ``clock_release`` after the first returning
edge. clk_lost is internal to the model.

Parameters
----------

The defaults in the source are the model bench's values at tt. A file given with
``+baylof_params=PATH`` replaces them. It holds one ``name value`` line for every parameter
below, and ``temp`` optionally (else the parameter TEMP, 27 C). A missing, repeated, unknown or
unreadable line stops the simulation with $fatal.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Block run in the model bench
   * - current_T_code, pgate_T_code
     - A, V
     - whole circuit with refresh and bypass held closed, operating point at each code, at -20,
       27 and 105 C and the corner's process and supply, outputs at 0.4 V
   * - didv_T
     - A/V
     - cascode_bias and output_mirrors with pgate and the hold input on sources through 1 kOhm,
       hold at pgate +-5 mV, same decks
   * - tau_bypass
     - s
     - both switches closed, hold started 20 mV above pgate, decay fitted from 2 to 6 us
   * - tau_refresh
     - s
     - refresh held closed, bypass open, hold 10 mV above pgate, fitted from 1 to 4 us
   * - drift
     - V/s
     - both switches open, hold at pgate, slope from 2 to 12 us
   * - step, charge_step
     - 1, V
     - refresh pulsing one clock in eight, hold started 10 mV either side of pgate, 8 periods each.
       A line through the hold error before each pulse gives a and the offset d, and
       q/C = d - drift T
   * - trip
     - V
     - beta_multiplier and startup on a 100 us ramp to 1.2 V, supply at the rise of bias_ok
   * - startup_delay
     - s
     - whole circuit in reset on a 10 us ramp, rise of bias_ok less the time the ramp passes the trip
   * - reference_offset, tau_reference
     - V, s
     - the same run, pgate recorded: its offset from the settled value as bias_ok rises, and the
       time after which the offset stays below 1/e of that
   * - range_ratio_R
     - 1
     - a second copy of cascode_bias and output_mirrors with pgate and the hold input on sources,
       operating point at each range over that at 10b
   * - clock_detect, clock_release
     - s
     - beta_multiplier, startup and clock_watch from a 10 us ramp with the clock stopped high and
       then low, 10 us each: last edge to the rise of clk_lost, first returning edge to its fall,
       the larger of the two stops

Every filter run is the whole circuit at mid code with the corner's supply, refresh and bypass
driven through the kit's buffers. Each bench run simulates all of them again in its own folder.

Model bench
-----------

The bench (benches/model.py) writes the parameter file, runs the model in Icarus to 2 ms at mid
code and prints its settled current (``iout_ua``, mean over one refresh period) and its refresh
offset. For ``error_pct`` it then starts the whole circuit in refresh with the hold node at the
steady state that the step runs give, runs 4 periods, and compares the mean of each output over
the last period with the model's current. It prints the largest difference. The whole circuit's
own drift per refresh at that start (``circuit_drift_uv``) shows how close the start is to its
steady state.

Results of the model bench in CI's sign-off run of revision 2242ed7, with the schematic of
beta_multiplier, startup, cascode_bias and clock_watch and the extracted bias_filter and
output_mirrors:

.. list-table::
   :header-rows: 1

   * - Corner
     - error_pct
     - iout_ua
     - refresh_offset_mv
     - model_settle_us
     - circuit_drift_uv
     - cpu_seconds
   * - tt
     - 0.0733
     - 9.9856
     - -0.0434
     - 24.1
     - 0.358
     - 203.3
   * - ss_cold
     - 0.1224
     - 7.3950
     - -0.1571
     - 41.1
     - 0.197
     - 197.1
   * - ff_hot
     - 0.0138
     - 14.5231
     - 0.4348
     - 14.9
     - 0.435
     - 245.7

.. list-table:: Parameters from the same runs
   :header-rows: 1

   * - Corner
     - tau_bypass, us
     - tau_refresh, us
     - a
     - q/C, uV
     - Ig/C, mV/ms
     - trip, V
     - startup_delay, us
     - reference_offset, mV
     - tau_reference, us
   * - tt
     - 6.22
     - 23.5
     - 0.00704
     - -1.94
     - 1.63
     - 0.867
     - 9.30
     - 17.7
     - 6.28
   * - ss_cold
     - 9.13
     - 28.6
     - 0.00580
     - -1.27
     - 0.36
     - 0.950
     - 12.07
     - 20.2
     - 9.20
   * - ff_hot
     - 5.02
     - 19.5
     - 0.00852
     - -3.13
     - 6.84
     - 0.790
     - 8.92
     - 14.3
     - 5.10

.. list-table:: Range ratios and the clock watch's times from the same runs
   :header-rows: 1

   * - Corner
     - range_ratio_0
     - range_ratio_1
     - range_ratio_3
     - clock_detect, us
     - clock_release, ns
   * - tt
     - 0.2573
     - 0.5049
     - 1.9769
     - 2.49
     - 4.09
   * - ss_cold
     - 0.2551
     - 0.5040
     - 1.9863
     - 3.08
     - 5.34
   * - ff_hot
     - 0.2672
     - 0.5135
     - 1.8425
     - 2.46
     - 3.95

The model's settle time after a 10 us ramp (row model_settle, at most 100 us) against the settle
bench's on the same ramp in the same run (settle_time):

.. list-table::
   :header-rows: 1

   * - Corner
     - model, us
     - settle bench, us
   * - tt
     - 24.1
     - 24
   * - ss_cold
     - 41.1
     - 40
   * - ff_hot
     - 14.9
     - 16

``make model-records`` makes the same comparison from its own runs at the three corners
(benches/model_settle.py). Its full run was not repeated for this table.

The fault source_resistor_length_slip shortens the fixed source resistor of beta_multiplier
from 84.167 to 74.167 um. At tt in a patched copy the model reads 11.244 uA (model_iout missed),
while error_pct stays at 0.03%, because the block runs and the whole circuit move together.

Records
-------

``make model-records`` runs the model bench at tt, ss_cold and ff_hot and the settle bench on a
10 us ramp at the same corners (folder build/model_records), the model in Icarus with the tt
parameter file, and the settle comparison. The figures below come from that target on revision
f28a953, before the modes, when it ran at tt alone, at tt and 1.2 V, mid code unless stated.

.. list-table:: Trim transfer, uA, model, 1 ms settle a code
   :header-rows: 1

   * - Code
     - -20 C
     - 27 C
     - 105 C
   * - 0
     - 10.805
     - 12.989
     - 16.651
   * - 4
     - 9.409
     - 11.296
     - 14.535
   * - 8
     - 8.327
     - 9.984
     - 12.859
   * - 12
     - 7.463
     - 8.937
     - 11.514
   * - 15
     - 6.924
     - 8.287
     - 10.677

Every code in between is printed in build/model_records/records.txt, and the current falls
monotonically with the code at each temperature.

.. list-table:: Start-up on supply ramps, model, times after the ramp's end
   :header-rows: 1

   * - Ramp
     - bias_ok, us
     - ready, us
     - within 1% of final, us
   * - 10 us
     - 6.42
     - 38.56
     - 6.40
   * - 100 us
     - -18.6
     - 13.56
     - 0
   * - 1 ms
     - -268.8
     - -236.6
     - 0
   * - 10 ms
     - -2770.8
     - -2738.6
     - 0

A negative time means before the ramp's end. These records are from the model before the modes
(revision f28a953), which settled as bias_ok rose. The model now carries the reference's settling
after bias_ok, and its settle time after a 10 us ramp is in the table of the model bench above.
The records were not run again for the present model.

For a supply drop, vdd fell to 0.7 V for 20 us in steady refresh. bias_ok and the outputs fell at
once, bias_ok rose again 9.20 us after the supply returned to 1.2 V, ready 41.37 us after it, and
the current was within 1% of its old value 9.10 us after it.

For a stopped clock, the clock was stopped in steady refresh after a pulse for 1 ms. The hold
voltage rose by 1.767 mV and the current fell by 1.54%. The records target's own transistor run
of the whole circuit at tt, 40 us from the steady hold voltage with both switches open, drifts
at 1.768 mV/ms (fitted from 5 to 40 us), so the model's 1.767 mV/ms holds against it within 0.1%
(make model-records on the tree of revision 1a29cc7, 37 CPU seconds for the records after the bench run).
