Design failures
===============

Each note gives what failed, why, and what the circuit now does about it. The
figures come from schematic runs at tt. Runs marked "ideal bias" were made
while the bias cells were still being written, with the CE bases fed from a
voltage source through the ballast and the CB bases from a source 0.28 V
below each stack supply. They were never part of a bench.

RF chain
--------

Two cascodes gave 44 dB
   The first chain, with conjugate matches everywhere and no loss on
   purpose, had an S21 of 44 dB at 24 GHz (AC run, ideal bias). Each
   npn13G2 cascode alone has a maximum stable gain near 37 dB at 24 GHz,
   because the current gain is still fT/f, about 11, at 0.65 mA per
   emitter. Resistive emitter degeneration of the driver took only 3 dB,
   and larger arrays change impedances, not gain. We now load the driver
   collector with 100 ohm and shunt the output-stage base with an rppd in
   series with 2 pF (5 ohm first, 7 ohm once the input was retuned), which
   brings S21 to 18 dB.

A low de-Q resistor erased the inter-stage match
   With the driver's collector resistor at 50 ohm or less, the conjugate
   match of its output to the output stage's input (about 10 - j18 ohm)
   needed a series capacitor of several pF, so the network had become a
   wire (AC runs, ideal bias). We keep 100 ohm there, so the match has a
   326 fF series arm and a 141 pH shunt coil, and take the rest of the gain
   at the output-stage base.

CB base loop inductance made the output negative
   With 10 pH between the output CB bases and ground, S22 rose above 0 dB
   from 28 to 60 GHz and K fell to -34 near 40 GHz (AC run, ideal bias).
   Inductance in a common-base device's base shows as a negative resistance
   at its collector, and a resistor in series with the bypass made it worse
   (S22 +1.5 dB with 5 ohm). The bypass is now one cap_cmim against each CB
   device, estimated at 4 pH for the output stack and 3 pH for the driver,
   where K stays above 100.

The bench supply feed rang at 1.6 GHz
   The bench's 0.5 nH feed against 20 pF of stage bypass made a resonance
   with a Q near 25, which showed as a 27.7 dB S21 peak at 1.6 GHz (AC run,
   ideal bias). Each stage cell now carries a 5 ohm rppd in series with
   10 pF across its feed, close to the resonance's characteristic
   impedance, and the peak is gone.

The output CB peaked at 2.96 V
   With a 32 ohm load line, 0 dBm drive pushed the output stack from 27 to
   37 mA and the CB collector-emitter voltage reached 2.96 V (25 ns
   transient, ideal bias). The stage is far into saturation, its current
   rises with drive, and the swing carried strong second and third
   harmonics: the waveform had narrow peaks where the device cut off. A
   series trap at 48 GHz alone left 2.75 V, because its 150 pH coil is
   inductive at 72 GHz. The trap is now 60 pH with 183 fF, which keeps the
   collector impedance low at both harmonics, and the load line is 20 ohm.
   The peak fell to 2.12 V with 11.9 dBm out.

The real bias cells detuned the input match
   With the ideal bias the input match held S11 at -17.3 dB over 23 to
   25 GHz. With the first real bias mirror it fell to -10.2 dB, and with a
   later revision of it to -9.7 dB (sparam bench, tt): the ballast and the
   speed-up switch load the driver's CE base, and the driver ran at lower
   current than the stand-in gave. The degeneration coil went from 40 to
   60 pH, with the input coil and cap retuned, and the output-stage shunt
   from 5 to 7 ohm to win back the gain. S11 is now -16.1 dB at tt and
   -11.5 dB at slow_hot (sign-off run).

rppd heads are not small at these widths
   A 5 ohm rppd drawn as 260 ohm per square came out at 12 ohm, because each
   head adds 35 ohm um divided by the width. The low-value resistors are
   now sized as 260 l / w + 70 / w ohm (w and l in um) and checked in an
   operating point.

Second revision of the RF chain
-------------------------------

These notes come from the sparam, interstage, zcol and pout benches on the
schematic, run with ``signoff sim ... --samples 0`` at the corner named, on
working copies of the cells while the second revision was tuned.

Without its de-Q resistor the driver could not be conjugate matched
   Removing the 100 ohm collector resistor and the 7 ohm base shunt left a
   bare cascode whose output conductance was slightly negative (a parallel
   -6.4 kohm at tt), so no lossless network gives a conjugate match and S21
   rose to 24.8 dB even mismatched by 7.7 dB. A shunt-feedback rppd from the
   driver's collector to its base (through a 0.6 pF block) now gives the
   driver a positive output resistance near 20 to 50 ohm, sets its gain and
   matches its input to 50 ohm without a large input coil.

A feedback driver made the input negative at 1.1 GHz
   With the feedback in place, the old feed damper (10 pF and 5 ohm against
   20 pF of bypass, a 24 ohm impedance peak) let S11 rise above 0 dB at
   1.1 GHz (K = -460, tt). Each feed damper is now 40 pF, twice the bypass,
   with 4.3 ohm, the damping optimum for the bench's 0.5 nH, which leaves a
   6.4 ohm peak and S21 under 1.5 dB below 5 GHz.

A plain RC harmonic damper cost a decibel of output
   220 fF with 15 ohm across the output collector brought its impedance from
   186 ohm near 97 GHz to 17 ohm, but took a quarter of the fundamental
   current and, with the Q of 15 tank coil, left the network 72% efficient.
   The damper is now a series branch of 20 pH, 123 fF and 6 ohm, reactive at
   24 GHz and resistive above 60 GHz.

A stiffer cb2 feed without a larger sink broke the cascode bias
   The saturated output CB draws base current at its trough. At fast_cold the
   average pulled cb2 down by 0.2 V and the CB DC Vce rose from 1.02 to
   1.16 V under drive. Tripling the PMOS feed alone left the feed above the
   sink, so the follower turned off and cb2 floated. The feed is now doubled
   and the sink raised by half, so the sink stays above the feed.

A doubled CB loop made the output stage unstable
   With the output CB caps at 1 pF each, doubling their 4 pH return dropped K
   to 0.40 at fast_cold near 29 GHz. Inductance in a CB base shows as a
   negative resistance at the collector above the base network's series
   resonance. The caps are now 0.26 pF each, so the base network stays
   capacitive up to 49 GHz, and the output degeneration coil is 30 pH. K is
   then above 1.5 with the loop doubled.

The output stack self-biased to 44 mA under drive
   With a 1 kohm ballast the rectified base current barely moved the CE base,
   so at tt the output stack rose from 27 to 44 mA at 0 dBm and the driver
   from 3.5 to 8 mA, 111 mW against the 90 mW row. Rb is now 120 k / ratio
   (3 kohm for the output stage, 20 kohm for the driver), with N x Rb raised
   alike so the mirror still ignores beta.

The gain spread 5.8 dB over the corners
   With an rppd feedback resistor S21 ran from 17.5 dB (slow_hot) to 23.2 dB
   (fast_cold), so a driver sized for power at slow_hot overdrove the fast
   corners. The feedback resistor is now an rsil, whose 3100 ppm/K lifts the
   gain with heat, and the spread is 1.6 dB (18.4 dB at slow_hot to 20.0 dB
   at tt and fast_hot).

The output stage peaked at 2.48 V at turn-on at fast_hot
   As RF arrives, the output stack's current surges before its base settles,
   and the saturated CB's base current pulled cb2 down through the small
   per-device caps. A 15 pF reservoir behind 6 ohm on cb2 now carries that
   charge, and the turn-on peak is 2.33 V (pout, fast_hot).

The drawn core
--------------

These notes come from the benches on the extracted core (``signoff sim
signoff/romvane.toml BENCH --corner CORNER --samples 0``) while the core was
drawn and the coils outside it were retuned.

A bypass bank fed at one end starved the output tank
   Estimating the supply-bypass return as the whole 237 um bank fed at its
   pin (40 pH) dropped the output collector's load from 25 to 11.5 ohm at tt,
   because the tank coil returns through that loop. At 24 GHz the current
   flows in the caps nearest the pins, so the loops are now 20 pH, and the
   doubled-loop crossing covers the rest. The tank coil went from 72 to
   46 pH and the input coil and the inter-stage shunt coil were retuned on
   the extracted core.

The kick's end left a dip behind a 3 kohm ballast
   With the 15.6 ns one-shot at the slow corners, the kick switches opened
   close to the 20 ns reading, and the output stack dipped 15% at 25 ns on
   the extracted core (wake 21.8 ns, gap error 14.9% at slow_hot), recovering
   through Rb C. The input DC block went from 2.42 to 0.8 pF, which halves the
   charge the driver's base needs at wake, and the one-shot's cap was halved,
   so the kick ends by 14 ns. The output stack now wakes within 16 ns.

The smaller input block cost 0.7 dB at slow_hot
   With the 0.8 pF block and a six-emitter driver the output at slow_hot fell
   to 6.4 dBm on the extracted core. The driver now has eight emitters
   (4.6 mA), and 40 pH of output degeneration takes back the drive at the fast
   corners: 7.46 dBm settled at slow_hot, 2.27 V peak at fast_cold and
   88.2 mW under drive at tt (sign-off run, extracted).

Inner nets could not be probed through romvane_pa
   signoff maps a probe such as v(x1.x2.n) to the extracted name only where
   the deck instantiates the listed cell itself, so the pout bench's probes
   through romvane_pa found no vector. The outside network is now a
   subcircuit of its own, and the pout deck instantiates the core and that
   network side by side.

The model and the sequencer
---------------------------

These notes come from the model, envelope, sequencer, flow and cosim benches
(``signoff sim signoff/romvane.toml BENCH --corner CORNER --samples 0``, on
the extracted core where the bench simulates the amplifier).

Ideal DC feeds put 0.2 dB on the model's gain
   The first block decks held every node of a stage at its nominal level
   (the supply or ground) through 1 H, and the model read 0.15 to 0.24 dB
   above the transistors at every corner. The coils' series resistors drop
   10 to 13 mV in the whole amplifier, and 10 mV on the output emitters moves
   the stack current. Every node is now held at its level from the whole
   amplifier's operating point, and the error fell to 0.11 dB at tt.

Ten S-parameter ports took 7.5 minutes
   ngspice's .sp analysis on the output stage's ten ports took about 10 s a
   frequency, where two ports took under a second for the whole sweep. The
   block decks now drive one node at a time with 1 V AC from its DC source
   and read every source's current, one AC run a column of the admittance
   matrix. Both stages take about 10 s.

The co-simulated pulse took 12 minutes at a 1 ps step
   The sequencer opens its first window 8 cycles after reset, so the
   amplifier waits 45 ns for EN. With the carrier off until the pulse, the
   run now steps up to 50 ps and an idle pulse source holds the step to 1 ps
   from 2.6 ns ahead of the pulse. The run takes 6 minutes and reads the
   same 11.08 dBm.

model_envelope: the wake under drive has a dip no two-time-constant envelope follows
   The model takes the settled amplitude of its wake from the Rapp curve at
   the wake's drive, so the fit cannot choose its final value. At tt the
   transistors' output reaches 10.6 dBm 3 ns after EN, falls to 6.5 dBm at
   EN + 9 ns when the one-shot releases the ballasts under drive, and climbs
   back to 9.8 dBm by EN + 20 ns. The driver's base is pumped down by its
   rectified base current and recovers through its 20 kohm ballast over tens
   of ns, so the bias remembers the drive, and no ramp is quasi-static. All
   figures are from the envelope bench on the extracted core.

   1. Rising ramp from -20 to +6 dBm over 6 ns, settled value from the Rapp
      curve: 4.48 dB at tt, 3.48 to 4.83 dB over the five corners. The Rapp
      curve reads 12.6 dBm at 0 dBm where the output held for 45 ns reads
      10.1 dBm.
   2. Rising ramp over 30 ns: 4.16 dB at tt. The ramp reads 0.5 dB lower,
      still 2 dB above the held output.
   3. Falling ramp over 30 ns: the Rapp fit does not converge, because the
      output at -20 dBm is 3.5 dB below the rising ramp's.
   4. The transistors' own settled value put in, for diagnosis only: 3.1 dB
      at tt. A monotonic envelope cannot follow the plateau and the dip.

   The row stays on the pending list with 4.83 dB at slow_cold. Meeting it
   needs a wake without the dip under drive, a circuit change to the
   one-shot and the driver's ballast, or a model form with the kick's end in
   it.

Third revision: margin, the wake under drive and the RF layout
----------------------------------------------------------------

These notes come from ``signoff sim signoff/romvane.toml BENCH --corner C
--samples 0`` on copies of the tree that differ from it by the one change
named, on the schematic (``--schematic``) or on the extracted core as said.

The trap and the damper carried as much 24 GHz current as the collector
   The 60 pH and 183 fF trap is -27 ohm at 24 GHz and the 123 fF damper
   -51 ohm, so the collector coil carried their current too. The zcol bench
   now prints the output network's loss from the collector to RFOUT at
   24 GHz (network_loss_db): 1.58 dB at slow_hot on the schematic of the
   previous revision. Attempts, all with a trap of higher inductance and a
   smaller cap:

   1. Trap 250 pH and 44 fF, damper 40 pH, 99 fF and 10 ohm: 1.41 dB and
      8.36 dBm at slow_hot, but 34.9 ohm at the collector near 124 GHz at
      fast_cold, over the 30 ohm of collector_harmonics.
   2. Trap 400 pH and 27.5 fF with a 30 pH, 80 fF damper: 1.16 dB, but
      34.4 ohm at 60 GHz at fast_cold, where the trap turns inductive just
      above its zero and resonates with the collector.
   3. A resistor of 4.3 or 6 ohm in series with the trap: 1.19 dB, 33.5 ohm
      at 60 GHz. A damper tuned to 60 or 70 GHz with 120 or 200 pH made peaks
      of 50 to 127 ohm near 80 to 95 GHz instead.

   The trap is now 300 pH with 37 fF and the damper stays at 20 pH, 123 fF
   and 6 ohm: 1.39 dB at slow_hot and 24.6 ohm at fast_cold on the schematic,
   and 8.33 dBm at slow_hot against 7.57 dBm before. The 0.9 dB target is
   not met: a damper broad enough to hold 60 to 150 GHz under 30 ohm has a
   capacitive admittance at 24 GHz that the collector coil must carry.

A local bypass on the CB caps' return resonated with the bank
   A 5 pF cap at the collector coil's cold end, returned on vb2, stood in
   parallel with the supply bank returned on vs2. Once the bank's loop came
   down to 5 pH the bank was inductive at 24 GHz and the two resonated in
   parallel near the carrier: 5.72 dBm at slow_hot on the schematic, 1.28 dBm
   on the extracted core. Returned with the bank on vs2 it gives 8.45 dBm on
   the schematic.

The redrawn core needed the coils retuned
   The wider arrays and straps put more capacitance on the collector bus and
   the CE bases (out2 105 fF and bias2 150 fF against 67 and 85 fF before,
   counting coupling). With the coils of the schematic the extracted output
   at slow_hot was 6.47 dBm. The collector coil came down from 150 to 80 pH
   and the driver's shunt coil from 290 to 180 pH (inter-stage mismatch at
   slow_hot from 1.86 to about 0.67 dB, 1.6 dB at fast_cold); the extracted
   output at slow_hot is then 7.54 dBm. A series coil of 130 to 210 pH moved
   it by at most 0.1 dB.

8.0 dBm at the worst corner is not reached
   The target of 8.0 dBm at every corner on the extracted core is met on the
   schematic (8.33 dBm at slow_hot) but not on the redrawn core (7.54 dBm),
   after the output network change, the local bypass, the retuned inter-stage
   match and the lower emitter loop (loop_e2 from 21 to 6 pH). The
   inter-stage load line (a higher feedback resistor in the driver) and the
   cascode split were not changed in this revision.

A slower kick release deepened the dip
   With the one-shot's pull-ups at 0.5/2 and 0.5/4 um the tt dip under drive
   was 2.27 and 1.37 dB (1.03 dB before) and the output within 1 dB only after
   13.6 and 16.6 ns, on the schematic. The stacks stay unballasted under
   drive for longer, so they pump up more.

The kick ballast traded the dip for an overshoot
   With the output mirror's switches reaching the CE bases through Rb/3 (and
   the reference through N Rb/3), the bases kept a ballast under drive while
   the kick lasted. On the schematic the dip fell to 0.04 dB or less at tt,
   slow_cold, fast_cold and fast_hot (1.03, 0.90, 2.57 and 2.02 dB before),
   but the output overshoots by about 2.5 dB at tt and is within 1 dB of
   settled only 11.9 ns (tt), 11.8 ns (slow_cold) and 10.4 ns (fast_hot) after
   EN. The driver is pumped to 14.9 mA during the kick and recovers through
   its 15 kohm ballast. Ballasting the driver during the kick without slowing
   its undriven wake is the next step.

   On the extracted core the same change slowed the bias-loop bench to
   597 s at tt and past its 30 minute limit at fast_cold (the clean-clone CI
   run at commit 5d70b53), and the driver's wake at slow_hot read 21.8 ns.
   The kick ballast was taken out again; without it the driver's wake at
   slow_hot reads 18.8 ns on the extracted core.

The pulse droops 2.3 to 2.8 dB
   With EN 25 ns ahead of a 50 ns burst the first 50 cycles read 12.7 dBm and
   the last 9.9 dBm at tt on the schematic. No change to the kick reaches it,
   because the kick has ended before the carrier arrives. The stacks start
   at 48 and 17 mA and fall over 10 to 20 ns, which needs a faster base
   response under drive.

Stability above the band
------------------------

These notes come from the stability and kick benches (``signoff sim
signoff/romvane.toml stability|kick --corner C --samples 0``) on the extracted
core, on copies of the tree that differ from it by the one change named.

The extracted core oscillated near 180 GHz
   With EN high and no carrier, a 2 fC kick into drv_out left a ring of 252
   to 395 mV peak to peak 3 ns later at tt, slow_cold, fast_cold and fast_hot,
   and mu from 1 to 300 GHz fell to -0.99 at tt (0.67 at fast_cold) near 180
   GHz. The schematic core rang 1.3e-5 mV at tt. The driver's CB bases
   returned through 1.6 pF and the 6 pH vb1 loop with no resistance in the
   view, so above 50 GHz the base was inductive and the driver's collector
   showed a negative resistance; the drawn capacitance at drv_out and the
   14 pH line to st2_in closed the loop. The rows stopped at 60 GHz, the
   crossings at 120 GHz, and every transient with EN high either carried the
   carrier from the start or took steps too long to resolve 180 GHz. Since
   the fix below, the bias-loop bench, which had crawled on the redrawn core,
   finishes in a few minutes at every corner.

   With resistance alone in the vb1 return, 0.3 ohm left mu at -0.92
   (fast_cold) and -0.93 (fast_hot), and 0.6 ohm held it above 1 at tt,
   slow_cold, fast_cold and fast_hot. The base runs' own metal is 1.2 ohm
   for the two units at 125 C and about 0.7 ohm at -40 C, too near that edge.
   The driver's CB caps now return through a drawn 4.1 ohm rppd (XRcb), and
   the view carries the base runs as r_vb1 and r_vb2. mu then stays above 1
   at every corner, lowest at the 300 GHz end of the sweep (1.006 at
   fast_cold), also with r_vb1 at 0, loop_b1 at 0 or 20 pH, or l_line at
   28 pH, and the kicked ring is 3.5e-5 mV or less.

The output base runs in the vb2 return cost 0.27 dB in the view
   With r_vb2 (0.24 ohm) in the vb2 return, pout at slow_hot on the
   extracted core fell from 7.60 to 7.35 dBm and main from 7.33 to 7.06 dBm;
   r_vb1 and XRcb moved neither. On the schematic the same 0.24 ohm in the
   return gave 7.03 dBm, ten 2.4 ohm resistors at the CB bases 7.18 dBm,
   and neither 7.17 dBm. Moving the trap's, the damper's, the shunt cap's or
   the reservoir's return alone to ground did not bring it back (6.98 to
   7.02 dBm), so the loss comes from the base node meeting the cascode bias
   without the run in between. The view keeps r_vb2 in the return, where it
   errs low.

Targets of the plan that are not met
------------------------------------

These are targets, not locked rows. Each was tried as recorded in the notes
above; the rows themselves are met on the extracted core.

S21 of 14 to 17 dB at tt
   1. rppd feedback of 80 ohm: 17.1 dB at tt, but 10.4 dB at slow_hot and
      5.4 dBm out there.
   2. rsil feedback of 120 ohm with the 3 kohm ballast: 20.0 dB at tt,
      7.8 dBm at slow_hot on the schematic.
   3. Output degeneration raised from 24 to 40 pH: 20.0 dB at tt, 18.3 dB at
      fast_cold on the extracted core. Lower gain lost the 7 dBm at slow_hot,
      so the gain is set by the output power there.

8.3 dBm settled at the worst corner
   1. Output stack at 30 mA (IREF2 0.75 mA): 7.9 dBm at slow_hot, but 90.5 mW
      under drive at tt.
   2. Tank and load line recentred on slow_hot: 21.9 to 24 ohm, 7.8 dBm.
   3. Driver of eight emitters: 7.46 dBm at slow_hot (extracted). The output
      network with Q 15 coils is about 72% efficient, and the CB has 0.84 V
      of DC Vce at slow_hot, which bounds the class-A swing.

Wake to 3% within 15 ns
   The output stack reaches 10% within 16 ns at the slow corners on the
   extracted core (kick and ballast as above). The 3% budget was not reached;
   the main row at slow_hot reads 7.36 dBm.

Bias mirror and enable buffer
-----------------------------

These notes come from block benches of the mirror with real CE arrays as its
load, at tt and the four corners, run outside the project's benches.

A collector resistor made the reference ring
   A 1.17 kohm resistor in the reference collector matched its temperature
   rise to a CE unit's, but its gain of about 29 put some 30 fF of Miller
   capacitance on the reference base, and 5% IREF steps overshot by 44 to
   80%. A diode-connected Nx=10 npn13G2 now takes the same 0.78 V with no
   gain, and the helper loop needs no compensation capacitor.

Compensation capacitors moved the problem
   24 to 96 fF across ratio x Rb traded a 12 to 22% overshoot during the
   kick for a 4 ns undershoot after it, and 200 fF on iref moved the loop's
   ringing into the CE base bandwidth (11 to 14%). Both were removed once the
   reference and CE-base branches became scaled copies of each other.

The follower emitter rose above the LV rating at wake
   IREF arrives before dis_h releases, so the reference turned on late and
   the follower emitter reached 1.38 to 1.41 V, above the 1.32 V rating of
   the LV switches on it. A 300 ohm rppd in the follower collector limits the
   charging current and keeps the emitter at or below 1.04 V. 550 ohm
   saturated the follower instead.

A 3 ns kick was too short for the real CE base networks
   The stage cells put 2.4 to 2.7 pF on each CE base node, not the 0.3 pF
   first assumed, so the driver was still 20 to 30% low when the kick ended.
   The one-shot now holds the switches about 4.5 ns at tt (3 to 8 ns over
   corners), with twice the switch fingers. Four times the fingers gave
   spikes of more than 100% for about 100 ps.

Rb cost the driver 0.48 dB
   With 1 kohm in both mirrors the driver's CE base lost 0.48 dB of S21, and
   a 4 um wide Rb leaked RF through its body capacitance. Rb is now
   40 kohm / ratio (3.3 kohm for the driver) at 2 um width, and both stages
   together lose 0.22 dB.

The following notes come from the project's benches on the schematic, with
the driver's mirror at ratio 6.

The rhigh one-shot ended before the driver's CE base was charged
   The driver's CE base carries about 3 pF (the input cap, the feedback cap
   and the array) behind 6.7 kohm, and the kick switch charges it at its
   saturation current, so it needs 3.8 ns of kick at fast_cold, 4.7 ns at
   fast_hot and 8.6 ns at slow_hot. The rhigh one-shot gave only 3.8 ns at
   fast_hot and 7.1 ns at slow_hot, because rhigh falls with heat and spans
   1020 to 1700 ohm per square over corners. The driver then took 12.9 ns
   (fast_hot) and 16.5 ns (slow_hot) to come within 10% (wake bench). The
   one-shot is now 32 kohm of rppd on 0.36 pF, which gives 9.3 ns at
   fast_cold to 15.6 ns at the slow corners, and the driver wakes in 3.6 ns
   (fast_hot) and 6.8 ns (slow_hot).

A short EN-low gap brought EN back with no kick
   The delay node discharged through the same resistor as it charged, so
   5 ns of EN low left it at 0.52 V of 1.08 V at slow_cold, at the inverter
   threshold, and the next rise gave no kick while dis_h had already pulled
   the CE bases down. The driver was still 14.5% low 20 ns after EN returned
   (wake bench, slow_cold, 5 ns gap). A 2 um NMOS now empties the delay
   node within 1.2 ns of EN falling, and the worst gap error is 2.8%
   (fast_cold).

Wider kick switches pulled the follower emitter below ground
   Twice the switch fingers would have halved the driver's need, but kick_b
   falling couples through the switch gates into the follower emitter, which
   floats until the follower turns on. It reached -0.44 V at fast_hot and
   the run stopped with "timestep too small" (wake bench, driver at
   ratio 5). A slower kick_b edge let the rising emitter lift kick_b to
   1.9 V and the emitter to 1.56 V, above the LV rating. The switches keep
   their size and the kick is longer instead.

The VCC2 latch held stack 2 on with VCC1 absent
   With VCC1 at 0 V both inputs of the VCC2 level-shifter latch sit at
   0 V, and the cross-coupled PMOS pair keeps whatever state the VCC2 ramp
   leaves. A 1 us ramp left it enabled and VCC2 drew 384 uA (powerup bench,
   fast_hot). A weak PMOS gated by en_h now pulls dis2 to VCC2 whenever en_h
   is low, and an NMOS gated by dis2 holds en2 low, so VCC2 draws 2.19 uA.
   With EN high the two add 5.6 nA at fast_hot with VCC2 0.4 V above VCC1
   (pdc bench) and nothing measurable with the supplies equal.

Tank ringing read as bias-loop overshoot
   The output collector tank rings near 22 GHz while the stack wakes, and
   the kick runs with and without the reference step carry that ringing
   about 10 ps apart. Their difference showed a 0.4 mA spike at 7.4 ns,
   which read as 19.5% overshoot at tt (biasloop bench) against 1.0% for the
   loop itself. The measurement now takes two passes of a 50 ps moving mean
   of each current first, which leaves ringing at a few GHz nearly whole.

The trapezoidal rule biased the VDDL standby current
   VDDL has no series impedance in the benches, and the trapezoidal rule
   left an alternating current of 1.2 uA in its source after EN fell. Its
   mean over the read window came out at -2 nA at tt and failed the sign
   check (standby bench). The standby and powerup decks now use Gear
   integration, which reads 0.6 nA.

Cascode bias
------------

These notes come from block benches of cascode_bias loaded with the CB
arrays, at the five corners and with VCC1 and VCC2 0.4 V apart.

A resistor feed through a PMOS switch moved with the corner
   The HV PMOS switch in series with a resistive feed dropped 50 to 100 mV
   that changed with the MOS corner, and a switch large enough to hide it
   leaked into the keeper. The drop is now made in a separate core of
   65 to 130 uA and copied to cb through a follower and a replica, so the
   feed PMOS only sets a current.

An NMOS switch at the diode node starved the core
   With its source near 0.8 V it lacked gate drive, dropped 0.65 V at
   slow_cold and left a CB Vce of 1.063 V. The switch is now a PMOS at the top
   of the input resistor, with an NMOS clamp for standby.

The peaking source moved 60 mV with supply at hot
   Without degeneration its current moved 13 to 15% with supply at 125 C.
   Widlar degeneration of about two thermal voltages (36 emitters over
   645 ohm) fixed it, and a diode-connected npn in series keeps the Widlar
   collectors below the model's 1.6 V.

A slow mirror pulled cb down at wake
   The sink came up before the feed, so the replica pulled 130 mV out of cb2.
   A three times stronger mirror input holds the cell's own disturbance of
   cb to 27 mV.

The CB Vce cannot be held at exactly 1.15 V
   The CB device's own Vbe moves 11 to 14 mV between the HBT corners, the
   sum of Vbe and the PTAT drop is flat near 1.10 V rather than 1.15 V, and
   base current sags cb2 by up to 34 mV at slow_hot. The cell holds
   1.111 to 1.190 V over every corner and supply split. A constant offset
   would need a trimmed bandgap or a reference-current input.

Planted faults
--------------

Halving the reference moved main_typ by only 1 dB
   With the mirror reference drawn with two emitter units, both stacks sit
   at half their quiescent current, yet the pulse bench still read 11.3 dBm
   at tt against 12.4 dBm without the fault (10.8 dBm with the final mirror
   in the sign-off run), and S21 fell only from 18.0 to
   15.7 dB. At 0 dBm the output stage runs about 6 dB into compression and
   self-biases: VCC2 draws 37.2 mA at 0 dBm against 27.0 mA at -12 dBm (pae
   bench, tt), so the swing is not set by the quiescent current. The fault is caught by the row main at slow_hot, where it reads
   6.35 dBm against 7.61 dBm without it (pulse bench, schematic).
