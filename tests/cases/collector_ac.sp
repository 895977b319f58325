Collector tank with a 48 GHz series trap, impedance reference
* Generator of collector_ac.dat: run ngspice -b collector_ac.sp in this folder

I1 0 col dc 0 ac 1                  $ 1 A into the node, so v(col) is the impedance

RT col 0 186
LT col 0 500p                       $ the feed coil
CT col 0 60f                        $ with the trap, inductive above 48 GHz, a peak near 100 GHz
LTRAP col trap 60p
CTRAP trap trap_r 183.3f            $ series resonant with 60 pH at 48 GHz
RTRAP trap_r 0 2

.ac dec 100 1e9 200e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let zcol = v(col)
wrdata collector_ac.dat zcol
.endc

.end
