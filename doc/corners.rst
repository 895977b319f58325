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
   * - fast_cold_3dbm
     - fast_cold at 3 dBm drive
     - pout
   * - fast_cold_loops_x2
     - every ground and bypass loop and the bench's supply feed doubled, sweep to 120 GHz
     - sparam_wide
   * - tt_120ghz, fast_cold_120ghz
     - S-parameters to 120 GHz, with K, abs(delta) and the Edwards-Sinsky factor over 1 to 120 GHz
     - sparam_wide

Results
-------

The figures below come from ``make crossings`` on the extracted core, at
commit 6207640 of the circuit (the circuit of this revision), with no
mismatch. Units: dB, dBm, V and mW.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Verdict
     - Figures
     - Missed
   * - slow_hot_bcs
     - PASS
     - s21_db 17.32, s11_max_db -11.02, k_min 8.336, mu_min 1.048, pout_dbm 7.557, vce_peak_v 1.489, vce_settled_v 1.351, pdc_mw 63.01
     - none
   * - fast_cold_wcs
     - PASS
     - s21_db 21.03, s11_max_db -8.321, k_min 6.974, mu_min 1.047, pout_dbm 12.77, vce_peak_v 2.214, vce_settled_v 2.11, pdc_mw 151.8
     - none
   * - fast_hot_1v8
     - PASS
     - pout_dbm 10.63, vce_peak_v 2.027, vce_settled_v 1.559, pdc_mw 82.4
     - none
   * - slow_cold_2v2
     - PASS
     - pout_dbm 9.449, vce_peak_v 1.928, vce_settled_v 1.72, pdc_mw 89.51
     - none
   * - slow_hot_vsplit_up
     - PASS
     - pout_dbm 7.64, vce_peak_v 1.913, vce_settled_v 1.676, pdc_mw 74.42
     - none
   * - fast_cold_vsplit_down
     - PASS
     - pout_dbm 12.75, vce_peak_v 2.202, vce_settled_v 1.945, pdc_mw 117.8
     - none
   * - fast_cold_3dbm
     - FAIL
     - pout_dbm 13.55, vce_peak_v 2.407, vce_settled_v 2.261, pdc_mw 163.9
     - vce_peak_corners 2.407
   * - fast_cold_loops_x2
     - PASS
     - s21_db 15.3, s11_max_db -7.197, k_min 9.624, mu_min 1.004
     - none
   * - tt_120ghz
     - PASS
     - s21_db 20, s11_max_db -17.41, k_min 7.87, mu_min 1.007
     - none
   * - fast_cold_120ghz
     - PASS
     - s21_db 18.3, s11_max_db -7.415, k_min 7.485, mu_min 1.009
     - none

At 3 dBm and fast_cold the CB peak reaches 2.41 V for a few cycles as RF
arrives, while the settled peak is 2.26 V; the output stack's current surges
before its 3 kohm ballast lets the base settle. The loops doubled leave K at
9.6 and S11 at -7.2 dB. Over 1 to 120 GHz the Edwards-Sinsky factor stays above
1.004.

A crossing that misses a row stands in signoff/pending with its figure, as a
key of the project's own.

Power-up order
--------------

With VCC2 ramped over 1 us, VCC1 held at 0 V and EN low, VCC2 draws 3.06 uA at
fast_hot over the last 2 us of 20 us (``make powerup``, schematic, on the
circuit of this revision). Without the latch defaults in cascode_bias an
earlier revision of the same deck read 384 uA.
