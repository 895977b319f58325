.subckt cascode_bias vcc1 vcc2 cb1 cb2 en_h dis_h vss

* STACK 1 FEED (VCC1, DRIVER)
* 6 x 10 um at L=0.4 um: 0.17 to 0.35 mA, at the edge of saturation with the 0.22 V cold drop
XFEED1 cb1 mirror1 vcc1 vcc1 sg13_hv_pmos w=60u l=0.4u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u
* 3 x 10 um: 1:2 mirror input
XMIRROR1 mirror1 mirror1 vcc1 vcc1 sg13_hv_pmos w=30u l=0.4u ng=3 ad=7.2p as=7.2p pd=41.4u ps=41.4u
* Nx=3: 95 to 185 uA, so the mirror gate settles within 10 ns of wake
XCOPY1 mirror1 diode1 vss vss npn13G2 Nx=3
* 4 um: pulls the mirror gate to vcc1 within 2 ns at sleep
XRELEASE1 mirror1 en_h vcc1 vcc1 sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* STACK 1 REPLICA AND FOLLOWER
* Nx=1: same size as the follower, so cb1 lands one Vbe above emit1 on the PTAT node
XREPLICA1 cb1 cb1 emit1 vss npn13G2 Nx=1
* Nx=1: holds emit1 one Vbe below the PTAT node and absorbs the sink surplus
XFOLLOW1 vcc1 ptat1 emit1 vss npn13G2 Nx=1
* Nx=10: 0.32 to 0.61 mA, always above the feed
XSINK1 emit1 diode1 vss vss npn13G2 Nx=10

* STACK 1 PTAT CORE
* 1.4 kohm: PTAT drop below vcc1, CB Vce near 1.0 V, CE base-collector reverse biased at slow_hot
XPTAT1 vcc1 ptat1 vss rppd w=1u l=5.2u
* Nx=1: takes one Vbe off the Widlar collectors to keep their Vce below 1.3 V
XCASC1 ptat1 ptat1 casc1 vss npn13G2 Nx=1
* 4 x Nx=9: 36 emitters at about 2.5 uA each against the Nx=1 input diode
XWIDLAR1A casc1 peak1 degen1 vss npn13G2 Nx=9
XWIDLAR1B casc1 peak1 degen1 vss npn13G2 Nx=9
XWIDLAR1C casc1 peak1 degen1 vss npn13G2 Nx=9
XWIDLAR1D casc1 peak1 degen1 vss npn13G2 Nx=9
* 645 ohm: about two thermal voltages at the 65 to 130 uA PTAT current
XDEGEN1 degen1 vss vss rppd w=1u l=2.225u
* Nx=1: input diode at 31 to 60 uA
XDIODE1 peak1 diode1 vss vss npn13G2 Nx=1
* 437 ohm: peaking drop of about 0.8 thermal voltages, flattens the output against vcc1
XPEAK1 diode1 peak1 vss rppd w=1u l=1.42u
* 25.8 kohm: about 50 uA at 2.0 V
XINPUT1 core1 diode1 vss rppd w=0.5u l=49.938u
* 4 um: 60 to 115 mV drop, small against the 1.1 V across the input resistor
XSWITCH1 core1 dis_h vcc1 vcc1 sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 1 um: holds the core off in standby, carries no current
XCLAMP1 diode1 dis_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* STACK 1 KEEPER
* All rhigh, so the ratios and the PTAT drop track the enabled core across corners.
* 3.5 Mohm: 0.4 uA input
XKINPUT1 vcc1 kdiode1 vss rhigh w=0.5u l=58.542u b=19
* 65 kohm: peaking drop near one thermal voltage
XKPEAK1 kdiode1 kpeak1 vss rhigh w=0.5u l=21.877u
* Nx=1: input diode
XKDIODE1 kpeak1 kdiode1 vss vss npn13G2 Nx=1
* Nx=6 over 155 kohm: Widlar output of about 0.25 uA
XKWIDLAR1 kemit1 kpeak1 kdegen1 vss npn13G2 Nx=6
XKDEGEN1 kdegen1 vss vss rhigh w=0.5u l=52.318u
* Nx=1: keeps the keeper Widlar collector one Vbe below cb1
XKREPLICA1 cb1 cb1 kemit1 vss npn13G2 Nx=1
* 0.55 Mohm: matches the enabled PTAT drop
XKLOAD1 vcc1 cb1 vss rhigh w=0.5u l=23.07u b=7

* STACK 2 FEED (VCC2, OUTPUT)
* 24 x 10 um at L=0.4 um: 0.7 to 1.4 mA. The saturated output CB draws base current at its trough, and a
* weaker feed let cb2 sag 0.2 V at fast_cold, which raised the CB peak by as much.
XFEED2 cb2 mirror2 vcc2 vcc2 sg13_hv_pmos w=240u l=0.4u ng=24 ad=45.6p as=51.6p pd=249.2u ps=290.4u
* 3 x 10 um: 1:8 mirror input
XMIRROR2 mirror2 mirror2 vcc2 vcc2 sg13_hv_pmos w=30u l=0.4u ng=3 ad=7.2p as=7.2p pd=41.4u ps=41.4u
* Nx=3: fast mirror gate at wake
XCOPY2 mirror2 diode2 vss vss npn13G2 Nx=3
* 4 um: fast mirror release at sleep
XRELEASE2 mirror2 en2 vcc2 vcc2 sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* STACK 2 REPLICA AND FOLLOWER
* Nx=1: same size as the follower
XREPLICA2 cb2 cb2 emit2 vss npn13G2 Nx=1
* Nx=1: holds emit2 one Vbe below the PTAT node
XFOLLOW2 vcc2 ptat2 emit2 vss npn13G2 Nx=1
* 3 x Nx=10: 0.95 to 1.8 mA, always above the feed
XSINK2A emit2 diode2 vss vss npn13G2 Nx=10
XSINK2B emit2 diode2 vss vss npn13G2 Nx=10
XSINK2C emit2 diode2 vss vss npn13G2 Nx=10

* STACK 2 PTAT CORE
* 330 ohm: PTAT drop below vcc2, CB Vce 0.84 V at slow_hot and near 0.95 V at fast_cold, so the
* saturated peak at 3 dBm stays under 2.4 V; the CE keeps its base-collector junction reverse biased
XPTAT2 vcc2 ptat2 vss rppd w=1u l=1.0u
* Nx=1: Widlar collectors one Vbe down
XCASC2 ptat2 ptat2 casc2 vss npn13G2 Nx=1
* 4 x Nx=9: 36 emitters against the Nx=1 input diode
XWIDLAR2A casc2 peak2 degen2 vss npn13G2 Nx=9
XWIDLAR2B casc2 peak2 degen2 vss npn13G2 Nx=9
XWIDLAR2C casc2 peak2 degen2 vss npn13G2 Nx=9
XWIDLAR2D casc2 peak2 degen2 vss npn13G2 Nx=9
* 645 ohm: about two thermal voltages
XDEGEN2 degen2 vss vss rppd w=1u l=2.225u
* Nx=1: input diode
XDIODE2 peak2 diode2 vss vss npn13G2 Nx=1
* 437 ohm: peaking drop of about 0.8 thermal voltages
XPEAK2 diode2 peak2 vss rppd w=1u l=1.42u
* 25.8 kohm: about 50 uA at 2.0 V
XINPUT2 core2 diode2 vss rppd w=0.5u l=49.938u
* 4 um: same drop as stack 1
XSWITCH2 core2 dis2 vcc2 vcc2 sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 1 um: core clamp in standby
XCLAMP2 diode2 dis_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* STACK 2 KEEPER
* 3.5 Mohm: 0.4 uA input
XKINPUT2 vcc2 kdiode2 vss rhigh w=0.5u l=58.542u b=19
* 65 kohm: peaking drop near one thermal voltage
XKPEAK2 kdiode2 kpeak2 vss rhigh w=0.5u l=21.877u
* Nx=1: input diode
XKDIODE2 kpeak2 kdiode2 vss vss npn13G2 Nx=1
* Nx=6 over 155 kohm: about 0.25 uA
XKWIDLAR2 kemit2 kpeak2 kdegen2 vss npn13G2 Nx=6
XKDEGEN2 kdegen2 vss vss rhigh w=0.5u l=52.318u
* Nx=1: keeper Widlar collector one Vbe below cb2
XKREPLICA2 cb2 cb2 kemit2 vss npn13G2 Nx=1
* 0.13 Mohm: matches the enabled PTAT drop
XKLOAD2 vcc2 cb2 vss rhigh w=0.5u l=5.47u b=7

* VCC2 LEVEL SHIFTER
* vcc2 can sit 0.4 V above the VCC1 logic, so the stack-2 switch and release gates are
* driven from this latch (en2 and dis2 swing to vcc2). It draws no static current.
* 2 um NMOS against 0.5 um PMOS: pull-downs win with VCC1 at 1.8 V and vcc2 at 2.2 V
XSHIFTN1 dis2 en_h vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSHIFTN2 en2 dis_h vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSHIFTP1 dis2 en2 vcc2 vcc2 sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSHIFTP2 en2 dis2 vcc2 vcc2 sg13_hv_pmos w=0.5u l=0.4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* LATCH DEFAULT
* With VCC1 absent both inputs sit at 0 V and the latch alone could hold stack 2 enabled
* (249 uA from VCC2 at fast_hot). These two set standby from vcc2 whenever en_h is low.
* 0.5/2 um PMOS: only beats leakage, and stays off with en_h at VCC1 up to 0.4 V below vcc2
XDEFAULT1 dis2 en_h vcc2 vcc2 sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 0.5/1 um NMOS: en2 follows dis2 low, so neither node floats
XDEFAULT2 en2 dis2 vss vss sg13_hv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends cascode_bias
