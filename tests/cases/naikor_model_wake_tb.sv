`timescale 1ns/1ps

// rf_out and test_pin of naikor_model through a sleep, a wake-up and a sleep in test mode
module naikor_model_wake_tb;
  real rf_in = 0.0, rf_out, test_pin;
  logic [2:0] code = 3'd4;
  logic test_en = 1'b0, test_clear = 1'b0, en = 1'b1;
  real amplitude = 1.0e-4;

  naikor_model dut (.rf_in(rf_in), .rf_out(rf_out), .code(code), .test_en(test_en),
                    .test_clear(test_clear), .test_pin(test_pin), .en(en));

  // tone at 1.9 GHz, 10 ps samples, rf_out written after each
  initial begin
    string out;
    int fd;
    if (!$value$plusargs("out=%s", out))
      $fatal(1, "naikor_model_wake_tb: needs +out");
    fd = $fopen(out, "w");
    forever begin
      rf_in = amplitude * $sin(2.0 * 3.14159265358979 * 1.9 * $realtime);
      #0.001;
      if ($realtime < 1300.0) $fdisplay(fd, "%.12e %.12e", $realtime * 1.0e-9, rf_out);
      #0.009;
    end
  end

  initial begin
    #100 en = 0;
    #200 en = 1;
    #1000 test_en = 1; test_clear = 1;
    #200 test_clear = 0;
    #1000 $display("test_awake = %.6f", test_pin);
    en = 0;
    #1000 $display("test_asleep = %.6f", test_pin);
    $finish;
  end
endmodule
