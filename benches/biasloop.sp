Romvane bias loop: 5% steps of IREF2 in steady state and during the kick
.include benches/harness.sp
.include cells/romvane_pa.sp
.param vsplit=0 en_start=1 t_en=5n step2=0 t_step2=10n

.include benches/supplies.sp

* ENABLE AND REFERENCES
VEN en_src 0 PWL(0 {en_start*vddl} {t_en} {en_start*vddl} {t_en+100p} {vddl})
REN en_src en 100
VGB gate_b 0 PWL(0 {(1-en_start)*vgen} {t_en} {(1-en_start)*vgen} {t_en+100p} 0)
XG1 iref1 gate_b vgen 0 iref_gen iset=0.58m
XG2 iref2 gate_b vgen 0 iref_gen iset=0.65m step={step2} tstep={t_step2}

* RF PORTS, UNDRIVEN
RIN rfin 0 50
RLOAD rfout 0 50

X1 rfin rfout vcc1 vcc2 vddl en iref1 iref2 0 romvane_pa

.control
set wr_singlescale
set wr_vecnames
* A reset drops the save list, so it is given again before every run.

* STEADY STATE
alterparam en_start = 1
alterparam step2 = 0.05
alterparam t_step2 = 10n
reset
save @r.x1.xlc.r1[i]
tran 5p 40n 0 10p
let icoll = -@r.x1.xlc.r1[i]
wrdata steady.dat icoll

* DURING THE KICK, WITHOUT AND WITH THE STEP
alterparam en_start = 0
alterparam step2 = 0
reset
save @r.x1.xlc.r1[i]
tran 5p 30n 0 10p
let icoll = -@r.x1.xlc.r1[i]
wrdata base.dat icoll
alterparam step2 = 0.05
alterparam t_step2 = 6n
reset
save @r.x1.xlc.r1[i]
tran 5p 30n 0 10p
let icoll = -@r.x1.xlc.r1[i]
wrdata kick.dat icoll
.endc
.end
