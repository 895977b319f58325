Romvane pulse with the sequencer in Icarus raising EN and gating 0 dBm at 24 GHz
.include benches/harness.sp
.include cells/romvane_pa.sp
.param vsplit=0 pin_dbm=0

.include benches/supplies.sp

* SEQUENCER
* The sequencer runs in Icarus through d_cosim, on a 200 MHz clock. Reset is
* held across the first rising edge, because a release before the first edge
* never reaches Icarus. The first window opens 8 cycles after reset (the
* sequencer's least off time), and the pulse follows its lead of 5 cycles
* (25 ns) and lasts its width of 10 cycles (50 ns).
* The bridges switch at the tt logic supply of 1.2 V, the one corner of this
* bench's row.
VCLK clk 0 PULSE(0 1.2 0.5n 50p 50p 2.45n 5n)
VRST rst 0 PWL(0 0 3n 0 3.05n 1.2)
AADC [clk rst] [clk_d rst_d] adc
.model adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
ASEQ [clk_d rst_d] [en_d tx_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["sequencer_cosim.vvp"] delay=1p
ADAC [en_d tx_d] [en_logic tx] dac
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=100p t_fall=100p)

* ENABLE AND REFERENCES
* EN reaches the macro behind 100 ohm, and the reference generator switches
* with it, as in the other benches.
REN en_logic en 100
BGB gate_b 0 V={vgen*(1-v(en_logic)/1.2)}
XG1 iref1 gate_b vgen 0 iref_gen iset=0.58m
XG2 iref2 gate_b vgen 0 iref_gen iset=0.65m

* RF SOURCE AND LOAD
* The modulator passes the carrier while tx_pulse is high, with the DAC's 100 ps edges.
BIN src 0 V={2*sqrt(2*50*1m*10**(pin_dbm/10))*v(tx)/1.2*sin(2*3.14159265*24e9*time)}
RIN src rfin 50
RLOAD rfout 0 50

* TIME STEP
* Until the pulse the amplifier is off or waking with no carrier, so the run
* steps up to 50 ps. From 68 ns, 2.6 ns ahead of the pulse that the sequencer
* sends from 70.6 to 120.6 ns, the corners of this idle source hold every step
* to 1 ps.
* A pulse outside that span leaves its cycles too coarse for measure.pout,
* which then refuses the record.
VTICK tick 0 PULSE(0 1u 68n 1p 1p 0 2p)
RTICK tick 0 1

X1 rfin rfout vcc1 vcc2 vddl en iref1 iref2 0 romvane_pa

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A stand-in that stops at once is built first, so a failed build of the RTL
* ends the run instead of leaving ngspice waiting for a missing .vvp.
shell iverilog -g2012 -DNOT_BUILT -s sequencer_cosim -o sequencer_cosim.vvp $ROOT/benches/sequencer/sequencer_cosim.sv
shell iverilog -g2012 -s sequencer_cosim -Psequencer_cosim.PERIOD=40 -Psequencer_cosim.WIDTH=10 -Psequencer_cosim.LEAD=5 -Psequencer_cosim.TAIL=1 -o sequencer_cosim.vvp $ROOT/benches/sequencer/sequencer_cosim.sv $ROOT/rtl/sequencer.sv
save v(rfout) v(en) v(tx)
tran 1p 122n 0 50p
meas tran en_rise when v(en)=0.6 rise=1
meas tran tx_rise when v(tx)=0.6 rise=1
meas tran tx_fall when v(tx)=0.6 fall=1
let lead_ns = (tx_rise - en_rise) * 1e9
let pulse_ns = (tx_fall - tx_rise) * 1e9
print lead_ns pulse_ns
wrdata cosim.dat v(rfout) v(en) v(tx)
.endc
.end
