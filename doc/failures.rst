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
   collector with 100 ohm and shunt the output-stage base with 5 ohm in
   series with 2 pF, which brings S21 to 19 dB.

A low de-Q resistor erased the inter-stage match
   With the driver's collector resistor at 50 ohm or less, the conjugate
   match of its output to the output stage's input (about 10 - j18 ohm)
   needed a series capacitor of several pF, so the network had become a
   wire (AC runs, ideal bias). We keep 100 ohm there, so the match has a
   367 fF series arm and a 125 pH shunt coil, and take the rest of the gain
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

rppd heads are not small at these widths
   A 5 ohm rppd drawn as 260 ohm per square came out at 12 ohm, because each
   head adds 35 ohm um divided by the width. The low-value resistors are
   now sized as 260 l / w + 70 / w ohm (w and l in um) and checked in an
   operating point.
