.subckt stage_output in bias cb out trap htap otap rfout feed vce_gnd byp_gnd sup_gnd vss

* INTER-STAGE NETWORK
XCis in bias cap_cmim w=37u l=37u                    $ 2 pF series arm: with the 180 pH shunt coil it gives the driver the conjugate of the CE bases

* CE ARRAY
XQce1 mid bias vce_gnd vss npn13G2 Nx=4     $ 10 x Nx=4: 26 mA at 0.65 mA per emitter, near peak fT
XQce2 mid bias vce_gnd vss npn13G2 Nx=4
XQce3 mid bias vce_gnd vss npn13G2 Nx=4
XQce4 mid bias vce_gnd vss npn13G2 Nx=4
XQce5 mid bias vce_gnd vss npn13G2 Nx=4
XQce6 mid bias vce_gnd vss npn13G2 Nx=4
XQce7 mid bias vce_gnd vss npn13G2 Nx=4
XQce8 mid bias vce_gnd vss npn13G2 Nx=4
XQce9 mid bias vce_gnd vss npn13G2 Nx=4
XQce10 mid bias vce_gnd vss npn13G2 Nx=4

* CB ARRAY WITH SPLIT BYPASS
XQcb1 out cb mid vss npn13G2 Nx=4          $ same units as the CE array
XQcb2 out cb mid vss npn13G2 Nx=4
XQcb3 out cb mid vss npn13G2 Nx=4
XQcb4 out cb mid vss npn13G2 Nx=4
XQcb5 out cb mid vss npn13G2 Nx=4
XQcb6 out cb mid vss npn13G2 Nx=4
XQcb7 out cb mid vss npn13G2 Nx=4
XQcb8 out cb mid vss npn13G2 Nx=4
XQcb9 out cb mid vss npn13G2 Nx=4
XQcb10 out cb mid vss npn13G2 Nx=4
* 0.26 pF per CB device, placed against it. With the 4 pH return the base stays capacitive up to
* 49 GHz, which keeps K above 1.5 at fast_cold with the loop doubled; 1 pF left it at 0.4.
XCcb1 cb byp_gnd cap_cmim w=13u l=13u
XCcb2 cb byp_gnd cap_cmim w=13u l=13u
XCcb3 cb byp_gnd cap_cmim w=13u l=13u
XCcb4 cb byp_gnd cap_cmim w=13u l=13u
XCcb5 cb byp_gnd cap_cmim w=13u l=13u
XCcb6 cb byp_gnd cap_cmim w=13u l=13u
XCcb7 cb byp_gnd cap_cmim w=13u l=13u
XCcb8 cb byp_gnd cap_cmim w=13u l=13u
XCcb9 cb byp_gnd cap_cmim w=13u l=13u
XCcb10 cb byp_gnd cap_cmim w=13u l=13u

* CB BASE RESERVOIR
* 3 x 5 pF behind 6 ohm: carries the base current that the saturated CB array draws at RF onset,
* before the bias loop settles (a 0.2 V sag of cb2 raised the fast_hot turn-on peak to 2.48 V),
* and the 6 ohm damps the CB base loop above the band. A 4 um wide one of about 50 ohm raised the 3 dBm
* turn-on peak at fast_hot by 46 mV on the schematic.
XCcbr1 cb cbr cap_cmim w=58u l=58u
XCcbr2 cb cbr cap_cmim w=58u l=58u
XCcbr3 cb cbr cap_cmim w=58u l=58u
XRcbr cbr byp_gnd vss rppd w=40u l=0.67u

* OUTPUT NETWORK
XCob out otap cap_cmim w=36u l=36u                   $ 2 pF DC block, nearly transparent at 24 GHz
XCop rfout byp_gnd cap_cmim w=8u l=8u                $ 100 fF shunt arm of the load-line match, returned on the CB caps' plane
XCtr trap byp_gnd cap_cmim w=4.88u l=4.88u           $ 37 fF with the 300 pH coil shorts 48 GHz and is -114 ohm at 24 GHz, so it takes little fundamental

* HARMONIC DAMPER
XCh htap hdamp cap_cmim w=9u l=9u                    $ 123 fF with the 20 pH tap coil: 51 ohm reactive at 24 GHz, under 15 ohm from 72 to 150 GHz
XRh hdamp byp_gnd vss rppd w=40u l=0.67u              $ 6 ohm: damps the trap coil against the collector capacitance above 60 GHz

* LOCAL BYPASS
* 5 pF at the collector coil's cold end, 1.3 ohm at 24 GHz, returned with the bank. On the CB caps' return
* it resonated in parallel with the bank near 24 GHz and the output at slow_hot fell from 8.4 to 5.7 dBm
* on the schematic.
XCloc feed sup_gnd cap_cmim w=58u l=58u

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
.ends stage_output
