// Reset test of naikor_sequencer: every output known once rst_n is asserted

`timescale 1ns/1ps

module naikor_reset_tb;

    localparam real CLOCK_NS = 20.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [23:0] hold = 24'd3;
    logic [2:0]  code_in = 3'd5;
    logic [2:0]  code;
    logic        test_en, test_clear, done;
    logic [5:0]  unknown = '0;

    naikor_sequencer dut (
        .clk, .rst_n, .start, .hold, .code_in,
        .code, .test_en, .test_clear, .done
    );

    function automatic logic [5:0] unknown_now();
        return {$isunknown(code[2]), $isunknown(code[1]), $isunknown(code[0]),
                $isunknown(test_en), $isunknown(test_clear), $isunknown(done)};
    endfunction

    task automatic sample();
        if (unknown_now() != '0)
            $display("unknown at %0.1f ns: code %b test_en %b test_clear %b done %b",
                     $realtime, code, test_en, test_clear, done);
        unknown |= unknown_now();
    endtask

    task automatic clock(input int clocks);
        repeat (clocks) begin
            clk = 1'b1;
            #1 sample();
            #(CLOCK_NS / 2 - 1) clk = 1'b0;
            #1 sample();
            #(CLOCK_NS / 2 - 1);
        end
    endtask

    initial begin
        // The regs start at x, so the outputs must be unknown here, or something set them and
        // the test can't show what reset does.
        #1;
        if (unknown_now() == '0)
            $fatal(1, "every output was known before reset");

        // reset with no clock, then with the clock running
        rst_n = 1'b0;
        #1 sample();
        clock(3);

        // released, idle and a short sequence with known inputs
        #(CLOCK_NS / 4) rst_n = 1'b1;
        clock(4);
        start = 1'b1;
        clock(4);
        start = 1'b0;
        clock(40);

        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
