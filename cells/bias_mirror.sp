.subckt bias_mirror iref vcc bias dis_h en_h kick_b vss params: ratio=40
.param rb={120000/ratio}

* REFERENCE
* Nx=1 at the density of one CE unit, so the mirror ratio is the CE unit count
xref refc refb vss vss npn13G2 Nx=1
* Nx=10 diode at a tenth of the density: drops 0.78 V, leaving the reference at 0.97 V Vce for the CE unit temperature rise
* A collector resistor gives the same drop, but its gain multiplies the reference Cbc and the reference base then lags the CE bases.
xdrop iref iref refc vss npn13G2 Nx=10

* BETA HELPER
* Nx=1: 0.5 mA standing current plus up to 0.12 mA of base current
xfol fc iref fe vss npn13G2 Nx=1
* 300 ohm: limits the charging current at wake, so fe stays under 1.2 V at the LV switches
xrfc vcc fc vss rppd w=2u l=2.04u
* N x Rb = 120 k for both stages, rppd like Rb so the ratio holds over corners and temperature
xrref fe refb vss rppd w=0.5u l={(ratio*rb-140)/507.8*1u}
* Rb = 120 k / ratio: 3 k for the output stage, 15 k for the driver. Under drive the rectified base current
* drops across Rb and holds the stack current near its class-A value (at 40 k / ratio the tt output stack
* rose from 27 to 44 mA at 0 dBm).
* 2 um wide: under 6 fF of body capacitance on the RF node, and contact heads at 1 to 3.5 % of Rb
xrbias fe bias vss rppd w=2u l={(rb-34.9)/129.24*1u}

* STANDING CURRENT
* 1.5 k from one Vbe: 0.5 mA
xrstand fe stand vss rppd w=1u l=5.5u
* 10 um: about 0.1 V at 0.5 mA with en_h at vcc
xstand stand en_h vss vss sg13_hv_nmos w=10u l=0.45u ng=2 ad=3.4p as=3.4p pd=21.36u ps=21.36u

* STANDBY CLAMPS
* 4 um: sinks a full IREF if it arrives before dis_h falls
xclampi iref dis_h vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.7u ps=8.7u
* 1 um: little load on the RF node; pulls 2.7 pF of CE base network under 0.43 V within 7 ns
xclampb bias dis_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.7u ps=2.7u

* SPEED-UP SWITCHES
* Unit fingers of 0.3 um, ratio times as many across Rb as across N x Rb, so the on-resistances keep the Rb ratio (ratio up to 40).
* 2 x floor(40/ratio) fingers across N x Rb charge 2.5 pF of CE base network within the kick.
* The n-wells sit on fe, and every terminal stays below 1.2 V.
xkickb bias kick_b fe fe sg13_lv_pmos w={ratio*2*floor(40/ratio)*0.3u} l=0.13u ng={ratio*2*floor(40/ratio)} ad={ratio*2*floor(40/ratio)*0.1p} as={ratio*2*floor(40/ratio)*0.1p} pd={ratio*2*floor(40/ratio)*1.28u} ps={ratio*2*floor(40/ratio)*1.28u}
xkickr refb kick_b fe fe sg13_lv_pmos w={2*floor(40/ratio)*0.3u} l=0.13u ng={2*floor(40/ratio)} ad={2*floor(40/ratio)*0.1p} as={2*floor(40/ratio)*0.1p} pd={2*floor(40/ratio)*1.28u} ps={2*floor(40/ratio)*1.28u}

.ends bias_mirror
