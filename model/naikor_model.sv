`timescale 1ns/1ps

// Real-number model of the Naikor LNA at one corner, for chip-level simulation.
// rf_out is a cubic of rf_in, plus the amplifier's own noise referred to the input, with
// gain, c2 and c3 taken for the present code from block simulations at that corner.
// In test mode test_pin settles towards the detector's level for the tone amplitude at
// rf_out, test_clear pulls it to the cleared level, and with test_en low it decays on the
// tester's 10 Mohm and 50 pF. With en low rf_out is 0 and test_pin is left as with test_en
// low; when en rises the gain returns after wake_delay with the constant wake_tau. The
// parameters come from +naikor_params=PATH (model/params.py).
module naikor_model #(
  // noise is drawn once per step, with its density spread over 1 / (2 step)
  parameter real SAMPLE_STEP_NS = 0.01,
  parameter real AMPLITUDE_WINDOW_NS = 2.0,
  parameter int DETECTOR_POINTS_MAX = 16
) (
  input  real        rf_in,
  output real        rf_out,
  input  logic [2:0] code,
  input  logic       test_en,
  input  logic       test_clear,
  output real        test_pin,
  input  logic       en
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real T0 = 290.0;
  localparam real R_SOURCE = 50.0;

  real gain [0:7];
  real c2 [0:7];
  real c3 [0:7];
  real nf_db [0:7];
  real detector_amplitude [0:DETECTOR_POINTS_MAX-1];
  real detector_level [0:DETECTOR_POINTS_MAX-1];
  int  detector_points;
  real detector_tau, detector_cleared, detector_clear_tau, tester_tau;
  // wake-up: negative until the parameter file gives it, and a wake without it is fatal
  real wake_delay = -1.0, wake_tau = -1.0;
  bit  loaded = 0;

  // parameter file
  initial begin : read_parameters
    string path, line, name;
    real value;
    int fd, index, fields, found, complete;
    bit [7:0] seen_gain, seen_c2, seen_c3, seen_nf;
    bit [DETECTOR_POINTS_MAX-1:0] seen_amplitude, seen_level;

    seen_gain = 0; seen_c2 = 0; seen_c3 = 0; seen_nf = 0;
    seen_amplitude = 0; seen_level = 0;
    found = 0; complete = 0; detector_points = 0;
    if (!$value$plusargs("naikor_params=%s", path))
      $fatal(1, "naikor_model: no +naikor_params=PATH");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "naikor_model: cannot open %s", path);

    while ($fgets(line, fd)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
        continue;
      fields = $sscanf(line, "%s %g", name, value);
      if (fields != 2)
        $fatal(1, "naikor_model: unreadable line in %s: %s", path, line);
      if ($sscanf(name, "gain_%d", index) == 1 && index >= 0 && index < 8) begin
        gain[index] = value; seen_gain[index] = 1;
      end else if ($sscanf(name, "c2_%d", index) == 1 && index >= 0 && index < 8) begin
        c2[index] = value; seen_c2[index] = 1;
      end else if ($sscanf(name, "c3_%d", index) == 1 && index >= 0 && index < 8) begin
        c3[index] = value; seen_c3[index] = 1;
      end else if ($sscanf(name, "nf_db_%d", index) == 1 && index >= 0 && index < 8) begin
        nf_db[index] = value; seen_nf[index] = 1;
      end else if ($sscanf(name, "detector_amplitude_%d", index) == 1
                   && index >= 0 && index < DETECTOR_POINTS_MAX) begin
        detector_amplitude[index] = value; seen_amplitude[index] = 1;
      end else if ($sscanf(name, "detector_level_%d", index) == 1
                   && index >= 0 && index < DETECTOR_POINTS_MAX) begin
        detector_level[index] = value; seen_level[index] = 1;
      end else if (name == "detector_points") begin
        detector_points = $rtoi(value); found = found + 1;
      end else if (name == "detector_tau") begin
        detector_tau = value; found = found + 1;
      end else if (name == "detector_cleared") begin
        detector_cleared = value; found = found + 1;
      end else if (name == "detector_clear_tau") begin
        detector_clear_tau = value; found = found + 1;
      end else if (name == "tester_tau") begin
        tester_tau = value; found = found + 1;
      end else if (name == "wake_delay") begin
        wake_delay = value;
      end else if (name == "wake_tau") begin
        wake_tau = value;
      end else if (name == "end") begin
        complete = 1;
      end
    end
    $fclose(fd);

    if (!complete)
      $fatal(1, "naikor_model: %s ends before its end line", path);
    if (found != 5 || &seen_gain !== 1'b1 || &seen_c2 !== 1'b1 || &seen_c3 !== 1'b1
        || &seen_nf !== 1'b1)
      $fatal(1, "naikor_model: %s lacks a gain, c2, c3, noise or detector entry", path);
    if (detector_points < 2 || detector_points > DETECTOR_POINTS_MAX)
      $fatal(1, "naikor_model: %0d detector points", detector_points);
    for (int i = 0; i < detector_points; i++) begin
      if (!seen_amplitude[i] || !seen_level[i])
        $fatal(1, "naikor_model: detector point %0d missing", i);
      if (i > 0 && detector_amplitude[i] <= detector_amplitude[i-1])
        $fatal(1, "naikor_model: detector amplitudes do not rise at point %0d", i);
    end
    if (detector_tau <= 0 || detector_clear_tau <= 0 || tester_tau <= 0)
      $fatal(1, "naikor_model: a time constant is not positive");
    if ((wake_delay >= 0.0) != (wake_tau > 0.0))
      $fatal(1, "naikor_model: %s needs both wake_delay (0 or more) and wake_tau (above 0)", path);
    loaded = 1;
  end

  // Power-down. A rise of en after time 0 starts the wake-up clock, and the gain is scaled
  // by 1 - exp(-(t - delay) / tau) from then. en high from time 0 is awake at once.
  bit      awake = 0;
  bit      waking = 0;
  realtime wake_start = 0.0;

  initial begin
    #0;
    awake = (en === 1'b1);
  end

  always @(en) begin
    if (en === 1'b1 && !awake) begin
      if ($realtime > 0.0) begin
        if (!(wake_tau > 0.0))
          $fatal(1, "naikor_model: en rose at %0.1f ns but the parameter file has no wake_delay and wake_tau",
                 $realtime);
        waking = 1;
        wake_start = $realtime;
      end
      awake = 1;
    end else if (en !== 1'b1) begin
      awake = 0;
      waking = 0;
    end
  end

  function automatic real wake_factor();
    real elapsed;
    if (!awake) return 0.0;
    if (!waking) return 1.0;
    elapsed = ($realtime - wake_start) * 1.0e-9 - wake_delay;
    if (elapsed <= 0.0) return 0.0;
    if (elapsed > 30.0 * wake_tau) begin
      waking = 0;
      return 1.0;
    end
    return 1.0 - $exp(-elapsed / wake_tau);
  endfunction

  // input-referred noise
  int  seed = 1;
  real noise = 0.0;

  initial begin
    void'($value$plusargs("naikor_seed=%d", seed));
  end

  // The amplifier adds (F - 1) times the source's kT R at the matched input, and the source's
  // own noise belongs to whatever drives rf_in. F covers the core, Ld, the bias DAC and the
  // shunt, but leaves out the follower's transistors and the mixer load's resistor, so the
  // noise here is somewhat low.
  function automatic real sigma_for(input real figure_db);
    real excess;
    excess = 10.0 ** (figure_db / 10.0) - 1.0;
    if (excess < 0.0) excess = 0.0;
    return $sqrt(excess * BOLTZMANN * T0 * R_SOURCE / (2.0 * SAMPLE_STEP_NS * 1.0e-9));
  endfunction

  function automatic real unit_normal();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // amplifier
  function automatic real amplify(input real x, input int index);
    real limit;
    // past the top of a compressing cubic the output holds at its peak instead of folding back
    if (c3[index] < 0.0) begin
      limit = $sqrt(gain[index] / (-3.0 * c3[index]));
      if (x > limit) x = limit;
      if (x < -limit) x = -limit;
    end
    return gain[index] * x + c2[index] * x * x + c3[index] * x * x * x;
  endfunction

  task automatic drive_out();
    if (loaded && awake && !$isunknown(code))
      rf_out = wake_factor() * amplify(rf_in + noise, code);
    else
      rf_out = 0.0;
  endtask

  // A fresh noise sample every SAMPLE_STEP_NS while awake with a known code, on a clock of its
  // own: a real written with the value that it already holds raises no event, so a silent
  // rf_in cannot pace the draws.
  initial begin : noise_clock
    real sigma [0:7];
    wait (loaded);
    foreach (sigma[i]) sigma[i] = sigma_for(nf_db[i]);
    forever begin
      if (awake && !$isunknown(code)) begin
        noise = sigma[code] * unit_normal();
        drive_out();
        #(SAMPLE_STEP_NS);
      end else
        @(awake or code);
    end
  end

  always @(rf_in or code or loaded or awake) drive_out();

  // tone amplitude, the largest |rf_in| over each window
  real window_peak = 0.0;
  real amplitude_in = 0.0;
  realtime window_start = 0.0;
  realtime last_input = 0.0;

  always @(rf_in) begin
    if ($realtime - window_start >= AMPLITUDE_WINDOW_NS) begin
      amplitude_in = window_peak;
      window_peak = 0.0;
      window_start = $realtime;
    end
    if ($abs(rf_in) > window_peak) window_peak = $abs(rf_in);
    last_input = $realtime;
  end

  function automatic real amplitude_out(input real amplitude, input int index);
    return wake_factor() * $abs(gain[index] * amplitude + 0.75 * c3[index] * amplitude ** 3);
  endfunction

  function automatic real detector_response(input real amplitude);
    int i;
    i = 1;
    while (i < detector_points - 1 && amplitude > detector_amplitude[i]) i++;
    return detector_level[i-1] + (detector_level[i] - detector_level[i-1])
           * (amplitude - detector_amplitude[i-1]) / (detector_amplitude[i] - detector_amplitude[i-1]);
  endfunction

  // test pin
  real pin = 0.0;
  real target = 0.0;
  real tau_ns = 1.0;
  realtime last_update = 0.0;

  function automatic void settle();
    real elapsed;
    elapsed = $realtime - last_update;
    if (elapsed > 0.0) pin = target + (pin - target) * $exp(-elapsed / tau_ns);
    last_update = $realtime;
  endfunction

  task automatic aim();
    settle();
    if (test_en !== 1'b1 || en !== 1'b1) begin
      target = 0.0;
      tau_ns = tester_tau * 1.0e9;
    end else if (test_clear === 1'b1) begin
      target = detector_cleared;
      tau_ns = detector_clear_tau * 1.0e9;
    end else begin
      if ($realtime - last_input > 2.0 * AMPLITUDE_WINDOW_NS) amplitude_in = 0.0;
      target = $isunknown(code) ? detector_level[0]
             : detector_response(amplitude_out(amplitude_in, code));
      tau_ns = detector_tau * 1.0e9;
    end
    test_pin = pin;
  endtask

  // test_pin is refreshed every fiftieth of its time constant until it settles within 10 uV.
  // A settled pin in test mode still looks for a tone that has stopped, since a silent rf_in
  // raises no event.
  initial begin
    test_pin = 0.0;
    wait (loaded);
    forever begin
      aim();
      if ($abs(pin - target) > 1.0e-5)
        #(tau_ns / 50.0 > 1.0 ? tau_ns / 50.0 : 1.0);
      else if (test_en === 1'b1 && en === 1'b1 && amplitude_in != 0.0) begin
        fork
          @(code or test_en or test_clear or amplitude_in or en);
          #(4.0 * AMPLITUDE_WINDOW_NS);
        join_any
        disable fork;
      end else
        @(code or test_en or test_clear or amplitude_in or en);
    end
  end

  always @(code or test_en or test_clear or amplitude_in or en)
    if (loaded) aim();

endmodule
