`timescale 1ns / 1ps

module sequencer_reset_bench;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        run = 1'bx;
    logic [15:0] period = 'x;
    logic [7:0]  width = 'x;
    logic [3:0]  lead = 'x;
    logic [3:0]  tail = 'x;
    wire         pa_en;
    wire         tx_pulse;

    sequencer dut (.*);

    always #2.5 clk = ~clk;  // 200 MHz

    int unknown_outputs = 0;
    int samples = 0;
    int pulses = 0;
    bit checking = 1'b0;
    integer seed = 4711;

    function automatic int pick(int low, int high);
        return low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    task automatic sample();
        samples++;
        if ($isunknown(pa_en)) begin
            unknown_outputs++;
            $display("unknown pa_en at %0t ps: %b", $time, pa_en);
        end
        if ($isunknown(tx_pulse)) begin
            unknown_outputs++;
            $display("unknown tx_pulse at %0t ps: %b", $time, tx_pulse);
        end
    endtask

    // SAMPLES
    // Both clock phases, shortly after each edge.
    always @(clk)
        if (checking)
            #0.5 sample();

    always @(posedge tx_pulse)
        pulses++;

    // STIMULUS
    task automatic unknown_inputs();
        run = 1'bx;
        period = 'x;
        width = 'x;
        lead = 'x;
        tail = 'x;
    endtask

    task automatic floating_inputs();
        run = 1'bz;
        period = 'z;
        width = 'z;
        lead = 'z;
        tail = 'z;
    endtask

    task automatic random_inputs();
        run = pick(0, 3) != 0;
        period = pick(0, 80);
        width = pick(0, 24);
        lead = $random(seed);
        tail = $random(seed);
    endtask

    initial begin
        // unknown and floating inputs, then random ones, all in reset
        #1 rst_n = 1'b0;
        checking = 1'b1;
        #0.1 sample();
        repeat (10) @(negedge clk);
        floating_inputs();
        repeat (5) @(negedge clk);
        repeat (10) begin
            @(negedge clk);
            random_inputs();
        end

        // random trains out of reset
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3000) begin
            @(negedge clk);
            if (pick(0, 19) == 0)
                random_inputs();
        end

        // reset between clock edges, with unknown inputs while it lasts
        @(posedge clk);
        #1 rst_n = 1'b0;
        #0.1 sample();
        unknown_inputs();
        repeat (5) @(negedge clk);
        random_inputs();
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3000) begin
            @(negedge clk);
            if (pick(0, 19) == 0)
                random_inputs();
        end

        checking = 1'b0;
        #1;
        if (pulses < 20)
            $fatal(1, "only %0d pulses after reset, too few to exercise the outputs", pulses);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("sequencer reset bench complete");
        $finish;
    end

endmodule
