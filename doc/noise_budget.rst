Noise budget at typical
=======================

Every figure here is an estimate. ngspice's .noise cannot see the switched filter, so the noise
bench combines three .noise runs of the whole circuit with the switch held closed (output, hold
node, pgate) with one multitone transient of bias_filter in refresh. The rppd and switches enter
as a white R/m source behind a single-pole fit of the measured baseband transfer, and the
reference's noise at pgate reaches the hold node through the measured baseband and folded
transfers.

The figures below come from one run of the noise bench at tt (1.2 V, 27 C, trim code 8), made
with ``signoff sim signoff/baylof.toml noise --corner tt`` on the circuits of the revision that
added this note. CI repeats the bench at every corner in each sign-off run, and its log carries
the same figures.

Output noise from 1 kHz to 1 MHz
--------------------------------

.. list-table::
   :header-rows: 1

   * - Source
     - Devices
     - nA rms
     - pA/rtHz at 10 kHz
   * - reference through the filter
     - beta_multiplier and startup, filtered and folded
     - 0.86
     - 1.57
   * - filter
     - rppd and both switches as R/m
     - 0.52
     - 1.95
   * - Ms, vbn diode, vcn branch
     - cascode_bias, not filtered
     - 1.92
     - 3.99
   * - output devices and cascodes
     - output_mirrors
     - 1.01
     - 1.43
   * - total in refresh
     -
     - 2.43
     -
   * - total, switch held closed
     -
     - 3.07
     -

The main figure (at most 5 nA rms, stretch 3) is met with room at tt. The floor that the filter
cannot reach, Ms and the diode, is the largest part, and Ms's own flicker noise is most of it.

Filter checks from the same run
-------------------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - measured corner
     - 1122 Hz
   * - G/(2 pi C) from R, C and Cx
     - 1156 Hz
   * - fitted R/m noise integral against kT/C
     - 1.08
   * - 1 + sum of folded ratios, k = -8 to 8
     - 6.45
   * - hold offset Ig/G
     - 0.16 mV

The folded ratios fall faster than the ideal sinc shape for k of 5 and more, so their sum is 6.45
rather than the 7.2 of an ideal on-window truncated at its first null. The rppd's ends hand the
hold node a sample taken at the end of each on-window, which narrows the effective window. The
estimate uses the measured ratios.

The 10 kHz row
--------------

At 10 kHz the refresh-mode density must lie 6 dB under that of the switch held closed. The
closed case is dominated by the flicker noise of the reference's PMOS diode, and the refresh case
by that of Ms, which is the same device type at four times the current. Any change of the mirror
unit moves both, so the ratio is set mostly by the parts that differ: the reference's NMOS and
rppd in the closed case, and the diode and output devices in refresh. The row is met at tt
(6.55 dB) and ff_hot (6.99 dB) and missed at ss_cold (5.95 dB), where the flicker noise of Ms
weighs most. The pending list carries it.
