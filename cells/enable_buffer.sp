.subckt enable_buffer en vddl vcc dis_h en_h kick_b vss

* INPUT BUFFER
* minimum sizes: light load behind the 100 ohm input
xinvn1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinvp1 enb en vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 2x: drives the one-shot and the level shifter gate
xinvn2 enl enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinvp2 enl enb vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ONE-SHOT
* 32 k rppd x 0.18 pF: kick_b holds the switches on for 5.4 ns (fast_cold) to 9.2 ns (slow_cold), past the
* driver's wake to 10% (1.7 to 3.7 ns, its CE base now 1.4 pF), and ends early enough that the output stack
* settles again before 20 ns. A 15.6 ns kick at the slow corners left a dip of 15% at 25 ns on the
* extracted core, as the switches opened behind the 3 kohm ballast. rppd spreads far less than rhigh.
xrdelay enl delay vss rppd w=0.5u l=20u b=2
xcdelay delay vss cap_cmim w=11u l=11u
* 2 um: empties the delay node within 2 ns of EN falling, so a short EN-low gap still ends with a full kick
xrearm delay enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* minimum size, it only senses the slow ramp
xinvn3 delayb delay vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinvp3 delayb delay vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 4 um pull-down: kick_b falls within 0.1 ns into the switch gates of both mirrors
xnandn1 kick_b enl nand vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u
xnandn2 nand delayb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u
* Weak 0.5/0.5 um pull-ups make kick_b rise over about 2 ns.
* The switches then open slowly enough for both ballast drops to return together.
xnandp1 kick_b enl vddl vddl sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xnandp2 kick_b delayb vddl vddl sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* LEVEL SHIFTER
* 100 k: 20 uA from vcc, only while enabled
xrpull vcc dis_h vss rhigh w=0.5u l=30.8u
* 6 um: dis_h falls in about 0.5 ns into both mirrors and the cascode feeds, and sits under 30 mV
xshift dis_h enl vss vss sg13_hv_nmos w=6u l=0.45u ng=2 ad=2.04p as=2.04p pd=13.36u ps=13.36u

* EN_H INVERTER
* 6 um PMOS: en_h rises in about 0.5 ns into the standing-current and cascode switches
xinvn4 en_h dis_h vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xinvp4 en_h dis_h vcc vcc sg13_hv_pmos w=6u l=0.4u ng=2 ad=2.04p as=2.04p pd=13.36u ps=13.36u

.ends enable_buffer
