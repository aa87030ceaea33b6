`timescale 1ns / 1ps

module ratio_ctrl_tb;

  localparam real PERIOD = 100.0;
  localparam real LSB = 1.0 / 128.0;
  localparam int  CYCLES = 1024;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       pd = 1'b0;
  logic [3:0] wake_cycles = 4'd3;
  logic       d1h = 1'bx, d1l = 1'bx, d2h = 1'bx, d2l = 1'bx, d3h = 1'bx, d3l = 1'bx;
  logic       d4h = 1'bx, d4l = 1'bx, d5h = 1'bx, d5l = 1'bx;
  logic       f1 = 1'bx, f2 = 1'bx, f3 = 1'bx;
  wire  [6:0] code;
  wire  [6:0] zero_code;
  wire        valid, sleep, init, run, zero, zero_hold;

  ratio_ctrl dut (.*);

  int failures = 0;
  int unknown_outputs = 0;
  int checked_codes = 0;
  bit reset_seen = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  // clock and cycle count
  int cycle = -1;

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) cycle <= cycle + 1;

  // analog pipeline model
  real input_v [CYCLES];
  real offset_v = 0.0;
  bit  zero_seen [CYCLES];
  bit  hold_seen [CYCLES];
  real held_v [CYCLES];
  bit  [1:0] bits1 [CYCLES];
  bit  [1:0] bits2 [CYCLES];
  bit  [1:0] bits3 [CYCLES];
  bit  [1:0] bits4 [CYCLES];
  bit  [1:0] bits5 [CYCLES];
  bit  [2:0] bits_flash [CYCLES];
  real delays [5] = '{0.5, 3.0, 10.0, 30.0, -2.0};

  function automatic int ideal_code(input real v);
    int result;
    result = $rtoi($floor(v / LSB + 64.5));
    if (result < 0) result = 0;
    if (result > 127) result = 127;
    return result;
  endfunction

  function automatic bit [1:0] decide(input real v);
    return {v > 0.125, v > -0.125};
  endfunction

  function automatic int digit(input bit [1:0] pair);
    return int'(pair[1]) + int'(pair[0]) - 1;
  endfunction

  // bits go unknown just before the latch edge and settle at edge + settle,
  // so a capture on the wrong edge shows up as x or as a neighbouring sample
  task automatic drive_stage(input int stage, input bit [1:0] value, input real settle);
    real unknown_from;
    unknown_from = ((settle < 0.0) ? settle : 0.0) - 1.0;
    case (stage)
      1: begin d1h <= #(PERIOD / 4 + unknown_from) 1'bx; d1l <= #(PERIOD / 4 + unknown_from) 1'bx; {d1h, d1l} <= #(PERIOD / 4 + settle) value; end
      2: begin d2h <= #(PERIOD / 4 + unknown_from) 1'bx; d2l <= #(PERIOD / 4 + unknown_from) 1'bx; {d2h, d2l} <= #(PERIOD / 4 + settle) value; end
      3: begin d3h <= #(PERIOD / 4 + unknown_from) 1'bx; d3l <= #(PERIOD / 4 + unknown_from) 1'bx; {d3h, d3l} <= #(PERIOD / 4 + settle) value; end
      4: begin d4h <= #(PERIOD / 4 + unknown_from) 1'bx; d4l <= #(PERIOD / 4 + unknown_from) 1'bx; {d4h, d4l} <= #(PERIOD / 4 + settle) value; end
      5: begin d5h <= #(PERIOD / 4 + unknown_from) 1'bx; d5l <= #(PERIOD / 4 + unknown_from) 1'bx; {d5h, d5l} <= #(PERIOD / 4 + settle) value; end
      default: ;
    endcase
  endtask

  // odd latch, end of phi1
  always @(posedge clk) begin
    int n;
    #(PERIOD / 4);
    n = cycle;
    zero_seen[n] = zero;
    bits1[n] = decide(input_v[n] + offset_v);
    drive_stage(1, bits1[n], delays[n % 5]);
    if (n >= 1) drive_stage(3, bits3[n-1], delays[(n + 2) % 5]);
    if (n >= 2) drive_stage(5, bits5[n-2], delays[(n + 4) % 5]);
  end

  // even latch, end of phi2
  always @(negedge clk) begin
    int n;
    real residue;
    int  d1;
    #(PERIOD / 4);
    n = cycle;
    hold_seen[n] = zero_hold;
    held_v[n] = (zero_seen[n] ? 0.0 : input_v[n]) + offset_v;
    d1 = hold_seen[n] ? 0 : digit(bits1[n]);
    residue = 2.0 * held_v[n] - 0.5 * d1;
    bits2[n] = decide(residue);
    residue = 2.0 * residue - 0.5 * digit(bits2[n]);
    bits3[n] = decide(residue);
    residue = 2.0 * residue - 0.5 * digit(bits3[n]);
    bits4[n] = decide(residue);
    residue = 2.0 * residue - 0.5 * digit(bits4[n]);
    bits5[n] = decide(residue);
    residue = 2.0 * residue - 0.5 * digit(bits5[n]);
    bits_flash[n] = {residue > 0.125, residue > -0.125, residue > -0.375};
    drive_stage(2, bits2[n], delays[(n + 1) % 5]);
    if (n >= 1) drive_stage(4, bits4[n-1], delays[(n + 3) % 5]);
    if (n >= 2) begin
      {f3, f2, f1} <= #(PERIOD / 4 - 3.0) 3'bxxx;
      {f3, f2, f1} <= #(PERIOD / 4 + delays[n % 5]) bits_flash[n-2];
    end
  end

  // output edges
  // every output moves on posedge, except zero_hold, which falls on negedge
  real last_posedge = 0.0;
  real last_negedge = 0.0;

  always @(posedge clk) last_posedge = $realtime;
  always @(negedge clk) last_negedge = $realtime;

  always @(code, valid, sleep, init, run, zero, zero_code)
    if (rst_n && $time > 0) check($realtime == last_posedge, "a posedge output moved off its edge");

  always @(posedge zero_hold)
    if (rst_n && $time > 0) check($realtime == last_posedge, "zero_hold rose off posedge");

  always @(negedge zero_hold)
    if (rst_n && $time > 0) check($realtime == last_negedge, "zero_hold fell off negedge");

  // unknown outputs
  always @(posedge clk or negedge clk) begin
    #1;
    if (reset_seen && ((^{code, valid, sleep, init, run, zero, zero_hold, zero_code}) === 1'bx)) begin
      unknown_outputs++;
      $display("FAIL at %t: unknown output", $realtime);
    end
  end

  // output codes
  // codes are checked against the ideal quantiser, not the code formula
  int expected_zero = 64;

  always @(posedge clk) begin
    int sample;
    int expected;
    #1;
    sample = cycle - 4;
    if (sample >= 0 && zero_seen[sample] && hold_seen[sample]) expected_zero = ideal_code(held_v[sample]);
    if (valid) begin
      expected = ideal_code(held_v[sample]) - expected_zero + 64;
      if (expected < 0) expected = 0;
      if (expected > 127) expected = 127;
      check(!zero_seen[sample] && !hold_seen[sample], $sformatf("valid code %0d comes from the zero sample", sample));
      check(code == expected, $sformatf("sample %0d code %0d, expected %0d", sample, code, expected));
      check(zero_code == expected_zero, $sformatf("zero_code %0d, expected %0d", zero_code, expected_zero));
      checked_codes++;
    end
  end

  // sequence checks
  task automatic expect_powered_down(input string where);
    check(sleep && init && !run && !zero && !zero_hold && !valid, {"power-down outputs ", where});
  endtask

  task automatic wake(input int cycles_of_init, input real zero_input, input int samples);
    int release_cycle;
    int init_cycles;
    int zero_cycle;
    init_cycles = (cycles_of_init < 1) ? 1 : cycles_of_init;
    wake_cycles = 4'(cycles_of_init);

    // release between edges
    @(posedge clk);
    #(PERIOD / 8);
    pd = 1'b0;
    release_cycle = cycle;
    for (int n = release_cycle; n < release_cycle + 12 + init_cycles; n++) input_v[n] = zero_input;

    repeat (2) begin
      @(posedge clk);
      #1;
      expect_powered_down("during synchroniser release");
    end
    @(posedge clk);
    #1;
    check(!sleep && run && init, "sleep falls and run rises together");

    repeat (init_cycles - 1) begin
      @(posedge clk);
      #1;
      check(!sleep && run && init && !zero_hold, "init held for wake_cycles");
    end
    @(negedge clk);
    #1;
    check(!zero && !zero_hold && init, "zero waits for the zero sample's posedge");
    @(posedge clk);
    #1;
    zero_cycle = cycle;
    check(!init && zero_hold && zero, "init falls as zero and zero_hold rise");
    check(zero_cycle == release_cycle + 3 + init_cycles, "zero sample cycle");
    @(negedge clk);
    #1;
    check(zero && zero_hold, "zero held over phi1 of the zero sample");
    @(posedge clk);
    #1;
    check(!zero && zero_hold && !valid, "zero lasts one cycle, zero_hold spans the following phi2");
    @(negedge clk);
    #1;
    check(!zero_hold, "zero_hold falls half a cycle after zero");
    repeat (3) begin
      @(posedge clk);
      #1;
      check(!valid, "valid stays low until the first corrected code");
    end
    @(posedge clk);
    #1;
    check(valid, "valid rises five cycles after the zero sample");
    check(zero_code == expected_zero, "zero code taken with d1 = 0");

    repeat (samples) begin
      @(posedge clk);
      #1;
      check(valid && run && !sleep && !init, "valid held while converting");
    end
  endtask

  // a pulse shorter than a clock phase must stop the clocks first and raise sleep after
  task automatic pulse_pd(input real width);
    @(negedge clk);
    #(PERIOD / 8);
    pd = 1'b1;
    pd <= #(width) 1'b0;
    @(posedge clk);
    #1;
    check(!run && !valid && !sleep && init, "run and valid fall first");
    @(posedge clk);
    #1;
    check(!run && sleep && !valid, "sleep rises a cycle after run falls");
    pd = 1'b1;
  endtask

  // input patterns
  task automatic fill_ramp(input int first, input int count, input real low, input real high);
    for (int n = 0; n < count; n++) input_v[first + n] = low + (high - low) * n / (count - 1);
  endtask

  initial begin
    for (int n = 0; n < CYCLES; n++) input_v[n] = 0.0;

    // reset with unknown raw bits
    $timeformat(-9, 1, " ns", 10);
    #1;
    rst_n = 1'b0;
    reset_seen = 1;
    #2;
    check(!((^{code, valid, sleep, init, run, zero, zero_hold, zero_code}) === 1'bx), "outputs known in reset");
    expect_powered_down("in reset");
    pd = 1'b1;
    repeat (3) @(posedge clk);
    #(PERIOD / 3);
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    expect_powered_down("with pd high");

    // first wake, offset 2.3 lsb, input at +0.3 v through the zero sample
    offset_v = 2.3 * LSB;
    fill_ramp(cycle + 20, 140, -0.52, 0.52);
    wake(3, 0.3, 150);

    // pd pulse while converting, then wake with six cycles of init
    pulse_pd(3.0);
    offset_v = -1.4 * LSB;
    fill_ramp(cycle + 22, 60, 0.45, -0.45);
    wake(6, -0.3, 60);

    // pd pulse during init restarts the wake-up
    pulse_pd(2.0);
    offset_v = 0.4 * LSB;
    @(posedge clk);
    #(PERIOD / 8);
    pd = 1'b0;
    wake_cycles = 4'd3;
    repeat (5) @(posedge clk);
    #1;
    check(init && run && !zero_hold, "still in init");
    pulse_pd(1.0);

    // clipping at both ends, wake_cycles of 0 acts as 1
    offset_v = 20.3 * LSB;
    for (int n = cycle + 8; n < cycle + 40; n++) input_v[n] = (n % 2) ? -0.7 : 0.7;
    wake(0, 0.0, 30);
    pulse_pd(5.0);
    offset_v = -20.3 * LSB;
    for (int n = cycle + 10; n < cycle + 40; n++) input_v[n] = (n % 2) ? 0.7 : -0.7;
    wake(1, 0.0, 30);

    // held in power-down
    pulse_pd(40.0);
    repeat (10) begin
      @(posedge clk);
      #1;
      expect_powered_down("while pd is held");
    end

    check(checked_codes > 250, $sformatf("only %0d codes checked", checked_codes));
    $display("codes_checked = %0d", checked_codes);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures + unknown_outputs);
    if (failures + unknown_outputs > 0) $fatal(1, "ratio_ctrl testbench failed");
    $finish;
  end

endmodule
