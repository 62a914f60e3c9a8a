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
