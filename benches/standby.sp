Romvane supply current at the end of an off time after EN falls from an enabled spell
.include benches/harness.sp
.include cells/romvane_pa.sp
.param vsplit=0 t_fall=20n

.include benches/supplies.sp

* ENABLE AND REFERENCES
* The run starts enabled and settled from the operating point, as between
* radar pulses, and EN falls at t_fall with the generator.
VEN en_src 0 PWL(0 {vddl} {t_fall} {vddl} {t_fall+100p} 0)
REN en_src en 100
VGB gate_b 0 PWL(0 0 {t_fall} 0 {t_fall+100p} {vgen})
XG1 iref1 gate_b vgen 0 iref_gen iset=0.58m
XG2 iref2 gate_b vgen 0 iref_gen iset=0.65m

* RF PORTS, UNDRIVEN
RIN rfin 0 50
RLOAD rfout 0 50

X1 rfin rfout vcc1 vcc2 vddl en iref1 iref2 0 romvane_pa

* Gear, because the trapezoidal rule leaves an alternating current of about
* 1 uA in the bare VDDL source, whose mean then depends on the step count.
.option reltol=1e-4 method=gear

.control
set wr_singlescale
set wr_vecnames
* The supply current settles within 200 ns of EN falling, and the figure is
* the mean over the last 100 ns of a 300 ns off time.
save i(v1) i(v2) i(vl) v(en)
tran 100p 320n 0 1n
wrdata standby.dat i(v1) i(v2) i(vl) v(en)
.endc
.end
