.include models/coil.lib
.include cells/romvane_core.sp

* The crossings scale every loop and the bench's supply feed together
.param loop_scale=1

* Everything outside the drawn core: the lumped lines, the ground and bypass
* loops and the inter-stage line, open between the driver's collector (drv_out)
* and the line's start (line_in).
.subckt romvane_network rfin rfout vcc1 vcc2 drv_out line_in vss
+ drv_in st2_in out2 trap2 htap otap ve1 vb1 vs1 ve2 vb2 vs2

* INPUT MATCH
Xlin rfin drv_in coil l=80p                            $ with the shunt feedback, cancels the driver input's capacitance

* DRIVER COILS AND GROUND LOOPS
Xle1 ve1 ve1_loop coil l=40p                          $ degeneration: with the shunt feedback, 50 ohm at the driver input
Lve1 ve1_loop vss {5p*loop_scale}                                  $ 29 um emitter strap fed at one end
Lvb1 vb1 vss {3p*loop_scale}                                       $ CB bypass loop, split caps at each CB device
Lvs1 vs1 vss {20p*loop_scale}                                     $ bank return: RF flows in the caps nearest the pin, about 40 um
Xld drv_out vcc1 coil l=290p                          $ shunt arm of the conjugate match and the driver's feed

* INTER-STAGE LINE
Rw_is line_in is_mid 0.1
Lw_is is_mid st2_in {5p*loop_scale}                                $ 10 um between the drv_out and st2_in pins

* OUTPUT COILS AND GROUND LOOPS
Xle2 ve2 ve2_loop coil l=40p                          $ degeneration, 61 pH with the strap: trims the drive at the fast corners and holds K
Lve2 ve2_loop vss {21p*loop_scale}                                 $ 126 um emitter strap fed at one end
Lvb2 vb2 vss {4p*loop_scale}                                       $ CB bypass loop, split caps at each CB device
Lvs2 vs2 vss {20p*loop_scale}                                     $ bank return: RF flows in the caps nearest the pin, about 40 um
Xlc out2 vcc2 coil l=46p                              $ resonates the collector, trap, damper and drawn wiring, and feeds the stack
Xlt out2 trap2 coil l=60p                             $ second-harmonic trap, series resonant at 48 GHz
Xlh out2 htap coil l=20p                              $ harmonic damper tap: with 123 fF and 6 ohm, series resonant near 100 GHz
Xls otap rfout coil l=180p                            $ series arm of the load-line match: 24 ohm at the collector with the tank losses

* WIRE LOADS AT THE COIL TAPS
Cw_drv_in drv_in vss 5f
Cw_drv_out drv_out vss 8f
Cw_st2_in st2_in vss 8f
Cw_out2 out2 vss 10f
Cw_otap otap vss 5f
Cw_rfout rfout vss 5f
.ends romvane_network

* The amplifier with the inter-stage line open, so a bench can look into each side
.subckt romvane_open rfin rfout vcc1 vcc2 vddl en iref1 iref2 drv_out line_in vss
Xcore drv_in drv_out st2_in out2 trap2 htap otap rfout vcc1 vcc2 vddl en iref1 iref2
+ ve1 vb1 vs1 ve2 vb2 vs2 vss romvane_core
Xnet rfin rfout vcc1 vcc2 drv_out line_in vss
+ drv_in st2_in out2 trap2 htap otap ve1 vb1 vs1 ve2 vb2 vs2 romvane_network
.ends romvane_open

.subckt romvane_pa rfin rfout vcc1 vcc2 vddl en iref1 iref2 vss
Xamp rfin rfout vcc1 vcc2 vddl en iref1 iref2 drv_out drv_out vss romvane_open
.ends romvane_pa
