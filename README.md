# Romvane

Romvane is a 24 GHz class-A power amplifier macro on IHP SG13G2 for the
transmit path of a pulsed short-range automotive radar. It delivers at least
7 dBm into 50 ohm for 0 dBm of drive, and its bias wakes within 20 ns, so the
amplifier can sleep between radar pulses. Two npn13G2 cascodes, each on its own
2.0 V supply, are joined by a conjugate match that gives the output stage the
conjugate of the driver's output impedance at 24 GHz, with no 50 ohm node
between them. Only the common-emitter bases switch with EN; the cascode bases
stay biased on their cap_cmim in standby, so nothing large recharges at wake.

This revision is the whole amplifier as first-cut transistors at the typical
corner. Corners, the mismatch run and the layout come next.

## Block diagram

```
            VCC1 --coil--+                          VCC2 --coil--+--trap
                         |                                       |
RFIN --coil--> stage_driver --inter-stage conjugate match--> stage_output --coil--> RFOUT
  (40 pH degeneration) |  |     (125 pH shunt, 367 fF series)    |   |   (20 ohm load line)
              bias1 ---+  +----- cascode_bias (cb1 on VCC1, cb2 on VCC2) -----+
                 |                                   ^               |
    IREF1 --> bias_mirror                            |         bias_mirror <-- IREF2
                 ^                                   |               ^
                 +------------- enable_buffer <-- EN (VDDL logic) ---+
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

RESULTS_TABLE

## Commands

`make run` simulates the amplifier at typical, one bench after another, and
prints each bench's figures and the rows they meet. `make test` is what CI
runs: the tests of the measurement code, then `signoff run` on every
configuration in signoff/. `make pae` runs the power-added efficiency sweep
alone.

The project needs `signoff`, the sign-off command installed on the machine,
with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Only its last line
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is
on signoff/pending, which lists what is not met or not built yet.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit per leaf cell, and the top netlist romvane_pa.sp |
| models/ | the lumped coil model (Q of 15 at 24 GHz) |
| benches/ | plain ngspice decks, one per bench, and the reference generator they share |
| measure/ | the measurements the benches call after ngspice (DFT, settling, overshoot, K, supply power) |
| signoff/ | the configuration, the copies of the locked limits and corners, and the pending list |
| tests/ | tests of the measurements, their cases, and the planted faults |
| doc/ | the design review, the inter-stage match, and the design failures |
