`timescale 1ns / 1ps

module ratio_model_tb;

  localparam real PI = 3.14159265358979;
  localparam real PERIOD = 100.0;
  localparam real VCM = 0.9;

  real inp, inn;
  logic clk, rst_n, pd;
  logic [6:0] code, zero_code;
  logic valid;

  ratio_model_top top (
      .inp, .inn, .clk, .rst_n, .pd, .wake_cycles(4'd3), .code, .valid, .zero_code
  );

  // stimulus settings
  string kind, out_path;
  int samples, cycles;
  real amplitude, step;

  initial begin
    if (!$value$plusargs("input=%s", kind)) kind = "sine";
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "ratio_model_tb: no +out=PATH given");
    if (!$value$plusargs("samples=%d", samples)) samples = 1024;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 509;
    if (!$value$plusargs("amplitude=%g", amplitude)) amplitude = 0.48;
    if (kind != "sine" && kind != "convert" && kind != "ramp")
      $fatal(1, "ratio_model_tb: +input=%s is none of sine, convert, ramp", kind);
    if (!$value$plusargs("step=%g", step)) step = kind == "ramp" ? 10.0 : 1.0;
    if (samples < 1 || step <= 0.0) $fatal(1, "ratio_model_tb: +samples and +step must be positive");
  end

  // the convert bench's overrange steps, a side, as its pwl source gives them
  function automatic real over(real time_ns);
    real times[13] = '{0, 7375, 7376, 7575, 7576, 7675, 7676, 7875, 7876, 7975, 7976, 1e9, 2e9};
    real levels[13] = '{0, 0, 0.35, 0.35, -0.09375, -0.09375, -0.35, -0.35, 0.09375, 0.09375, 0, 0, 0};

    for (int index = 1; index < 13; index++)
      if (time_ns < times[index])
        return levels[index - 1] + (levels[index] - levels[index - 1])
               * (time_ns - times[index - 1]) / (times[index] - times[index - 1]);
    return 0.0;
  endfunction

  // differential input at a time in ns
  function automatic real input_at(real time_ns);
    real first;

    if (kind == "convert")
      return 2.0 * ((time_ns < 7375.0 ? 0.24 * $sin(2.0 * PI * 4.53125e6 * time_ns * 1e-9) : 0.0)
                    + over(time_ns));
    if (kind == "sine")
      return amplitude * $sin(2.0 * PI * cycles * time_ns / (samples * PERIOD) + 0.3);

    // ramp from -amplitude to +amplitude, starting near the hold instant of the first valid code
    first = 900.0;
    if (time_ns < first) return -amplitude;
    return -amplitude + 2.0 * amplitude * (time_ns - first) / (samples * PERIOD);
  endfunction

  // input on a grid of step ns, which the model joins up as a pwl source
  initial begin
    #0;
    forever begin
      inp = VCM + 0.5 * input_at($realtime);
      inn = VCM - 0.5 * input_at($realtime);
      #(step);
    end
  end

  // board: clock through 50 % at 0.5 ns, reset released at 30.5 ns, awake from 125.5 ns
  initial begin
    clk = 1'b0;
    #0.5;
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  initial begin
    rst_n = 1'b0;
    pd = 1'b1;
    #30.5 rst_n = 1'b1;
    #95.0 pd = 1'b0;
  end

  // one line a cycle: the raw code is read before the edge that turns it into the output code
  int file, cycle, taken, limit;
  logic signed [8:0] raw;

  initial begin
    #0;
    file = $fopen(out_path, "w");
    if (file == 0) $fatal(1, "ratio_model_tb: cannot write %s", out_path);
    $fdisplay(file, "# input %s, %0d samples, cycle valid code zero_code raw_code", kind, samples);
    taken = 0;
    limit = samples + 100;
    for (cycle = 0; cycle < limit && taken < samples; cycle++) begin
      @(posedge clk);
      raw = top.dut.raw_code;
      @(negedge clk);
      if (valid) taken++;
      $fdisplay(file, "%0d %0d %0d %0d %0d", cycle, valid, code, zero_code, raw);
    end
    $fclose(file);
    if (taken < samples) $fatal(1, "ratio_model_tb: %0d valid codes in %0d cycles, %0d wanted", taken, limit, samples);
    $finish;
  end

endmodule
