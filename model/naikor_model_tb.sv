`timescale 1ns/1ps

// Tone runs of naikor_model for the model bench: one or two tones at the matched input,
// rf_out written as "time value" lines. With +detector, a test entry instead, which prints
// test_pin at codes 0 and 7.
module naikor_model_tb;
  real rf_in = 0.0, rf_out, test_pin;
  logic [2:0] code;
  logic test_en = 1'b0, test_clear = 1'b0;

  naikor_model dut (.rf_in(rf_in), .rf_out(rf_out), .code(code), .test_en(test_en),
                    .test_clear(test_clear), .test_pin(test_pin), .en(1'b1));

  localparam real STEP_NS = 0.01;
  localparam real PI = 3.14159265358979;

  initial begin
    string out;
    real first_hz, second_hz, amplitude, stop_ns, t;
    int chosen, fd;

    first_hz = 1.9e9;
    second_hz = 0.0;
    if (!$value$plusargs("out=%s", out) || !$value$plusargs("code=%d", chosen)
        || !$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("stop_ns=%f", stop_ns))
      $fatal(1, "naikor_model_tb: needs +out, +code, +amplitude and +stop_ns");
    void'($value$plusargs("f1=%f", first_hz));
    void'($value$plusargs("f2=%f", second_hz));
    code = chosen[2:0];
    if ($test$plusargs("detector")) begin
      fork
        forever begin
          rf_in = amplitude * $sin(2.0 * PI * first_hz * $realtime * 1.0e-9);
          #(STEP_NS);
        end
        begin
          code = 3'd0;
          test_en = 1'b1;
          test_clear = 1'b1;
          #200 test_clear = 1'b0;
          #(stop_ns) $display("code0_level = %.6f", test_pin);
          code = 3'd7;
          #(stop_ns) $display("code7_level = %.6f", test_pin);
          $finish;
        end
      join
    end
    fd = $fopen(out, "w");
    if (fd == 0)
      $fatal(1, "naikor_model_tb: cannot write %s", out);

    // each tone has the same amplitude; the second is left out when its frequency is zero
    #1;
    for (int n = 0; n * STEP_NS <= stop_ns; n++) begin
      t = n * STEP_NS * 1.0e-9;
      rf_in = amplitude * $sin(2.0 * PI * first_hz * t)
            + (second_hz > 0.0 ? amplitude * $sin(2.0 * PI * second_hz * t) : 0.0);
      #0.001;
      $fdisplay(fd, "%.12e %.12e", t, rf_out);
      #(STEP_NS - 0.001);
    end
    $fclose(fd);
    $finish;
  end
endmodule
