* Values of the lines, loops and wires outside the drawn core. The top netlist
* (cells/romvane_top.sp) and the Python model (model/) both read this list, so
* a value typed in place of its name in the top netlist is one the model does
* not follow.

* LINES
.param coil_q=15 coil_f0=24e9                  $ Q of every lumped line at 24 GHz

* INPUT MATCH
.param l_in=80p                                $ with the shunt feedback, cancels the driver input's capacitance

* DRIVER
.param l_e1=40p                                $ degeneration: with the shunt feedback, 50 ohm at the driver input
.param loop_e1=2p                              $ a ve1 pin over each unit, so only the via stack to the strap
.param loop_b1=10p                             $ 20 um from the CB caps' centre up their plate and the damping resistor to the vb1 strip
.param r_vb1=1.2                               $ the two CB bases' runs to their caps, from the paths bench
.param r_ve1=0.24 r_drv_out=0.31              $ drawn emitter and collector paths, from the paths bench
.param loop_s1=5p                              $ vcc1 and vs1 pins side by side at the bank's nearest cap, about 10 um with its plates
.param l_d=180p                                $ shunt arm of the conjugate match and the driver's feed

* INTER-STAGE LINE
.param r_line=0.1 l_line=14p                   $ 27 um between the drv_out and st2_in pins

* OUTPUT
.param l_e2=40p                                $ degeneration, 46 pH with the strap: trims the drive at the fast corners and holds K
.param loop_e2=6p                              $ ve2 pins over every other unit, 11 um of strap to the farthest
.param loop_b2=4p                              $ 7 um of vb2 plane from the farthest CB cap to its pin
.param r_vb2=0.24                              $ the ten CB bases' runs to their caps, from the paths bench
.param r_ve2=0.05 r_out2=0.12                  $ drawn emitter and collector paths, from the paths bench
.param loop_s2=5p                              $ vcc2 and vs2 pins side by side at the bank's nearest cap, about 10 um with its plates
.param l_c=80p                                 $ resonates the collector, trap, damper and drawn wiring against the local bypass, and feeds the stack
.param l_t=300p                                 $ second-harmonic trap, series resonant at 48 GHz with a small cap, so it carries little 24 GHz current
.param l_h=20p                                 $ harmonic damper tap: with 123 fF and 6 ohm, series resonant near 100 GHz
.param l_s=180p                                $ series arm of the load-line match: 24 ohm at the collector with the tank losses

* WIRE LOADS AT THE COIL TAPS
.param c_drv_in=5f c_drv_out=8f c_st2_in=8f c_out2=10f c_otap=5f c_rfout=5f
