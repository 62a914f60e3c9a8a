Design review
=============

The plan was reviewed before any circuit was drawn. Reviewers who had no part in it read the Baylof
specification and the plan, worked concrete cases through them at the worst corner, and reported
only faults that they could show. Nothing was simulated in the review itself. The table keeps what
was found and how the plan was changed. No limit of the specification was eased.

DR17 to DR23 come from a second review, held once the specification was signed off. It read the
landed circuit and the plan of the modes, and it ran transients of the signed-off circuit outside
the project. The failing cases of DR17 are figures from those runs.

DR24 changes the plan after the modes were built. Its failing case comes from CI's wake runs. The
change was reviewed in the same way by a reviewer who read the specification, the plan and the
change, and ran three short transients of the schematic circuit outside the project. That review
found one wrong figure in a bench comment (the end of the settle phase in the clock-stop bench),
which was corrected, and no failing case.

DR25 to DR31 come from a review of the landed modes and of the plan to draw the last blocks. CI
was rerun on a clean clone, and transients of the landed circuit were run outside the project
from CI's own decks. The plan's changes were read by a reviewer who had no part in them and who
simulated nothing.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The hold node drove the 512 um2 of output gates. Gate tunnelling of 0.5 nA at 27 C and 4 nA at
       ff and 105 C across R/m of 12.8 MOhm gives 6 to 50 mV of offset, 5 to 40% of the current.
     - serious
     - The filter sits on the reference's PMOS gate line, and the hold node drives only the gate of
       Ms. Leakage into the hold node is budgeted at 260 pA (0.6 mV) at ff_hot.
     - settle bench at every corner; the noise bench prints the hold offset Ig/G
   * - DR2
     - The rppd's terminal capacitance recharged to the input between refreshes, a switched-capacitor
       conductance twice m/R. The corner tripled and the 10 kHz advantage fell to 3.3 dB.
     - serious
     - Both ends of the rppd are switched, and R and C (300 kOhm, 60 pF) are sized against
       G = m/R + fs Cx.
     - the noise bench prints the measured corner against G/(2 pi C); noise_reduction at every corner
   * - DR3
     - Net switch charge of 1.25 fC per refresh leaves 16 mV on the hold node through R/m. A reset-held
       bench cannot see it, and a run that ends while still drifting judges against the wrong final value.
     - serious
     - Net charge under 0.13 fC. The final value is the refresh steady state, found by shooting from
       the drift per refresh at two starting hold voltages.
     - settle bench; a pytest case on a 137 us exponential whose last sample is not the final value
   * - DR4
     - On a 1 ms ramp at ss_cold the sequencer left its settle phase at 0.64 V of supply, before the
       reference could run. The output was half its final value 20 us after the ramp.
     - serious
     - The start-up circuit gives bias_ok, and the sequencer stays in reset until it is high.
       The startup bench runs the whole circuit with the sequencer from 0 V.
     - startup row at 10 us and 1 ms ramps at every corner
   * - DR5
     - With the filter on the NMOS gate line near 0.6 V, both halves of each transmission gate had
       under 0.1 V of overdrive at ss_cold, and the settle phase ran with a 40 us time constant.
     - serious
     - The filter sits at pgate, where both halves conduct. Switch resistance under 2% of R, bypass
       under 50 kOhm at ss_cold.
     - the settle bench prints the hold-node error at the end of the settle phase
   * - DR6
     - Tones in separate runs, the standard-cell supply run and the settle runs came to about
       390 CPU minutes.
     - serious
     - One multitone run per corner, runs started from a settled state, the supply averaged over
       eight refresh periods, and each bench prints its CPU time.
     - cpu_seconds of each bench in the CI log
   * - DR7
     - Folded tones out to 2 fs + f capture 4.5 of the 8 that white input noise folds to, so the
       refresh noise read up to 2.4 dB low.
     - moderate
     - Folded tones out to 8 fs + f, the first null of the on-window, and an anti-alias capacitor
       on pgate.
     - pytest: a white input folds to 1/m within 10%
   * - DR8
     - The kT/C check integrated the measured transfer from 1 kHz up, which holds only a third of
       kT/C, so it would fail at every corner.
     - moderate
     - A single-pole fit of the baseband transfer is integrated over all frequencies, within 20% of
       kT/C.
     - pytest: a known pole, a corner off by 2, a truncated input
   * - DR9
     - At ss_cold the trimmed current is near 8 uA, so gm/Id is near 10 and a 0.25 mV spur budget
       gave 0.25%.
     - moderate
     - A spur budget of 0.2 mV on the hold node, 50 uV for each of four parts.
     - refresh_spur at ss_cold, with the parts printed separately

Second review
-------------

A second reading of the plan raised two cases. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 40 28 26

   * - Row
     - Case
     - Outcome
     - Covered by
   * - R2.1
     - If bias_ok never rises at a corner, the sequencer stays in reset with both switches closed.
       The outputs are then unfiltered, yet current, settling and spur all pass.
     - Fixed. The settle and startup benches print no figure unless ready is high and refresh
       pulses for one clock in eight at the end of the run. The bias_ok trip is budgeted below
       1.08 V: block runs on 1 ms ramps put it at 0.77 to 0.97 V over the corners and their
       crossings. Its mismatch was estimated from the device areas (3 sigma near 16 mV), not run.
     - settle at every corner, on both ramps
   * - R2.2
     - On a 1 ms supply ramp the bypass opens while the supply is still rising, and the hold
       voltage then follows pgate only with 137 us. The reference's supply sensitivity decides
       whether the 1% settling limit still holds 100 us after the ramp.
     - Fixed. The current that pgate sets has a budget of 4%/V, and the reference alone moves
       by 1.0 to 2.3%/V over the corners (block runs). The settle bench also runs from a 1 ms
       ramp, against the same 1% at 100 us. The outputs are within 1% of the refresh steady
       state by the end of the ramp at every corner (settle_us of 0).
     - settle_time on the 1 ms ramp at every corner

Review of the first landing
---------------------------

The landed circuit, its benches and the plan for layout, model and logic were read once more by a
reviewer who had no part in them, with reset-held transients of the landed circuit at its three
corners. The cases below were found. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR10
     - The hold capacitor was four cap_cmim of 100 by 100 um and the anti-alias capacitor one of
       80 by 80 um. One MIM device may cover at most 5,625 um2 (MIM.g) and the PCell stops at
       8 pF, so neither could be drawn.
     - serious
     - Eight equal units of 50 by 100 um (7.5 pF) for the hold capacitor and two of 40 by 80 um
       for the anti-alias capacitor, each total within 0.1% of the old one.
     - drc of the drawn bias_filter; tests/test_mim_units.py reads every cap_cmim in circuits/
   * - DR11
     - noise_reduction read 6.28 dB at ss_cold, 0.28 dB above the limit, before any layout
       parasitics.
     - serious
     - Ms, the largest part of the refresh-mode floor, has units of 5u/3.75u in place of 4u/3u,
       1.56 times the gate area at the same W/L, so less flicker noise. Its leakage into the hold
       node stays within the 260 pA budget (226 pA net at ff_hot). The closed-switch comparison
       is unchanged. On the schematic the row reads 7.05 dB at ss_cold, 7.56 dB at tt and 7.93 dB
       at ff_hot.
     - noise_reduction at every corner on the extracted core
   * - DR12
     - CI took 28 minutes on 8 cores before any layout. The 1 ms ramps ran twice a corner, the
       supply run simulated 68 us of standard cells, and the configurations ran one after another.
     - serious
     - The settle bench runs each corner once a ramp (10 us and 1 ms) and gives the start-up
       figure too. The supply bench starts in the refresh state, with the flops set from a
       gate-level run and the hold node at its shooting value, and takes about 3 CPU minutes in
       place of 20. The configurations run side by side, CI prints the benches' CPU time, and the
       flow runs with NUM_CORES = 1. CI of revision 1982e2a on a clean clone took 38 minutes on
       8 cores with 165 CPU minutes of benches, and 82 minutes pinned to two cores.
     - the CPU seconds of every bench in CI's log, and the wall times in the README
   * - DR13
     - model_agreement cannot see a slip inside a block, because the model's block runs and the
       whole-circuit run move together.
     - serious
     - The model bench also prints the model's settled current at mid code (iout_ua) and its
       refresh offset (refresh_offset_mv). The rows model_iout (9.5 to 10.5 uA at tt, the
       specification's bound at typical) and model_refresh_offset (-0.9 to 0.9 mV at every corner,
       the 0.6 mV leakage and 0.3 mV charge budgets) bound them. The fault
       source_resistor_length_slip shortens the fixed source resistor of beta_multiplier from
       84.167 to 74.167 um. At tt the model then reads 11.24 uA while error_pct stays at 0.03%.
     - the [[fault]] source_resistor_length_slip (fails spec:model_iout), rows model_iout and
       model_refresh_offset
   * - DR14
     - The planned model folded leakage into its per-refresh offset and showed no drift with a
       stopped clock.
     - moderate
     - The model advances the hold voltage exactly at every event and every 1 us. It drifts at Ig/C
       between events, applies the measured step a and q/C at each refresh pulse, relaxes with the
       closed RC while refresh is held high, and follows pgate with the bypass time constant.
       I(code) and pgate come from block runs at -20, 27 and 105 C. Ig/C comes from a
       stopped-clock run of the whole circuit in the model bench: 1.77 mV/ms at tt, 0.56 at
       ss_cold and 7.22 at ff_hot. The last is about 390 pA, past the 260 pA budget, and is listed.
     - make model-records (doc/model.rst): over a 1 ms stopped clock the model drifts 1.767 mV,
       against 1.768 mV/ms in a 40 us transistor run at tt; pytest test_model.py
   * - DR15
     - Layout-rule test cases kept as GDS files would be committed GDS.
     - moderate
     - The rule script's tests draw each case with klayout.db into a temporary folder: just inside
       and just outside each limit, and an empty and a garbled layout.
     - tests/test_layout_rules.py
   * - DR16
     - At ff_hot with trim code 14 or 15 bias_ok never rose, because the start-up's run detector
       compared the reference with a replica on a fixed 650 kOhm rppd that did not follow the trim.
       The filter then never left its settle phase.
     - serious
     - The replica's resistor is 26 times the reference's source resistor, trimmed by the same
       code, so the run threshold is the same share of the current at every code. bias_ok rises
       3.2 to 9.2 us after the ramp at codes 0 and 15. At ss_cold, codes 6 to 13 take 10.2 to
       12.0 us (12.0 us at the mid code 8), past the 10 us budget, and are listed
       (make bias-ok-codes on revision eadd074).
     - bias_ok_rise at codes 0 and 15 at every corner; bias_ok_trip over 30 seeded samples at
       ss_cold and ff_hot
   * - DR17
     - With the clock stopped in refresh, both switches stayed open and nothing held the hold node.
       Over 1 ms its leakage moved the outputs by -1.5% at tt and -4.3% at ff_hot, still falling,
       and 200 us after the clock returned they were still -0.51% at ff_hot.
     - serious
     - clock_watch raises clk_lost when either of its two timers, charged from a pgate copy and
       emptied by each clock phase, passes its threshold. The sequencer drives refresh high while
       clk_lost is high (refresh = refresh_q or clk_lost), so the filter becomes a continuous RC,
       and the count resumes where it stood when edges return.
     - rows clock_stop (clock stopped high and low), clock_loss_detect and clock_loss_false (every
       settle run) at every corner; the logic bench's clock-loss cases; the mutant "clk_lost
       ignored"; the planted fault high_timer_reset_on_clk (fails clock_loss_detect in the clock
       watch bench)
   * - DR18
     - The 1 ms ramp run's ``tran 5n`` held ngspice's step at 5 ns over 1.16 ms, and it was CI's
       longest run.
     - moderate
     - The run starts from the operating point at the middle of the ramp and takes a longest step
       of 25 ns with reltol 1e-3. The figures before and after are in the failure notes.
     - doc/failures.rst ("The 1 ms ramp run set CI's time"); CI's wall time and CPU minutes in the
       README
   * - DR19
     - The model settled as bias_ok rose, while the transistors take 24 to 39 us more after the
       ramp.
     - moderate
     - The model's pgate follows the reference's own settling after bias_ok rises, with its offset
       and time constant from a start-up block run at the corner, and the hold node follows pgate
       through the settle phase with the bypass time constant.
     - row model_settle (the model's settle time after a 10 us ramp, every corner); make
       model-records holds it against the settle bench at tt, ss_cold and ff_hot (doc/model.rst);
       pytest test_model.py
   * - DR20
     - At ss_cold the bypass opening left the hold node 0.2 to 0.5 mV from its refresh fixed point,
       decaying with 137 us.
     - moderate
     - The settle bench prints the hold error two clocks after the bypass opens, against pgate at
       that moment less the fixed point's own offset (bypass_open_error_mv).
     - settle bench at every corner and both ramps
   * - DR21
     - In pd, pgate at vdd turns the supply comparator's NMOS fully on against the PMOS on run,
       2 to 6 uA against pd_supply's 100 nA.
     - serious
     - The comparator's foot (XMQF in startup) opens in pd.
     - row pd_supply, with each block's current printed; the planted fault comparator_foot_on_pd
   * - DR22
     - With the clock stopped at pd, bias_ok reached the sequencer only through its clocked
       synchroniser, so nothing reset it and the outputs kept sinking current.
     - serious
     - pd is an asynchronous reset of the sequencer beside rst_n, and its release passes the
       two-stage synchroniser. The flow constrains pd as an asynchronous input.
     - the logic bench's power-down cases and its mutants "reset released without the
       synchroniser" and "pd left out of the reset"; pd_supply and pd_output with the clock
       stopped; pd_wake with the clock stopped before pd and on the edge where pd rises
   * - DR23
     - A short pd left the run latch set, so no kick followed and ready rose with the outputs at
       zero.
     - serious
     - The run latch's node k is cleared in pd (XMKC0 and XMKC1 in startup) and the kick is held
       off (XMKO, XMKS), so every wake is a cold start. Since the kick and run latches were
       separated, both nodes, k and r, are cleared in pd (XMKC0, XMKC1, XMOC0 and XMOC1).
     - row pd_wake after pd pulses of 1, 10 and 100 us and 1 ms, at every corner
   * - DR24
     - After a fall of pd, bias_ok rises within 0.4 to 6 us, so with 256 settle clocks the bypass
       opened 33 to 37 us after the fall at ss_cold while pgate, loaded by the 60 pF hold
       capacitor, still settled with about 9 us. The hold node was 1.1 to 2.4 mV from its final
       value, the outputs 1.5 to 2.5% off, and the error decayed with the refresh time constant of
       about 170 us, so pd_wake read about 108 us against its 100 us.
     - serious
     - The settle phase is 512 clocks (64 us). In the review's runs the outputs were within 0.03
       to 0.07% of their closed-switch value when the bypass opened after a wake at ss_cold.
     - row pd_wake at every corner; the logic bench and the sequencer's testbench count 512
       settle clocks, and the mutant "settle of 511 clocks" must fail
   * - DR25
     - CI took 46.5 minutes on 8 cores with 336 CPU minutes of benches, about 170 minutes on a
       machine of 2 cores against CI's limit of 120. ngspice lowers trtol from 7 to 1 in every run
       that holds an XSPICE device, and tran 5n caps the step at 5 ns.
     - serious
     - xtrtol 7 in the clocked runs with d_cosim, judged as in DR28; the two clock-stop levels in
       one run a corner; the noise multitone at a coarser step; each mismatch sample from an
       operating point in place of a 40 us transient. CI prints the CPU time of every run.
     - CI's wall time and CPU minutes on a clean clone in the README, with the table of runs
   * - DR26
     - startup read 90.2% at ss_cold against at least 90%, and bias_ok rose 10.2 to 12.0 us after
       the ramp at codes 6 to 13 at ss_cold. One run latch released the kick and raised bias_ok,
       so one replica ratio moved both against each other.
     - serious
     - The kick's release and bias_ok have comparators and latches of their own, each with its
       own replica ratio and hysteresis. The replica resistors are strips at the reference's 1 um
       width.
     - row startup at every corner on both ramps; bias_ok_rise at codes 0, 8 and 15 and the
       slowest code of make bias-ok-codes; a cold start at ss_cold with 30% more capacitance on
       the start-up's nodes, pgate and ngate (doc/failures.rst)
   * - DR27
     - pd_output read 54.9 nA at ff_hot against 10 nA, the leakage of each output's four units at
       Vgs = 0, which no gate voltage from cascode_bias removes.
     - serious
     - In pd a PMOS in output_mirrors pulls each cascode's source node to vdd, so the cascode,
       its gate at vss, blocks the output. output_mirrors has vdd and pd pins and its own
       inverter.
     - row pd_output at every corner at 0.4 and 1.0 V; the planted fault switch_gates_on_pd
   * - DR28
     - An option judged at tt alone moved the outputs 10 to 20 us after the ramp by 0.04 to
       0.19%, as much as the whole margin of startup at ss_cold.
     - serious
     - Each option is judged at the tightest corner of each of its rows against a run at the
       earlier settings and kept only where no figure moves by more than a tenth of its row's
       margin.
     - before and after, figure by figure, in doc/failures.rst
   * - DR29
     - A comment called XMP2 the same device as an Ms unit, but XMP2 is 4u/3u and each Ms unit
       5u/3.75u.
     - moderate
     - The comment gives both sizes and the shared W/L, orientation and finger direction.
     - LVS of beta_multiplier and cascode_bias once they are drawn
   * - DR30
     - Moving the drawing class and tie rows into a shared module would have stopped the planted
       layout fault's patch from applying, and rebuilding the signed-off layouts could have broken
       LU.b or moved the locked block rows.
     - moderate
     - The module of primitives (layout/primitives.py) came first, with both GDS unchanged under
       an XOR, and the fault re-cut as a patch of the block script. The pd switches came after.
     - the XOR of both GDS before and after; top_row_tie_missing still caught
   * - DR31
     - The range mismatch bench's operating point converged only by ngspice's transient fallback.
     - moderate
     - The start-up's latched state is a first guess in the mismatch decks, with 100 GOhm shunts
       on every node (doc/failures.rst). With the start-up's second latch one sample of each
       mismatch bench at ff_hot still falls back, which stays on the pending list.
     - signoff's note on the fallback, still printed for one sample of each bench
   * - DR32
     - Refresh spur 0.35% at ff, 1.32 V, -20 C; the settle bench ran no crossing or 1.0 V output.
     - serious
     - Slow phase drivers switched by refresh; 0.73 pF on each cascode source.
     - refresh_spur at 0.4 and 1.0 V; refresh_spur_crossings
