* Lumped model of the on-chip lines, outside the drawn core. The series
* resistor gives a Q of 15 at 24 GHz and stays fixed with frequency.

.param coil_q=15 coil_f0=24e9

.subckt coil a b params: l=100p
L1 a mid {l}
R1 mid b {2*3.14159265*coil_f0*l/coil_q}
.ends coil
