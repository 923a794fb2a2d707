// test sequencer in one input and one output vector, as d_cosim takes it
`timescale 1ns/1ps
module naikor_sequence_cosim #(
  // the sequence bench's hold_clocks and code_in must match these
  parameter logic [23:0] HOLD = 24'd13,
  parameter logic [2:0] CODE_IN = 3'd4
) (
  input  logic [2:0] controls,
  output logic [5:0] pins
);

  // controls is {clk, rst_n, start}, pins is {code, test_en, test_clear, done}
  naikor_sequencer sequencer (
    .clk(controls[2]),
    .rst_n(controls[1]),
    .start(controls[0]),
    .hold(HOLD),
    .code_in(CODE_IN),
    .code(pins[5:3]),
    .test_en(pins[2]),
    .test_clear(pins[1]),
    .done(pins[0])
  );

endmodule
