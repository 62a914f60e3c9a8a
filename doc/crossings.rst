Corner crossings
================

The sign-off corners hold process, supply and temperature together: slow, 1.08 V and -20 C, and
fast, 1.32 V and 105 C. Before the corners were counted as closed, we ran each block's shortest
bench once at the crossings that the specification's ranges allow, where one of them turns
against the others. The last eight lines of the table below cross supply and temperature for
tt, ss and ff MOS, each with its own passives, because the refresh spur is largest where the
switch edges are fastest, for fast MOS, cold and at high supply.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply, V
     - Temperature, C
     - rppd, cap_cmim
   * - ff_hot_low
     - ff
     - 1.08
     - 105
     - typical
   * - ss_hot_low
     - ss
     - 1.08
     - 105
     - typical
   * - ss_cold_high
     - ss
     - 1.32
     - -20
     - typical
   * - ff_cold_high
     - ff
     - 1.32
     - -20
     - typical
   * - sf_cold_low, sf_hot_low
     - sf
     - 1.08
     - -20, 105
     - typical
   * - fs_cold_low, fs_hot_low
     - fs
     - 1.08
     - -20, 105
     - typical
   * - ff_hot_passives_wcs
     - ff
     - 1.08
     - 105
     - wcs
   * - ss_cold_passives_bcs
     - ss
     - 1.08
     - -20
     - bcs
   * - ff_cold_high_bcs
     - ff
     - 1.32
     - -20
     - bcs
   * - ff_cold_low_bcs
     - ff
     - 1.08
     - -20
     - bcs
   * - ff_hot_low_bcs
     - ff
     - 1.08
     - 105
     - bcs
   * - ss_cold_high_wcs
     - ss
     - 1.32
     - -20
     - wcs
   * - ss_hot_low_wcs
     - ss
     - 1.08
     - 105
     - wcs
   * - ss_hot_high_wcs
     - ss
     - 1.32
     - 105
     - wcs
   * - tt_cold_low, tt_hot_low
     - tt
     - 1.08
     - -20, 105
     - typical
   * - tt_cold_high, tt_hot_high
     - tt
     - 1.32
     - -20, 105
     - typical

The benches are the shortest that exercise each block:

- beta_multiplier: stability, the reference's loop gain.
- startup: bias_ok, the rise of bias_ok after a 10 us ramp at trim codes 0, 3, 8 and 15.
- cascode_bias and output_mirrors: trim, the trim search at 27 C and the outputs at 0.4 and 1.0 V.
- bias_filter: filter, the 10 kHz reduction of the drawn filter alone.
- bias_filter and the whole path to the outputs: spur, the refresh spur of each output at 0.4 and
  1.0 V, trimmed at 27 C (the settle bench's trim search, shooting and spur alone), held to
  0.2% by the row refresh_spur_crossings of crossings/baylof.toml.

``make crossings`` runs them through ``signoff sim`` with the corners of crossings/corners.toml,
which CI never runs, and crossings/record.py writes the record crossings.csv from the runs' logs,
one line a row and crossing. signoff judges each row against the same limits as at the sign-off
corners. bias_filter and output_mirrors are simulated as extracted.

Results
-------

The record below comes from ``make crossings`` on revision a5a5c0c. Every block works at every
crossing, and all 40 rows are met, so no case had to be mended or kept as a row of its own:

- The trimmed current stays within 8.26 to 13.03 uA, at fs_cold_low (0.4 V) and
  ff_hot_passives_wcs (1.0 V), against 6.5 to 16 uA.
- The reference's loop gain peaks at -7.38 dB at ss_hot_low, against at most -3 dB.
- bias_ok rises at most 8.09 us after the ramp at codes 0 and 15, at ff_hot_passives_wcs.
- The drawn filter keeps at least 14.38 dB at 10 kHz, at ss_cold_passives_bcs, against 6 dB.

The settle, noise and mismatch benches were not run at the crossings. They run at the three
sign-off corners in CI.

.. csv-table:: Record of make crossings
   :file: crossings.csv
   :header-rows: 1
