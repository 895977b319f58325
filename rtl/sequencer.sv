// Pulse-timing sequencer that wakes the amplifier ahead of every transmit pulse.
module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic [15:0] period,
    input  logic [7:0]  width,
    input  logic [3:0]  lead,
    input  logic [3:0]  tail,
    output logic        pa_en,
    output logic        tx_pulse
);

    localparam logic [3:0] MIN_LEAD = 4'd5;  // 25 ns for the macro to wake
    localparam logic [3:0] MIN_OFF = 4'd8;   // 40 ns, shorter gaps leave the macro half-woken

    // SETTINGS
    logic [15:0] period_hold;
    logic [7:0]  width_hold;
    logic [3:0]  lead_hold;
    logic [3:0]  tail_hold;
    logic        fill_hold;                  // gaps between windows are shorter than MIN_OFF
    logic        early_hold;                 // a filled gap follows each window

    logic [3:0]  lead_cycles;
    logic [16:0] on_cycles;                  // lead plus width
    logic [16:0] window_cycles;              // lead plus width plus tail
    logic        settings_valid;
    logic        fill_gaps;
    logic        early_decision;

    assign lead_cycles = (lead < MIN_LEAD) ? MIN_LEAD : lead;
    assign on_cycles = 17'(lead_cycles) + 17'(width);

    // A period shorter than lead plus width would open the next window
    // before the pulse ends. Such a train, and a width of 0, is never
    // started, so run is ignored and both outputs stay low until the
    // settings are corrected.
    assign settings_valid = (width != 8'd0) && (17'(period) >= on_cycles);
    assign window_cycles = on_cycles + 17'(tail);
    assign fill_gaps = 17'(period) < window_cycles + 17'(MIN_OFF);
    assign early_decision = fill_gaps && 17'(period) > window_cycles;

    // STATE
    logic        active;                     // a train is running
    logic [15:0] count;                      // cycles since the latest window opened
    logic        leading;                    // window open, pulse not yet started
    logic [3:0]  tail_count;
    logic [3:0]  quiet;                      // cycles pa_en has been low, up to MIN_OFF

    // EVENTS
    // A train starts on an edge that samples run high while idle. The window
    // opens there and the pulse follows lead cycles later, then every period
    // cycles. Run is sampled again once a period, where the next window would
    // open, and low there ends the train. When the gap before the next window
    // is to be filled, run is sampled where the current window closes
    // instead, so pa_en never outlasts the last window's tail. A window that
    // has opened always runs its pulse and tail to the end, so one cycle of
    // run from idle sends one pulse and pa_en never falls while tx_pulse is
    // high.
    //
    // A new train may start while the last window is still open. Otherwise it
    // waits until pa_en has been low for MIN_OFF cycles, and so it does after
    // a reset.
    logic [9:0] close_count;
    logic start;
    logic wrap;
    logic closing;
    logic stop;
    logic opening;
    logic pulse_start;
    logic pulse_end;

    assign close_count = 10'(lead_hold) + 10'(width_hold) + 10'(tail_hold);
    assign start = !active && run && settings_valid && (pa_en || quiet == MIN_OFF);
    assign wrap = active && (count == period_hold - 16'd1);
    assign closing = active && (count == 16'(close_count) - 16'd1);
    assign stop = (early_hold ? closing : wrap) && !run;
    assign opening = start || (wrap && !stop);
    assign pulse_start = active && (count == 16'(lead_hold) - 16'd1);
    assign pulse_end = tx_pulse && (17'(count) == 17'(lead_hold) + 17'(width_hold) - 17'd1);

    // NEXT STATE
    logic        active_next;
    logic [15:0] count_next;
    logic        leading_next;
    logic        tx_next;
    logic [3:0]  tail_next;
    logic        pa_en_next;
    logic [3:0]  quiet_next;

    always_comb begin
        active_next = start || (active && !stop);
        if (opening)
            count_next = 16'd0;
        else if (active)
            count_next = count + 16'd1;
        else
            count_next = count;

        leading_next = opening || (leading && !pulse_start);
        tx_next = pulse_start || (tx_pulse && !pulse_end);

        if (pulse_end)
            tail_next = tail_hold;
        else if (tail_count != 4'd0)
            tail_next = tail_count - 4'd1;
        else
            tail_next = 4'd0;

        // pa_en holds across the short gaps of a running train
        pa_en_next = leading_next || tx_next || tail_next != 4'd0 || (active_next && fill_hold);

        if (pa_en_next)
            quiet_next = 4'd0;
        else if (quiet == MIN_OFF)
            quiet_next = MIN_OFF;
        else
            quiet_next = quiet + 4'd1;
    end

    // REGISTERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            period_hold <= 16'd0;
            width_hold <= 8'd0;
            lead_hold <= 4'd0;
            tail_hold <= 4'd0;
            fill_hold <= 1'b0;
            early_hold <= 1'b0;
            active <= 1'b0;
            count <= 16'd0;
            leading <= 1'b0;
            tail_count <= 4'd0;
            quiet <= 4'd0;
            pa_en <= 1'b0;
            tx_pulse <= 1'b0;
        end else begin
            if (start) begin
                period_hold <= period;
                width_hold <= width;
                lead_hold <= lead_cycles;
                tail_hold <= tail;
                fill_hold <= fill_gaps;
                early_hold <= early_decision;
            end
            active <= active_next;
            count <= count_next;
            leading <= leading_next;
            tail_count <= tail_next;
            quiet <= quiet_next;
            pa_en <= pa_en_next;
            tx_pulse <= tx_next;
        end
    end

endmodule
