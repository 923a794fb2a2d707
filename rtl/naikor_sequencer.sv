// Naikor test sequencer, which steps the bias DAC through codes 0 to 7 for the detector screen
//
// A rising edge of start, synchronised (test_en rises on the third clk edge after it) and taken
// while test_en is low, raises test_en and holds test_clear with code 0 for CLEAR_CLOCKS clocks.
// Codes 0 to 7 then follow for hold clocks each, with hold read as each code begins and a hold of
// 0 taken as 1, and the run ends with code back at code_in, test_en low and done high until the
// next start. An edge of start while test_en is high is ignored, and rst_n low returns to idle
// at once with done low. Every output is a flop except code, which passes code_in through a gate
// in idle so that the register's code reaches the DAC while rst_n is low and before clk runs.

`timescale 1ns/1ps

module naikor_sequencer #(
    parameter int CLEAR_CLOCKS = 10
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [23:0] hold,
    input  logic [2:0]  code_in,
    output logic [2:0]  code,
    output logic        test_en,
    output logic        test_clear,
    output logic        done
);

    logic [2:0]  start_sync;
    logic [23:0] count;
    logic [2:0]  level;
    logic        pass;
    logic        start_rise;

    // start synchroniser and edge
    // Reset to ones, so that a start held high through reset is not taken as an edge.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            start_sync <= '1;
        else
            start_sync <= {start_sync[1:0], start};

    assign start_rise = start_sync[1] & ~start_sync[2];

    // sequence
    // pass rises as code 7 begins, where level | code_in is 7 whatever code_in is, and level
    // falls to 0 a hold later. At entry and at the end only one input of each code gate moves,
    // so the DAC sees no code between code_in and the sequence's own.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            test_en    <= 1'b0;
            test_clear <= 1'b0;
            done       <= 1'b0;
            pass       <= 1'b1;
            level      <= '0;
            count      <= '0;
        end else if (!test_en) begin
            if (start_rise) begin
                test_en    <= 1'b1;
                test_clear <= 1'b1;
                done       <= 1'b0;
                pass       <= 1'b0;
                count      <= 24'(CLEAR_CLOCKS);
            end
        end else if (count > 24'd1) begin
            count <= count - 24'd1;
        end else if (test_clear) begin
            test_clear <= 1'b0;
            count      <= hold;
        end else if (level != 3'd7) begin
            level <= level + 3'd1;
            pass  <= (level == 3'd6);
            count <= hold;
        end else begin
            test_en <= 1'b0;
            done    <= 1'b1;
            level   <= '0;
        end

    // code to the DAC
    assign code = level | (code_in & {3{pass}});

endmodule
