Romvane wake of the output stack after EN rises, no RF
.include benches/harness.sp
.include cells/romvane_pa.sp
.param vsplit=0

.include benches/supplies.sp

* ENABLE AND REFERENCES
VEN en_src 0 PWL(0 0 5n 0 5.1n {vddl})
REN en_src en 100
VGB gate_b 0 PWL(0 {vgen} 5n {vgen} 5.1n 0)
XG1 iref1 gate_b vgen 0 iref_gen iset=0.58m
XG2 iref2 gate_b vgen 0 iref_gen iset=0.65m

* RF PORTS, UNDRIVEN
RIN rfin 0 50
RLOAD rfout 0 50

X1 rfin rfout vcc1 vcc2 vddl en iref1 iref2 0 romvane_pa

.control
set wr_singlescale
set wr_vecnames
save v(en) @r.x1.xlc.r1[i]
* The HBTs heat with a time constant near 5 ns, so the settled current is
* taken from the end of a 300 ns record, never from an operating point. The
* collector current is read in the feed coil, which carries nothing else.
tran 10p 300n 0 20p
let icoll = -@r.x1.xlc.r1[i]
wrdata wake.dat icoll v(en)
.endc
.end
