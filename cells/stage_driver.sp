.subckt stage_driver rfin bias cb out feed vce_gnd byp_gnd sup_gnd vss

* INPUT DC BLOCK
XCin rfin bias cap_cmim w=40.1u l=40.1u              $ 2.42 pF, series part of the input match

* CE ARRAY
XQce1 mid bias vce_gnd vss npn13G2 Nx=4              $ 3 x Nx=4: 7 mA at 0.58 mA per emitter, near peak fT
XQce2 mid bias vce_gnd vss npn13G2 Nx=4
XQce3 mid bias vce_gnd vss npn13G2 Nx=4

* CB ARRAY WITH SPLIT BYPASS
XQcb1 out cb mid vss npn13G2 Nx=4                    $ same units as the CE array
XQcb2 out cb mid vss npn13G2 Nx=4
XQcb3 out cb mid vss npn13G2 Nx=4
XCcb1 cb byp_gnd cap_cmim w=33u l=33u                $ 1.6 pF per CB device, placed against it for a short loop
XCcb2 cb byp_gnd cap_cmim w=33u l=33u
XCcb3 cb byp_gnd cap_cmim w=33u l=33u

* COLLECTOR LOAD
XRdq out feed vss rppd w=2u l=0.5u                    $ 100 ohm across the coil: sets the driver's output resistance and gain

* SUPPLY BYPASS
XCf1 feed sup_gnd cap_cmim w=58u l=58u               $ 4 x 5 pF holds the feed at RF ground behind the bench's 0.5 nH
XCf2 feed sup_gnd cap_cmim w=58u l=58u
XCf3 feed sup_gnd cap_cmim w=58u l=58u
XCf4 feed sup_gnd cap_cmim w=58u l=58u

* FEED DAMPER
XCdp feed damp cap_cmim w=82u l=82u                   $ 10 pF, larger than the bypass so the damper takes the feed resonance
XRdp damp sup_gnd vss rppd w=40u l=0.5u               $ 5 ohm, near sqrt(0.5 nH / 20 pF) of the feed resonance
.ends stage_driver
