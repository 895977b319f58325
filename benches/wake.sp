Romvane wake of both stacks after EN rises and after short EN-low gaps, no RF
.include benches/harness.sp
.include cells/romvane_pa.sp
.param vsplit=0 en_start=0 t_fall=1n t_rise=5n

.include benches/supplies.sp

* ENABLE AND REFERENCES
* EN starts at en_start, falls at t_fall and rises at t_rise. A cold wake starts
* low, so its fall does nothing. The generator is gated with the same edges.
VEN en_src 0 PWL(0 {en_start*vddl} {t_fall} {en_start*vddl} {t_fall+100p} 0 {t_rise} 0 {t_rise+100p} {vddl})
REN en_src en 100
VGB gate_b 0 PWL(0 {(1-en_start)*vgen} {t_fall} {(1-en_start)*vgen} {t_fall+100p} {vgen} {t_rise} {vgen} {t_rise+100p} 0)
XG1 iref1 gate_b vgen 0 iref_gen iset=0.58m
XG2 iref2 gate_b vgen 0 iref_gen iset=0.65m

* RF PORTS, UNDRIVEN
RIN rfin 0 50
RLOAD rfout 0 50

X1 rfin rfout vcc1 vcc2 vddl en iref1 iref2 0 romvane_pa

* An HBT that switches on from zero current can stop the default run with
* 'timestep too small' (fast_hot, at EN rising, and in the gap runs on the
* extracted core), so the tolerance is tightened
* and the gear method is used.
.option reltol=5e-5 method=gear

.control
set wr_singlescale
set wr_vecnames
* Each stack's collector current is read in its feed coil, which carries
* nothing else at DC. A reset drops the save list, so it is given before
* every run.

* COLD WAKE
* The HBTs heat with a time constant near 5 ns, so the settled currents are
* taken from the end of a 300 ns record, never from an operating point. The
* tight tolerance sets the step while the bias moves, and a 100 ps limit
* gave the same wake within 5 ps as 20 ps did, in half the time.
save v(en) @r.x1.xamp.xnet.xlc.r1[i] @r.x1.xamp.xnet.xld.r1[i]
tran 10p 300n 0 100p
let iout = -@r.x1.xamp.xnet.xlc.r1[i]
let idrv = -@r.x1.xamp.xnet.xld.r1[i]
wrdata wake.dat iout idrv v(en)

* SHORT GAPS
* Enabled from the operating point, EN drops at 5 ns for 5 ns and then for
* 10 ns, and both stacks are read 20 ns after it returns.
alterparam en_start = 1
alterparam t_fall = 5n
alterparam t_rise = 10n
reset
save v(en) @r.x1.xamp.xnet.xlc.r1[i] @r.x1.xamp.xnet.xld.r1[i]
tran 10p 32n 0 20p
let iout = -@r.x1.xamp.xnet.xlc.r1[i]
let idrv = -@r.x1.xamp.xnet.xld.r1[i]
wrdata gap5.dat iout idrv v(en)

alterparam t_rise = 15n
reset
save v(en) @r.x1.xamp.xnet.xlc.r1[i] @r.x1.xamp.xnet.xld.r1[i]
tran 10p 37n 0 20p
let iout = -@r.x1.xamp.xnet.xlc.r1[i]
let idrv = -@r.x1.xamp.xnet.xld.r1[i]
wrdata gap10.dat iout idrv v(en)
.endc
.end
