Romvane S-parameters from 1 to 60 GHz
.include benches/harness.sp
.include cells/romvane_pa.sp
.param vsplit=0 fstop=61e9
.csparam fstop={fstop}

.include benches/supplies.sp

* ENABLE AND REFERENCES
VEN en_src 0 {vddl}
REN en_src en 100
VGB gate_b 0 0
XG1 iref1 gate_b vgen 0 iref_gen iset=0.58m
XG2 iref2 gate_b vgen 0 iref_gen iset=0.65m

* RF PORTS
VIN rfin 0 dc 0 ac 1 portnum 1 z0 50
VOUT rfout 0 dc 0 ac 1 portnum 2 z0 50

X1 rfin rfout vcc1 vcc2 vddl en iref1 iref2 0 romvane_pa

.control
set wr_singlescale
set wr_vecnames
* A decade sweep stops at its last point below fstop, so 61 GHz takes in 60.3 GHz
sp dec 100 1e9 $&fstop
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
