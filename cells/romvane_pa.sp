.include models/coil.lib
.include cells/romvane_core.sp

* The crossings scale every loop and the bench's supply feed together
.param loop_scale=1

* The amplifier with the inter-stage line open between the driver's collector
* (drv_out) and the line's start (line_in), so a bench can look into each side.
.subckt romvane_open rfin rfout vcc1 vcc2 vddl en iref1 iref2 drv_out line_in vss
Xcore drv_in drv_out st2_in out2 trap2 htap otap rfout vcc1 vcc2 vddl en iref1 iref2
+ ve1 vb1 vs1 ve2 vb2 vs2 vss romvane_core

* INPUT MATCH
Xlin rfin drv_in coil l=30p                           $ cancels the input's residual capacitance

* DRIVER COILS AND GROUND LOOPS
Xle1 ve1 ve1_loop coil l=40p                          $ degeneration: with the shunt feedback, 50 ohm at the driver input
Lve1 ve1_loop vss {4p*loop_scale}                                  $ emitter loop, 8 um
Lvb1 vb1 vss {3p*loop_scale}                                       $ CB bypass loop, split caps at each CB device
Lvs1 vs1 vss {10p*loop_scale}                                      $ supply bypass loop, 20 um across the bypass
Xld drv_out vcc1 coil l=400p                          $ shunt arm of the conjugate match and the driver's feed

* INTER-STAGE LINE
Rw_is line_in is_mid 0.3
Lw_is is_mid st2_in {20p*loop_scale}                               $ 40 um from the driver collector to the series cap

* OUTPUT COILS AND GROUND LOOPS
Xle2 ve2 ve2_loop coil l=30p                          $ degeneration: trims 2.5 dB of gain and holds K with a doubled CB loop
Lve2 ve2_loop vss {15p*loop_scale}                                 $ emitter loop, 30 um along the CE array
Lvb2 vb2 vss {4p*loop_scale}                                       $ CB bypass loop, split caps at each CB device
Lvs2 vs2 vss {10p*loop_scale}                                      $ supply bypass loop, 20 um across the bypass
Xlc out2 vcc2 coil l=72p                              $ resonates the collector, trap and damper capacitance, and feeds the stack
Xlt out2 trap2 coil l=60p                             $ second-harmonic trap, series resonant at 48 GHz
Xlh out2 htap coil l=20p                              $ harmonic damper tap: with 123 fF and 6 ohm, series resonant near 100 GHz
Xls otap rfout coil l=180p                            $ series arm of the load-line match: 50 ohm to 32 ohm, 27 ohm with the tank losses

* WIRE LOADS AT THE COIL TAPS
Cw_drv_in drv_in vss 5f
Cw_drv_out drv_out vss 8f
Cw_st2_in st2_in vss 8f
Cw_out2 out2 vss 10f
Cw_otap otap vss 5f
Cw_rfout rfout vss 5f
.ends romvane_open

.subckt romvane_pa rfin rfout vcc1 vcc2 vddl en iref1 iref2 vss
Xamp rfin rfout vcc1 vcc2 vddl en iref1 iref2 drv_out drv_out vss romvane_open
.ends romvane_pa
