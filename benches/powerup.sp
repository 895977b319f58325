Romvane power-up order: VCC2 ramps up while VCC1 is held at 0 V and EN is low
.include benches/harness.sp
.include cells/romvane_pa.sp
.param vsplit=0

* SUPPLIES
* As in benches/supplies.sp, but VCC1 is held at 0 V and VCC2 ramps up over 1 us.
V1 vs1 0 0
L1 vs1 vs1_r 0.5n
R1 vs1_r vcc1 0.2
V2 vs2 0 PWL(0 0 1u {vdd+vsplit})
L2 vs2 vs2_r 0.5n
R2 vs2_r vcc2 0.2
VL vddl 0 {vddl}
VG vgen 0 {vgen}

* ENABLE AND REFERENCES, OFF
VEN en_src 0 0
REN en_src en 100
VGB gate_b 0 {vgen}
XG1 iref1 gate_b vgen 0 iref_gen iset=0.58m
XG2 iref2 gate_b vgen 0 iref_gen iset=0.65m

* RF PORTS, UNDRIVEN
RIN rfin 0 50
RLOAD rfout 0 50

X1 rfin rfout vcc1 vcc2 vddl en iref1 iref2 0 romvane_pa

* Gear, because the trapezoidal rule leaves an alternating current in a bare
* voltage source, whose mean then depends on the step count.
.option reltol=1e-4 method=gear

.control
set wr_singlescale
set wr_vecnames
* The keeper charges the output CB base bypass slowly, so VCC2 comes down to
* its standby current some 15 us after the ramp. The figure is the mean over
* the last 2 us of 20 us.
save i(v1) i(v2) i(vl)
tran 10n 20u
wrdata powerup.dat i(v1) i(v2) i(vl)
.endc
.end
