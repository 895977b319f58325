`timescale 1ns / 1ps

module sequencer_cosim #(
    parameter logic [15:0] PERIOD = 16'd40,
    parameter logic [7:0]  WIDTH = 8'd10,     // 50 ns pulse in 200 MHz cycles
    parameter logic [3:0]  LEAD = 4'd5,
    parameter logic [3:0]  TAIL = 4'd2
) (
    input  logic clk,
    input  logic rst_n,
    output logic pa_en,
    output logic tx_pulse
);

`ifdef NOT_BUILT
    // Compiled first and overwritten by the real build, so a deck whose
    // build failed stops here instead of leaving ngspice waiting forever
    // on a missing .vvp.
    initial $fatal(1, "the sequencer did not compile");
`else
    // Run is tied high, so rst_n starts the train and the settings stay
    // those compiled in (iverilog -P sequencer_cosim.PERIOD=...).
    sequencer core (
        .clk,
        .rst_n,
        .run(1'b1),
        .period(PERIOD),
        .width(WIDTH),
        .lead(LEAD),
        .tail(TAIL),
        .pa_en,
        .tx_pulse
    );
`endif

endmodule
