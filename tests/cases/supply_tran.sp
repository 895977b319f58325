1 V carrier on 50 ohm with an enable pulse and a resistive supply load
* Generator of supply_tran.dat: run ngspice -b supply_tran.sp in this folder

VRF rfout 0 dc 0 sin(0 1 24e9)       $ 1 V amplitude on 50 ohm is 10 dBm
RLOAD rfout 0 50
VEN en 0 pulse(0 1.2 0.1n 20p 20p 10n 20n)
VDD vdd 0 dc 1.2
RDD vdd 0 120                       $ 10 mA, 12 mW

.tran 0.5p 0.5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vce_q1 = v(vdd) - v(rfout)
wrdata supply_tran.dat v(rfout) v(en) v(vdd) i(vdd) vce_q1
.endc

.end
