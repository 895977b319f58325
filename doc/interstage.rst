Inter-stage conjugate match
===========================

The driver feeds the output stage through a two-element network, with no
50 ohm node between them. The network turns the output stage's input
impedance into the complex conjugate of the driver's output impedance at
24 GHz, so the driver hands over its available power.

The network
-----------

On the driver side the collector (net drv_out) sees three things in
parallel: the cascode's own output, the 100 ohm rppd across the collector
coil, and the 141 pH coil to VCC1, which also feeds the stack. On the output
side a 326 fF cap_cmim in series (in stage_output) reaches the CE bases of the
output array, which also carry a 7 ohm rppd in series with 2 pF to ground. The
two halves meet at the inter-stage wire of romvane_pa.

With Zd the impedance looking back into the driver's collector and Zn the
impedance looking into the series capacitor:

.. math::

   Y_d = \frac{1}{R_{dq}} + \frac{1}{r_L + j\omega L_d} + Y_{cascode},
   \qquad Z_d = \frac{1}{Y_d}

   Z_n = \frac{1}{j\omega C_{is}} + Z_b,
   \qquad Z_b = Z_{in} \parallel \left(R_{sh} + \frac{1}{j\omega C_{sh}}\right)

where r_L is the coil's series resistance (a Q of 15 at 24 GHz) and Z_in the
input of the output array with its emitter inductance. A conjugate match asks
for Zn = conj(Zd) at the carrier, which gives two conditions:

.. math::

   \mathrm{Re}\,Z_b = \mathrm{Re}\,Z_d,
   \qquad
   \frac{1}{\omega C_{is}} = \mathrm{Im}\,Z_d + \mathrm{Im}\,Z_b

The coil sets the first. Against the parallel resistance of about 74 ohm
(R_dq, the coil's own loss and the cascode), it detunes the collector so that
the series-equivalent resistance of Zd falls to the few ohms of Z_b. The
capacitor then cancels what is left of the reactance. The mismatch loss
between the two sides is

.. math::

   ML = -10 \log_{10}\left(1 - |\Gamma|^2\right),
   \qquad
   \Gamma = \frac{Z_n - Z_d^{*}}{Z_n + Z_d}

Zero loss means a conjugate pair. A pair that is equal instead of conjugate
shows at once, since its imaginary parts add in the numerator.

Figures at 24 GHz
-----------------

The interstage bench opens the core at the inter-stage wire, drives a test
current into each side in turn with RFIN and RFOUT in 50 ohm, and reads the
impedance there. measure.interstage interpolates to 24 GHz and computes ML.
These figures come from the schematic, interstage bench, tt corner
(``make run``):

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Zd, driver output
     - 7.46 + j22.2 ohm (74 ohm in parallel with 164 pH)
   * - Zn, network input
     - 5.37 - j22.2 ohm
   * - Z_b, output-stage bases with their shunt
     - 5.37 - j1.9 ohm
   * - Mismatch loss
     - 0.12 dB

The series resistance of about 7 ohm on the driver side is a third of the
100 ohm de-Q resistor seen through the coil's detuning, which is what sets the
driver's gain. We chose R_dq at 100 ohm and not lower because at 50 ohm or
less the conjugate of Z_b needs a capacitor of several pF, and the network
becomes a wire (see Design failures).

.. image:: interstage.png
