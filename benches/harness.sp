* REFERENCE GENERATOR
* The system's current generator on vgen: an HV PMOS mirror whose output is
* switched with EN's edge. Its bandgap current is the one ideal source here,
* outside the macro. The diode side carries an always-on twin of the switch
* so that both sides of the mirror see the same drop. A bench may step the
* current by the fraction step at tstep.
.subckt iref_gen out gate_b vgen vss params: iset=0.6m step=0 tstep=1
Iset diode vss PWL(0 {iset} {tstep} {iset} {tstep+100p} {iset*(1+step)})
XMtwin twin vss vgen vgen sg13_hv_pmos w=200u l=0.45u ng=20 ad=50p as=50p pd=240u ps=240u
XMdiode diode diode twin vgen sg13_hv_pmos w=80u l=1u ng=8 ad=20p as=20p pd=100u ps=100u
XMswitch source gate_b vgen vgen sg13_hv_pmos w=200u l=0.45u ng=20 ad=50p as=50p pd=240u ps=240u
XMout out diode source vgen sg13_hv_pmos w=80u l=1u ng=8 ad=20p as=20p pd=100u ps=100u
.ends iref_gen
