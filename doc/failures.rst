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
