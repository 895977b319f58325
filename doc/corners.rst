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

CROSSING_TABLE

A crossing that misses a row stands in signoff/pending with its figure, as a
key of the project's own.

Power-up order
--------------

With VCC2 ramped over 1 us, VCC1 held at 0 V and EN low, VCC2 draws 3.06 uA at
fast_hot over the last 2 us of 20 us (``make powerup``, schematic, on the
circuit of this revision). Without the latch defaults in cascode_bias an
earlier revision of the same deck read 384 uA.
