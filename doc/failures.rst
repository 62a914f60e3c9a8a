Design failures
===============

Each failure met while the design was built, with its cause and the fix. Figures name the run
that showed them.

Buffers driven backwards in the benches
---------------------------------------

The dc bench gave 0.002 uA at tt. The kit's buffer cells are declared with the output first
(``X A VDD VSS``), and the benches had wired them input first. refresh and bypass were never
driven, and the bias_ok load buffer fought the start-up's output. The benches now follow the
kit's pin order, and dc gives 10.05 uA at tt (``signoff sim signoff/baylof.toml dc --corner tt``).

Sequencer outputs held back by 1 ns
-----------------------------------

d_cosim has its own output delay, which defaults to 1 ns, besides the delays of the bridges.
The bench models left it unset. Every deck's sequencer model now sets ``delay=330p``.

Reference current moved with the supply
---------------------------------------

The first reference drew 5%/V of supply sensitivity from the PMOS mirror's output conductance,
and the sg13_lv NMOS showed 20 to 40%/V of output conductance even at l=16u in block runs. The
NMOS pair now has a cascode, and the copying PMOS has a wide self-cascode under it. The
reference alone moves by 1.0 to 2.3%/V over the corners (block runs of the reference with a
PMOS unit at a fixed 0.6 V source-drain voltage).

Start-up node stopped the transient
-----------------------------------

A cap_cmim on a small start-up node stopped a 10 us ramp at ss_cold with "timestep too small".
The node now uses an NMOS gate capacitor.

Refresh spike at the outputs
----------------------------

The first settle run at tt read a refresh spur of 0.43% against the limit of 0.2%. The output
current carried a spike of about 0.2 ns at each opening of the switch. The input switch's edge
reaches pgate, and the vcn branch, whose PMOS sits on the unfiltered pgate, passed it to the
cascode gates. A 2.4 pF cap_cmim from vcn to vss brought the spur to 0.07% at tt and 0.12% at
ff_hot (settle bench, all three corners). The wider 48u/3u cascodes of the larger mirror raised
it again to 0.62% at ff_hot through their gate-drain capacitance. About 100 kOhm of rppd now
sits between the vcn diode and the cascode gates, and the spur at ff_hot is 0.02%.

Filter switches kicked the resistor ends
----------------------------------------

The first filter had 8 um switch halves. Their channel charge kicked the floating ends of the
rppd to -50 mV at every turn-off, and the hold node rippled by 238 uV peak to peak at tt in block
runs. Halves of 4 um with 2 um dummies and a 1 um bypass gate bring it to 120 uV raw and 10 to
15 uV once the sub-nanosecond edges are averaged over 10 ns, at every corner.

Slow start through the hold capacitor
-------------------------------------

During the settle phase the bypass gate puts the 60 pF hold capacitor on pgate, and the
reference's own 2.5 uA needed about 15 us to pull it down. The first start-up left the outputs at
87% of their final value 20 us after a 10 us ramp at tt. It also let bias_ok pulse high for
12 us at 0.66 V on a 1 ms ramp, fooled by the slow pgate. The start-up now pulls pgate down with
a two-transistor kick until a replica of the reference's output branch sees about 0.8 of the
final current, with hysteresis, and bias_ok is gated by a separate running signal. The 10 us
ramp gives 98.7% at tt, 91.3% at ss_cold and 99.8% at ff_hot (startup bench).

Shooting runs refused on a gmin warning
---------------------------------------

The refresh steady state is found from short runs that start the hold node at a set voltage.
With the new start-up their operating point needed source stepping after gmin stepping failed,
and the bench took the warning as a failed run. The log screen now lets a failed gmin stepping
pass when nothing else fails; a failed source stepping still voids the run.

The 10 kHz row at ss_cold
------------------------

noise_reduction read 5.95 dB at ss_cold against at least 6 dB. The refresh-mode floor is the
flicker noise of Ms, which shares its device with the reference's mirror, so changing the unit
moves the closed case as much as the floor. The output and diode units were the part that could
move alone. At 7u/36u (252 um2, W/L 0.19, gm/Id near 7) they pass less of their own noise, and
48u/3u cascodes keep the outputs saturated at 0.4 V. Two sizings were tried with noise runs at
ss_cold: 6u/32u gave 6.27 dB and 7u/36u gave 6.28 dB. The second also brought the untrimmed pair
spread at tt from 0.38% to 0.14% (50 samples). The mirror now covers about 5000 um2 of gate.

Start-up latch and the time step
--------------------------------

One mismatch draw with the first larger output units stopped at 16 us with "timestep too small",
on the edge of the start-up's run latch, and sizes 2 to 6% off let the same draw finish. The latch
nodes had no capacitance beyond their small devices. With 2 fF of estimated wiring on each latch
node the same draw runs through.

Start-up margin lost to the larger mirror
-----------------------------------------

With the larger output units and the latch wiring the 10 us ramp at ss_cold gave 89.2% of the
final current 20 us after the ramp, against at least 90% (startup bench). The latch wiring cost
about 1.5% and the mirror about 0.5%. A wider XMRH (6u from 5u) hands the kick over later, which
gave 94.0% at ss_cold, 98.9% at tt and 99.8% at ff_hot, and the kick still let go in every one of
16 seeded mismatch draws at ss_cold and at ff_hot.

Supply run stopped at the sequencer's first clocks
--------------------------------------------------

The supply bench, with the sequencer as the kit's cells at transistor level, stopped at 22.4 us
with "timestep too small" on vdd when its print step was 2 ns. The same deck ran through with a
5 ns step and gave 21.0 uA at tt. The bench now uses 5 ns.

Sequencer not found in a clean clone
------------------------------------

The first full sign-off run from a clean clone gave no settle figures. ngspice lowers the case
of a model line, sim_args included, and the clone's path had capitals, so Icarus could not open
the compiled sequencer. The sequencer then never left its reset state, and the settle bench
refused to print a figure because refresh was not running. The benches now link the compiled
sequencer into each run folder and name it by a relative lower-case path, and a log line
"Unable to open" voids a run.

MIM devices too large to draw
-----------------------------

The first hold capacitor was four cap_cmim of 100 by 100 um, and the anti-alias capacitor one of
80 by 80 um. The kit's deck allows one MIM device 5,625 um2 at most (MIM.g), and the PCell stops
at 8 pF, so neither could be drawn. Both are now arrays of equal units, eight of 50 by 100 um and
two of 40 by 80 um, and a test reads every cap_cmim of the circuits against both limits.

The 10 kHz row with room for the layout
---------------------------------------

noise_reduction read 6.28 dB at ss_cold on the schematic, too little room for what extraction
adds at the switch nodes. At ss_cold the refresh-mode density at 10 kHz was 3.8 pA/rtHz, of which
Ms in cascode_bias gave 3.2 pA/rtHz, mostly flicker noise (.noise with every device's share,
closed switch, trim code 4). At a fixed W/L the flicker current of Ms falls with its gate area,
and its gate leakage into the hold node grows with it. Ms units of 5u/3.75u (1.56 times the area)
gave 7.05 dB at ss_cold, 7.56 dB at tt and 7.93 dB at ff_hot (noise bench, schematic), with
226 pA of net leakage into the hold node and 0.47 mV of leakage offset at ff_hot against the
budgets of 260 pA and 0.6 mV. One attempt was needed. A larger Ms was not tried, because its
leakage would come within a few percent of the budget.

The kit's LU.b misses a tie left off one side
---------------------------------------------

With the tie along the top of the upper unit row of output_mirrors left out, parts of that row lay
29 um from any tie, yet the kit's DRC passed. Its LU.b flags only N+ areas that lie wholly beyond
the grown ties, and part of every unit was still within reach of the tie between the rows. The
project's own rule script measures every part of each N+ area, and the layout fault is caught
there.

vss joined only through the substrate
-------------------------------------

The first output_mirrors joined its three tie rows only through the substrate, and LVS refused
the vss net. Metal1 spines at both ends of the array now join them.

Via PCell refused string parameters
-----------------------------------

The kit's via_stack PCell compares its column count with an integer, and fails when the count
is given as a string, as every other PCell takes it. The drawn blocks place plain via boxes.

Rule script read a diagonal gap high
------------------------------------

The first LU.b measurement grew the ties by a 64-sided polygon, which read a diagonal distance of
19.90 um slightly high. A 256-sided polygon with vertices on the axes is within 0.002 um, and
exact across a Manhattan gap.

Filter bench too slow
---------------------

The first filter bench settled the hold node for eight tone periods at reltol 1e-5 and took
210 CPU s a corner. Three periods at the header's 1e-4 take about 60 s, and the refresh gain at
ss_cold moved from 0.09612 to 0.09613.

Supply run too slow for CI
--------------------------

The supply deck ramped the supply and ran the sequencer's standard cells at transistor level
through their 256-clock settle phase, 68 us in all, and took 20 CPU minutes at tt. Taking the
sequencer's refresh state from a transistor run of its cells alone cost 92 to 148 CPU s for 8 of
the 34 us needed, and at reltol 1e-3 it stopped with "timestep too small" on clk_pad. The bench
now runs the mapped netlist in Icarus with the kit's cell models, sets every flop's nodes with
.ic, starts the hold node at its shooting value and averages eight refresh periods. It takes
about 3 CPU minutes and gives 20.99 uA at tt, where the old deck, rerun on the same circuit, gave
20.95 uA.

Refresh pulses not measured in the supply run
---------------------------------------------

The first supply run in the refresh state compared its refresh edges with {vdd/2} inside
.control, where the braces became a vector expression of a vector that was never saved, so every
edge measurement failed and the bench printed nothing. The deck now sets .csparam half_vdd and
compares with that.

bias_ok held low at the slowest trim codes
------------------------------------------

At ff_hot with trim code 14 or 15 bias_ok never rose, and at code 13 it rose 40.5 us after the
ramp. The start-up's replica sat on a fixed 650 kOhm rppd, 30 times the reference's source
resistor at code 0 but only 20 times at code 15, so the run threshold climbed with the code until
k settled at 0.67 V. The replica's resistor is now 26 times the reference's, with the same binary
segments switched by the same code. bias_ok rises 3.2 to 9.2 us after a 10 us ramp at codes 0
and 15 at every corner (bias_ok bench), and the trip lies at 0.94 to 0.96 V at ss_cold and 0.78
to 0.80 V at ff_hot over 30 seeded samples (bias_ok_trip bench).

Replica ratio against the cold start at ss_cold
-----------------------------------------------

The ratio of the replica's resistor also sets when the kick hands over. At 32 times the run latch
fired on the kick's first overshoot at ss_cold, 1.9 us after the ramp at code 4, the bypass then
opened with the outputs 2.1% short, and the settle bench printed no figure. At 27 and 28 times the
outputs reached only 89.0% and 88.8% of their final value 20 us after the ramp. At 26 times they
reach 91.6%. The old start-up with the larger Ms gave 90.7% there. At 26 times, bias_ok at
ss_cold takes 10.2 to 12.0 us after the ramp for codes 6 to 13 (12.0 us at the mid code 8; make
bias-ok-codes on revision eadd074, 48 runs at tt, ss_cold and ff_hot, 8 of them past the budget),
past the 10 us start-up budget, which is listed in signoff/pending. Closing that gap and the cold-start margin together needs a
longer settle phase in the sequencer (about 512 clocks), which was not done.

Slow ramp started from the operating point at half supply
---------------------------------------------------------

To save CPU time the 1 ms ramp was started from the operating point at half the supply, where
every node follows the ramp closely. At tt it matched the full run (bypass opening at 751.5 against
751.4 us, 99.82 against 99.78% 20 us after the ramp) but saved only 16% of the run, because the
refresh phase after the ramp costs most. At ss_cold with the trimmed start-up the operating point
did not converge (gmin and source stepping failed). The bench simulates the whole ramp again.

Hold-node leakage at ff_hot above its current budget
----------------------------------------------------

The model bench's stopped-clock run at ff_hot drifts at 7.22 mV/ms (signoff sim model, ff_hot,
revision f28a953), which is about 390 pA on the 54 pF of the bcs hold capacitor against the
260 pA budget. The hold offset in refresh is 0.48 mV against its 0.6 mV budget, because the
measured refresh step (a = 0.0085) is larger than m/8. No change was made, and the offset is now
bounded by the model_refresh_offset row at every corner.

Unused diode units leaked at ff_hot
-----------------------------------

The first cut of the output range switched the vbn diode's units by their gates alone, with the
units out of use held at vss and their drains left on y. At 10b the outputs were 1.2% low at
ff_hot (14.40 against 14.57 uA) and 0.07% low at tt, in operating points of the whole circuit at
mid code outside the benches, on the draft of cascode_bias that preceded revision dd6b6fb. A
7u/36u unit at Vgs = 0 still sinks 14 nA at ff_hot, and twelve of them took that from Ms's 10 uA.
Each group out of use is now also cut from y by a wide switch, and its drains are pulled to vdd
so that the switch sees a negative Vgs and vdd feeds the units' leakage. At 10b the outputs then
differ from the circuit without the range by under 0.01% at every corner.

Floating switch nodes stopped the trim bench
--------------------------------------------

The same draft switched the vcn branch's extra units at their sources. Behind an open switch the
source nodes floated, and the trim bench's corner run at ss_cold and 0.4 V stopped 18.3 us into
the ramp with a time step too small (signoff sim trim, ss_cold, same draft). The extra PMOS of
the branch is now cut at its drain, where it rests at vdd, and the extra diode units at their
gates, which are held at vss when out of use. The run completes with 8.304 uA.

Operating points of the range mismatch bench
--------------------------------------------

The range mismatch bench takes an operating point in place of the 40 us transient of the
mismatch bench, to keep 100 samples a corner within budget. Without a first guess, 4 of 50
samples at ss_cold and 10b found no operating point (gmin stepping, source stepping and the
transient operating point all failed). A nodeset of vdd less 0.56 V on pgate and the hold node
and 1,000 iterations for the operating point solve all 50 (signoff sim range_mismatch, ss_cold,
range 10b, revision dd6b6fb). At 10b its sigma is 0.158% against 0.161% from the mismatch bench
on the same 50 seeds. The 40 us transient is still 1.7% short of its operating point at ss_cold,
and the per-sample difference is 0.0033% rms.

KLU stalled the clocked power-down run
--------------------------------------

The power-down bench's run with the clock running, the sequencer as the kit's standard cells at
transistor level and every block on an ammeter of its own, had not finished 3 us after 9 minutes
(signoff sim power_down at tt). A 50 ns piece of it took 47 s with KLU, 291 time points and
10,629 Newton iterations, and 4.7 s with ngspice's default solver, with the same supply current.
The bench now uses the default solver.

The 1 ms ramp run set CI's time
-------------------------------

The settle bench's run on the 1 ms ramp took about 28 CPU minutes a corner, the longest single
run of CI, which then took 38 minutes on 8 cores (CI run of revision 1982e2a). Its ``tran 5n``
held ngspice's step at 5 ns over 1.16 ms. A longest step of 25 ns with reltol 1e-3 alone gave
almost nothing (1,684 CPU seconds at tt), because the 8 MHz clock's edges are breakpoints and
set most of the steps, about 27 time points an edge. The run now also starts from the operating
point at the middle of the ramp, where the supply (0.54 to 0.66 V) lies below every trip and
the circuit has followed the ramp quasi-statically, with rst_n low for its first 100 ns.

The figures at tt, before and after:

.. list-table::
   :header-rows: 1

   * - figure
     - tran 5n from 0 V (CI run of 1982e2a)
     - 25 ns step from the ramp's middle (signoff sim settle, ramp 1m, revision e592b40)
   * - settle_time
     - 0 us
     - 0 us
   * - function_typical
     - 9.974 uA
     - 9.974 uA
   * - startup
     - 99.82%
     - 99.826%
   * - refresh_spur
     - 0.1396%
     - 0.1458 to 0.1476%
   * - CPU time
     - about 28 minutes
     - 1,218 s

The spur comes from the shooting runs, which this change does not touch. The later revision also
carries the modes' circuit changes, and which of them moved the spur was not isolated.

Clock watch held clk_lost high in power-down
--------------------------------------------

The first clock watch took every current from pgate and had no pd input. With the clock lost
before pd, the keeper held the charged timer at vdd and clk_lost stayed high through power-down,
because with no bias nothing could empty the timer. In a block run of the reference and the
watch at tt, with the clock stopped low and pd raised 6 us later, clk_lost was still at 1.2 V
24 us into pd, and at ff_hot 3 ms into pd. The watch now takes pd, which empties both timers
through its own NMOS. The clock watch bench raises pd with clk_lost high and fails if clk_lost
is above 10% of vdd from 1 us after pd on. It reads 0 V at tt, ss_cold and ff_hot.

Time step too small at the watch's trip
---------------------------------------

The first clock-stop run at tt, with a longest step of 1 us, stopped 1.5 us after the clock with
"timestep too small". Block runs of the reference and the watch with the same step stopped in
the same way at the trip at tt and ss_cold, with reltol 1e-4 as well as 3e-3. The keeper flips
the timer within a few ns, and a step of a microsecond lands across that flip. An ideal 74 fF
capacitor in place of cap_cmim failed in the same way, so the kit's capacitor is not the cause.
The clock-stop bench now places a breakpoint every 20 ns over the 8 us after the stop, and the
block runs then complete at both corners. The clock watch bench steps at 20 ns throughout.

Operating point of the refresh runs at ss_cold
----------------------------------------------

The shooting runs hold the clock pin low, so the watch's low timer rests tripped and its keeper
latched. The clock-stop bench at ss_cold stopped in the last shooting run with "Transient op
failed" after gmin and source stepping failed, while the two runs before it, with the hold node
10 mV either side, solved. The refresh runs now give the watch's nodes that rest low (the high
timer, the low detector's output and the output stage's inner node) as a nodeset, and the same
deck then solves.

Time step too small on the clock's pad node
-------------------------------------------

With the clock watch on clk, the supply run at tt (the sequencer as the kit's standard cells)
stopped 4.775 us in, at a rising clock edge, with a time step too small on clk_pad, the input of
the kit's clock buffer behind 1 kOhm (signoff sim supply at tt, revision 3582c11). Without KLU it
stopped at the same edge. A 20 fF wire load on clk_pad, the route from the pin to the buffer,
lets the same deck pass that edge. Trapezoidal integration in place of gear also passed it. Over
1 to 5 us the mean supply current was 21.14 uA with the wire load and 21.20 uA with the
trapezoidal run. The bench now carries the wire load.

Operating points with the clock held low
----------------------------------------

With the clock pin held low the clock watch's low timer rests tripped and its keeper latched on
nA nodes. The model bench's run with refresh held closed (signoff sim model at tt, revision
3582c11) found no operating point by gmin or source stepping and fell back on a transient
operating point, which the project takes as a failure. Every deck that holds the clock low now
gives the watch's nodes that rest low as a nodeset, as the refresh runs already did.

That was not enough at ss_cold. The settle bench's second shooting run there (hold node started
10 mV above pgate) still failed its operating point and its transient operating point (signoff
sim settle at ss_cold, ramp 10u, revision ab3e0d8), with or without the pd pull-downs of
cascode_bias and with more gmin and source steps. A nodeset of pgate at the hold node's starting
voltage alone did not hold (make model-records, the same bench at ss_cold, revision c6c2ff3).
pgate's own value with the switches closed, which the benches find before they shoot, solves it
by gmin stepping, so every refresh run now gives pgate that value as a first guess.

Output leakage in power-down at ff_hot
--------------------------------------

pd_output asks for at most 10 nA into each output at 1.0 V in power-down. At tt and ss_cold the
outputs take 3.3 and 0.16 nA, but at ff_hot they took 107.4 nA (signoff sim power_down, ff_hot,
revision da780b0). pgate at vdd turns Ms and the vcn branch's PMOS off, yet their leakage held
vbn at 35 mV and vcn at 4 mV. Three attempts were recorded, each by the same bench at ff_hot:

.. list-table::
   :header-rows: 1

   * - attempt
     - pd_output at ff_hot
   * - as first built, vbn and vcn pulled down by their own diodes only
     - 107.4 nA
   * - stacks of two 1u/4u NMOS pull vbn and vcn to vss in pd (revision 636e903)
     - 54.94 nA
   * - one 1u/8u NMOS on each (revision ab3e0d8), because the stacks' inner nodes left the
       refresh runs' operating point unsolved at ss_cold (pd_wake and settle at ss_cold)
     - 54.87 nA

With ideal 0 V sources on vbn and vcn in the first revision's deck, the output took 50.0 nA at
ff_hot. That is the leakage of an output's four 7u/36u units at Vgs = 0, which the cascode above
them passes, so no gate voltage that cascode_bias can give brings it near 10 nA.

The fix is in output_mirrors. In pd a PMOS of 0.3u/1u pulls each cascode's source node to vdd,
its gate on pd_n from an inverter inside the block, which gained vdd and pd ports. The cascode,
its gate at vss, then blocks the output, and the units' leakage is drawn from vdd. pd_output is
now held at 0.4 and 1.0 V.
Before is revision a0ee0e3 and after is revision 4fdc1e5, both by
``signoff sim signoff/baylof.toml power_down`` at each corner. The runs of a0ee0e3 at 0.4 V used
the bench of 4fdc1e5, which takes the output voltage from the row, on the circuit of a0ee0e3:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - pd_output at 1.0 V, before
     - 2.15 nA
     - 0.10 nA
     - 54.87 nA
   * - pd_output at 1.0 V, after
     - 0.017 nA
     - 0.003 nA
     - 0.144 nA
   * - pd_output at 0.4 V, before
     - 2.11 nA
     - 0.10 nA
     - 54.25 nA
   * - pd_output at 0.4 V, after
     - 0.001 nA
     - 0.0001 nA
     - 0.004 nA, sourced
   * - pd_supply, before
     - 50.0 nA
     - 3.8 nA
     - 1,797 nA
   * - pd_supply, after
     - 62.3 nA
     - 4.4 nA
     - 2,099 nA

pd_supply rises by the units' leakage, which now comes from vdd, and stays within its 100 nA at
tt. The rows that run with pd low did not move. On revision a0ee0e3 and then 03ae0ed at the same
settings, iout_mid_code gave 9.979663 and 9.979662 uA (dc, tt, and 9.979662 uA again on
4fdc1e5), and noise_integrated 1.7016 nA rms both times with noise_reduction at 6.999 dB (noise,
ss_cold). Revision 03ae0ed has the switches with the first inverter, described below. output_mismatch gave 0.112%
and 0.128% (mismatch, tt), and range_mismatch at 11b 0.084% and 0.097% (range_mismatch, tt).
The six new devices take mismatch draws of their own, so most of each sample's draws fall on
other devices, and the two runs' samples correlate only by 0.28. A sigma taken from 50 samples
scatters by about 10%, and both shifts lie within that of the difference of two such runs.

Operating point of the refresh runs with the power-down inverter
----------------------------------------------------------------

With the first inverter of the power-down switches, whose PMOS was 0.3u/0.5u, the operating point
of the refresh runs went unsolved at tt. gmin and source stepping both failed, and the wake bench
stopped at its first shooting run (signoff sim pd_wake at tt, revision 03ae0ed). Its deck, cut to
the operating point, solved by gmin stepping with the switches' gates tied straight to vdd and
failed with them on pd_n, at switch lengths of 0.13 and 1 um alike. Under gmin stepping the
weak PMOS let pd_n fall, which turned the switches on. A 1u/0.13u PMOS holds pd_n, and the same
deck solves by gmin stepping. The wake bench then solved all its shooting runs at tt
(revision 4fdc1e5).

Operating points with both switches closed at ff_hot
----------------------------------------------------

The model bench's current table at ff_hot and -20 C, an operating point at each code with both
switches closed, found none by gmin or source stepping, nor by a transient operating point
(make model-records, model bench at ff_hot, revision c6c2ff3). The decks that take operating
points with the switches closed now give pgate and the hold node vdd less 0.56 V as a first
guess, as the range mismatch bench already did. At ss_cold the same table still lost its eighth
operating point (signoff sim model at ss_cold, revision 0fed68f), and the watch's nodes that rest
high had no guess. With the watch's whole resting state as its nodeset, all 22 operating points
of that deck solve, so the decks that hold the clock low now give all of it. Even so the model
bench's first refresh run at ss_cold and its table at ff_hot and 105 C still failed (signoff sim
model, revision b0118d0), while the same refresh deck with the clock watch replaced by a tie
solved. ngspice's rshunt of 1 TOhm from every node to ground lets it solve by source stepping.
It adds at most about 1 pA to a node, 0.5 pA to the hold node, which is under 2% of its leakage at
ss_cold, so those decks carry it. The table at ff_hot and -20 C still lost two of its 22 operating
points to failed source stepping (revision e0ad6ac) until the watch's bias, its NAND's inner node
and its detectors' feet joined the nodeset as well (vdd less 0.18 V for the NAND's node, 0.25 V
for the bias).

pd_wake's window at ss_cold
---------------------------

With 50 us from each fall of pd to the next pulse, the outputs at ss_cold were still 1.4% below
their refresh value at the end of every window (signoff sim pd_wake at ss_cold, revision
ab3e0d8), because bias_ok and the 256 settle clocks alone take about 45 us there. With 80 us
windows (revision 0fed68f) the bypass opened 33 to 37 us after each fall of pd, with every
output 1.47% low, and the error then decayed with the refresh time constant, about 170 us, to
1.18% at 78 us. After a fall of pd, bias_ok comes within a few microseconds, so the bypass opens
while the reference's pgate is still settling, unlike after the 10 us supply ramp. Each window is
now 120 us. In CI's run of revision 81e0cb9 the outputs at ss_cold came within 1% about 108 us
after pd fell, for each pulse but the first, and after the first, which falls in the settle phase
40 us into the run, they were still 1.74% low at the end of its window. pd_wake stays on the
pending list.

After a fall of pd, pgate settles with about 9 us at ss_cold, because the bypass loads it with the
60 pF hold capacitor, and bias_ok rises 0.4 to 6 us after the fall, where it rises about 12 us
after a 10 us supply ramp. The bypass therefore opened before the hold node had settled, and the
refresh then took over with its own 170 us. The settle phase is now 512 clocks (64 us), and the
wake windows are 90 us, since the bypass now opens about 70 us after each fall of pd at ss_cold.
pd_wake at ss_cold then read 41 to 43 us, 43 us after the first pulse (signoff sim pd_wake at
ss_cold, revision 4039ce5, 1,041 CPU seconds). The change was reviewed as DR24.

Rises of clk_lost at the start of the slow-ramp run
---------------------------------------------------

clock_loss_false counted 4 rises in the settle run on the 1 ms ramp at ss_cold (CI run of
revision 81e0cb9), all in the first 50 ns. That run starts from the operating point at the middle
of the ramp, where the clock is static, so the watch's timer of the resting phase sat full and
clk_lost high, at the ramp's 0.54 V, right on the count's threshold of half the full supply. The
first clock edges emptied it. A running clock keeps both timers empty, so the run now starts them
empty (.ic), with a 1 TOhm shunt on every node for that operating point. A 3 us piece of the same
deck then kept clk_lost below 6 uV.

The model's settle time at ss_cold
----------------------------------

With pgate's settling after bias_ok taken from the start-up block run and the hold node made to
follow it through a further lag of tau_bypass, the model settled in 242.2 us after a 10 us ramp
at ss_cold (row model_settle, signoff sim model at ss_cold, revision 65057ca), against about
40 us in the settle bench. The block run holds the sequencer's pins in reset, so the hold
capacitor already loads pgate through the closed switches, and the lag was counted twice. The
hold node now carries pgate's measured excursion while the bypass is closed, and only a
departure from it decays with tau_bypass. The model then settles in 41.0 us at ss_cold and
23.8 us at tt (model_records_tb on those runs' parameter files).

Time reversal in the cosimulation
---------------------------------

The settle run on the 1 ms ramp at tt stopped with "Error: time reversal (0.000490500195 ->
0.0004905001904) in Icarus Shim VPI!" and two more like it (signoff sim settle at tt, ramp 1m,
revision c6c2ff3). ngspice had rejected a step and gone back about 5 ps after the sequencer's
simulation had advanced. ngspice's shim accepts a retreat within one tick of the Verilog time
precision, which was 1 ps in the d_cosim wrapper. The wrapper now has a precision of 100 ps,
which still holds the 62.5 ns half clock exactly.

Planted clock watch fault read as an error
------------------------------------------

With high_timer_reset_on_clk planted, the clock watch bench stopped with "lost never rose during
the stop", so clock_loss_detect had no value, and signoff, which asks a fault to turn a row from
pass to fail, did not count it caught (CI run of revision 81e0cb9). A stop that clk_lost never
sees now reads as the stop's whole length, a lower bound past the 5 us limit.

Logic bench line with clk_lost
------------------------------

The reset testbench prints clk_lost at each checkpoint, and the logic bench's parser still
expected the line without it, so logic_bench and logic_reset had no value in CI's run of
revision 81e0cb9, and refresh_phase_late could catch nothing. The parser and its test cases now
carry clk_lost.
The reset testbench's three new checkpoints (the clock stopped in run, pd with the clock stopped,
and three clocks after pd's release) also had to be counted there, 9 in place of 6.

CI's time with the modes
------------------------

CI took 55 minutes on 8 cores with 340 CPU minutes of benches in its run of revision 391c916,
against its 30 minutes. The wake run at ss_cold was not counted there, because it failed before
printing its time. The clocked runs of the whole circuit set it, and their clock edges set most
of their steps. On a 40 us piece of the settle run on the 10 us ramp at tt (outside signoff,
revision 391c916's deck), ngspice took 119 time points a clock period, 31 of them in the 0.2 ns
after each edge, with steps of 3 to 10 ps while the clock buffers switch.

.. list-table::
   :header-rows: 1

   * - option on that piece
     - time points
     - analysis time
   * - as in CI (reltol 1e-4)
     - 36,710
     - 151 s
   * - KLU
     - 36,710
     - 162 s
   * - trtol 20
     - 36,710
     - 162 s
   * - reltol 1e-3
     - 23,607
     - 94 s
   * - reltol 1e-3 and trtol 20
     - 23,607
     - 89 s

Neither KLU nor a looser truncation error helps, so the steps at the edges are not set by the
local truncation error. The 1 ms ramp, wake and clock-stop runs already take reltol 1e-3 or
3e-3. The settle run on the 10 us ramp keeps 1e-4, because its startup figure at ss_cold
(90.2% against at least 90%) has too little margin to take a looser run. The wake windows are
now 90 us in place of 120 us, and the wake run at ss_cold took 1,041 CPU seconds (revision
4039ce5). The longer settle phase adds 32 us of running clock to each clock-stop run (581 CPU
seconds at ss_cold with the clock stopped low, against 528 s in CI's run of 391c916).

CI's run of revision bfc5943, with these changes, took 54 minutes with 360 CPU minutes, now
counting the wake run at ss_cold. signoff had started the benches in the order of their first
row, so the wake runs began 24 minutes into the sign-off and the clock-stop runs 35 minutes in.
A CI run of revision 28cac9e, which listed the longest benches first, started them in the same
order, and it was stopped. With the rows of the wake and clock-stop runs first among the
project's own, they began 19 and 20 minutes in, and CI's run of revision 2242ed7 took 46 minutes
with 337 CPU minutes, with every row's figure as in the run of bfc5943. The miss stays on the
pending list as ci_time.

CI's time within its budget
---------------------------

CI's budget is 200 CPU minutes of benches and 30 minutes on 8 cores, with no single run longer
than 15 minutes, so that a machine of 2 cores finishes within CI's 120 minutes. ngspice lowers
trtol from 7 to 1 in any run that holds an XSPICE device, which d_cosim and its bridges are, and
that is why trtol 20 changed nothing in the attempts above. ``.options xtrtol=7`` gives those
runs their trtol of 7 again. Each change below was judged at the tightest corner of its rows
against a run at the earlier settings at the same corner (revision a0ee0e3's benches, and for the
10 us ramp the start-up with separate latches), and kept because no figure moved by more than a
tenth of its row's margin. The 10 us ramp kept its settings until the start-up had its margin.

.. list-table::
   :header-rows: 1

   * - bench and corner
     - figure
     - revision a0ee0e3
     - with the change
   * - clock_stop at ff_hot: one run that stops the clock high, then low, from one ramp and
       settle phase, the second stop entered from the fixed point again, and xtrtol 7
     - clock_stop_pct, high and low
     - 0.2670 and 0.2670 (two runs)
     - 0.2682 and 0.2663
   * -
     - detect_us, high and low
     - 2.4619 and 2.4628
     - 2.4625 and 2.4630
   * -
     - CPU time
     - 623 s and 632 s
     - 741 s
   * - pd_wake at ss_cold: xtrtol 7
     - pd_wake_us, worst
     - 43 us
     - 43 us
   * -
     - CPU time
     - 1,083 s
     - 763 s
   * - settle at ss_cold on the 1 ms ramp: xtrtol 7
     - settled_pct
     - 99.835%
     - 99.834%
   * -
     - iout_ua, settle_us, spur_pct
     - 8.3344 uA, 0 us, 0.1204%
     - 8.3343 uA, 0 us, 0.1204%
   * -
     - bypass_open_error_mv
     - 0.1335
     - 0.1342
   * -
     - CPU time
     - 1,486 s
     - 1,036 s
   * - settle at ss_cold on the 10 us ramp: xtrtol 7, on the start-up with separate latches
       (revision 317557a against the same revision with xtrtol)
     - settled_pct
     - 92.855 to 92.856%
     - 92.857%
   * -
     - iout_ua, settle_us
     - 8.3325 uA, 37 us
     - 8.3325 uA, 37 us
   * -
     - bypass_open_error_mv
     - 0.0770
     - 0.0787
   * -
     - CPU time
     - 1,037 s
     - 757 s
   * - settle at tt on the 10 us ramp, as above
     - settled_pct, iout_ua, settle_us
     - 98.461%, 9.9801 uA, 23 us
     - 98.462%, 9.9801 uA, 23 us
   * -
     - CPU time
     - 1,020 s
     - 742 s

All runs were ``signoff sim`` of one bench at one corner on this machine while other runs shared
its cores. The merged clock-stop run re-enters the refresh fixed point 2 us after the first stop's
window ends. Without it the second stop would start from the first one's residue, about 0.06%
at ff_hot by the refresh time constant (0.27% decaying with 137 us over 200 us), a quarter of the
row's margin.

With these changes, the noise and mismatch cuts and the new start-up, CI's clean-clone run of
revision 28598ab took 46 minutes on 8 cores with 302 CPU minutes of benches, against 337 in the run
of 2242ed7. The savings above were measured one bench at a time while the machine was partly
loaded. Under CI's full load the same runs took up to 20% more CPU time (the 1 ms ramp runs 20.6
to 21.1 minutes each, the wake runs 14.2 to 15.5 and the clock-stop runs 12.8 to 13.5), and the
wake and clock-stop runs, whose rows come after the locked ones, started 15 to 25 minutes into
the sign-off. ci_time stays on the pending list.

The noise bench's multitone run
-------------------------------

The noise bench took about 14 CPU minutes a corner, most of them in the 1 ms multitone run of
bias_filter at a 2 ns longest step and reltol 1e-5 (867 CPU seconds at ss_cold and 857 s at
ff_hot, signoff sim noise on revision a0ee0e3). At ss_cold that run wrote 658,691 time points.
495,643 of them were 2 ns steps, and about 70 more sat at each of the 2,000 edges of refresh,
where the kit's buffers switch the transmission gates in steps of 30 ps and less. The run's own deck
was rerun at ss_cold with other settings and ngspice's counters (rusage all):

.. list-table::
   :header-rows: 1

   * - longest step, reltol (gear unless named)
     - time points accepted
     - rejected
     - analysis time
     - fold ratio at k = +8
     - fold gain
   * - 2 ns, 1e-5 (as before)
     - 658,691
     - not counted
     - about 780 s
     - 0.0083
     - 6.369
   * - 10 ns, 1e-5
     - 259,758
     - 50,958
     - 470 s
     - 0.0320
     - 6.410
   * - 20 ns, 1e-5
     - 234,662
     - 86,125
     - 494 s
     - 0.0664
     - 6.271
   * - 10 ns, 1e-4
     - 183,021
     - 28,047
     - 289 s
     - 0.0304
     - 6.394
   * - 5 ns, 1e-4
     - 281,301
     - 27,988
     - 364 s
     - 0.0088
     - 6.360
   * - 10 ns, 1e-4, trapezoidal
     - 161,940
     - 13,315
     - 240 s
     - 0.0082
     - 6.375
   * - 20 ns, 1e-4, trapezoidal
     - 114,034
     - 13,083
     - 183 s
     - 0.0348
     - 6.548

The first row's analysis time is the bench's CPU time less that of its other runs. With the
header's gear integration the folds next to the on-window's null (k = 7 and 8) grew four times at
10 ns and eight times at 20 ns. The 2 ns record resampled at 10 ns moved them by under 5%, so the
simulation and not the analysis made that error. Gear damps a tone that has few points a cycle,
and trapezoidal integration does not, so it holds those folds at 10 ns, though not at 20 ns.
reltol 1e-4, the header's own, halves the points at the edges. The multitone run now takes a
10 ns longest step at reltol 1e-4 with trapezoidal integration, and the analysis resamples each
record on its own 1 ns grid, where it used half the longest step before. Linear interpolation
between 10 ns points reads an 8 MHz tone 2% low, which the figures below include. A first cut at
5 ns with gear (revision a09e460) gave the same noise figures with 456 and 473 CPU seconds.

The figures before (revision a0ee0e3) and after (revision 32bcfc2), each from signoff sim noise at
the corner named:

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold, before
     - ss_cold, after
     - ff_hot, before
     - ff_hot, after
   * - noise_integrated (at most 5 nA rms)
     - 1.7016 nA
     - 1.7017 nA
     - 2.1681 nA
     - 2.1681 nA
   * - noise_reduction (at least 6 dB)
     - 6.999 dB
     - 6.999 dB
     - 7.871 dB
     - 7.871 dB
   * - fitted corner (G/(2 pi C))
     - 931.11 Hz (971.10)
     - 931.29 Hz (971.10)
     - 1379.60 Hz (1414.34)
     - 1379.87 Hz (1414.34)
   * - dc gain of the fit
     - 1.03682
     - 1.03680
     - 1.01392
     - 1.01390
   * - kT/C check (1 +- 0.2)
     - 1.1178
     - 1.1180
     - 1.0727
     - 1.0729
   * - fold gain, k up to 8
     - 6.3690
     - 6.3752
     - 6.4106
     - 6.4212
   * - CPU time of the bench
     - 867 s
     - 323 s
     - 857 s
     - 351 s

A tenth of the margins is 0.1 dB for noise_reduction at ss_cold and 0.28 nA for noise_integrated
at ff_hot, and neither figure moved by more than 0.0001 of its unit. No fold ratio moved by more
than 0.0017 (k = +4 at ff_hot, 0.5% of its value), and every baseband gain kept its value within
0.025% and its phase within 0.005 degrees. ngspice's analysis time of the multitone run was
235 s at ss_cold and 249 s at ff_hot.

Mismatch samples from an operating point
----------------------------------------

Each of the mismatch bench's 150 samples ran a 40 us transient of the whole circuit from a 10 us
supply ramp, 2,162 time points. ngspice's analysis time for the 50 samples was 333 s at ss_cold
and 335 s at tt, and one sample at ss_cold took 7.6 CPU seconds with its netlist load (signoff sim
mismatch with 50 samples, revision a09e460). The bench now takes an operating point of the whole
circuit with the sequencer's pins in reset, as the range mismatch bench does, at range 10b and
with the first guesses and shunts of the next note. Every one of the 150 samples solves without
ngspice's transient fallback, 22 of them by source stepping (19 at ff_hot). The 40 us transient
was still 1.7% short of the operating point at ss_cold, so the samples differ a little:

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold, before
     - ss_cold, after
     - tt, before
     - tt, after
     - ff_hot, after
   * - output_mismatch, sigma of 50 samples (at most 1%)
     - 0.1473%
     - 0.1443%
     - 0.1116%
     - 0.1113%
     - 0.0768%
   * - difference sample by sample, rms (largest)
     -
     - 0.0034 (0.0083) points
     -
     - 0.0003 (0.0009) points
     -
   * - analysis time of the 50 samples
     - 333 s
     - 95 s
     - 335 s
     - 74 s
     - 184 s

After is revision aa10494. A tenth of the margin is 0.085 points at ss_cold and 0.089 at tt, and
the sigma moved by 0.003 and 0.0003 points. The same sample at ss_cold now takes 2.9 CPU seconds
with its netlist load. The transient was not run at ff_hot.

Operating points that fell back on a transient
----------------------------------------------

signoff notes when an operating point converged only by ngspice's transient fallback. In the
range mismatch bench at tt, ss_cold and ff_hot and ranges 00b and 11b (signoff sim range_mismatch
with 50 samples, revision a09e460), that happened to 3 of 300 samples: sample 12 at ff_hot and
00b, sample 6 at ff_hot and 11b and sample 44 at ss_cold and 11b. Their decks were rerun by hand
with every node printed. The fallback at ff_hot had left the start-up's latch node k 11 mV and
pgate and the hold node 9 mV off the operating point that the deck finds by gmin or source
stepping once helped, and its delta_pct was 0.0041 points high. The other two were 0.0026 and 0.0029 points off.

No single node was to blame. Besides the clock watch's nodes with the clock low, the start-up's
run latch is bistable and had no first guess, and the kick's inner node km sits between two NMOS
that are off in operation, so it rests on their leakage. Each change below was tried on the
samples that had failed so far, from their own decks, and then in full runs of both mismatch
benches (450 samples):

.. list-table::
   :header-rows: 1

   * - change
     - result
   * - clock pin high, no first guess for the watch (revisions ddd898e and 37e8f13)
     - the three samples solve; in full runs (the range run stopped at 207 of 300 samples) sample
       16 at ss_cold (00b and 11b) and sample 13 of the mismatch bench at ss_cold fell back
   * - the same and km at 0 V as a first guess
     - sample 13 solves; sample 16 at ss_cold failed outright
   * - clock pin low, 100 MOhm from one watch node (the NAND's inner node or a detector's foot)
       to vss
     - the three samples solve (only these were run)
   * - clock pin low, rshunt 1e11 in place of 1e12 (revision 2ee599b)
     - the six samples solve; in full runs, stopped at 293 of 450 samples, sample 10 of the
       mismatch bench at ff_hot fell back
   * - clock pin low, rshunt 1e12, the start-up's running state as a first guess (k near vdd,
       kb, kl, km and its NAND's output at vss, run and vok at vdd; revision ea94698)
     - the seven samples solve; in full runs, stopped at 332 of 450 samples, sample 14 of the
       mismatch bench at ff_hot fell back and sample 3 at ss_cold and 11b failed outright
   * - both, rshunt 1e11 and the start-up's first guess (revision aa10494)
     - the nine samples solve, by gmin or by source stepping; full runs below

The shunt adds at most about 13 pA to a node, and it moved delta_pct of the seven samples by
under 1e-5 points. Both mismatch benches now keep the clock pin low with the watch's first guess,
and add the start-up's first guess and 100 GOhm shunts. In the full runs of revision aa10494 every
sample of both benches solves without the fallback, 48 of the 300 range samples by source
stepping. No log holds ngspice's line "Transient op finished", on which signoff bases its note. The range mismatch figures, before (revision a09e460) and
after (revision aa10494):

.. list-table::
   :header-rows: 1

   * - corner and range
     - sigma before
     - sigma after
     - difference sample by sample, rms (largest)
   * - tt, 00b
     - 0.18909%
     - 0.18908%
     - 0.00001 (0.00002) points
   * - tt, 11b
     - 0.08419%
     - 0.08419%
     - under 0.00001 (0.00001) points
   * - ss_cold, 00b
     - 0.24381%
     - 0.24380%
     - 0.00001 (0.00003) points
   * - ss_cold, 11b
     - 0.10896%
     - 0.10886%
     - 0.00041 (0.00291, sample 44) points
   * - ff_hot, 00b
     - 0.12957%
     - 0.12946%
     - 0.00058 (0.00413, sample 12) points
   * - ff_hot, 11b
     - 0.05681%
     - 0.05679%
     - 0.00036 (0.00257, sample 6) points

Only the three samples that had fallen back moved by more than 0.0001 points. ngspice's analysis
time for the 300 samples was 706 s before and 729 s after.

Start-up margin with separate kick and run latches
--------------------------------------------------

One run latch used to release the kick and raise bias_ok, so one replica ratio of 26 set both:
90.2% of the final current 20 us after a 10 us ramp at ss_cold against the startup row's 90%,
and bias_ok 10.2 to 12.0 us after the ramp at ss_cold for codes 6 to 13. The start-up now has two
comparators, each a copy of the reference current against a replica on ngate with a trimmed
replica resistor and a hysteresis device of its own. The kick latch (node k) releases the kick at
24 times the reference's source resistor. The run latch (node r) raises run at 26 times with a
smaller hysteresis device, so bias_ok no longer waits for the kick. Both are cleared in pd, where
the kick stays held off. The replica resistors are straight strips at the reference's 1 um width:
24 and 26 strips equal to XR0, and each trim segment scaled by its ratio in strips no longer than
XR0.

The candidates were sized in reset-held runs of the whole circuit outside signoff (10 us ramp,
refresh and bypass held high, the outputs' mean 20 us after the ramp against their mean 120 us
after it). Where both were run, these read 0.1 to 0.2% above the settle bench. Three attempts at
95% at ss_cold were recorded:

- Kick latch at 20 times with the old hysteresis device: 95.9 to 96.6% at ss_cold (codes 0, 8
  and 15), but at ff_hot the kick latch never fired within 120 us, because its upper threshold
  lies above the final current there. A smaller hysteresis device (3 or 1.5 um) let it fire at
  every corner and gave 82 to 91% at ss_cold.
- A weak pull on pgate from kl (0.3u/30u) until the kick latch fires, which lifts the loop past
  the upper threshold. At 18 times it gave 97.4 to 100.4% at ss_cold over five codes and fired
  within 5 us at every corner, but the settle bench's refresh runs found no operating point at
  ss_cold. At 20 times (revision 2fd4351) the settle bench gave 97.5% at ss_cold on the 10 us ramp
  and 99.8% on the 1 ms ramp, and pd_wake 40 us, but its refresh runs at tt found no operating
  point even with source stepping, and also with both latches set as the first guess (revision
  ac38a71). The pull and the kick close two fast loops through k, and without the pull gmin
  stepping alone solves them.
- Without the pull, 22 times gave 95.2% at ss_cold at the trimmed code 4 but 91.5% at code 15,
  and its kick latch fired 14 us after the ramp at ff_hot and code 15, close to its threshold.
  24 times is kept. Its kick latch fired 5.3 to 12.1 us after the ramp in the runs at ss_cold and
  ff_hot (codes 4 and 15) and at tt (code 4).

The 95% budget is missed and stays on the pending list with the figure below.

.. list-table:: Before and after
   :header-rows: 1

   * - figure
     - before
     - after
   * - startup, 10 us ramp, ss_cold
     - 90.2%
     - 92.8%
   * - startup, 10 us ramp, tt
     - 98.1%
     - 98.5%
   * - startup, 10 us ramp, ff_hot
     - 99.7%
     - 99.8%
   * - startup, 1 ms ramp
     - 99.8 to 100% over the corners
     - 99.8% at ss_cold
   * - bias_ok after a 10 us ramp
     - 10.2 to 12.0 us at ss_cold, codes 6 to 13
     - 0 to 2.8 us, every code and corner (slowest code 3 at ss_cold)
   * - pd_wake, ss_cold
     - 43 us
     - 41 us
   * - bias_ok_trip, 30 samples
     - 0.78 to 0.96 V
     - 0.78 to 0.96 V (0.780 to 0.803 V at ff_hot, 0.942 to 0.962 V at ss_cold)

The figures before come from CI's run of revision 2242ed7, and those of bias_ok from make
bias-ok-codes on revision eadd074 (the bias_ok bench on revision a0ee0e3 gave 10.9 us at ss_cold,
6.5 us at tt and 4.9 us at ff_hot, all at code 8). The figures after come from ``signoff sim
signoff/baylof.toml BENCH --corner C`` (settle with ``--at ramp=10u``, and ``ramp=1m`` at ss_cold)
and from make bias-ok-codes, on revision 97de016. The settle run at ss_cold on the 10 us ramp
gave 92.8% again on revision fb616c9, which adds only the first guess below. The 1 ms ramp was not
run at tt or ff_hot.
bias_ok now rises while the ramp is still running at tt and ff_hot, at the supply comparator's
trip, and the 512 settle clocks cover the reference's settling that follows.

The latched state is the operating point's first guess in the start-up's own netlist, because two
of the model bench's sixteen trim-code operating points at -20 C failed without it, even with
source stepping. A guess holds no node, so pd and a cold start still clear both latches.

The start-up's static current at mid code, in a block run of the reference and start-up outside
signoff 70 to 80 us after a 10 us ramp, is 0.43 uA at tt, 0.29 uA at ss_cold and 0.84 uA at
ff_hot (0.30, 0.21 and 0.57 uA with the single latch), since each latch has its own copy.

With 30% more capacitance on every internal node of the start-up and on pgate and ngate (3.1 pF
and 0.55 pF), a stand-in for the wiring of the drawn block, estimated from device geometry and
added in a scratch copy of revision fb616c9, the settle bench at ss_cold on the 10 us ramp gave
91.2% for the startup row and a settle time of 40 us, and the bias_ok bench at ss_cold gave
0.31 us at code 3 and 0.69 us at code 8. The drawn start-up's wiring can take most of the row's
2.8% of margin, so its extracted figures must be checked before its layout is signed off.

Operating points after the start-up's second latch
--------------------------------------------------

With the start-up's separate kick and run latches and the power-down switches merged, the first
guesses above no longer solved every sample (signoff sim range_mismatch mismatch at every corner,
revision e53d3eb): three range mismatch samples and one mismatch sample fell back on a transient
operating point. A guess for the run latch (r, rl), the comparator (w2, wq) and the stacks' inner
nodes solved the three range mismatch samples, but in the full run one other sample fell back
(ff_hot, range 11b, sample 16). In the mismatch bench the same guess left three samples at
ff_hot (14, 40 and 42) to the fallback, the guess of both latches alone left one (sample 18), and
the fuller guess with a 10 GOhm shunt left one other (sample 37). The mismatch bench keeps the
guess of both latches. One sample of each bench stays on the pending list, and signoff still
notes a fallback for both benches. The row's sigma moved by less than 0.001 points between these
variants (0.1906 and 0.1907% at ss_cold).

Refresh spur at fast MOS, cold and at high supply
-------------------------------------------------

At ff MOS, 1.32 V and -20 C with the ff corner's passives, the refresh spur read 0.265% at 0.4 V
and 0.273% at 1.0 V against the limit of 0.2%, in a run of the whole circuit outside the
project. The settle bench ran the spur only at the three sign-off corners and with the outputs at
0.4 V, and the crossings did not run it. At ff_hot it was 0.05% at 0.4 V but 0.19% at 1.0 V. The
spur bench, which runs the settle bench's trim search, shooting and spur alone, gave 0.351% at
that crossing (ff_cold_high_bcs) on revision 6a24592.

The spur was a doublet of about 150 ps at each edge of the refresh switch, and it came by two
paths:

- bias_filter's phase inverters swung ref_n and ref_p across the supply in about 100 ps, and
  ref_p was driven from ref_n, one stage behind it. The switches' channel and overlap charge kicked
  pgate by about 0.7 mV within that time.
- The bench's refresh driver, the kit's sg13g2_buf_2 on the IP's supply, drew about 0.56 mA for
  a few tens of ps at each edge, which dipped vdd by 0.5 mV through the bench's 1 Ohm. With the
  slow drivers below in place, an ac run gave 17 uS from vdd to iout0 at 5.5 GHz (about 0.5 fF),
  and a 0.5 mV supply dip of 25 ps with refresh held left 0.19% on the outputs.

Both paths end in the cascodes. Their channel charge turns a fast step of their gate (vcn) or
source node into output current, and the source nodes follow vbn through the units' gate-drain
charge, vcn, and vdd through the power-down switches.

The attempts ran on scratch copies of the extracted netlist of the spur bench's run at
ff_cold_high_bcs on revision 6a24592, from the refresh fixed point for 3 us, with the spur taken
over the third refresh period, outside signoff:

.. list-table::
   :header-rows: 1

   * - change
     - spur
   * - none
     - 0.347%
   * - phase inverters at a quarter of their width
     - 0.253%
   * - both refresh drivers switched by refresh itself, ref_p's through a small inverter, drivers
       of 0.5 um length
     - 0.171%
   * - 1 pF from each cascode source node to vss, phase inverters unchanged
     - 0.071% (0.5 pF 0.078%, 0.2 pF 0.160%)
   * - the slow drivers and 1 pF
     - 0.050%
   * - the slow drivers and 0.75 pF
     - 0.043%

bias_filter now has the slow drivers (XMI0 to XMI2), whose edges take 0.26 to 0.93 ns at tt,
ss_cold, ff_hot and ff_cold_high_bcs, and output_mirrors a 0.73 pF cap_cmim on each source node,
drawn over the unit rows. The spur bench on revision 525b4f9, both blocks extracted:

.. list-table::
   :header-rows: 1

   * - corner
     - 0.4 V, before
     - 1.0 V, before
     - 0.4 V, after
     - 1.0 V, after
   * - ff_cold_high_bcs
     - 0.351%
     - 0.350%
     - 0.032%
     - 0.028%
   * - tt
     - 0.152%
     - 0.173%
     - 0.011%
     - 0.009%
   * - ss_cold
     - 0.122%
     - 0.117%
     - 0.006%
     - 0.006%
   * - ff_hot
     - 0.052%
     - 0.190%
     - 0.054%
     - 0.012%

The slower edges changed the switches' net charge from -3.1 to -2.5 uV a refresh at ff_hot, and
that charge partly cancels the leakage there, so the refresh offset rose from 0.436 to 0.521 mV
against 0.9 mV (model bench at ff_hot on revisions 6a24592 and 525b4f9). On revision 525b4f9,
noise_reduction at ss_cold is 7.04 dB (7.00 dB before), startup at ss_cold on the 10 us ramp
93.1%, settle_time there 37 us, pd_wake at ss_cold 40 us and pd_output at ff_hot 0.144 nA
(``signoff sim`` of each bench at that corner). The settle bench now holds the outputs at 1.0 V as
well as 0.4 V for the spur, and the crossings run the spur bench at every crossing.

Shooting runs' operating point at the crossings
-----------------------------------------------

The first crossing run of the spur bench (make crossings on revision 525b4f9) lost the first
shooting run at ss_cold_high: gmin and source stepping failed, and the transient operating point
stopped with a time step too small. While refresh is low the ends of the filter resistor (a and
b) float between two open switches, and the operating point is ill-conditioned. A first guess for
the ends at pgate's guess (revision 14ec1cc) solved that run but lost two others, at
ff_cold_high_bcs and ff_cold_low_bcs, to a failed source stepping. We then took the 64 shooting
decks of those runs and of the sign-off corners and solved their operating points three ways:
with pgate's guess alone, with the ends' guess as well, and with the ends held at pgate's guess by
.ic. One, three and one decks failed, and the decks that failed with pgate's guess alone and with
the ends held were not the same.

Left to the operating point, the ends sit a few hundred mV from pgate, and at the first refresh
pulse their charge moves the hold node by about 0.15 mV in both shooting runs alike. That shifts
the fixed point found from the two runs by the same amount. Refresh leaves the ends near pgate,
so every shooting run of the settle, spur, wake, supply and clock-stop benches now starts them
there, and a run whose operating point fails is run once more with them free. The hold offset
that the spur bench prints moved from 0.141 to 0.035 mV at tt, from -0.087 to -0.208 mV at
ss_cold and from 0.510 to 0.434 mV at ff_hot, and the spur did not move (``signoff sim
crossings/baylof.toml spur`` on revisions 525b4f9 and b999989). The
model bench fits the step and charge of each refresh from successive pulses, which the first
pulse's charge does not bias, and keeps the ends free.

The crossing run of revision b999989 still lost one shooting run at tt_cold_low, where both ways
failed, and the stability bench's operating point at ss_cold_high_wcs. With the start-up's
running state added to the first guess, 80 shooting decks of that run failed once held and once
free, never the same deck, and the stability deck solved. A shooting run now tries four first
guesses in turn (ends held or free, with the start-up's state, then without it), and the stability
bench takes the start-up's state as the mismatch decks do. Both cases then solved (``signoff sim``
of the spur bench at tt_cold_low and of the stability bench at ss_cold_high_wcs).

Convergence stops in CI after the spur changes
----------------------------------------------

CI's clean-clone run of revision b3b801d failed for baylof with six rows without a value, while
bias_filter and output_mirrors gave SIGNOFF PASS. Every one was a convergence stop in a bench that
the change did not touch, at one corner or sample:

- mismatch at ss_cold, sample 19: gmin and source stepping failed and the transient operating
  point stopped (sample 3 fell back on it and solved).
- supply at tt: source stepping failed, and the run then stopped with a time step too small on
  clk_pad.
- model at ss_cold: source stepping failed in the run with refresh held closed.
- range_trim at ss_cold, 0.4 V: the transient stopped with a time step too small on vdd at the end
  of the supply ramp.

The decks ran again outside signoff from CI's own run folders. The mismatch deck solved sample 19
with the range mismatch bench's fuller guess of the start-up's state, with noopiter, or with both,
and each of the three gave all 150 samples without a fallback (``signoff sim`` of the mismatch
bench in scratch copies of the project); the deck now takes both. The supply deck solved with the
start-up's running state as a first guess, which it now takes, and gave 21.45 uA. The model
bench's run solved with noopiter and the range trim bench's ramp with trapezoidal integration or
a 5 ns longest step. Every command bench's run that stops on convergence is now run again with
noopiter, then with trapezoidal integration (measure/ngspice.py), and the log of each failed
attempt is kept beside it. noopiter did not help the range mismatch bench, whose two fallbacks
at ss_cold only moved to other samples, so that bench is unchanged.
