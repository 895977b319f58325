Layout of the drawn core
========================

The core (romvane_core) is drawn by layout/romvane_core.py with IHP's PCells.
The sign-off view that the benches simulate is the extracted netlist, which
holds capacitance only, so the drawing keeps its own resistance and
inductance small and known: the resistance of each RF and DC path is measured
from the GDS by the paths bench, and every return loop goes into the
parameter list (cells/romvane_values.sp) that the top netlist and the model
read.

Floorplan
---------

The RF stages are placed from a table of fixed coordinates. Each stage is a row
of CE units under a row of CB units, each unit with its own column of metal:
the CE emitter rises through a via array to a TopMetal1 ve strap, the CE
collector meets the CB emitter on one Metal2 sheet, and the CB collector strip
is widened outside the PCell for two rows of Via1 and rises to a TopMetal1
collector bus. Each mirror's reference HBT sits in the middle of its stage's CE
array (output stage: five units, dummy, reference, dummy, five units; driver:
one unit, dummy, reference, dummy, one unit), in the same row and orientation.

Returns are kept apart as the core's ports are:

- The driver's two CB caps sit on a Metal5 plate of their own, which reaches
  the vb1 strip through the damping resistor XRcb (rppd, 48 x 0.5 um) drawn
  just above them. The strip has three pins.
- vb2 is a Metal5 plane under the output stage's CB caps. The trap, the
  harmonic damper, the output shunt cap (XCop) and the CB base reservoir
  return there too. It has a pin beside every CB cap.
- vs1 and vs2 are the plates of each stage's supply bank, with the stage's
  supply pin beside the vs pin at the cap nearest the stage. The local bypass
  at the collector coil's cold end (XCloc) returns with the output bank.
- ve1 and ve2 are the TopMetal1 emitter straps, with a pin over every other
  output unit and over each driver unit, so that the degeneration lines
  outside the core stay in the emitter path.
- No plane joins vss inside the core, and every substrate tap reaches vss in
  metal.

The output network (trap cap, damper cap and resistor, output DC block) sits
at the collector bus's joint, so out2, trap2, htap and otap lie within
14 um of each other. The bias strip along the bottom (mirror helpers, cascode
bias, enable buffer) is still placed by the channel router of the first
layout.

Paths
-----

The paths bench of signoff/romvane_core.toml (measure/paths.py with the
table layout/paths.toml) floods each path's metal from its device terminals,
solves it on a 0.25 um grid with the kit's sheet and via resistances (metals
at 125 C), and reads every via cut and metal width against the kit's
electromigration limits. Those are given for 11 years at 105 C and are
derated to 125 C by Black's equation with n = 2 and an activation energy of
0.9 eV, a factor of 0.50. The currents are the largest DC currents of each
path at any corner under 0 dBm drive, from the design review's runs of the
previous revision of the extracted core; the two CB base runs carry a
rounded-up base current.

Figures from `python3 -m measure.paths` on the GDS of commit d700308 (drawn
layout):

.. list-table::
   :header-rows: 1

   * - Path
     - DC current
     - Resistance
     - Budget
     - Worst electromigration ratio
   * - output CE emitters to ve2
     - 50 mA
     - 0.050 ohm
     - 0.1 ohm
     - 0.57 (Via2)
   * - output CB collectors to out2
     - 50 mA
     - 0.121 ohm
     - 0.2 ohm
     - 0.93 (TopMetal1 at the bus joint)
   * - inter-stage cap to the output CE bases
     - 1 mA
     - 1.57 ohm
     - 2 ohm
     - 0.24
   * - driver CE emitters to ve1
     - 12 mA
     - 0.242 ohm
     - 0.5 ohm
     - 0.68 (Via2)
   * - driver CB collectors to drv_out
     - 12 mA
     - 0.309 ohm
     - 0.5 ohm
     - 0.92 (Metal1 of the widened strip)
   * - input DC block to the driver CE bases
     - 0.2 mA
     - 1.36 ohm
     - 3 ohm
     - 0.18
   * - output CB bases to their caps
     - 1 mA
     - 0.240 ohm
     - 0.4 ohm
     - 0.24
   * - driver CB bases to their caps
     - 0.5 mA
     - 1.20 ohm
     - 1.5 ohm
     - 0.60

The resistances of the four paths that end at a port of the core (r_ve1,
r_drv_out, r_ve2, r_out2) sit in the parameter list and in the top netlist
beside their loops, so the simulated view holds them. Each CB unit's run from
its base to its own bypass cap (cb1_base, cb2_base; 2.4 ohm a unit) lies in
series with that cap's return, so the view holds it as r_vb1 and r_vb2 in
the vb returns. There r_vb2 also sits in series with the trap, the damper and
the output shunt cap, and the base node meets the cascode bias without it. On
the schematic at slow_hot, 0.24 ohm in the vb2 return gave 7.03 dBm in the
pout bench, and ten 2.4 ohm resistors at the CB bases gave 7.18 dBm (7.17
dBm with neither), so this view of the output base runs errs low. The two CE
base feeds end at the DC blocks' plates inside the core and are not in the
view; they lie in series with the bases and only add loss and damping.

Loops
-----

Each loop of the parameter list is 0.5 pH per um of the drawn return from the
farthest device to its pin.

.. list-table::
   :header-rows: 1

   * - Loop
     - Drawn return
     - Value
   * - loop_e1
     - a pin over each driver unit, the via stack only
     - 2 pH
   * - loop_e2
     - 11 um of ve2 strap to the farthest unit
     - 6 pH
   * - loop_b1
     - 20 um from the CB caps' centre up their plate and the damping
       resistor to the vb1 strip
     - 10 pH
   * - loop_b2
     - 7 um of vb2 plane to the farthest CB cap
     - 4 pH
   * - loop_s1, loop_s2
     - 2 um between the supply and return pins, plus the spread into the
       nearest cap's plates
     - 5 pH
   * - l_line
     - 27 um from drv_out to st2_in
     - 14 pH

The ve and vs lengths leave out the vertical via stacks and the spread of
current in the plates, so they are lower bounds, and the values above round
them up.

Not done
--------

- The bias strip still uses the channel and rows of the first layout rather
  than a table of fixed coordinates.
- The output bank sits over the local bypass and the reservoir, about 65 um
  above the CB caps, rather than beside the stage.
- The currents of the path table are those of the previous revision; they were
  not measured again on this one.
