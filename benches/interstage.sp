Romvane inter-stage conjugate match: driver output against network input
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
* 1 Mohm resistor gives it a level.
RIN rfin 0 50
RLOAD rfout 0 50
IDRV 0 drv_out dc 0 ac 1
INET 0 line_in dc 0 ac 0
RDC line_in 0 1meg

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
.endc
.end
