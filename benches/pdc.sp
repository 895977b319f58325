Romvane DC power with EN high, no RF
.include benches/harness.sp
.include cells/romvane_pa.sp
.param vsplit=0

.include benches/supplies.sp

* ENABLE AND REFERENCES
VEN en_src 0 {vddl}
REN en_src en 100
VGB gate_b 0 0
XG1 gen1 gate_b vgen 0 iref_gen iset=0.58m
XG2 gen2 gate_b vgen 0 iref_gen iset=0.65m
VM1 gen1 iref1 0
VM2 gen2 iref2 0

* RF PORTS, UNDRIVEN
RIN rfin 0 50
RLOAD rfout 0 50

X1 rfin rfout vcc1 vcc2 vddl en iref1 iref2 0 romvane_pa

.control
set wr_singlescale
set wr_vecnames
save v(vcc1) v(vcc2) v(vddl) v(iref1) v(iref2) i(v1) i(v2) i(vl) i(vm1) i(vm2)
tran 20p 40n
wrdata pdc.dat v(vcc1) i(v1) v(vcc2) i(v2) v(vddl) i(vl) v(iref1) i(vm1) v(iref2) i(vm2)
.endc
.end
