Corners and crossings
=====================

The sign-off judges every row at the five corners of the locked corners file,
on the extracted core, and the rows with samples over 12 fixed seeds at tt.
Before the corners count as closed, the crossings below are run once, outside
CI, with the shortest bench that shows each. They run on the extracted core
too (``make crossings``, configuration benches/crossings.toml), because the
lumped coils outside the core are tuned to its extracted wiring.

The crossings
-------------

.. list-table::
   :header-rows: 1

   * - Crossing
     - What changes
     - Bench
   * - slow_hot_bcs
     - ss HBT and MOS with bcs resistors and capacitors, 1.8 V, 125 C
     - sparam, pout
   * - fast_cold_wcs
     - ff with wcs resistors and capacitors, 2.2 V, -40 C
     - sparam, pout
   * - fast_hot_1v8
     - fast_hot at 1.8 V
     - pout
   * - slow_cold_2v2
     - slow_cold at 2.2 V
     - pout
   * - slow_hot_vsplit_up
     - slow_hot with VCC2 0.4 V above VCC1 (1.8 and 2.2 V)
     - pout
   * - fast_cold_vsplit_down
     - fast_cold with VCC2 0.4 V below VCC1 (2.2 and 1.8 V)
     - pout
   * - fast_cold_3dbm, fast_hot_3dbm
     - fast_cold or fast_hot at 3 dBm drive
     - pout
   * - fast_cold_loops_x2
     - every ground and bypass loop and the bench's supply feed doubled, sweep to 300 GHz
     - sparam_wide

Results
-------

The figures below come from ``make crossings`` on the extracted core, at
commit d700308 of the circuit, with no mismatch. Units: dB, dBm, V and mW.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Verdict
     - Figures
     - Missed
   * - slow_hot_bcs
     - PASS
     - s21_db 17.62, s11_max_db -8.499, k_min 5.858, mu_min 1.09, pout_dbm 7.726, vce_peak_v 1.445, vce_settled_v 1.309, pdc_mw 63.06
     - none
   * - fast_cold_wcs
     - PASS
     - s21_db 21.3, s11_max_db -10.96, k_min 4.093, mu_min 1.077, pout_dbm 12.33, vce_peak_v 2.144, vce_settled_v 2.102, pdc_mw 146.9
     - none
   * - fast_hot_1v8
     - PASS
     - pout_dbm 10.5, vce_peak_v 1.747, vce_settled_v 1.533, pdc_mw 81.62
     - none
   * - slow_cold_2v2
     - PASS
     - pout_dbm 9.247, vce_peak_v 1.918, vce_settled_v 1.71, pdc_mw 89.47
     - none
   * - slow_hot_vsplit_up
     - PASS
     - pout_dbm 7.528, vce_peak_v 1.88, vce_settled_v 1.675, pdc_mw 74.37
     - none
   * - fast_cold_vsplit_down
     - PASS
     - pout_dbm 12.49, vce_peak_v 1.895, vce_settled_v 1.754, pdc_mw 115.7
     - none
   * - fast_cold_3dbm
     - PASS
     - pout_dbm 13.18, vce_peak_v 2.141, vce_settled_v 2.139, pdc_mw 164.3
     - none
   * - fast_hot_3dbm
     - PASS
     - pout_dbm 11.88, vce_peak_v 2.204, vce_settled_v 2.03, pdc_mw 124.4
     - none
   * - fast_cold_loops_x2
     - PASS
     - s21_db 20.02, s11_max_db -9.249, k_min 1.954, mu_min 1.005
     - none

Every crossing holds its rows. With every loop doubled K stays at 1.95 or
more and S11 at -9.2 dB, and over 1 to 300 GHz the Edwards-Sinsky factor
stays above 1.005, lowest at the 300 GHz end. The locked corners are swept
to 300 GHz by the row mu_300ghz in CI. The 3 dBm peaks are 2.14 V at
fast_cold and 2.20 V at fast_hot.

A crossing that misses a row stands in signoff/pending with its figure, as a
key of the project's own.

Power-up order
--------------

With VCC2 ramped over 1 us, VCC1 held at 0 V and EN low, VCC2 draws 3.06 uA at
fast_hot over the last 2 us of 20 us (``make powerup``, schematic, on the
circuit of this revision). Without the latch defaults in cascode_bias an
earlier revision of the same deck read 384 uA.
