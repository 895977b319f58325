Romvane ring after a 2 fC kick into the driver's collector, enabled and undriven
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

* RF PORTS, UNDRIVEN, AND THE KICK
* 1 mA for 2 ps at 0.1 ns enters the driver's collector by its flattened name,
* so the product netlist carries no probe.
RIN rfin 0 50
RLOAD rfout 0 50
IKICK 0 x1.drv_out PULSE(0 1m 0.1n 0.1p 0.1p 1.9p 1)

X1 rfin rfout vcc1 vcc2 vddl en iref1 iref2 0 romvane_pa

* A ring near 180 GHz needs steps of a fraction of a picosecond, and the
* tolerances are tightened for steps this fine.
.option reltol=1e-4 vntol=1e-7

.control
set wr_singlescale
set wr_vecnames
save v(x1.drv_out)
tran 0.2p 4n 0 0.2p
* The ring's peak-to-peak swing from 3 ns after the kick to the end, and the
* kick's own swing in its first 0.5 ns beside it
meas tran ring_pp pp v(x1.drv_out) from=3.1n to=4n
meas tran kick_pp pp v(x1.drv_out) from=0.1n to=0.6n
let ring_mv = ring_pp * 1000
let kick_mv = kick_pp * 1000
echo "ring_mv = $&ring_mv"
echo "kick_mv = $&kick_mv"
.endc
.end
