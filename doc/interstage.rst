Inter-stage conjugate match
===========================

The driver feeds the output stage through a two-element network, with no
50 ohm node between them. The network turns the output stage's input
impedance into the complex conjugate of the driver's output impedance at
24 GHz, so the driver hands over its available power, and nearly all of it
reaches the output array.

The network
-----------

The driver is a cascode of eight emitters with shunt feedback: an rsil of about 120 ohm and a
0.6 pF block from its collector to its CE bases. The feedback, not a
resistor to the supply, gives the driver its output resistance, so the
power that leaves the driver is not burned on its own side. The collector
(net drv_out) also sees the 180 pH coil to VCC1, which feeds the stack and
forms the shunt arm. The inter-stage line (0.1 ohm and 14 pH in the parameter list cells/romvane_values.sp, 27 um between the pins)
leads to a 2 pF cap_cmim in series (in stage_output) and to the CE bases of
the output array, whose only other load is the 3 kohm ballast.

With Zd the impedance looking back into the driver's collector, coil
included, and Zn the impedance looking into the line:

.. math::

   Y_d = \frac{1}{r_L + j\omega L_d} + Y_{driver},
   \qquad Z_d = \frac{1}{Y_d}

   Z_n = r_w + j\omega L_w + \frac{1}{j\omega C_{is}} + Z_b

where r_L is the coil's series resistance (a Q of 15 at 24 GHz) and Z_b the
input of the output array with its degeneration. A conjugate match asks for
Zn = conj(Zd) at the carrier:

.. math::

   \mathrm{Re}\,Z_n = \mathrm{Re}\,Z_d,
   \qquad
   \mathrm{Im}\,Z_n = -\mathrm{Im}\,Z_d

The feedback places the driver's parallel output resistance near 80 ohm, and
the coil detunes it so that the series part of Zd falls to about 7 ohm,
near the 9 ohm of Z_n, on the extracted core. The coil and the series capacitor then share the reactance. The
mismatch loss between the two sides is

.. math::

   ML = -10 \log_{10}\left(1 - |\Gamma|^2\right),
   \qquad
   \Gamma = \frac{Z_n - Z_d^{*}}{Z_n + Z_d}

Zero loss means a conjugate pair. A pair that is equal instead of conjugate
shows at once, since its imaginary parts add in the numerator.

The interstage bench also closes the cut, drives RFIN and reads the line
current and the voltages along the line. The power that the network takes
in divides between the line resistor and what passes on into the series
capacitor and the output stage (the array's bases and the ballast).

Figures at 24 GHz
-----------------

The interstage bench opens the amplifier where the line leaves the driver's
collector, drives a test current into each side in turn with RFIN and RFOUT
in 50 ohm, and reads the impedance there. measure.interstage interpolates to
24 GHz. The figures come from the interstage bench at tt at commit 0352bc4:
on the schematic from ``make schematic``, and on the extracted core from
``signoff run signoff/romvane_core.toml`` in the clean-clone CI run. The coils outside the core are tuned to the
extracted core, whose wiring adds capacitance at the output stage's bases, so
the schematic reads a larger mismatch:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Schematic
     - Extracted core
   * - Zd, driver output
     - 7.49 + j19.0 ohm
     - 6.93 + j22.0 ohm
   * - Zn, network input
     - 24.07 - j38.4 ohm
     - 8.67 - j24.6 ohm
   * - Mismatch loss
     - 2.80 dB
     - 0.17 dB
   * - Share taken by the line resistor
     - 0.4%
     - 1.2%
   * - Share reaching the series cap and the output stage
     - 99.6%
     - 98.8%

The first circuit matched into a 7 ohm shunt at the output bases, which took
86% of the network's power, and its driver burned as much again in a 100 ohm
collector resistor. Both are gone.

.. image:: interstage.png
