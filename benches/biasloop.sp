Romvane bias loops: 5% steps of IREF1 and IREF2 in steady state and during the kick
.include benches/harness.sp
.include cells/romvane_pa.sp
.param vsplit=0 en_start=1 t_en=5n step=0 t_step=10n

.include benches/supplies.sp

* ENABLE AND REFERENCES
* Both references step together. Each loop is read on its own stack, and the
* mirrors share nothing but vcc1 and the enable lines.
VEN en_src 0 PWL(0 {en_start*vddl} {t_en} {en_start*vddl} {t_en+100p} {vddl})
REN en_src en 100
VGB gate_b 0 PWL(0 {(1-en_start)*vgen} {t_en} {(1-en_start)*vgen} {t_en+100p} 0)
XG1 iref1 gate_b vgen 0 iref_gen iset=0.58m step={step} tstep={t_step}
XG2 iref2 gate_b vgen 0 iref_gen iset=0.65m step={step} tstep={t_step}

* RF PORTS, UNDRIVEN
RIN rfin 0 50
RLOAD rfout 0 50

X1 rfin rfout vcc1 vcc2 vddl en iref1 iref2 0 romvane_pa

* An HBT that switches on from zero current can stop the default run with
* 'timestep too small' (fast_hot, at EN rising), so the tolerance is tightened.
.option reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
* Each stack's collector current is read in its feed coil. A reset drops the
* save list, so it is given again before every run.

* STEADY STATE
alterparam en_start = 1
alterparam step = 0.05
alterparam t_step = 10n
reset
save @r.x1.xamp.xnet.xlc.r1[i] @r.x1.xamp.xnet.xld.r1[i]
tran 5p 40n 0 10p
let iout = -@r.x1.xamp.xnet.xlc.r1[i]
let idrv = -@r.x1.xamp.xnet.xld.r1[i]
wrdata steady.dat iout idrv

* DURING THE KICK, WITHOUT AND WITH THE STEP
alterparam en_start = 0
alterparam step = 0
reset
save @r.x1.xamp.xnet.xlc.r1[i] @r.x1.xamp.xnet.xld.r1[i]
tran 5p 30n 0 10p
let iout = -@r.x1.xamp.xnet.xlc.r1[i]
let idrv = -@r.x1.xamp.xnet.xld.r1[i]
wrdata base.dat iout idrv
alterparam step = 0.05
alterparam t_step = 6n
reset
save @r.x1.xamp.xnet.xlc.r1[i] @r.x1.xamp.xnet.xld.r1[i]
tran 5p 30n 0 10p
let iout = -@r.x1.xamp.xnet.xlc.r1[i]
let idrv = -@r.x1.xamp.xnet.xld.r1[i]
wrdata kick.dat iout idrv
.endc
.end
