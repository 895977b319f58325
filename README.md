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
inter-stage line stay outside the drawn core in cells/romvane_pa.sp.

## Block diagram

```
            VCC1 --coil--+                            VCC2 --coil--+--48 GHz trap, damper
                         |                                         |
RFIN --coil--> stage_driver --inter-stage conjugate match--> stage_output --coil--> RFOUT
 (40 pH degeneration,    |  |     (290 pH shunt, 2 pF series)      |   |   (24 ohm load line)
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

Every row is signed off on the extracted core: `signoff run
signoff/romvane.toml` (run by `make test`) simulates the netlist that
`signoff extract` writes from build/gds/romvane_core.gds, at the five
corners, with the rows that have samples over 12 fixed seeds at tt. The
schematic column comes from `make schematic`, every bench at the five corners
on the schematic with no mismatch. Each cell gives the worst value and where
it lies. The table is printed by doc/results.py (`make results`) from those
two runs.

RESULTS_TABLE

The drawn core has its own configuration, signoff/romvane_core.toml: zero DRC
errors, an LVS match, the core's area (215,300 um2) and the inter-stage
mismatch loss on the extracted nets at every corner (CORE_MATCH).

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
project. The two circuit faults lie inside the drawn core, so each patch
changes the layout script too and the GDS is drawn again.

| Fault | Slip | Caught by |
|---|---|---|
| reference_two_units | both mirror references drawn with two emitter units | istack_output (FAULT_REF) |
| interstage_cap_decade | the inter-stage cap_cmim drawn 3.7 um instead of 37 um | main_typ (FAULT_CIS) |
| layout_via_missing | the output CE emitter strap's via stacks left out of the layout script | lvs of romvane_core |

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
| `make results`, `make plots`, `make layout-png` | the tables and pictures of the documents |

The project needs `signoff`, the sign-off command installed on the machine,
with ngspice, KLayout's Python module and the IHP SG13G2 kit under
`$PDK_ROOT`. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failing item is on signoff/pending, which lists what is not
met or not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per leaf cell, the core romvane_core.sp and the top netlist romvane_pa.sp |
| layout/ | the script that draws the core with the kit's PCells |
| models/ | the lumped coil model (Q of 15 at 24 GHz) |
| benches/ | plain ngspice decks, one per bench, the reference generator and supplies they share, and the crossings' configuration |
| measure/ | the measurements the benches call after ngspice (DFT, settling, overshoot, K and mu, supply power, collector impedance) |
| signoff/ | the configurations, the copies of the locked limits and corners, and the pending list |
| tests/ | tests of the measurements, their cases, and the planted faults |
| doc/ | the design review, the inter-stage match, the corners, the design failures, and the scripts of the pictures and tables |
