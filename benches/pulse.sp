Romvane output power 20 ns after EN rises, 0 dBm at 24 GHz
.include benches/harness.sp
.include cells/romvane_pa.sp
.param vsplit=0 pin_dbm=0

.include benches/supplies.sp

* ENABLE AND REFERENCES
VEN en_src 0 PWL(0 0 5n 0 5.1n {vddl})
REN en_src en 100
VGB gate_b 0 PWL(0 {vgen} 5n {vgen} 5.1n 0)
XG1 iref1 gate_b vgen 0 iref_gen iset=0.58m
XG2 iref2 gate_b vgen 0 iref_gen iset=0.65m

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
save v(rfout) v(en)
tran 1p 28n 0 1p
wrdata pulse.dat v(rfout) v(en)
.endc
.end
