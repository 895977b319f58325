Romvane inter-stage conjugate match: driver output against network input, and where its power goes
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

* RF PORTS AND TEST CURRENTS
* The amplifier is opened where the inter-stage line leaves the driver's
* collector. A test current into each side in turn gives the impedance there,
* with the input and output in 50 ohm. The network side is open at DC, so a
* 1 Mohm resistor gives it a level. A last run closes the cut through VCUT
* and drives RFIN. The line resistor carries the whole line current, so its
* voltage gives its power; what passes it goes through the lossless line
* inductance and wire capacitance into the series cap and the output stage,
* whose power is the rest.
VS src 0 dc 0 ac 0
RIN src rfin 50
RLOAD rfout 0 50
IDRV 0 drv_out dc 0 ac 1
INET 0 line_in dc 0 ac 0
RDC line_in 0 1meg
VCUT drv_out cut dc 0
RCUT cut line_in 1e12

X1 rfin rfout vcc1 vcc2 vddl en iref1 iref2 drv_out line_in 0 romvane_open

.control
set wr_singlescale
set wr_vecnames
ac lin 33 20e9 28e9
let zd = v(drv_out)
set first = $curplot
alter @inet[acmag] = 1
alter @idrv[acmag] = 0
ac lin 33 20e9 28e9
let zn = v(line_in)
let zd = {$first}.zd
wrdata interstage.dat zd zn

* DRIVEN, CUT CLOSED
alter @inet[acmag] = 0
alter @rcut[resistance] = 1e-3
alter @vs[acmag] = 1
ac lin 33 20e9 28e9
let i_in = i(vcut)
let v_in = v(line_in)
let v_line = v(line_in) - v(x1.xnet.is_mid)
let i_line = i_in
let v_stage = v(x1.xnet.is_mid)
let i_stage = i_in
wrdata shares.dat v_in i_in v_line i_line v_stage i_stage
.endc
.end
