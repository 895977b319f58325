.subckt stage_driver rfin bias cb out feed vce_gnd byp_gnd sup_gnd vss

* INPUT DC BLOCK
XCin rfin bias cap_cmim w=23u l=23u                  $ 0.8 pF DC block, 8 ohm at 24 GHz; it charges to Vbe at wake, so it is kept small

* CE ARRAY
XQce1 mid bias vce_gnd vss npn13G2 Nx=4             $ 2 x Nx=4: 4.6 mA at 0.58 mA per emitter; 3.5 mA left 6.4 dBm at slow_hot
XQce2 mid bias vce_gnd vss npn13G2 Nx=4

* CB ARRAY WITH SPLIT BYPASS
XQcb1 out cb mid vss npn13G2 Nx=4                   $ same units as the CE array
XQcb2 out cb mid vss npn13G2 Nx=4
XCcb1 cb cbret cap_cmim w=23.5u l=23.5u             $ 0.8 pF per CB device, placed against it for a short loop
XCcb2 cb cbret cap_cmim w=23.5u l=23.5u
* 4.1 ohm in series with the caps' return damps the CB base loop above the band. With 0.3 ohm there
* the extracted core oscillated near 180 GHz, with 0.6 ohm it did not; the base runs' own metal,
* 0.7 ohm cold to 1.2 ohm hot for the two units, is too little to rest on.
XRcb cbret byp_gnd vss rppd w=48u l=0.5u

* FEEDBACK
XRfb out fbk vss rsil w=2u l=34u                     $ 120 ohm shunt feedback sets the gain, input and output. rsil rises 3100 ppm/K,
*                                                       so the gain rises with heat: S21 spreads 1.7 dB over corners, not 5.8 dB.
XCfb fbk bias cap_cmim w=20u l=20u                   $ 0.6 pF DC block, under 11 ohm at 24 GHz

* SUPPLY BYPASS
XCf1 feed sup_gnd cap_cmim w=58u l=58u               $ 4 x 5 pF holds the feed at RF ground behind the bench's 0.5 nH
XCf2 feed sup_gnd cap_cmim w=58u l=58u
XCf3 feed sup_gnd cap_cmim w=58u l=58u
XCf4 feed sup_gnd cap_cmim w=58u l=58u

* FEED DAMPER
XCdp1 feed damp cap_cmim w=58u l=58u                 $ 8 x 5 pF, twice the bypass, so the damper takes the feed resonance
XCdp2 feed damp cap_cmim w=58u l=58u
XCdp3 feed damp cap_cmim w=58u l=58u
XCdp4 feed damp cap_cmim w=58u l=58u
XCdp5 feed damp cap_cmim w=58u l=58u
XCdp6 feed damp cap_cmim w=58u l=58u
XCdp7 feed damp cap_cmim w=58u l=58u
XCdp8 feed damp cap_cmim w=58u l=58u
XRdp damp sup_gnd vss rppd w=46u l=0.5u               $ 4.3 ohm, the damping optimum for 0.5 nH against 20 pF and 40 pF
.ends stage_driver
