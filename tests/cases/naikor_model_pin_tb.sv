`timescale 1ns/1ps

// test_pin of naikor_model through a test entry, a clear, a code step and test exit
module naikor_model_pin_tb;
  real rf_in = 0.0, rf_out, test_pin;
  logic [2:0] code = 3'd0;
  logic test_en = 1'b0, test_clear = 1'b0;
  real amplitude = 0.0;

  naikor_model dut (.rf_in(rf_in), .rf_out(rf_out), .code(code), .test_en(test_en),
                    .test_clear(test_clear), .test_pin(test_pin), .en(1'b1));

  // tone at 1.9 GHz, 10 ps samples
  initial forever begin
    rf_in = amplitude * $sin(2.0 * 3.14159265358979 * 1.9 * $realtime);
    #0.01;
  end

  initial begin
    void'($value$plusargs("amplitude=%f", amplitude));
    #100 $display("normal = %.6f", test_pin);
    test_en = 1; test_clear = 1;
    #200 $display("cleared = %.6f", test_pin);
    test_clear = 0;
    #50 $display("one_tau = %.6f", test_pin);
    #950 $display("code0 = %.6f", test_pin);
    code = 3'd1;
    #1000 $display("code1 = %.6f", test_pin);
    test_en = 0;
    #1000 $display("released = %.6f", test_pin);
    $finish;
  end
endmodule
