.include models/coil.lib
.include cells/romvane_core.sp

.subckt romvane_pa rfin rfout vcc1 vcc2 vddl en iref1 iref2 vss
Xcore drv_in drv_out st2_in out2 trap2 otap rfout vcc1 vcc2 vddl en iref1 iref2
+ ve1 vb1 vs1 ve2 vb2 vs2 vss romvane_core

* INPUT MATCH
Xlin rfin drv_in coil l=407p                          $ resonates the driver input, Q about 1.3

* DRIVER COILS AND GROUND LOOPS
Xle1 ve1 ve1_loop coil l=60p                          $ degeneration: about 50 ohm real part at the driver input
Lve1 ve1_loop vss 4p                                  $ emitter loop, 8 um
Lvb1 vb1 vss 3p                                       $ CB bypass loop, split caps at each CB device
Lvs1 vs1 vss 10p                                      $ supply bypass loop, 20 um across the bypass
Xld drv_out vcc1 coil l=141p                          $ shunt arm of the conjugate match and the driver's feed

* INTER-STAGE LINE
Rw_is drv_out is_mid 0.3
Lw_is is_mid st2_in 20p                               $ 40 um from the driver collector to the series cap

* OUTPUT COILS AND GROUND LOOPS
Xle2 ve2 ve2_loop coil l=15p                          $ degeneration: trims gain and raises the input resistance
Lve2 ve2_loop vss 15p                                 $ emitter loop, 30 um along the CE array
Lvb2 vb2 vss 4p                                       $ CB bypass loop, split caps at each CB device
Lvs2 vs2 vss 10p                                      $ supply bypass loop, 20 um across the bypass
Xlc out2 vcc2 coil l=88p                              $ resonates the collector capacitance and the trap, and feeds the stack
Xlt out2 trap2 coil l=60p                             $ second-harmonic trap, series resonant at 48 GHz
Xls otap rfout coil l=120p                            $ series arm of the 32 ohm load-line match

* WIRE LOADS AT THE COIL TAPS
Cw_drv_in drv_in vss 5f
Cw_drv_out drv_out vss 8f
Cw_st2_in st2_in vss 8f
Cw_out2 out2 vss 10f
Cw_otap otap vss 5f
Cw_rfout rfout vss 5f
.ends romvane_pa
