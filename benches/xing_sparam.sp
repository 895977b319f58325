Romvane S-parameters from 1 to 120 GHz with scaled loop and coil inductances, for the crossings
.include benches/harness.sp
.include cells/romvane_pa.sp
.param vsplit=0 loop_scale=1 coil_scale=1
.csparam loop_scale={loop_scale}
.csparam coil_scale={coil_scale}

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

* SCALED INDUCTANCES
* loop_scale multiplies the supply feed and every L element of the top
* netlist, coil_scale every coil with its series resistor, so the coil's Q
* holds. The list follows the present element names: a renamed element stops
* the run with an error, and a new one must be added here by hand.
alter @l1[inductance] = loop_scale * @l1[inductance]
alter @l2[inductance] = loop_scale * @l2[inductance]
foreach element lve1 lvb1 lvs1 lw_is lve2 lvb2 lvs2
  let element_l = @l.x1.xamp.{$element}[inductance]
  alter @l.x1.xamp.{$element}[inductance] = loop_scale * element_l
end
foreach coil xlin xle1 xld xle2 xlc xlt xls
  let coil_l = @l.x1.xamp.{$coil}.l1[inductance]
  let coil_r = @r.x1.xamp.{$coil}.r1[resistance]
  alter @l.x1.xamp.{$coil}.l1[inductance] = coil_scale * coil_l
  alter @r.x1.xamp.{$coil}.r1[resistance] = coil_scale * coil_r
end

* SWEEP
* A decade sweep stops at its last point below the stop frequency, so it
* runs to 121 GHz to take in the point at 120.2 GHz.
sp dec 100 1e9 121e9
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
