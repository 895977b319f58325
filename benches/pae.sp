Romvane power-added efficiency at one drive level at 24 GHz
.include benches/harness.sp
.include cells/romvane_pa.sp
.param vsplit=0 pin_dbm=0

.include benches/supplies.sp

* ENABLE AND REFERENCES
VEN en_src 0 {vddl}
REN en_src en 100
VGB gate_b 0 0
XG1 gen1 gate_b vgen 0 iref_gen iset=0.58m
XG2 gen2 gate_b vgen 0 iref_gen iset=0.65m
VM1 gen1 iref1 0
VM2 gen2 iref2 0

* RF SOURCE AND LOAD
* The generator's envelope rises over 2 ns, as a real source does, so the
* first cycles carry no step, which no radar transmitter sends either.
BIN src 0 V={2*sqrt(2*50*1m*10**(pin_dbm/10))*min(time/2n,1)*sin(2*3.14159265*24e9*time)}
RIN src rfin 50
RLOAD rfout 0 50

X1 rfin rfout vcc1 vcc2 vddl en iref1 iref2 0 romvane_pa

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(vcc1) v(vcc2) v(vddl) i(v1) i(v2) i(vl) v(iref1) v(iref2) i(vm1) i(vm2)
* The stacks settle within 10 ns of the operating point, so 15 ns is enough.
* benches/pae.py runs this deck once for each drive level, side by side.
tran 1p 15n 0 1p
wrdata pae v(rfout) v(vcc1) i(v1) v(vcc2) i(v2) v(vddl) i(vl) v(iref1) i(vm1) v(iref2) i(vm2)
.endc
.end
