// Self-checking testbench of naikor_sequencer driving the real-number model

`timescale 1ns/1ps

module naikor_sequencer_tb;

    localparam real CLOCK_NS     = 20.0;
    localparam real TONE_HZ      = 1.9e9;
    localparam real TONE_V       = 17.8e-3;
    localparam real RF_STEP_NS   = 0.025;
    localparam int  CLEAR_CLOCKS = 10;
    localparam int  START_CLOCKS = 3;
    localparam int  LONG_HOLD    = 16_000_000;
    localparam int  LONG_LEFT    = 30;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [23:0] hold = 24'd40;
    logic [2:0]  code_in = 3'd4;
    logic [2:0]  code;
    logic        test_en, test_clear, done;
    logic        en = 1'b1;
    real         rf_in = 0.0;
    real         rf_out, test_pin;

    int  failures = 0;
    real levels [8];
    real cleared;

    naikor_sequencer dut (
        .clk, .rst_n, .start, .hold, .code_in,
        .code, .test_en, .test_clear, .done
    );

    naikor_model model (
        .rf_in, .rf_out, .code, .test_en, .test_clear, .test_pin, .en
    );

    // 50 MHz clock and the -25 dBm tone at the matched input
    always #(CLOCK_NS / 2) clk = ~clk;
    always #(RF_STEP_NS) rf_in = TONE_V * $sin(2.0 * 3.14159265358979 * TONE_HZ * $realtime * 1e-9);

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    task automatic expect_idle(input bit done_expected, input string where);
        check(code === code_in, $sformatf("%s: code %0d, expected code_in %0d", where, code, code_in));
        check(test_en === 1'b0, $sformatf("%s: test_en %b, expected 0", where, test_en));
        check(test_clear === 1'b0, $sformatf("%s: test_clear %b, expected 0", where, test_clear));
        check(done === done_expected, $sformatf("%s: done %b, expected %b", where, done, done_expected));
    endtask

    // One sequence from a start edge, every step checked at the falling clock edge. clocks is
    // the length expected for every code. With deposit, the counter must hold the full hold as
    // each code begins, and is then set to LONG_LEFT so that the code ends LONG_LEFT clocks
    // later. restart_code pulses start while that code is held.
    task automatic run_sequence(input logic [23:0] hold_value, input int clocks, input bit deposit,
                                input int restart_code, input bit check_levels, input string name);
        int  count;
        real last;
        bit  was_done;

        hold = hold_value;
        @(negedge clk);
        was_done = done;
        start = 1'b1;

        // entry
        count = 0;
        do begin
            @(negedge clk);
            count++;
            if (!test_en)
                check(done === was_done, $sformatf("%s: done %b before test_en rose, expected %b", name, done, was_done));
        end while (test_en !== 1'b1 && count < 2 * START_CLOCKS);
        check(count == START_CLOCKS, $sformatf("%s: test_en rose %0d clocks after start, expected %0d", name, count, START_CLOCKS));
        check(done === 1'b0, $sformatf("%s: done %b at test entry, expected 0", name, done));
        start = 1'b0;

        // clear
        count = 0;
        while (test_en === 1'b1 && test_clear === 1'b1 && code === 3'd0 && count <= 2 * CLEAR_CLOCKS) begin
            last = test_pin;
            count++;
            @(negedge clk);
        end
        check(count == CLEAR_CLOCKS, $sformatf("%s: clear held %0d clocks with code 0, expected %0d", name, count, CLEAR_CLOCKS));
        cleared = last;

        // codes 0 to 7
        for (int step = 0; step < 8; step++) begin
            count = 0;
            if (deposit && test_en === 1'b1 && code === 3'(step)) begin
                check(dut.count === hold_value,
                       $sformatf("%s: counter %0d as code %0d began, expected %0d", name, dut.count, step, hold_value));
                // force and release at once: a deposit, the counter keeps the value until its next clock
                force dut.count = 24'(LONG_LEFT);
                release dut.count;
            end
            while (test_en === 1'b1 && test_clear === 1'b0 && done === 1'b0 && code === 3'(step)
                   && count <= clocks + 2) begin
                last = test_pin;
                count++;
                if (step == restart_code && count == 2)
                    start = 1'b1;
                if (step == restart_code && count == 2 + 2 * START_CLOCKS)
                    start = 1'b0;
                if (step == 4 && count == 3)
                    code_in = ~code_in;
                @(negedge clk);
            end
            check(count == clocks, $sformatf("%s: code %0d held %0d clocks, expected %0d", name, step, count, clocks));
            levels[step] = last;
        end

        // restore
        expect_idle(1'b1, $sformatf("%s: end", name));
        start = 1'b0;

        if (check_levels) begin
            check(cleared < levels[0], $sformatf("%s: test_pin %0.4f V after the clear, not below code 0's %0.4f V",
                                                  name, cleared, levels[0]));
            for (int step = 1; step < 8; step++)
                check(levels[step] > levels[step - 1],
                       $sformatf("%s: test_pin %0.4f V at code %0d, not above %0.4f V at code %0d",
                                 name, levels[step], step, levels[step - 1], step - 1));
            $display("%s: test_pin after clear %0.1f mV, codes 0 to 7: %0.1f %0.1f %0.1f %0.1f %0.1f %0.1f %0.1f %0.1f mV",
                     name, cleared * 1e3, levels[0] * 1e3, levels[1] * 1e3, levels[2] * 1e3, levels[3] * 1e3,
                     levels[4] * 1e3, levels[5] * 1e3, levels[6] * 1e3, levels[7] * 1e3);
        end

        // done holds and nothing restarts
        repeat (2 * START_CLOCKS + 2) begin
            @(negedge clk);
            expect_idle(1'b1, $sformatf("%s: after the end", name));
        end
    endtask

    // asserts rst_n a little after a falling edge once the condition holds
    task automatic reset_when(input string name, input int clocks);
        #(CLOCK_NS / 4) rst_n = 1'b0;
        #1 expect_idle(1'b0, $sformatf("%s: 1 ns into reset", name));
        repeat (clocks) begin
            @(negedge clk);
            expect_idle(1'b0, $sformatf("%s: in reset", name));
        end
        rst_n = 1'b1;
        repeat (2 * START_CLOCKS) begin
            @(negedge clk);
            expect_idle(1'b0, $sformatf("%s: after reset", name));
        end
    endtask

    // largest |rf_out| over a span, many periods of the tone
    task automatic output_peak(input real span_ns, output real peak);
        peak = 0.0;
        repeat ($rtoi(span_ns / RF_STEP_NS)) begin
            #(RF_STEP_NS);
            if ($abs(rf_out) > peak) peak = $abs(rf_out);
        end
    endtask

    // Power-down in idle: rf_out quiet with en low, still quiet through the wake-up delay,
    // within 2 % of its old peak eight constants later.
    task automatic power_cycle();
        real awake, asleep, early, back, delay_ns, tau_ns;
        delay_ns = model.wake_delay * 1e9;
        tau_ns = model.wake_tau * 1e9;
        output_peak(20.0, awake);
        en = 1'b0;
        #1 output_peak(200.0, asleep);
        check(asleep == 0.0, $sformatf("power cycle: rf_out peak %0.4f V with en low", asleep));
        en = 1'b1;
        if (delay_ns > 2.0) begin
            output_peak(delay_ns - 1.0, early);
            check(early == 0.0, $sformatf("power cycle: rf_out peak %0.4f V inside the wake-up delay", early));
        end
        #(delay_ns + 8.0 * tau_ns);
        output_peak(20.0, back);
        check($abs(back / awake - 1.0) < 0.02,
              $sformatf("power cycle: rf_out peak %0.4f V after the wake-up, %0.4f V before", back, awake));
        $display("power cycle: wake-up delay %0.1f ns, constant %0.1f ns, rf_out peak %0.1f mV before, %0.1f mV after",
                 delay_ns, tau_ns, awake * 1e3, back * 1e3);
    endtask

    // en dropped and raised while code 3 is held in test mode: test_pin stays where it was
    task automatic sleep_in_test_mode();
        real held, asleep;
        wait (test_en === 1'b1 && test_clear === 1'b0 && code === 3'd3);
        #100 held = test_pin;
        en = 1'b0;
        #500 asleep = test_pin;
        check($abs(asleep - held) < 1e-3,
              $sformatf("en low in test mode: test_pin moved from %0.4f to %0.4f V", held, asleep));
        en = 1'b1;
    endtask

    initial begin
        // idle pass-through
        #1 rst_n = 1'b0;
        #(CLOCK_NS / 4);
        expect_idle(1'b0, "in reset before any clock");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        for (int value = 0; value < 8; value++) begin
            @(negedge clk);
            #1 code_in = 3'(value);
            #1 expect_idle(1'b0, $sformatf("idle, code_in %0d", value));
        end
        code_in = 3'd4;

        // normal sequence, code_in changed during code 4 and restored at the end
        run_sequence(24'd40, 40, 1'b0, -1, 1'b1, "hold 40");

        // a start while running is ignored
        code_in = 3'd4;
        run_sequence(24'd40, 40, 1'b0, 3, 1'b1, "start during code 3");

        // short holds: 0 acts as 1
        run_sequence(24'd0, 1, 1'b0, -1, 1'b0, "hold 0");
        run_sequence(24'd1, 1, 1'b0, -1, 1'b0, "hold 1");
        run_sequence(24'd2, 2, 1'b0, -1, 1'b0, "hold 2");

        // a hold of 0.32 s, shortened by deposits into the counter
        run_sequence(24'(LONG_HOLD), LONG_LEFT, 1'b1, -1, 1'b0, "hold 16000000");

        // reset in mid-sequence: during code 5, during the clear and after done
        hold = 24'd40;
        @(negedge clk) start = 1'b1;
        wait (test_en === 1'b1 && test_clear === 1'b0 && code === 3'd5);
        start = 1'b0;
        @(negedge clk);
        reset_when("reset during code 5", 3);

        @(negedge clk) start = 1'b1;
        wait (test_clear === 1'b1);
        start = 1'b0;
        repeat (4) @(negedge clk);
        reset_when("reset during the clear", 2);

        run_sequence(24'd3, 3, 1'b0, -1, 1'b0, "hold 3 after reset");
        @(negedge clk);
        reset_when("reset after done", 2);

        // power-down in idle, then en dropped during a sequence; the sequencer never sees en
        power_cycle();
        fork
            run_sequence(24'd40, 40, 1'b0, -1, 1'b0, "en low during code 3");
            sleep_in_test_mode();
        join
        check(en === 1'b1, "en not restored after the sequence");

        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog
    initial begin
        #200us;
        failures++;
        $display("FAIL: the bench ran past 200 us");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
