Romvane impedance at the output collector from 10 to 150 GHz, and the output network's loss
.include benches/harness.sp
.include cells/romvane_pa.sp
.param vsplit=0

.include benches/supplies.sp

* ENABLE AND REFERENCES
VEN en_src 0 {vddl}
REN en_src en 100
VGB gate_b 0 0
XG1 iref1 gate_b vgen 0 iref_gen iset=0.58m
XG2 iref2 gate_b vgen 0 iref_gen iset=0.65m

* RF PORTS AND TEST CURRENT
* The test current enters the collector node by its flattened name, so the
* product netlist carries no probe.
RIN rfin 0 50
RLOAD rfout 0 50
ITEST 0 x1.xamp.out2 dc 0 ac 1

X1 rfin rfout vcc1 vcc2 vddl en iref1 iref2 0 romvane_pa

.control
set wr_singlescale
set wr_vecnames
ac dec 100 10e9 160e9
let zcol = v(x1.xamp.out2)
let vload = v(rfout)
wrdata zcol.dat zcol vload
.endc
.end
