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

Review of the first circuit
---------------------------

The first circuit was reviewed by simulation at tt and at the corners, and the
plan was read once more. The cases below were answered in the second
revision of the circuit. "Now" means the covering rows run in CI on that
revision. "Outside CI" means a make target that is run once a revision and
recorded in doc/corners.rst. "Later" means the part is built with the model
and the sequencer.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 18 10

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
     - When
   * - R12
     - high
     - With the leaf cells drawn one by one, the nets between them would lose
       their wire loads and never see DRC or LVS, and the 24 GHz match would
       be tuned without them.
     - The core is drawn as one cell, romvane_core, whose script draws the
       nets between the leaf cells. Its estimated wire loads went only when
       that layout passed LVS.
     - drc and lvs of romvane_core, every row on the extracted core
     - now
   * - R13
     - medium
     - biasloop stepped only IREF2 and read only the output stack, so a
       ringing driver loop could pass every row.
     - biasloop steps IREF1 and IREF2 together, steady and in the kick, reads
       each stack, and prints the larger overshoot.
     - bias_loop row at every corner
     - now
   * - R14
     - medium
     - With period 20, lead 5, width 10 and tail 8 the sequencer could drop
       pa_en just before a pulse, and a lead below 5 was undefined.
     - pa_en is the OR of every pulse's window, pulses are one period apart,
       and a lead below 5 counts as 5.
     - sequencer_bench, with both cases and leads of 0 to 4
     - now
   * - R15
     - medium
     - The supply bypass that holds the RF ground behind the bench's 0.5 nH
       feed belonged to no cell.
     - Each stage cell holds its bypass and feed damper, returned on a port
       of its own.
     - sparam and pout rows
     - now
   * - R16
     - high
     - Rows with samples ran at tt only, so s21, pout, vce_peak and wake were
       never judged at the other corners.
     - The locked limits give each a twin without samples at every corner.
     - s21_corners, pout_corners, vce_peak_corners, wake_corners
     - now
   * - R17
     - high
     - At fast_cold the output CB peaked at 2.95 V settled, because the 48 GHz
       trap resonated with the collector capacitance near 97 GHz.
     - A damper branch (20 pH, 123 fF, 6 ohm) holds the collector under about
       23 ohm from 60 to 150 GHz, and a CB base reservoir and a stiffer cb2
       feed keep the CB DC Vce from rising under drive.
     - vce_peak_corners, collector_harmonics, the 3 dBm crossing
     - now
   * - R18
     - high
     - With 18 to 20 dB of gain and a stiff base bias, 0 dBm drove both
       stages deep into compression and the supply current rose by 60%.
     - The ballast is three times larger (Rb = 120 k / ratio), so the
       rectified base current holds the stack current, and the DC power is
       also judged under drive.
     - pdc_drive, pdc, vce_peak_corners
     - now
   * - R19
     - high
     - 86% of the inter-stage power went into a 7 ohm shunt at the output
       bases, and a 100 ohm collector resistor took as much again.
     - Both resistors are gone. A smaller driver (eight emitters, 4.6 mA,
       two thirds of the first) with rsil shunt feedback sets the gain, and
       the interstage bench prints how the network's power divides (99% past
       the line resistor on the extracted core at tt).
     - interstage bench figures, s21 and rollett_k rows, pdc_drive
     - now
   * - R20
     - medium
     - The supply bypass shared the CB caps' ground loop, and the inter-stage
       wire had no inductance.
     - Each stage cell returns its supply bypass on a port of its own with its
       own loop estimate, and the inter-stage line has 20 pH.
     - sparam rows, the doubled-inductance crossing
     - now
   * - R21
     - medium
     - The driver's wake fell off a cliff when the one-shot ran short, and
       the rhigh one-shot was shortest at fast_hot.
     - The one-shot is an rppd and cap_cmim of 5.4 to 9.2 ns, past the
       driver's wake at every corner, and the input DC block is 0.8 pF, so the
       driver's CE base needs half the charge. The wake bench prints the
       driver's wake.
     - wake_driver row at every corner
     - now
   * - R22
     - medium
     - At slow_hot the output CE sat with its base-collector junction 0.25 V
       forward while the CB had unused headroom.
     - The PTAT drop of cascode_bias is lowered, so the CB sits near 0.85 V at
       slow_hot and the CE keeps its junction reverse biased.
     - pout_corners and main at slow_hot
     - now
   * - R23
     - low
     - The VCC2 level-shifter latch had no state with VCC1 absent and drew
       249 uA, and standby was read from an operating point.
     - Weak devices give the latch its disabled state from VCC2, and the
       standby bench reads the current after EN falls.
     - standby row, make powerup
     - now
   * - R24
     - low
     - Nothing above 60 GHz was simulated, and the stability factor was thin
       at the band edge.
     - The Edwards-Sinsky factor from 1 to 300 GHz at every corner, and the
       doubled-loop crossing swept as far.
     - mu_300ghz row, make crossings
     - now
   * - R25
     - low
     - The two-unit reference fault was caught only by main at slow_hot.
     - The fault is aimed at the output stack's current row.
     - the fault run
     - now
   * - R26
     - medium
     - The supply feed resonated with the bypass near 1.3 GHz and lifted S21
       to 16.7 dB there, between points of a coarse sweep.
     - Each feed damper is twice the bypass with its optimum resistor, and
       the sweep is logarithmic with 100 points a decade.
     - s21_out_of_band row, the doubled-inductance crossing
     - now
   * - R27
     - high
     - Keeping the output stage out of saturation at every corner is
       impossible with a 5 dB spread of gain.
     - The peak is bound in saturation: low collector impedance at the
       harmonics, the CB DC Vce near 1.0 V at the fast corners, and the
       trough printed beside the peak.
     - vce_peak_corners, collector_harmonics, the 3 dBm crossing
     - now
   * - R28
     - high
     - A short EN-low gap brought EN back with no kick, leaving the driver
       34% low 20 ns later.
     - The one-shot re-arms within 2 ns of EN falling, and the wake bench
       holds a 5 ns and a 10 ns gap. The sequencer fills any gap between
       windows shorter than 8 cycles and never holds pa_en low for fewer.
     - wake_gap row; sequencer_bench with periods 25 and 26 and gaps of 7
       and 8 cycles
     - now
   * - R29
     - medium
     - The two-unit reference fault moved S21 by only 0.4 to 0.5 dB.
     - A row holds the output stack's settled current within 10% of its tt
       value at every corner.
     - istack_output row, the fault run
     - now
   * - R30
     - medium
     - One model bench for gain and envelope would cost about 230 CPU minutes
       in CI with its fault.
     - The model comes as two command benches: model (the stages' admittance
       fit and the whole amplifier's S-parameters, under half a CPU minute a
       corner) for gain_error_db, and envelope (one transient) for
       envelope_error_db. The model fault reruns only the first.
     - model_gain, model_envelope, the model_top_level_slip fault, CI wall
       time
     - now

Review of the drawn core, the model and the sequencer
-----------------------------------------------------

"Partly" and "not done" are said of what this revision changed; the
rows themselves are judged in CI. "Later" marks what comes with the model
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
   * - R31
     - high
     - The sign-off view has no wire resistance and the drawing had single
       vias and thin straps: 0.7 to 46 ohm in the RF paths, which took pout
       at slow_hot from 7.46 to 5.23 dBm when lumped in.
     - The RF stages are redrawn with via arrays at every layer change and
       straps fed at their centres. The paths bench measures each path's
       resistance from the GDS (0.05 to 1.57 ohm, every one within its
       budget), and the four that end at a port sit in the parameter list.
     - path_resistance row of romvane_core, the path resistances of the parameter list in every bench
     - now
   * - R32
     - high
     - The output CB caps returned through a 0.3 um strip to one pin up to
       120 um away (about 20 pH).
     - vb planes under the CB caps with a pin beside every cap; every loop of
       the parameter list comes from the drawn return (doc/layout.rst).
     - rollett_k, delta and mu_300ghz rows, the doubled-loop crossing
     - now
   * - R33
     - high
     - The output shunt cap returned through a ptap and the substrate only.
     - XCop returns on the vb2 plane in metal, and every substrate tap
       reaches vss in metal.
     - lvs of romvane_core, pout rows
     - now
   * - R34
     - medium
     - Vias carried up to 2.3 times the kit's electromigration limit.
     - Via arrays and widths sized for each path's largest DC current against
       the kit's limits derated to 125 C (n = 2, 0.9 eV); the worst ratio is
       0.93.
     - path_electromigration row of romvane_core
     - now
   * - R35
     - medium
     - The mirror references sat at one end of their arrays, with the strap
       fed from the far end.
     - Each reference sits in the middle of its CE array with a dummy on both
       sides, and the ve straps have pins over every other unit.
     - istack_output and the mismatch rows
     - now
   * - R36
     - medium
     - The supply banks sat 250 um from their stages on one thin wire, and
       vcc2 swung 0.21 to 0.41 V at 24 GHz.
     - vcc and vs pins side by side at the bank's nearest cap, and a 5 pF
       local bypass at the collector coil's cold end returned with the bank.
       The banks sit 50 to 65 um above their stages, not beside them.
     - pout rows; vcc2's swing is not printed by a bench yet
     - partly
   * - R37
     - high
     - The trap and the damper carried as much 24 GHz current as the
       collector, so the output network lost 1.59 dB at slow_hot.
     - Trap of 300 pH with 37 fF. The zcol bench prints the network's loss:
       1.39 dB at slow_hot on the schematic, against 0.9 dB asked;
       collector_harmonics keeps its bound (doc/failures.rst).
     - collector_harmonics, pout_corners, the network_loss_db figure
     - now, target missed
   * - R38
     - medium
     - The output stage was under-driven at slow_hot, the driver's feedback
       burning more than reached the output bases.
     - The inter-stage shunt coil was retuned on the extracted core (180 pH);
       the driver's large-signal load line was not changed and
       doc/interstage.rst was not revised.
     - interstage_match, main
     - not done
   * - R39
     - medium
     - main was 7.36 dBm at slow_hot, and three sigma of mismatch reached
       below 7 dBm.
     - Margin from the output network, the local bypass and the shorter
       emitter return; the cascode split was not changed. The extracted
       output at slow_hot is about 7.5 dBm, under the 8.0 dBm target.
     - main and pout_corners
     - partly
   * - R40
     - medium
     - The output CE peaked at 2.04 V at fast_cold, above its BVceo.
     - The ve2 return fell from 21 to 6 pH with pins over every other unit.
       The datasheet does not yet list the figures outside the model's fitted
       range.
     - vce_peak_corners
     - partly
   * - R41
     - high
     - Under 0 dBm the output dipped 3.6 dB when the kick ended.
     - The envelope bench prints dip_db and settle_1db_ns. A kick ballast
       (Rb/3 in the output mirror's kick path) removed the dip on the
       schematic but slowed the bias-loop runs of the extracted core to a
       time-out, so it was taken out again (doc/failures.rst).
     - the envelope bench's figures, model_envelope
     - not done
   * - R42
     - high
     - The envelope model is judged on the waveform it was fitted to.
     - Comes with the model work that follows.
     - model_envelope
     - later
   * - R43
     - low
     - Comments called the reservoir resistor 6 ohm (it read about 50 ohm)
       and the driver's ballast 20 kohm.
     - The reservoir resistor is now the 6 ohm that was meant (40 x 0.67 um),
       which lowered the 3 dBm turn-on peak on the schematic; the ballast
       comment reads 15 k.
     - reading
     - now
   * - R44
     - medium
     - The reference currents are typed in many decks, and the gain model's
       join drops the coupling between stages.
     - Comes with the model work that follows.
     - model_gain
     - later
   * - R45
     - medium
     - CI took 32 minutes on 8 cores and 204 CPU minutes.
     - The PAE levels run as separate ngspice runs side by side; the closing
       note gives the time.
     - CI timing
     - now
   * - R46
     - high
     - A 160 CPU-minute CI cannot hold with the levers named.
     - Comes with the model work that follows.
     - CI timing
     - later
   * - R47
     - high
     - A cascode split that follows temperature moves fast_hot as much as
       slow_hot.
     - The split was not changed; a 3 dBm crossing at fast_hot joins make
       crossings.
     - vce_peak_corners, the 3 dBm crossings
     - now
   * - R48
     - high
     - The fixes offered for the wake spent rows without headroom, and a
       bias change after the layout would undo its tables.
     - The dip's mechanism was probed on the schematic first; the one change
       tried was drawn in the same revision and then taken out again
       (doc/failures.rst).
     - wake rows, pdc_drive
     - not done
   * - R49
     - high
     - One ground plane would bypass the degeneration lines, and the paths
       lived only in a document.
     - Separate vb, vs and ve returns, each its own port; the paths bench
       reads the GDS; the planted layout fault leaves out one emitter via
       array.
     - path rows, layout_via_missing
     - now
   * - R50
     - high
     - A one-state wake model cannot make the dip.
     - Comes with the model work that follows.
     - model_envelope
     - later
   * - R51
     - high
     - A 50 ns pulse drooped 2.6 dB from its first to its last 50 cycles.
     - The cosim pulse is 50 ns and its bench prints droop_db. No change made
       here reaches the droop (2.3 to 2.8 dB on the schematic).
     - cosim bench's droop figure
     - not done
   * - R52
     - high
     - The extracted core oscillated near 180 GHz: the driver's CB bases
       returned through a loop with no resistance in the view.
     - A 4.1 ohm rppd in that return; the base runs in the view.
     - mu_300ghz, kick_ring
     - now
   * - R53
     - medium
     - As EN rises at the fast corners, the driver mirror's beta-helper
       follower reaches 2.45 to 2.53 V of Vce for up to 0.26 ns, with or
       without the carrier.
     - Not fixed; the datasheet states it.
     - no row
     - not done
   * - R54
     - medium
     - Main at slow_hot holds by 0.06 dB and loses about 0.08 dB for each
       percent that IREF1 and IREF2 lose. IREF had no tolerance.
     - The operating conditions allow IREF1 and IREF2 at most 1.3% low.
     - main, slow_hot
     - now
