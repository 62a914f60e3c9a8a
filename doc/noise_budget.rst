Noise budget at typical
=======================

Every figure here is an estimate. ngspice's .noise cannot see the switched filter, so the noise
bench combines three .noise runs of the whole circuit with the switch held closed (output, hold
node, pgate) with one multitone transient of bias_filter in refresh. The rppd and switches enter
as a white R/m source behind a single-pole fit of the measured baseband transfer, and the
reference's noise at pgate reaches the hold node through the measured baseband and folded
transfers.

The figures below come from the noise bench at tt (1.2 V, 27 C, trim code 8) in CI's sign-off
run of revision d8f8d03 on a clean clone. The same run gives 1.76 nA rms and 6.28 dB at ss_cold,
and 2.22 nA rms and 7.21 dB at ff_hot.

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
     - 1.36
     - 3.87
   * - output devices and cascodes
     - output_mirrors
     - 0.94
     - 1.02
   * - total in refresh
     -
     - 1.97
     -
   * - total, switch held closed
     -
     - 2.72
     -

The main figure (at most 5 nA rms, stretch 3) is met with room at every corner. The floor that
the filter cannot reach is the largest part, and the flicker noise of Ms is most of it.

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
unit moves both, so the ratio is set by the parts that differ. The first output units of 36 um2
gave 5.95 dB at ss_cold. Units of 7u/36u pass less of their own noise, and the row now reads
6.83 dB at tt, 6.28 dB at ss_cold and 7.21 dB at ff_hot, still the tightest in the design.
