* The crossings scale every loop and the bench's supply feed together
.param loop_scale=1

* Everything outside the drawn core: the lumped lines, the ground and bypass
* loops and the inter-stage line, open between the driver's collector (drv_out)
* and the line's start (line_in).
.subckt romvane_network rfin rfout vcc1 vcc2 drv_out line_in vss
+ drv_in st2_in out2 trap2 htap otap ve1 vb1 vs1 ve2 vb2 vs2

* INPUT MATCH
Xlin rfin drv_in coil l={l_in}

* DRIVER COILS AND GROUND LOOPS
* The drawn paths from the devices to the emitter and collector ports, and the
* CB bases' runs to their caps, carry their resistance here, since the
* extraction holds capacitance only. A base run lies in series with its cap's
* return, so its resistance sits in the vb return.
Rve1 ve1 ve1_r {r_ve1}
Xle1 ve1_r ve1_loop coil l={l_e1}
Lve1 ve1_loop vss {loop_e1*loop_scale}
Rvb1 vb1 vb1_r {r_vb1}
Lvb1 vb1_r vss {loop_b1*loop_scale}
Lvs1 vs1 vss {loop_s1*loop_scale}
Rdrv_out drv_out drv_out_r {r_drv_out}
Xld drv_out_r vcc1 coil l={l_d}

* INTER-STAGE LINE
Rw_is line_in is_mid {r_line}
Lw_is is_mid st2_in {l_line*loop_scale}

* OUTPUT COILS AND GROUND LOOPS
Rve2 ve2 ve2_r {r_ve2}
Xle2 ve2_r ve2_loop coil l={l_e2}
Lve2 ve2_loop vss {loop_e2*loop_scale}
Rvb2 vb2 vb2_r {r_vb2}
Lvb2 vb2_r vss {loop_b2*loop_scale}
Lvs2 vs2 vss {loop_s2*loop_scale}
Rout2 out2 out2_r {r_out2}
Xlc out2_r vcc2 coil l={l_c}
Xlt out2 trap2 coil l={l_t}
Xlh out2 htap coil l={l_h}
Xls otap rfout coil l={l_s}

* WIRE LOADS AT THE COIL TAPS
Cw_drv_in drv_in vss {c_drv_in}
Cw_drv_out drv_out vss {c_drv_out}
Cw_st2_in st2_in vss {c_st2_in}
Cw_out2 out2 vss {c_out2}
Cw_otap otap vss {c_otap}
Cw_rfout rfout vss {c_rfout}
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
