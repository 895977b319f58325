.include cells/stage_driver.sp
.include cells/stage_output.sp
.include cells/bias_mirror.sp
.include cells/cascode_bias.sp
.include cells/enable_buffer.sp

.subckt romvane_core drv_in drv_out st2_in out2 trap2 htap otap rfout vcc1 vcc2 vddl en iref1 iref2
+ ve1 vb1 vs1 ve2 vb2 vs2 vss

* RF STAGES
Xdrv drv_in bias1 cb1 drv_out vcc1 ve1 vb1 vs1 vss stage_driver
Xout st2_in bias2 cb2 out2 trap2 htap otap rfout vcc2 ve2 vb2 vs2 vss stage_output

* BIAS AND ENABLE
Xbm1 iref1 vcc1 bias1 dis_h en_h kick_b vss bias_mirror ratio=8
Xbm2 iref2 vcc1 bias2 dis_h en_h kick_b vss bias_mirror ratio=40
Xcas vcc1 vcc2 cb1 cb2 en_h dis_h vss cascode_bias
Xen en vddl vcc1 dis_h en_h kick_b vss enable_buffer
.ends romvane_core
