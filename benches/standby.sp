Romvane supply current with EN low
.include benches/harness.sp
.include cells/romvane_pa.sp
.param vsplit=0

.include benches/supplies.sp

* ENABLE AND REFERENCES
VEN en_src 0 0
REN en_src en 100
VGB gate_b 0 {vgen}
XG1 iref1 gate_b vgen 0 iref_gen iset=0.58m
XG2 iref2 gate_b vgen 0 iref_gen iset=0.65m

* RF PORTS, UNDRIVEN
RIN rfin 0 50
RLOAD rfout 0 50

X1 rfin rfout vcc1 vcc2 vddl en iref1 iref2 0 romvane_pa

.control
set wr_singlescale
set wr_vecnames
save i(v1) i(v2) i(vl)
tran 100p 200n
wrdata standby.dat i(v1) i(v2) i(vl)
.endc
.end
