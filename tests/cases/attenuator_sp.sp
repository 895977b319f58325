6 dB pi attenuator with a series inductor, S-parameter reference
* Generator of attenuator_sp.dat: run ngspice -b attenuator_sp.sp in this folder

V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50

RSHUNT1 in 0 150       $ with 37.5 ohm, a 6 dB pi matched to 50 ohm
RSERIES in mid 37.5
LSERIES mid out 50p    $ 7.5 ohm at 24 GHz, so the imaginary parts are not zero
RSHUNT2 out 0 100      $ not 150 ohm, so S11 and S22 differ

.sp lin 100 1e9 60e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata attenuator_sp.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
