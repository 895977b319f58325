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
| IREF1 | current input | 0.58 mA, sunk | driver mirror reference, pin at two Vbe |
| IREF2 | current input | 0.65 mA, sunk | output mirror reference, pin at two Vbe |
| VSS | ground | | |

## Results

Every row is signed off by `signoff run signoff/romvane.toml` (run by `make
test`), which simulates the netlist that `signoff extract` writes from
build/gds/romvane_core.gds at the five corners, with the rows that have
samples over 12 fixed seeds at tt. The sign-off column is the run `signoff run
signoff/romvane.toml --release` at commit a5210e9, and the last column gives
the view each figure comes from. The schematic column comes from `make
schematic` at commit 0c30a34, every bench at the five corners with no
mismatch, on the same circuit (since then only comments changed in the cells, and the
top netlist was split into the network and its parameter list with the same
values). Each cell
gives the worst value and where it lies. The table is printed by
doc/results.py (`make results`) from those two runs. The wake bench's step
limit was raised from 20 to 100 ps after the release run, which moved its
figures by under 5 ps at tt, slow_cold and fast_hot. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives every row at every corner and
the model's figures.

The table below comes from the previous revision of the circuit and the
first drawing of the core. The output network, the inter-stage coil and the
core's drawing have changed since; the failure notes (doc/failures.rst, third
revision) and doc/layout.rst give the figures of this revision with their
runs, and the table is to be made again from a release run of it.

| Row | Limit | Schematic, worst corner | Sign-off run, worst | View of the sign-off figure |
|---|---|---|---|---|
| main_typ | at least 7 dBm | 9.894 (tt) | 9.887 (tt) | extracted core |
| main | at least 7 dBm | 7.599 (slow_hot) | 7.357 (slow_hot) | extracted core |
| s21 | at least 12 dB | 14.56 (fast_cold) | 19.56 (tt sample 6) | extracted core |
| s21_corners | at least 12 dB | 14.56 (fast_cold) | 18.3 (fast_cold) | extracted core |
| pout | at least 7 dBm | 7.572 (slow_hot) | 9.82 (tt sample 12) | extracted core |
| pout_corners | at least 7 dBm | 7.572 (slow_hot) | 7.463 (slow_hot) | extracted core |
| vce_peak | at most 2.4 V | 2.211 (fast_hot) | 2.052 (tt sample 3) | extracted core |
| vce_peak_corners | at most 2.4 V | 2.211 (fast_hot) | 2.271 (fast_cold) | extracted core |
| s11 | at most -6 dB | -6.027 (fast_cold) | -7.415 (fast_cold) | extracted core |
| rollett_k | at least 1.001 | 3.842 (fast_cold) | 7.462 (fast_hot) | extracted core |
| delta | at most 0.999 | 0.9212 (fast_cold) | 0.9207 (fast_cold) | extracted core |
| wake | at most 20 ns | 10.43 (slow_cold) | 12.6 (tt sample 12) | extracted core |
| wake_corners | at most 20 ns | 10.43 (slow_cold) | 15.9 (slow_cold) | extracted core |
| bias_loop | at most 20 % | 3.284 (fast_cold) | 7.499 (slow_cold) | extracted core |
| standby | at most 10 uA | 2.769 (fast_hot) | 3.066 (fast_hot) | extracted core |
| pdc | at most 90 mW | 67.37 (tt) | 70.01 (tt sample 4) | extracted core |
| pdc_drive | at most 90 mW | 92.31 (tt) | 88.17 (tt sample 3) | extracted core |
| pae_stretch | at least 12 % | not run | 11.44 (tt), missed; a stretch row gates nothing | extracted core |
| s11_stretch | at most -10 dB | -10.37 (tt) | -17.41 (tt) | extracted core |
| model_gain | at most 0.5 dB | - | 0.1584 (slow_hot) | model against extracted core |
| model_envelope | at most 1 dB | - | 4.828 (slow_cold), missed; on signoff/pending | model against extracted core |
| sequencer_bench | at most 0 | - | 0 (tt) | RTL in Icarus |
| sequencer_reset | at most 0 | - | 0 (tt) | RTL in Icarus |
| sequencer_route | at most 0 | - | 0 (tt) | routed layout (OpenROAD) |
| sequencer_setup | at least 0 ns | - | 0.5203 (tt) | routed layout (OpenROAD) |
| sequencer_hold | at least 0 ns | - | 0.1008 (tt) | routed layout (OpenROAD) |
| wake_driver | at most 20 ns | 3.468 (slow_hot) | 4.094 (slow_hot) | extracted core |
| wake_gap | at most 10 % | 2.143 (fast_cold) | 4.58 (slow_cold) | extracted core |
| istack_output | at least 22.03 and at most 26.93 mA | 23.42 (fast_cold) to 25.85 (fast_hot) | 23.39 (fast_cold) to 25.8 (fast_hot) | extracted core |
| s21_out_of_band | at most 0 dB | 1.589 (fast_cold) | -0.612 (fast_cold) | extracted core |
| collector_harmonics | at most 30 ohm | 24.8 (fast_cold) | 22.17 (fast_hot) | extracted core |
| cosim_pulse | at least 7 dBm | - | 11.08 (tt) | extracted core with the RTL in Icarus |

The schematic column is the pre-layout view of the same cells without wiring,
and its coils are the ones tuned to the extracted core, so it reads lower gain
and a little more DC power under drive; the rows are signed off on the
extracted core only. The model's gain meets its row at every corner; its wake
envelope does not, and stands on signoff/pending with its best figure and
three recorded attempts (doc/failures.rst).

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
errors, an LVS match, the core's area (215,300 um2) and the inter-stage
mismatch loss on the extracted nets at every corner (0.11 dB at tt, 1.81 dB at fast_cold, against a bound of 2 dB of its own).

Rows of the plan that are targets, not locked limits, and are missed:

- S21 at tt is near 20 dB on the extracted core, above the planned 14 to
  17 dB, because the output must reach 7 dBm at slow_hot from 0 dBm
  (see doc/failures.rst).
- The settled output at slow_hot is near 7.5 dBm, under the planned
  8.3 dBm. The output network is about 72% efficient with Q 15 coils.
- The output stack wakes to 10% within 16 ns at the slow corners, over the
  planned 15 ns to 3%.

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
| interstage_cap_decade | the inter-stage cap_cmim sized for 0.2 pF, 11.7 um instead of 37 um | main_typ |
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
