Romvane output power and peak Vce for 0 dBm at 24 GHz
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

* The core and its outside network are instantiated here, not through
* romvane_pa, so the probes of the core's inner nets reach the extracted
* netlist too. The ret_ nets are the core's ground returns.
XCORE drv_in drv_out st2_in out2 trap2 htap otap rfout vcc1 vcc2 vddl en iref1 iref2
+ ret_e1 ret_b1 ret_s1 ret_e2 ret_b2 ret_s2 0 romvane_core
XNET rfin rfout vcc1 vcc2 drv_out drv_out 0
+ drv_in st2_in out2 trap2 htap otap ret_e1 ret_b1 ret_s1 ret_e2 ret_b2 ret_s2 romvane_network

.control
set wr_singlescale
set wr_vecnames
* One collector-emitter difference per distinct pair of nodes, for every HBT
* of the macro. The arrays share their nodes, so one line covers each array.
save v(rfout) i(v1) i(v2) v(vddl) i(vl) i(vm1) i(vm2) v(xcore.xdrv.mid) v(ret_e1) v(drv_out) v(xcore.xout.mid) v(ret_e2) v(out2) v(xcore.xbm1.refc) v(iref1) v(xcore.xbm1.fc) v(xcore.xbm1.fe) v(xcore.xbm2.refc) v(iref2) v(xcore.xbm2.fc) v(xcore.xbm2.fe) v(xcore.xcas.mirror1) v(xcore.cb1) v(xcore.xcas.emit1) v(vcc1) v(xcore.xcas.ptat1) v(xcore.xcas.casc1) v(xcore.xcas.degen1) v(xcore.xcas.peak1) v(xcore.xcas.kpeak1) v(xcore.xcas.kemit1) v(xcore.xcas.kdegen1) v(xcore.xcas.mirror2) v(xcore.cb2) v(xcore.xcas.emit2) v(vcc2) v(xcore.xcas.ptat2) v(xcore.xcas.casc2) v(xcore.xcas.degen2) v(xcore.xcas.peak2) v(xcore.xcas.kpeak2) v(xcore.xcas.kemit2) v(xcore.xcas.kdegen2)
tran 1p 25n 0 1p
let vce_driver_ce = v(xcore.xdrv.mid) - v(ret_e1)
let vce_driver_cb = v(drv_out) - v(xcore.xdrv.mid)
let vce_output_ce = v(xcore.xout.mid) - v(ret_e2)
let vce_output_cb = v(out2) - v(xcore.xout.mid)
let vce_bm1_ref = v(xcore.xbm1.refc)
let vce_bm1_drop = v(iref1) - v(xcore.xbm1.refc)
let vce_bm1_follower = v(xcore.xbm1.fc) - v(xcore.xbm1.fe)
let vce_bm2_ref = v(xcore.xbm2.refc)
let vce_bm2_drop = v(iref2) - v(xcore.xbm2.refc)
let vce_bm2_follower = v(xcore.xbm2.fc) - v(xcore.xbm2.fe)
let vce_cas1_copy = v(xcore.xcas.mirror1)
let vce_cas1_replica = v(xcore.cb1) - v(xcore.xcas.emit1)
let vce_cas1_follower = v(vcc1) - v(xcore.xcas.emit1)
let vce_cas1_sink = v(xcore.xcas.emit1)
let vce_cas1_cascode = v(xcore.xcas.ptat1) - v(xcore.xcas.casc1)
let vce_cas1_widlar = v(xcore.xcas.casc1) - v(xcore.xcas.degen1)
let vce_cas1_diode = v(xcore.xcas.peak1)
let vce_cas1_keeper_diode = v(xcore.xcas.kpeak1)
let vce_cas1_keeper_widlar = v(xcore.xcas.kemit1) - v(xcore.xcas.kdegen1)
let vce_cas1_keeper_replica = v(xcore.cb1) - v(xcore.xcas.kemit1)
let vce_cas2_copy = v(xcore.xcas.mirror2)
let vce_cas2_replica = v(xcore.cb2) - v(xcore.xcas.emit2)
let vce_cas2_follower = v(vcc2) - v(xcore.xcas.emit2)
let vce_cas2_sink = v(xcore.xcas.emit2)
let vce_cas2_cascode = v(xcore.xcas.ptat2) - v(xcore.xcas.casc2)
let vce_cas2_widlar = v(xcore.xcas.casc2) - v(xcore.xcas.degen2)
let vce_cas2_diode = v(xcore.xcas.peak2)
let vce_cas2_keeper_diode = v(xcore.xcas.kpeak2)
let vce_cas2_keeper_widlar = v(xcore.xcas.kemit2) - v(xcore.xcas.kdegen2)
let vce_cas2_keeper_replica = v(xcore.cb2) - v(xcore.xcas.kemit2)
wrdata pout.dat v(rfout) v(vcc1) i(v1) v(vcc2) i(v2) v(vddl) i(vl) v(iref1) i(vm1) v(iref2) i(vm2) vce_driver_ce vce_driver_cb vce_output_ce vce_output_cb vce_bm1_ref vce_bm1_drop vce_bm1_follower vce_bm2_ref vce_bm2_drop vce_bm2_follower vce_cas1_copy vce_cas1_replica vce_cas1_follower vce_cas1_sink vce_cas1_cascode vce_cas1_widlar vce_cas1_diode vce_cas1_keeper_diode vce_cas1_keeper_widlar vce_cas1_keeper_replica vce_cas2_copy vce_cas2_replica vce_cas2_follower vce_cas2_sink vce_cas2_cascode vce_cas2_widlar vce_cas2_diode vce_cas2_keeper_diode vce_cas2_keeper_widlar vce_cas2_keeper_replica
.endc
.end
