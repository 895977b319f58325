`timescale 1ns / 1ps

module sequencer_bench;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        run = 1'b0;
    logic [15:0] period = 16'd0;
    logic [7:0]  width = 8'd0;
    logic [3:0]  lead = 4'd0;
    logic [3:0]  tail = 4'd0;
    wire         pa_en;
    wire         tx_pulse;

    sequencer dut (.*);

    always #2.5 clk = ~clk;  // 200 MHz

    int failures = 0;
    int cycle = 0;           // rising edges since time 0
    integer seed = 8016;

    // REFERENCE MODEL
    // Windows are kept as a list of open, pulse start, pulse end and close
    // cycles, and the outputs of a cycle are read back from the list.
    int model_period;
    int model_width;
    int model_lead;
    int model_tail;
    bit train_on;
    int next_open;
    int decide_at;
    int last_close;
    int open_at[$];
    int pulse_at[$];
    int pulse_end[$];
    int close_at[$];
    bit expect_pa_en;
    bit expect_tx_pulse;
    int low_cycles;

    function automatic int effective_lead(int value);
        return (value < 5) ? 5 : value;
    endfunction

    function automatic bit can_start();
        return width != 0 && period >= effective_lead(lead) + width;
    endfunction

    task automatic model_reset();
        train_on = 1'b0;
        open_at.delete();
        pulse_at.delete();
        pulse_end.delete();
        close_at.delete();
        expect_pa_en = 1'b0;
        expect_tx_pulse = 1'b0;
        low_cycles = 0;
    endtask

    task automatic model_step();
        bit in_window;
        bit in_pulse;
        bit filled;

        if (!train_on && run && can_start() && (expect_pa_en || low_cycles >= 8)) begin
            model_period = period;
            model_width = width;
            model_lead = effective_lead(lead);
            model_tail = tail;
            train_on = 1'b1;
            next_open = cycle;
            decide_at = cycle;
        end

        // Run decides at the next opening, or at the close of the latest
        // window when the gap between them is filled.
        if (train_on && cycle == decide_at && !run)
            train_on = 1'b0;

        if (train_on && cycle == next_open) begin
            open_at.push_back(cycle);
            pulse_at.push_back(cycle + model_lead);
            pulse_end.push_back(cycle + model_lead + model_width);
            close_at.push_back(cycle + model_lead + model_width + model_tail);
            last_close = cycle + model_lead + model_width + model_tail;
            next_open = cycle + model_period;
            if (next_open - last_close > 0 && next_open - last_close < 8)
                decide_at = last_close;
            else
                decide_at = next_open;
        end

        while (close_at.size() > 0 && close_at[0] <= cycle) begin
            void'(open_at.pop_front());
            void'(pulse_at.pop_front());
            void'(pulse_end.pop_front());
            void'(close_at.pop_front());
        end

        in_window = 1'b0;
        in_pulse = 1'b0;
        foreach (open_at[i]) begin
            if (open_at[i] <= cycle && cycle < close_at[i])
                in_window = 1'b1;
            if (pulse_at[i] <= cycle && cycle < pulse_end[i])
                in_pulse = 1'b1;
        end
        filled = train_on && cycle >= last_close && next_open - last_close < 8;

        expect_pa_en = in_window || filled;
        expect_tx_pulse = in_pulse;
        low_cycles = expect_pa_en ? 0 : low_cycles + 1;
    endtask

    initial model_reset();

    always @(negedge rst_n)
        model_reset();

    always @(posedge clk) begin
        cycle++;
        if (rst_n)
            model_step();
    end

    // COMPARISON AND DIRECT CHECKS
    bit previous_pa_en;
    bit previous_tx_pulse;
    int pa_en_high_run;
    int pa_en_low_run;
    int tx_pulse_high_run;
    int since_tx_fall;

    // statistics of the running case
    int pulses;
    int windows;
    int last_rise;
    int spacing_min, spacing_max;
    int lead_min, lead_max;
    int width_min, width_max;
    int gap_min, gap_max;
    int tail_min, tail_max;
    string case_name = "power-up";

    task automatic fail(string message);
        failures++;
        $display("failure at %0t ps in %s: %s", $time, case_name, message);
    endtask

    task automatic mismatch(string signal, bit expected, logic got);
        failures++;
        $display("mismatch at %0t ps (cycle %0d) in %s: %s expected %b, got %b",
                 $time, cycle, case_name, signal, expected, got);
    endtask

    function automatic int lower(int a, int b);
        return (a < b) ? a : b;
    endfunction

    function automatic int upper(int a, int b);
        return (a > b) ? a : b;
    endfunction

    always @(negedge clk) begin
        if (pa_en !== expect_pa_en)
            mismatch("pa_en", expect_pa_en, pa_en);
        if (tx_pulse !== expect_tx_pulse)
            mismatch("tx_pulse", expect_tx_pulse, tx_pulse);

        if (tx_pulse === 1'b1 && pa_en !== 1'b1)
            fail("tx_pulse is high while pa_en is not");

        if (tx_pulse === 1'b1 && !previous_tx_pulse) begin
            if (pa_en_high_run < 5)
                fail($sformatf("pa_en was high only %0d cycles before tx_pulse rose", pa_en_high_run));
            lead_min = lower(lead_min, pa_en_high_run);
            lead_max = upper(lead_max, pa_en_high_run);
            if (pulses > 0) begin
                spacing_min = lower(spacing_min, cycle - last_rise);
                spacing_max = upper(spacing_max, cycle - last_rise);
            end
            last_rise = cycle;
            pulses++;
        end
        if (tx_pulse !== 1'b1 && previous_tx_pulse) begin
            width_min = lower(width_min, tx_pulse_high_run);
            width_max = upper(width_max, tx_pulse_high_run);
            since_tx_fall = 0;
        end
        if (pa_en === 1'b1 && !previous_pa_en) begin
            if (pa_en_low_run < 8)
                fail($sformatf("pa_en was low for only %0d cycles", pa_en_low_run));
            if (windows > 0) begin
                gap_min = lower(gap_min, pa_en_low_run);
                gap_max = upper(gap_max, pa_en_low_run);
            end
            windows++;
        end
        if (pa_en !== 1'b1 && previous_pa_en && since_tx_fall >= 0) begin
            tail_min = lower(tail_min, since_tx_fall);
            tail_max = upper(tail_max, since_tx_fall);
        end

        pa_en_high_run = (pa_en === 1'b1) ? pa_en_high_run + 1 : 0;
        pa_en_low_run = (pa_en === 1'b1) ? 0 : pa_en_low_run + 1;
        tx_pulse_high_run = (tx_pulse === 1'b1) ? tx_pulse_high_run + 1 : 0;
        if (tx_pulse === 1'b1)
            since_tx_fall = -1;
        else if (since_tx_fall >= 0)
            since_tx_fall++;
        previous_pa_en = (pa_en === 1'b1);
        previous_tx_pulse = (tx_pulse === 1'b1);
    end

    // CASE HELPERS
    task automatic begin_case(string name);
        case_name = name;
        pulses = 0;
        windows = 0;
        spacing_min = 1 << 30;
        spacing_max = 0;
        lead_min = 1 << 30;
        lead_max = 0;
        width_min = 1 << 30;
        width_max = 0;
        gap_min = 1 << 30;
        gap_max = 0;
        tail_min = 1 << 30;
        tail_max = 0;
    endtask

    task automatic expect_count(string what, int got, int want);
        if (got != want)
            fail($sformatf("%s is %0d, expected %0d", what, got, want));
    endtask

    task automatic expect_range(string what, int low, int high, int want_low, int want_high);
        if (low != want_low || high != want_high)
            fail($sformatf("%s spans %0d to %0d, expected %0d to %0d", what, low, high, want_low, want_high));
    endtask

    task automatic configure(int new_period, int new_width, int new_lead, int new_tail);
        @(negedge clk);
        period = new_period;
        width = new_width;
        lead = new_lead;
        tail = new_tail;
    endtask

    task automatic wait_cycles(int count);
        repeat (count) @(negedge clk);
    endtask

    // Run low until the model's train has ended and both outputs have been
    // low for 12 cycles, more than the off time, so the next train starts
    // afresh on the next edge. A train outlives run by up to a period. A
    // sequencer still busy 1000 cycles after the model went quiet is a
    // failure, and is reset so that the later cases still run.
    task automatic settle();
        int quiet = 0;
        int waited = 0;
        @(negedge clk);
        run = 1'b0;
        while (quiet < 12) begin
            @(negedge clk);
            if (train_on || expect_pa_en) begin
                quiet = 0;
                waited = 0;
            end else if (pa_en === 1'b0 && tx_pulse === 1'b0) begin
                quiet++;
            end else begin
                quiet = 0;
                waited++;
            end
            if (waited > 1000) begin
                fail("outputs still busy 1000 cycles after the train ended");
                rst_n = 1'b0;
                wait_cycles(2);
                rst_n = 1'b1;
                waited = 0;
            end
        end
    endtask

    // Hold run high for exactly the openings of the given number of pulses.
    task automatic train(int count);
        @(negedge clk);
        run = 1'b1;
        repeat ((count - 1) * period + 1) @(negedge clk);
        run = 1'b0;
    endtask

    task automatic steady(string name, int new_period, int new_width, int new_lead, int new_tail,
                          int count, int want_windows);
        int lead_cycles = effective_lead(new_lead);
        settle();
        configure(new_period, new_width, new_lead, new_tail);
        begin_case(name);
        train(count);
        settle();
        expect_count("pulses", pulses, count);
        expect_count("pa_en windows", windows, want_windows);
        expect_range("pulse spacing", spacing_min, spacing_max, new_period, new_period);
        expect_range("pulse width", width_min, width_max, new_width, new_width);
        expect_range("tail", tail_min, tail_max, new_tail, new_tail);
        if (want_windows == count)
            expect_range("lead", lead_min, lead_max, lead_cycles, lead_cycles);
        else
            expect_count("first lead", lead_min, lead_cycles);
        if (want_windows > 1) begin
            int gap = new_period - lead_cycles - new_width - new_tail;
            expect_range("gap", gap_min, gap_max, gap, gap);
        end
    endtask

    // Pulses must not start at all, and pa_en must stay low.
    task automatic refused(string name, int new_period, int new_width, int new_lead);
        settle();
        configure(new_period, new_width, new_lead, 4'd8);
        begin_case(name);
        @(negedge clk);
        run = 1'b1;
        wait_cycles(300);
        run = 1'b0;
        settle();
        expect_count("pulses", pulses, 0);
        expect_count("pa_en windows", windows, 0);
    endtask

    function automatic int pick(int low, int high);
        return low + ($unsigned($random(seed)) % (high - low + 1));
    endfunction

    // Outputs of the previous cycle, for edge waits in the stimulus. These
    // change only on the rising clock, away from the samples at the falling one.
    bit previous_pa_en_before;
    bit previous_tx_pulse_before;

    always @(posedge clk) begin
        previous_pa_en_before <= (pa_en === 1'b1);
        previous_tx_pulse_before <= (tx_pulse === 1'b1);
    end

    // Edge waits give up after 1000 cycles, so a sequencer that never
    // answers fails its case instead of stopping the bench.
    task automatic wait_until_tx_rises();
        int waited = 0;
        do begin
            @(negedge clk);
            waited++;
        end while (!(tx_pulse === 1'b1 && !previous_tx_pulse_before) && waited < 1000);
        if (waited >= 1000)
            fail("tx_pulse did not rise");
    endtask

    task automatic wait_until_pa_en_rises();
        int waited = 0;
        do begin
            @(negedge clk);
            waited++;
        end while (!(pa_en === 1'b1 && !previous_pa_en_before) && waited < 1000);
        if (waited >= 1000)
            fail("pa_en did not rise");
    endtask

    task automatic wait_until_pa_en_falls();
        int waited = 0;
        do begin
            @(negedge clk);
            waited++;
        end while (!(pa_en !== 1'b1 && previous_pa_en_before) && waited < 1000);
        if (waited >= 1000)
            fail("pa_en did not fall");
    endtask

    // CASES
    initial begin
        int rise_cycle;
        int release_cycle;

        wait_cycles(3);
        rst_n = 1'b1;
        wait_cycles(12);

        // overlapping windows and filled gaps
        steady("overlap period 20", 20, 10, 5, 8, 6, 1);
        steady("gap of 2 filled", 25, 10, 5, 8, 6, 1);
        steady("gap of 3 filled", 26, 10, 5, 8, 6, 1);
        steady("gap of 7 filled", 30, 10, 5, 8, 6, 1);
        steady("gap of 8 kept", 31, 10, 5, 8, 6, 6);
        steady("gap of 9 kept", 32, 10, 5, 8, 4, 4);

        // leads
        for (int value = 0; value < 16; value++)
            steady($sformatf("lead %0d", value), 60, 10, value, 8, 4, 4);

        // tails and widths
        steady("tail 0", 40, 10, 5, 0, 4, 4);
        steady("tail 15", 60, 10, 5, 15, 4, 4);
        steady("width 1", 20, 1, 5, 3, 5, 5);
        steady("width 1 filled", 12, 1, 5, 3, 5, 1);

        // periods at and below lead plus width
        steady("period equal to lead plus width", 15, 10, 5, 8, 6, 1);
        steady("period equal to clamped lead plus width", 15, 10, 2, 0, 6, 1);
        refused("period one short of lead plus width", 14, 10, 5);
        refused("period short of clamped lead plus width", 14, 10, 0);
        refused("period 0", 0, 10, 5);
        refused("width 0", 100, 0, 5);

        // a refused train starts once its settings are corrected
        settle();
        configure(14, 10, 5, 8);
        begin_case("period corrected while run is high");
        @(negedge clk);
        run = 1'b1;
        wait_cycles(50);
        configure(40, 10, 5, 8);
        wait_cycles(100);
        settle();
        expect_count("pulses", pulses, 3);

        // run low between openings leaves the train running
        settle();
        configure(40, 10, 5, 8);
        begin_case("run low between openings");
        @(negedge clk);
        run = 1'b1;
        wait_cycles(30);
        run = 1'b0;
        wait_cycles(8);
        run = 1'b1;
        wait_cycles(30);
        run = 1'b0;
        wait_cycles(5);
        run = 1'b1;
        wait_cycles(52);
        run = 1'b0;
        settle();
        expect_count("pulses", pulses, 4);
        expect_range("pulse spacing", spacing_min, spacing_max, 40, 40);

        // run low at an opening ends the train, and the next one starts at
        // once while the last window is open, or after the off time
        settle();
        configure(20, 10, 5, 8);
        begin_case("run back in the last window");
        train(2);
        wait_cycles(20);
        run = 1'b1;
        @(negedge clk);
        run = 1'b0;
        settle();
        expect_count("pulses", pulses, 3);
        expect_count("pa_en windows", windows, 1);
        expect_range("pulse spacing", spacing_min, spacing_max, 20, 21);

        settle();
        configure(20, 10, 5, 8);
        begin_case("run back 2 cycles after pa_en fell");
        train(2);
        wait_until_pa_en_falls();
        wait_cycles(1);
        run = 1'b1;
        wait_cycles(10);
        run = 1'b0;
        settle();
        expect_count("pulses", pulses, 3);
        expect_count("pa_en windows", windows, 2);
        expect_range("gap", gap_min, gap_max, 8, 8);

        // run is sampled once a period, so a short run inside a train that
        // is ending is ignored
        settle();
        configure(40, 10, 5, 8);
        begin_case("run for a cycle between openings");
        train(2);
        wait_cycles(10);
        run = 1'b1;
        @(negedge clk);
        run = 1'b0;
        settle();
        expect_count("pulses", pulses, 2);

        // with a filled gap, run is sampled at the close of the window
        settle();
        configure(25, 10, 5, 8);
        begin_case("run low at a close before a filled gap");
        train(3);
        settle();
        expect_count("pulses", pulses, 3);
        expect_range("tail", tail_min, tail_max, 8, 8);

        settle();
        configure(25, 10, 5, 8);
        begin_case("run low at the opening after a filled gap");
        @(negedge clk);
        run = 1'b1;
        wait_cycles(24);
        run = 1'b0;
        wait_cycles(2);
        run = 1'b1;
        wait_cycles(23);
        run = 1'b0;
        settle();
        expect_count("pulses", pulses, 3);
        expect_count("pa_en windows", windows, 1);

        // a window that has opened always sends its pulse
        settle();
        configure(40, 10, 9, 8);
        begin_case("run for a single cycle");
        @(negedge clk);
        run = 1'b1;
        @(negedge clk);
        run = 1'b0;
        settle();
        expect_count("pulses", pulses, 1);
        expect_range("lead", lead_min, lead_max, 9, 9);

        settle();
        configure(40, 10, 9, 8);
        begin_case("run falls in the second lead");
        @(negedge clk);
        run = 1'b1;
        wait_cycles(43);
        run = 1'b0;
        settle();
        expect_count("pulses", pulses, 2);

        // settings are taken when a train starts
        settle();
        configure(40, 10, 5, 8);
        begin_case("settings changed during a train");
        @(negedge clk);
        run = 1'b1;
        wait_cycles(60);
        period = 50;
        width = 3;
        lead = 7;
        tail = 2;
        wait_cycles(100);
        run = 1'b0;
        settle();
        expect_count("pulses", pulses, 4);
        expect_range("pulse spacing", spacing_min, spacing_max, 40, 40);
        expect_range("pulse width", width_min, width_max, 10, 10);
        steady("settings of the next train", 50, 3, 7, 2, 3, 3);

        // reset in the middle of a pulse, with run held high
        settle();
        configure(40, 10, 5, 8);
        begin_case("reset in a pulse");
        @(negedge clk);
        run = 1'b1;
        wait_until_tx_rises();
        wait_cycles(4);
        @(posedge clk);
        #1 rst_n = 1'b0;
        #1 if (pa_en !== 1'b0 || tx_pulse !== 1'b0)
            fail("outputs did not fall with rst_n");
        wait_cycles(3);
        rst_n = 1'b1;
        release_cycle = cycle + 1;
        wait_until_pa_en_rises();
        rise_cycle = cycle;
        expect_count("low cycles from reset release to pa_en", rise_cycle - release_cycle, 8);
        wait_cycles(100);
        run = 1'b0;
        settle();
        expect_count("pulses", pulses, 4);

        settle();
        configure(40, 10, 12, 8);
        begin_case("reset in a lead");
        @(negedge clk);
        run = 1'b1;
        wait_until_pa_en_rises();
        wait_cycles(6);
        #1 rst_n = 1'b0;
        wait_cycles(1);
        rst_n = 1'b1;
        wait_cycles(60);
        run = 1'b0;
        settle();
        expect_count("pulses", pulses, 2);

        // largest settings
        steady("largest width at its shortest period", 260, 255, 5, 15, 4, 1);
        steady("largest period and width", 65535, 255, 15, 15, 3, 3);

        // random trains, settings and resets
        begin_case("random");
        for (int round = 0; round < 1000; round++) begin
            @(negedge clk);
            case (pick(0, 9))
                0: period = pick(0, 30);
                1, 2: period = pick(6, 60);
                3: period = pick(20, 300);
                default: ;
            endcase
            if (pick(0, 3) == 0) width = pick(0, 40);
            if (pick(0, 3) == 0) lead = pick(0, 15);
            if (pick(0, 3) == 0) tail = pick(0, 15);
            run = (pick(0, 2) != 0);
            if (pick(0, 60) == 0) begin
                #(pick(1, 4)) rst_n = 1'b0;
                wait_cycles(pick(1, 3));
                rst_n = 1'b1;
            end
            wait_cycles(pick(1, 80));
        end
        run = 1'b0;
        settle();
        if (pulses < 250)
            fail($sformatf("the random trains sent only %0d pulses", pulses));

        $display("failures = %0d", failures);
        $display("sequencer bench complete");
        $finish;
    end

    // Every run must end well within this many cycles.
    initial begin
        repeat (1000000) @(posedge clk);
        $display("sequencer bench did not finish in 1000000 cycles");
        $fatal(1);
    end

endmodule
