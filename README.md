# Romvane

Romvane is a 24 GHz class-A power amplifier macro on IHP SG13G2 for the
transmit path of a pulsed short-range automotive radar. It delivers at least
7 dBm into 50 ohm for 0 dBm of drive, and its bias wakes within 20 ns, so the
amplifier can sleep between radar pulses. Two npn13G2 cascodes, each on its own
2.0 V supply, are joined by a conjugate match that gives the output stage the
conjugate of the driver's output impedance at 24 GHz, with no 50 ohm node
between them. Only the common-emitter bases switch with EN; the cascode bases
stay biased on their cap_cmim in standby, so nothing large recharges at wake.

The core (both stacks, the bias cells and their cap_cmim and rppd parts) is
drawn by layout/romvane_core.py, passes the kit's DRC and LVS, and every row
is simulated on its extracted netlist. The lumped coils, loops and the
inter-stage line stay outside the drawn core in cells/romvane_top.sp, with
their values in one parameter list, cells/romvane_values.sp, which the
Python model reads as well.

## Block diagram

```
            VCC1 --coil--+                            VCC2 --coil--+--48 GHz trap, damper
                         |                                         |
RFIN --coil--> stage_driver --inter-stage conjugate match--> stage_output --coil--> RFOUT
 (40 pH degeneration,    |  |     (180 pH shunt, 2 pF series)      |   |   (24 ohm load line)
  rsil shunt feedback)   |  +----- cascode_bias (cb1 on VCC1, cb2 on VCC2) -----+
              bias1 -----+                                  ^          |
                 |                                          |        bias2
    IREF1 --> bias_mirror                                   |          |
                 ^                                          |     bias_mirror <-- IREF2
                 +----------------- enable_buffer <-- EN (VDDL logic) --+
```

## Ports

| Port | Kind | Nominal | Notes |
|---|---|---|---|
| RFIN | RF input | 50 ohm | DC-blocked on the macro |
| RFOUT | RF output | 50 ohm | DC-blocked on the macro |
| VCC1 | supply | 2.0 V (1.8 to 2.2) | driver stack, its cascode bias, both bias mirrors, enable buffer |
| VCC2 | supply | 2.0 V (1.8 to 2.2) | output stack and its cascode bias |
| VDDL | supply | 1.2 V (1.08 to 1.32) | enable logic |
| EN | logic input | VDDL CMOS | high turns the amplifier on |
| IREF1 | current input | 0.58 mA, sunk | driver mirror reference, pin at two Vbe, at most 1.3% low for main at slow_hot |
| IREF2 | current input | 0.65 mA, sunk | output mirror reference, pin at two Vbe, at most 1.3% low for main at slow_hot |
| VSS | ground | | |

## Results

Every row is signed off by `signoff run signoff/romvane.toml` (run by `make
test`), which simulates the netlist that `signoff extract` writes from
build/gds/romvane_core.gds at the five corners, with the rows that have
samples over 12 fixed seeds at tt. The sign-off column is that run as CI ran
it, `.ci/run` on a clean clone at commit 0352bc4, and the last column gives
the view each figure comes from. The schematic column comes from `make
schematic` on a clean clone at the same commit, every bench at the five
corners with no mismatch; the stability and kick benches are not among its
benches. Each cell gives the worst value and where it lies. The table is
printed by doc/results.py (`make results`) from those two runs. The
datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every row at every
corner and the model's figures.

| Row | Limit | Schematic, worst corner | Sign-off run, worst | View of the sign-off figure |
|---|---|---|---|---|
| main_typ | at least 7 dBm | 9.374 (tt) | 9.503 (tt) | extracted core |
| main | at least 7 dBm | 7.031 (slow_hot) | 7.064 (slow_hot) | extracted core |
| s21 | at least 12 dB | 14.57 (fast_cold) | 19.8 (tt sample 5) | extracted core |
| s21_corners | at least 12 dB | 14.57 (fast_cold) | 18.17 (slow_hot) | extracted core |
| pout | at least 7 dBm | 7.028 (slow_hot) | 9.525 (tt sample 8) | extracted core |
| pout_corners | at least 7 dBm | 7.028 (slow_hot) | 7.345 (slow_hot) | extracted core |
| vce_peak | at most 2.4 V | 2.248 (fast_hot) | 1.875 (tt sample 12) | extracted core |
| vce_peak_corners | at most 2.4 V | 2.248 (fast_hot) | 2.137 (fast_hot) | extracted core |
| s11 | at most -6 dB | -7.18 (fast_cold) | -6.912 (slow_hot) | extracted core |
| rollett_k | at least 1.001 | 4.054 (fast_cold) | 3.472 (fast_cold) | extracted core |
| delta | at most 0.999 | 0.9111 (fast_cold) | 0.9111 (fast_cold) | extracted core |
| wake | at most 20 ns | 10.66 (slow_cold) | 13.82 (tt sample 8) | extracted core |
| wake_corners | at most 20 ns | 10.66 (slow_cold) | 17.21 (slow_cold) | extracted core |
| bias_loop | at most 20 % | 2.971 (fast_hot) | 10.78 (slow_cold) | extracted core |
| standby | at most 10 uA | 2.756 (fast_hot) | 3.076 (fast_hot) | extracted core |
| pdc | at most 90 mW | 66.97 (tt) | 68.5 (tt sample 4) | extracted core |
| pdc_drive | at most 90 mW | 90.04 (tt) | 86.43 (tt sample 2) | extracted core |
| pae_stretch | at least 12 % | not run | not measured in that run; a stretch row gates nothing | extracted core |
| s11_stretch | at most -10 dB | -10.31 (tt) | -14.98 (tt) | extracted core |
| model_gain | at most 0.5 dB | not run | 0.08897 (slow_hot) | model against extracted core |
| model_envelope | at most 1 dB | not run | 4.786 (slow_cold), missed; on signoff/pending | model against extracted core |
| sequencer_bench | at most 0 | not run | 0 (tt) | RTL in Icarus |
| sequencer_reset | at most 0 | not run | 0 (tt) | RTL in Icarus |
| sequencer_route | at most 0 | not run | 0 (tt) | routed layout (OpenROAD) |
| sequencer_setup | at least 0 ns | not run | 0.5203 (tt) | routed layout (OpenROAD) |
| sequencer_hold | at least 0 ns | not run | 0.1008 (tt) | routed layout (OpenROAD) |
| wake_driver | at most 20 ns | 3.507 (slow_hot) | 18.79 (slow_hot) | extracted core |
| wake_gap | at most 10 % | 1.958 (slow_cold) | 8.858 (slow_hot) | extracted core |
| istack_output | at least 22.03 and at most 26.93 mA | 23.04 (fast_cold) to 25.65 (fast_hot) | 23.01 (fast_cold) to 25.6 (fast_hot) | extracted core |
| s21_out_of_band | at most 0 dB | 2.585 (fast_cold) | 0.2391 (fast_cold), missed; on signoff/pending | extracted core |
| mu_300ghz | at least 1.001 | not run | 1.006 (fast_cold) | extracted core |
| kick_ring | at most 0.1 mV | not run | 3.479e-05 (fast_hot) | extracted core |
| collector_harmonics | at most 30 ohm | 24.75 (fast_cold) | 13.02 (fast_cold) | extracted core |
| cosim_pulse | at least 7 dBm | not run | 10.71 (tt) | extracted core with the RTL in Icarus |

The schematic column is the pre-layout view of the same cells without wiring,
and its coils are the ones tuned to the extracted core, so it reads lower gain,
a little more DC power under drive and S21 above the in-band S21 out of band
at every corner; the rows are signed off on the extracted core only. The
extracted core wakes more slowly: the output stack in 17.2 ns at slow_cold
against 10.7 ns, and the driver in 18.8 ns at slow_hot against 3.5 ns. The
model's gain meets its row at every corner; its wake envelope does not, and
stands on signoff/pending with its best figure and three recorded attempts
(doc/failures.rst).

pae_stretch was not measured in that CI run: the pae bench's run at 0 dBm
stopped because ngspice loaded no PSP model there, while its runs at 2 and
4 dBm, started side by side in the same folder, went through. `make pae` at
the same commit gives a peak PAE of 10.5% at tt (extracted core), under the
12% stretch goal.

The drawn core is an RF layout: via arrays at every layer change, separate
return planes per stage (vb, vs) and emitter straps (ve), each its own port,
and the mirror references in the middle of their CE arrays. The extraction
holds capacitance only, so the paths bench of signoff/romvane_core.toml reads
the drawn metal's resistance and electromigration from the GDS
(measure/paths.py, rows path_resistance and path_electromigration), and the
resistances of the paths that end at a port sit in the parameter list.
doc/layout.rst gives the path and loop tables. signoff's own resistance
extraction cannot stand in on this core, which signoff/pending records.

The drawn core has its own configuration, signoff/romvane_core.toml: zero DRC
errors, an LVS match, the core's area (215,990 um2) and the inter-stage
mismatch loss on the extracted nets at every corner (0.17 dB at tt and
1.73 dB at fast_cold in the same CI run, against a bound of 2 dB of its own).

Rows of the plan that are targets, not locked limits, and are missed:

- S21 at tt is 20.2 dB on the extracted core, above the planned 14 to
  17 dB, because the output must reach 7 dBm at slow_hot from 0 dBm
  (see doc/failures.rst).
- The settled output at slow_hot is 7.35 dBm, under the planned 8.3 dBm.
  With Q 15 coils the output network loses 1.62 dB there (69% efficient,
  zcol bench in the same CI run).
- The output stack wakes to 10% in 16.6 to 17.2 ns at the slow corners,
  over the planned 15 ns to 3%.

The crossings of the corners (`make crossings`, on the extracted core) are in
doc/corners.rst. doc/interstage.rst derives the inter-stage match and
doc/layout.png shows the drawn core.

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the
project. The first two circuit faults lie inside the drawn core, so each patch
changes the layout script too and the GDS is drawn again. The model fault lies
in the top netlist outside the core, where the model does not follow it
because it takes its coils from the parameter list.

| Fault | Slip | Caught by |
|---|---|---|
| reference_two_units | both mirror references drawn with two emitter units | istack_output |
| interstage_cap_decade | the inter-stage cap_cmim drawn a decade small, 3.7 um instead of 37 um | main_typ |
| layout_via_missing | the Via2 array of one output CE unit's emitter left out of the layout script | lvs of romvane_core |
| model_top_level_slip | the driver's shunt coil typed as 130 pH in the top netlist in place of its value from the parameter list (180 pH) | model_gain |
| sequencer_lead_short | the sequencer's lead count compared one cycle early | sequencer_bench, 793 failures |

## Commands

| Command | What it does |
|---|---|
| `make test` | what CI runs: the tests of the measurements, the layout, then `signoff run` on every configuration in signoff/ |
| `make layout` | draws build/gds/romvane_core.gds with layout/romvane_core.py |
| `make run` | every bench at tt, with the mismatch samples its rows ask for |
| `make schematic` | every bench at the five corners on the schematic |
| `make crossings` | the crossings of the corners, once a revision, outside CI |
| `make powerup` | VCC2 up with VCC1 absent and EN low, at fast_hot |
| `make pae` | the power-added efficiency sweep alone |
| `make sequencer`, `make flow` | the sequencer's Icarus benches, and its route through the stock OpenROAD flow |
| `make compression`, `make pulsetrain` | records of the model outside CI: AM-AM and AM-PM at every corner, and a train of radar pulses |
| `make results`, `make plots`, `make layout-png` | the tables and pictures of the documents |

The project needs `signoff`, the sign-off command installed on the machine,
with ngspice, KLayout's Python module and the IHP SG13G2 kit under
`$PDK_ROOT`. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is on signoff/pending, which lists what is not
met or not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per leaf cell, the core romvane_core.sp, the top netlist romvane_pa.sp with the network outside the core (romvane_top.sp) and its parameter list (romvane_values.sp) |
| layout/ | the script that draws the core with the kit's PCells |
| models/ | the lumped coil model (Q of 15 at 24 GHz) |
| benches/ | plain ngspice decks, one per bench, the reference generator and supplies they share, and the crossings' configuration |
| measure/ | the measurements the benches call after ngspice (DFT, settling, overshoot, K and mu, supply power, collector impedance) |
| model/ | the Python model of the amplifier (gain, compression, wake, noise) and its two command benches |
| rtl/ | the pulse-timing sequencer in SystemVerilog; its benches are in benches/sequencer/ |
| flow/ | the sequencer's configuration and script for the stock OpenROAD flow on ihp-sg13g2 |
| signoff/ | the configurations, the copies of the locked limits and corners, and the pending list |
| tests/ | tests of the measurements, their cases, and the planted faults |
| doc/ | the design review, the inter-stage match, the corners, the design failures, and the scripts of the pictures and tables |
