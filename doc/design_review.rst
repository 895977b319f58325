Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
kit's device models and by hand calculation. The table keeps each finding with
its failing case, the fix that the circuit carries, and the bench that covers
it. "Now" means the covering rows run in CI on the current schematic, at the
corners or over the mismatch run as their rows ask. "Corners" means the case
that binds is a corner or a crossing whose closure comes with the corner
work.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 18 10

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
     - When
   * - R1
     - high
     - A ballast in the CE bases alone puts the array Ib Rb below the
       reference, so the stack current follows beta (about 300 at slow_hot,
       3000 at fast_cold): 12 to 19 mA at slow_hot, up to 38 mA at fast_cold.
     - bias_mirror feeds the reference base through ratio x Rb and the CE
       bases through Rb from the same follower, so the two drops cancel.
     - pout and pdc rows, every corner and the mismatch run
     - now
   * - R2
     - high
     - The output stack's cascode bias taken from VCC1 while its collector
       sits on VCC2 gives 1.54 to 1.60 V CB Vce at fast_cold with VCC1 at
       1.8 V and VCC2 at 2.2 V.
     - cascode_bias feeds cb1 from vcc1 and cb2 from vcc2. Every bench feeds
       VCC2 from vdd plus the parameter vsplit.
     - crossings with vsplit of 0.4 and -0.4 V at fast_cold and slow_hot
     - corners
   * - R3
     - high
     - In saturation the CB collector swings from its knee to twice its DC
       Vce plus harmonics. A ratiometric cascode base spreads the DC Vce by
       0.21 V, so the fast_cold peak reaches 2.42 to 2.5 V.
     - cascode_bias sets the CB emitter from its own supply with an npn13G2
       replica, and the output collector has a series trap at 48 GHz that
       also holds 72 GHz low.
     - vce_peak row at every corner, 3 dBm crossing at fast_cold
     - corners
   * - R4
     - high
     - Extraction carries no inductance, so a 30 to 60 pH bypass loop at the
       CB bases never reaches the benches, and K can pass while the stage
       oscillates near 55 GHz.
     - The stage cells bring vce_gnd and byp_gnd out on their own ports, and
       romvane_pa joins them to VSS through loop inductances estimated at
       0.5 pH per um. The bypass is split into one cap_cmim per CB device.
     - rollett_k and delta rows, crossing with the loop inductances doubled
     - now
   * - R5
     - high
     - A planted "speed-up path open" fault cannot fail any row with a small
       ballast, because the wake takes 4 to 7 ns with or without the path.
     - The planted circuit fault is the mirror reference drawn with two
       emitter units instead. Rb is about 1 kohm, so the CE base is the
       slowest node of the wake and the speed-up path has work to do.
     - the fault run of romvane.toml
     - now
   * - R6
     - medium
     - The one-shot's switch puts 0.3 pF or more on a follower whose gm comes
       from base currents alone, so the helper loop keeps 25 to 37 degrees of
       margin and rings at 1.5 to 2 GHz during the wake.
     - The follower carries an EN-gated standing current near 0.5 mA. The
       kick shorts Rb and ratio x Rb together with switches whose finger
       counts keep the same ratio.
     - biasloop, stepping IREF2 in steady state and during the kick
     - now
   * - R7
     - medium
     - A stack current still 5 to 10% low 20 ns after EN costs 0.45 to
       0.92 dB, so the main row misses while pout and wake both pass.
     - Wake is budgeted to 3% by 20 ns, and settled output power to 8.3 dBm
       at the worst corner.
     - main row at every corner, read against pout
     - now
   * - R8
     - medium
     - The IREF pins sit at two Vbe, above VCC1 at slow_cold, so a generator
       on the stack supplies cannot serve them and an ideal bench source
       hides it.
     - The benches feed IREF from an HV PMOS mirror on vgen (3.0 to 3.6 V),
       switched with EN's edge.
     - every bench, through benches/harness.sp
     - now
   * - R9
     - medium
     - The reference HBT runs at two Vbe, about twice the power of a CE unit,
       so it runs 2 to 5 K hotter and the mirror loses 8% or more.
     - A diode-connected npn13G2 of ten emitter units in the reference
       collector takes 0.78 V, so the reference runs at 0.97 V Vce and within
       0.2 K of a CE unit at tt.
     - pdc and pout rows over the mismatch run
     - now
   * - R10
     - medium
     - A driver input near 2.3 - j17 ohm needs a match with a loaded Q near 7,
       and at slow the 10 to 12% rise of the HBT and cap_cmim capacitance
       moves its centre out of the band.
     - A 60 pH degeneration coil gives the driver input a real part near
       50 ohm, which a series coil and cap_cmim match with a Q near 1.3.
     - s11 row at every corner
     - now
   * - R11
     - medium
     - The CI cost was undercounted: pout waits out a 5 ns thermal constant
       and the supply feed, pae takes minutes, and each fault reruns its row.
     - Transients are priced at 40 steps a carrier cycle, and fault runs are
       aimed at single-corner rows.
     - CI wall time of each landing
     - now
