Romvane 24 GHz power amplifier macro
====================================

Romvane is a two-stage class-A power amplifier macro on IHP SG13G2 for the
transmit path of a pulsed short-range automotive radar. It delivers at least
7 dBm into 50 ohm for 0 dBm of drive at 24 GHz, at every corner, and its bias
wakes within 20 ns of EN rising, so the amplifier can sleep between radar
pulses. Both stages are npn13G2 cascodes, a common-emitter (CE) array under a
common-base (CB) array, each on its own 2.0 V supply. A conjugate match joins
them with no 50 ohm node in between. A small digital sequencer raises EN
ahead of every transmit pulse.

The core (both stacks, their bias, the enable logic and every cap_cmim and
rppd of the matching networks) is drawn as one cell of 534 x 404 um and passes
the kit's DRC and LVS. The lumped lines (coils with a Q of 15 at 24 GHz) and
the ground and bypass loops lie outside the drawn core. Every figure below
names its view: the extracted core (the drawn core's extracted netlist with
the lumped network around it), the schematic (the same cells before layout),
or the model (the Python model of the amplifier).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Kind
     - Nominal
     - Notes
   * - RFIN
     - RF input
     - 50 ohm
     - DC-blocked on the macro (0.8 pF)
   * - RFOUT
     - RF output
     - 50 ohm
     - DC-blocked on the macro (2 pF)
   * - VCC1
     - supply
     - 2.0 V (1.8 to 2.2 V)
     - driver stack, its cascode bias, both bias mirrors, enable buffer
   * - VCC2
     - supply
     - 2.0 V (1.8 to 2.2 V)
     - output stack and its cascode bias
   * - VDDL
     - supply
     - 1.2 V (1.08 to 1.32 V)
     - enable logic
   * - EN
     - logic input
     - VDDL CMOS
     - high turns the amplifier on
   * - IREF1
     - current input
     - 0.58 mA, sunk
     - driver mirror reference, pin at two Vbe
   * - IREF2
     - current input
     - 0.65 mA, sunk
     - output mirror reference, pin at two Vbe
   * - VSS
     - ground
     -
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
     - Notes
   * - VCC1, VCC2
     - 1.8 to 2.2 V
     - independent of each other
   * - VDDL
     - 1.08 to 1.32 V
     -
   * - Junction temperature
     - -40 to 125 C
     -
   * - Reference generator rail (vgen)
     - 3.0 to 3.6 V
     - off the macro; IREF sits above VCC1 at slow_cold
   * - IREF1, IREF2
     - 0.58 and 0.65 mA, at most 1.3% low
     - main at slow_hot holds by 0.06 dB
   * - Carrier
     - 24 GHz
     - the rows hold S11 from 23 to 25 GHz
   * - Drive
     - 0 dBm nominal
     - 3 dBm is the tested overdrive
   * - Source and load
     - 50 ohm
     -
   * - Supply feed
     - 0.5 nH and 0.2 ohm
     - the macro holds its own RF ground behind it
   * - EN low after power-up
     - at least 16 us
     - the keepers charge the cascode bases (Only the CE bases switch)

The reference currents come from a generator on the chip's 3.3 V rail that
the system switches with the same EN. With EN low nothing flows into IREF1 or
IREF2, and the standby current counts VCC1, VCC2 and VDDL.

The main row at slow_hot holds only with the reference currents close to
their named values. One run of the pulse deck on the extracted core at
slow_hot, at commit 7858631, scaled both generator currents down together in
six steps, with a 0 V source in each pin's line to read what arrived. With the
benches' generator as it stands, IREF1 arrived 0.48% and IREF2 0.74% low, and
main read 7.063 dBm, 0.06 dB over its limit. Main then fell by about 0.08 dB
for each percent: 7.027 dBm with IREF1 0.97% and IREF2 1.22% low, 6.989 dBm
with 1.46% and 1.71% low, and 6.834 dBm with 3.42% and 3.64% low. Main
crosses 7 dBm between 7.027 and 6.989 dBm, at about 1.3% and 1.6% low, hence
the limit of 1.3% on both. A generator that delivers the currents a few
percent low at 125 C fails the row.

The five corners are tt (typical, 2.0 V, 1.2 V, 27 C), slow_cold and
slow_hot (ss devices, worst-case passives and HBTs, 1.8 V, 1.08 V, -40 and
125 C) and fast_cold and fast_hot (ff devices, best-case passives and HBTs,
2.2 V, 1.32 V, -40 and 125 C). The mismatch run draws 12 fixed seeds at tt.

Results
-------

Every figure in this section comes from one run, ``signoff run
signoff/romvane.toml`` as ``make test`` runs it in CI, on a clean clone at
commit 0352bc4, on the extracted core (the drawn core's extracted netlist
with the lumped network around it), unless a figure names another run. The
tables were printed by ``doc/results.py --datasheet`` from that run's
records. The model rows compare the model with the extracted core at each
corner.

Each row at each corner:

.. list-table::
   :header-rows: 1

   * - Row
     - Quantity
     - Unit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
   * - main
     - pulse output, 20 ns after EN
     - dBm
     - 9.503
     - 8.286
     - 7.064
     - 12.1
     - 10.94
   * - pout_corners
     - settled output, 0 dBm drive
     - dBm
     - 9.793
     - 9.251
     - 7.345
     - 12.61
     - 11.13
   * - s21_corners
     - S21 at 24 GHz
     - dB
     - 20.15
     - 19.47
     - 18.17
     - 19.24
     - 20.18
   * - s11
     - highest S11, 23 to 25 GHz
     - dB
     - -14.98
     - -16.27
     - -6.912
     - -8.728
     - -13.2
   * - rollett_k
     - lowest K, 1 to 60 GHz
     - 
     - 4.719
     - 5.199
     - 7.276
     - 3.472
     - 4.513
   * - delta
     - highest abs(delta), 1 to 60 GHz
     - 
     - 0.8787
     - 0.8655
     - 0.8369
     - 0.9111
     - 0.8914
   * - vce_peak_corners
     - peak Vce of any HBT
     - V
     - 1.853
     - 1.66
     - 1.467
     - 2.076
     - 2.137
   * - collector_harmonics
     - output collector, 60 to 150 GHz
     - ohm
     - 10.63
     - 10.22
     - 9.572
     - 13.02
     - 12.61
   * - s21_out_of_band
     - S21 outside 20 to 28 GHz less in-band
     - dB
     - -1.955
     - -2.462
     - -1.336
     - 0.2391
     - -1.544
   * - mu_300ghz
     - lowest mu, 1 to 300 GHz
     - 
     - 1.007
     - 1.007
     - 1.008
     - 1.006
     - 1.006
   * - kick_ring
     - ring 3 ns after a 2 fC kick
     - mV
     - 1.411e-05
     - 6.728e-06
     - 1.299e-05
     - 1.635e-05
     - 3.479e-05
   * - wake_corners
     - output stack wake to 10%
     - ns
     - 12.96
     - 17.21
     - 16.65
     - 3.03
     - 10.62
   * - wake_driver
     - driver wake to 10%
     - ns
     - 2.818
     - 3.558
     - 18.79
     - 1.957
     - 2.339
   * - wake_gap
     - error 20 ns after a 5 or 10 ns gap
     - %
     - 4.856
     - 8.339
     - 8.858
     - 2.335
     - 2.869
   * - bias_loop
     - bias-loop overshoot
     - %
     - 0.3926
     - 10.78
     - 7.224
     - 0.5846
     - 2.917
   * - istack_output
     - output stack current
     - mA
     - 24.31
     - 24.23
     - 24.95
     - 23.01
     - 25.6
   * - model_gain
     - model S21 error
     - dB
     - 0.05484
     - 0.0629
     - 0.08897
     - 0.04072
     - 0.05433
   * - model_envelope
     - model wake envelope error
     - dB
     - 4.118
     - 4.786
     - 3.799
     - 4.072
     - 3.595

The mismatch run, 12 fixed seeds at tt:

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - Least
     - Greatest
     - Samples
   * - s21
     - dB
     - 19.8
     - 20.46
     - 12
   * - pout
     - dBm
     - 9.525
     - 9.934
     - 12
   * - vce_peak
     - V
     - 1.808
     - 1.875
     - 12
   * - wake
     - ns
     - 12.1
     - 13.82
     - 12
   * - pdc
     - mW
     - 63.98
     - 68.5
     - 12
   * - pdc_drive
     - mW
     - 81.99
     - 86.43
     - 12

The other figures of that run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - View
   * - Output in the pulse of the co-simulated sequencer (cosim_pulse)
     - 10.71 dBm at tt, EN 25 ns ahead of the pulse; the 50 ns pulse droops
       2.25 dB from its first to its last 50 cycles
     - extracted core, sequencer RTL in Icarus
   * - DC power, no drive (pdc, tt, worst seed)
     - 68.5 mW
     - extracted core
   * - DC power at 0 dBm (pdc_drive, tt, worst seed)
     - 86.4 mW
     - extracted core
   * - Standby current (standby, fast_hot)
     - 3.08 uA
     - extracted core
   * - Peak PAE over 0, 2 and 4 dBm (pae_stretch, tt), from ``make pae`` at
       commit 0352bc4, since CI does not run the pae bench
     - 10.5%, under the 12% stretch goal
     - extracted core
   * - Highest S11 from 23 to 25 GHz at tt (s11_stretch)
     - -15.0 dB
     - extracted core
   * - Sequencer bench failures and unknown outputs after reset
     - 0 and 0
     - RTL in Icarus
   * - Sequencer route violations, setup and hold slack (slow and fast, 5% derate)
     - 0, 0.520 ns, 0.101 ns
     - routed layout, stock OpenROAD flow

The drawn core measures 534 x 404 um (215,990 um2), passes DRC and LVS
(``signoff run signoff/romvane_core.toml`` in the same CI run), and its
inter-stage mismatch loss on the extracted nets is 0.17 dB at tt and
1.73 dB at fast_cold, its largest, against a bound of 2 dB.

Every row is met except two that stand on the pending list:
model_envelope (see the model below) and s21_out_of_band, where S21 near
27 GHz stands 0.24 dB above the in-band S21 at fast_cold, because the
redrawn supply banks damp the supply feed's resonance less. pae_stretch is
a stretch goal and gates nothing.

Design
------

Two cascodes and a conjugate match
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The driver is a cascode of two CE units of four emitters under two CB units,
biased at 4.6 mA, with an rsil shunt feedback of about 120 ohm from its
collector to its CE bases. The feedback sets its gain, its input resistance
and its output resistance, and its positive temperature coefficient raises
the gain with heat, so S21 spreads far less over the corners than the HBTs'
own gain does. A 40 pH emitter coil and an 80 pH series coil at RFIN bring
the input to 50 ohm.

The output stage has ten CE units of four emitters under ten CB units, at
about 24.3 mA, near the peak-fT density of 0.6 mA an emitter. An 80 pH coil
to VCC2 resonates its collector, and a 180 pH series coil with a 100 fF
shunt cap_cmim forms the load line of about 24 ohm at the collector.

The inter-stage network is a 180 pH coil from the driver's collector to VCC1
and a 2 pF cap_cmim in series into the output array's CE bases. It turns the
output stage's input into the conjugate of the driver's output impedance at
24 GHz, so the driver hands over its available power. On the extracted core
at tt the driver shows 6.93 + j22.0 ohm and the network 8.67 - j24.6 ohm,
a mismatch loss of 0.17 dB, and 98.8% of the power that enters the network
reaches the series cap and the output stage (the interstage bench of
signoff/romvane_core.toml in the same CI run). The derivation is in the
note on the inter-stage conjugate match. The match is made on the extracted
core because the drawn wiring adds capacitance at the output bases, and the
schematic reads 2.80 dB there with the same coils (``make schematic`` at
commit 0352bc4).

The collector above the supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each collector is fed through its coil, so it sits at the supply at DC and
swings about it at 24 GHz, up to nearly twice the CB's DC Vce above the
knee. With 18 to 20 dB of gain, 0 dBm drives both stages into compression,
so the output CB bottoms out near its knee and the current pulses excite
every impedance at the collector. The peak Vce is therefore bound in
saturation, in two ways.

- The CB's DC Vce is held near 1.0 V at the fast corners. A PTAT drop below
  the stack supply feeds the CB base through a follower, and a diode
  replica cancels the CB's Vbe, so the CB's DC Vce follows neither supply
  nor temperature. The CE takes the rest of the supply, and the split keeps
  the CE's base-collector junction at zero or reverse bias at slow_hot.
- The collector sees a low impedance at every harmonic. A 300 pH coil with
  37 fF shorts 48 GHz, and a damper branch of 20 pH, 123 fF and 6 ohm holds
  the collector under 30 ohm from 60 to 150 GHz at every corner (the row
  collector_harmonics), where the trap alone let the collector capacitance
  resonate near 97 GHz.

The peak is read on every HBT in the output power run, and the CB's trough
is printed beside it. That run applies the carrier to an amplifier that is
already on. As EN rises, the driver mirror's beta-helper follower
(collector fc, emitter fe) briefly exceeds 2.4 V at the fast corners, with
or without the carrier, as fe is pulled below ground about 0.4 ns after EN.
In the pulse deck on the extracted core, with the followers' nodes saved
(outside CI, at commit 0352bc4), it peaks at 2.46 V (fast_cold) and 2.45 V
(fast_hot) with no carrier, and at 2.53 and 2.52 V with 0 dBm present. The
output mirror's follower peaks at 2.40 and 2.39 V with no carrier and 2.44
and 2.42 V with the carrier. Applying the carrier after the bias has woken
therefore does not keep every HBT under 2.4 V.

The CB bases on cap_cmim
~~~~~~~~~~~~~~~~~~~~~~~~

A cascode only works if its CB base is at RF ground. Each CB device has its
own cap_cmim (0.26 pF in the output stage, 0.8 pF in the driver) placed
against it. The output stage's caps return to their pin through a 4 pH loop,
so the base stays capacitive to about 49 GHz. A 15 pF reservoir behind 6 ohm
on the output CB base carries the base current that the saturated array
draws as RF arrives, before the bias loop settles, and damps the base loop
above the band. The driver's caps return through a 4.1 ohm rppd: with an
inductive return and no resistance, the driver's collector shows a negative
resistance far above the band. The amplifier's stability is judged from 1 to
300 GHz (row mu_300ghz) and by the ring after a 2 fC kick into the driver's
collector with EN high and no carrier (row kick_ring).

Only the CE bases switch
~~~~~~~~~~~~~~~~~~~~~~~~

The cascode bases stay biased while the macro is disabled. Keeper dividers
of about 3 uA hold cb1 and cb2 near their enabled level in standby, and a
stiff feed of about 1 mA takes over when EN rises, so the CB base moves by
less than 50 mV at wake and its capacitors need no recharge. The wake row
holds once standby has settled. After power-up, EN stays low for 16 us,
while the keepers bring the cascode bases to their standby level. With the
three supplies brought up in 10 ns and EN low, cb2 comes within 50 mV of its
standby level after 15.9 us at slow_cold, and an EN raised at 2 us wakes
the output stack in 25.3 ns there, against 16.9 ns at 16 us (the powerup
deck with VCC1 and VDDL ramped beside VCC2, extracted core, outside CI, at
commit 0352bc4). On the schematic the other four corners settle within
11 us. Only the CE
bases switch, through their beta-helper mirrors: the reference HBT's base is
fed through N Rb and the CE bases through Rb from the same follower, so the
two ballast drops cancel and the current does not follow beta. For a few ns
after EN rises a one-shot shorts both ballasts, so the CE bases charge
straight from the follower, and the one-shot re-arms while EN is low, so a
short EN-low gap still ends with a full kick.

Lumped coils outside the core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The coils are lines on the top metal, and their inductance needs an
electromagnetic field solver, which this flow does not have. The kit's
extraction gives capacitance only, so the coils are lumped models with a
series resistor that gives a Q of 15 at 24 GHz, and they stay in the top
netlist outside the drawn core. The ground and bypass loops are given as
inductances of 0.5 pH an um of loop, taken from the drawn floorplan. Every
capacitor of the matching networks is a cap_cmim inside the core and is
drawn and extracted. The values of the lines, loops and wires outside the
core are kept in one parameter list (cells/romvane_values.sp), which the top
netlist and the model both read.

Model
-----

The Python model (model/) describes the amplifier in four parts.

- Gain and match. Each stage's admittance matrix is simulated on the
  extracted core at the nodes where the network outside the core meets it
  (six nodes for the driver, ten for the output stage), with every node
  held at its DC level in the whole amplifier. Each entry is fitted from 14
  to 34 GHz with a rational function of s. The model joins the two fitted
  stages with the coils, loops, line and wire loads of the parameter list
  and the bench's supply feed, and solves the network for S.
- AM-AM and AM-PM. A Rapp curve gives the output amplitude and a Saleh curve
  the phase against the input amplitude, fitted to one amplitude-ramp
  transient from -20 to +6 dBm.
- Wake. The output envelope after EN rises follows two time constants,
  fitted to the transient at 0 dBm drive.
- Noise. The output noise floor is an estimate from .noise at 24 GHz with the
  amplifier biased and undriven, because ngspice has no periodic noise
  analysis and its devices are silent in a transient. The model bench
  checks that every poly resistor of the core gives noise in that run.

scikit-rf checks the gain model: each stage's simulated network is written
as a Touchstone file, read back and joined with the same network by
scikit-rf's circuit solver, and the model's K and delta are computed by
scikit-rf.

The model's figures at each corner, from the model and envelope benches of
the same run (model against extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - S21, model
     - S21, extracted
     - Gain error
     - Noise floor
     - Noise figure
     - Rapp gain
     - Psat
     - AM-PM at 0 dBm
     - Wake error
   * - tt
     - 20.20 dB
     - 20.15 dB
     - 0.05 dB
     - -148.0 dBm/Hz
     - 5.8 dB
     - 20.2 dB
     - 13.0 dBm
     - -39 deg
     - 4.12 dB
   * - slow_cold
     - 19.54 dB
     - 19.47 dB
     - 0.06 dB
     - -149.1 dBm/Hz
     - 5.6 dB
     - 19.4 dB
     - 12.1 dBm
     - -28 deg
     - 4.79 dB
   * - slow_hot
     - 18.26 dB
     - 18.17 dB
     - 0.09 dB
     - -148.7 dBm/Hz
     - 6.8 dB
     - 18.0 dB
     - 10.9 dBm
     - -21 deg
     - 3.80 dB
   * - fast_cold
     - 19.20 dB
     - 19.24 dB
     - 0.04 dB
     - -149.8 dBm/Hz
     - 5.2 dB
     - 19.1 dB
     - 14.1 dBm
     - -51 deg
     - 4.07 dB
   * - fast_hot
     - 20.24 dB
     - 20.18 dB
     - 0.05 dB
     - -147.2 dBm/Hz
     - 6.2 dB
     - 20.4 dB
     - 14.3 dBm
     - -53 deg
     - 3.59 dB

The noise floor is the output noise density into 50 ohm with a 50 ohm
source at the corner's temperature, and the noise figure refers the source
to 290 K. Poly resistors give 12 to 21% of the output noise. The fit of each
stage misses its simulated admittance by under 0.001% of its largest entry,
and scikit-rf's join of the simulated stages agrees with the model within
0.001 dB. The model's K stays above 3.3 and its abs(delta) under 0.49 from
14 to 34 GHz.

The gain model meets its row (model_gain, at most 0.5 dB) at every corner.
The wake model does not (model_envelope, at most 1 dB). Under 0 dBm of drive
the output reaches its full level about 3 ns after EN, dips by 1.4 to 4.4 dB
when the one-shot releases the ballasts, and climbs back by 20 ns, because
the driver's bias is pumped down by its rectified base current and recovers
through its 15 kohm ballast. A two-time-constant envelope rises
monotonically and cannot follow the dip, and the Rapp curve, fitted to a
6 ns drive ramp, settles 1.1 to 3.4 dB above the output held at 0 dBm
(the note on design failures records the attempts). In the radar's own
timing the carrier arrives 25 ns after EN, when the bias has woken without
drive, so the main row and the co-simulated pulse read the settled output.

``make compression`` and ``make pulsetrain`` evaluate the model outside CI.
Their records (doc/records/compression.csv and pulsetrain.csv, with the
plots doc/compression.png and doc/pulsetrain.png) name the run and the
design commit they came from, 0352bc4.

Sequencer
---------

The sequencer (rtl/sequencer.sv) runs on VDDL at 200 MHz and raises pa_en
(to the macro's EN) ahead of every transmit pulse.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - 200 MHz
   * - rst_n
     - input
     - 1
     - asynchronous reset, active low
   * - run
     - input
     - 1
     - starts the pulse train
   * - period
     - input
     - 16
     - pulse repetition interval in cycles
   * - width
     - input
     - 8
     - transmit pulse width in cycles
   * - lead
     - input
     - 4
     - cycles from pa_en to tx_pulse, at least 5 (25 ns)
   * - tail
     - input
     - 4
     - cycles pa_en stays high after the pulse
   * - pa_en
     - output
     - 1
     - to the macro's EN
   * - tx_pulse
     - output
     - 1
     - to the modulator

Pulses start exactly one period apart. pa_en is the OR of every pulse's
window, from its lead before tx_pulse rises to its tail after it falls, so
overlapping windows keep the amplifier on. A gap between windows shorter
than 8 cycles (40 ns) is filled, because the macro would come back from it
half-woken, and pa_en is never low for fewer than 8 cycles, after a reset
too. A lead below 5 counts as 5. The settings are taken when a train starts.
A train whose period is shorter than its lead and width, or whose width is
zero, is not started. When run falls, the window that has opened runs its
pulse and tail to the end. In a train whose gaps are filled, run is read as
each window closes, so a fall after that lets one more window open.

The self-checking bench compares the RTL cycle by cycle with a reference
model built from a list of windows, and checks directly that pa_en is high
whenever tx_pulse is and for at least 5 cycles before each pulse. Its cases
hold overlapping windows (period 20, lead 5, width 10, tail 8), gaps of 2
and 3 cycles that are filled (periods 25 and 26), gaps of 7 and 8 cycles,
leads of 0 to 4, run falling and rising within a train, a reset within a
pulse, and the largest period and width. A separate test holds rst_n low
with unknown inputs and counts every unknown output bit.

The sequencer has 62 flip-flops and 935 cells after the stock OpenROAD flow
on a 200 x 200 um die, routed with no violation, with 0.52 ns of setup and
0.10 ns of hold slack at the worst of the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) corners with a 5% derate.

Curves
------

The plots are drawn by doc/plots.py (``make plots``) from the records of
the CI run above, with the pae bench's records from ``make pae`` at the same
commit, on the extracted core, and by doc/layout_png.py (``make
layout-png``) from the drawn GDS.

.. image:: sparam.png

S-parameters at tt, with Rollett K and abs(delta) from 1 to 60 GHz.

.. image:: power.png

Output power against available input power at tt: the envelope bench's
6 ns drive ramp and its Rapp fit, and the settled output and PAE of the pae
bench at 0, 2 and 4 dBm. The settled points lie about 2 dB under the ramp,
because the driver's bias is pumped down by the drive within a few ns.

.. image:: wake.png

The output envelope at 0 dBm drive as EN rises, at tt, slow_cold and
fast_hot, against the model's two-time-constant envelope.

.. image:: layout.png

The drawn core, 534 x 404 um.

Open items
----------

The CI run lists two open rows, and one condition stands outside the rows.

- model_envelope: 3.59 to 4.79 dB against 1 dB (worst at slow_cold). It
  needs a wake without the dip under drive or a model form that holds the
  kick's end.
- s21_out_of_band: +0.24 dB at fast_cold against 0 dB. The feed damper is
  to be retuned for the redrawn supply banks.
- As EN rises, the driver mirror's follower briefly exceeds 2.4 V of Vce
  at the fast corners, with or without the carrier (see The collector
  above the supply).

Every crossing of the corners holds its rows, and at 3 dBm of drive the
output CB peaks at 2.14 V at fast_cold (``make crossings`` at commit
d700308, doc/corners.rst).

The plan's own targets that are missed (S21 of 20.2 dB at tt against 14
to 17 dB, 7.35 dBm settled at slow_hot against 8.3 dBm, and a wake to 10%
in 16.6 to 17.2 ns at the slow corners against 15 ns to 3%) are listed in
the README with their rows, which are met.
