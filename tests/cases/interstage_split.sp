Inter-stage network driven from a source, match and power split reference
* Generator of interstage_split.dat: run ngspice -b interstage_split.sp in this folder

V1 src 0 dc 0 ac 1
RS src n_in 30                      $ the driver's output resistance, outside the network
VM_IN n_in n 0                      $ each zero-volt source reads the current into its branch

VM_RDQ n a 0
RDQ a 0 100                         $ collector resistor at the network input
LSER n m 300p                       $ lossless, so the branches below share all that it passes on
VM_ARRAY m b 0
RARRAY b c 15                       $ the output array's input, 15 ohm with 300 fF
CARRAY c 0 300f
VM_RSH m d 0
RSH d e 7                           $ the shunt at the output bases
CSH e 0 1p

.ac lin 17 20e9 28e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let v_in = v(n)
let i_in = i(vm_in)
let v_array = v(b)
let i_array = i(vm_array)
let v_rsh = v(d)
let i_rsh = i(vm_rsh)
let v_rdq = v(a)
let i_rdq = i(vm_rdq)
let zd = 30 + 0 * v(n)
let zn = v(n) / i(vm_in)
wrdata interstage_split.dat zd zn v_in i_in v_array i_array v_rsh i_rsh v_rdq i_rdq
.endc

.end
