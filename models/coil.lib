* Lumped model of the on-chip lines, outside the drawn core. The series
* resistor gives a Q of coil_q at coil_f0 (cells/romvane_values.sp) and stays
* fixed with frequency.

.subckt coil a b params: l=100p
L1 a mid {l}
R1 mid b {2*3.14159265*coil_f0*l/coil_q}
.ends coil
