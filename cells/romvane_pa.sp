.include models/coil.lib

.subckt romvane_core rfin rfout vcc1 vcc2 vddl en iref1 iref2 drv_out st2_in vss

* INPUT MATCH
Xlin rfin drv_in coil l=407p                          $ resonates the driver input, Q about 1.3

* DRIVER STAGE
Xdrv drv_in bias1 cb1 drv_out vcc1 ve1 vb1 vss stage_driver
Xle1 ve1 ve1_loop coil l=60p                          $ degeneration: about 50 ohm real part at the driver input
Lve1 ve1_loop vss 4p                                  $ emitter loop, 8 um
Lvb1 vb1 vss 3p                                       $ bypass loop, split caps at each CB device
Xld drv_out vcc1 coil l=141p                          $ shunt arm of the conjugate match and the driver's feed

* OUTPUT STAGE
Xout st2_in bias2 cb2 out2 trap2 otap rfout vcc2 ve2 vb2 vss stage_output
Xle2 ve2 ve2_loop coil l=15p                          $ degeneration: trims gain and raises the input resistance
Lve2 ve2_loop vss 15p                                 $ emitter loop, 30 um along the CE array
Lvb2 vb2 vss 4p                                       $ bypass loop, split caps at each CB device
Xlc out2 vcc2 coil l=88p                              $ resonates the collector capacitance and the trap, and feeds the stack
Xlt out2 trap2 coil l=60p                             $ second-harmonic trap, series resonant at 48 GHz
Xls otap rfout coil l=120p                            $ series arm of the 32 ohm load-line match

* BIAS AND ENABLE
Xbm1 iref1 vcc1 bias1 dis_h en_h kick_b vss bias_mirror ratio=12
Xbm2 iref2 vcc1 bias2 dis_h en_h kick_b vss bias_mirror ratio=40
Xcas vcc1 vcc2 cb1 cb2 en_h dis_h vss cascode_bias
Xen en vddl vcc1 dis_h en_h kick_b vss enable_buffer

* WIRE LOADS, STAGE_DRIVER
Cw_drv_in drv_in vss 5f
Cw_drv_out drv_out vss 8f

* WIRE LOADS, STAGE_OUTPUT
Cw_out_in st2_in vss 8f
Cw_out_col out2 vss 10f
Cw_out_tap otap vss 5f
Cw_out_rf rfout vss 5f

* WIRE LOADS, BIAS_MIRROR
Cw_bm1_bias bias1 vss 10f
Cw_bm1_iref iref1 vss 10f
Cw_bm2_bias bias2 vss 15f
Cw_bm2_iref iref2 vss 10f

* WIRE LOADS, CASCODE_BIAS
Cw_cas_cb1 cb1 vss 10f
Cw_cas_cb2 cb2 vss 15f

* WIRE LOADS, ENABLE_BUFFER
Cw_en_dis dis_h vss 20f
Cw_en_en en_h vss 20f
Cw_en_kick kick_b vss 20f
.ends romvane_core

.subckt romvane_pa rfin rfout vcc1 vcc2 vddl en iref1 iref2 vss
Xcore rfin rfout vcc1 vcc2 vddl en iref1 iref2 drv_out st2_in vss romvane_core
Rw_is drv_out st2_in 0.3                              $ inter-stage wire
.ends romvane_pa
