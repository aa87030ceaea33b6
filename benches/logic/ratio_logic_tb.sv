`timescale 1ns / 1ps

module ratio_logic_tb;

  localparam real PERIOD = 100.0;
  localparam real LSB = 1.0 / 128.0;
  localparam int  CYCLES = 8192;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b1;
  logic [3:0] wake_cycles = 4'd3;
  wire  [6:0] code;
  wire  [6:0] zero_code;
  wire        valid, sleep, init, run, zero, zero_hold;

  // raw bits from the testbench, or from the model
`ifdef BENCH_BITS
  localparam bit MODEL = 1'b0;
  logic d1h = 1'bx, d1l = 1'bx, d2h = 1'bx, d2l = 1'bx, d3h = 1'bx, d3l = 1'bx;
  logic d4h = 1'bx, d4l = 1'bx, d5h = 1'bx, d5l = 1'bx;
  logic f1 = 1'bx, f2 = 1'bx, f3 = 1'bx;
`else
  localparam bit MODEL = 1'b1;
  wire  d1h, d1l, d2h, d2l, d3h, d3l, d4h, d4l, d5h, d5l, f1, f2, f3;
  real  inp = 0.9;
  real  inn = 0.9;

  ratio_analog_model analog (
      .inp, .inn, .clk, .run, .sleep, .init, .zero, .zero_hold,
      .d1h, .d1l, .d2h, .d2l, .d3h, .d3l, .d4h, .d4l, .d5h, .d5l, .f1, .f2, .f3);
`endif

  ratio_ctrl dut (.*);

  int failures = 0;
  int unknown_outputs = 0;
  int checked_codes = 0;
  int clipped_low = 0;
  int clipped_high = 0;
  int pulses = 0;
  bit reset_done = 1'b0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  initial begin
    #(CYCLES * PERIOD);
    $fatal(1, "stimulus ran past %0d cycles", CYCLES);
  end

  // clock and cycle count
  int cycle = -1;

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) cycle <= cycle + 1;

  task automatic at_edge(input int target);
    while (cycle < target) begin
      @(posedge clk);
      #1;
    end
  endtask

  // inputs and what each sample holds
  real input_v [CYCLES];
  real offset_v = 0.0;
  bit  zero_seen [CYCLES];
  bit  hold_seen [CYCLES];
  real held_v [CYCLES];

  function automatic int clip(input int value);
    return (value < 0) ? 0 : (value > 127) ? 127 : value;
  endfunction

  function automatic int ideal_code(input real v);
    return clip($rtoi($floor(v / LSB + 64.5)));
  endfunction

  // keep an input 0.05 LSB or more from a code transition, where the ideal code is ambiguous
  function automatic real clear_of_steps(input real v);
    real position;
    real fraction;
    position = v / LSB + 64.5;
    fraction = position - $floor(position);
    if (fraction < 0.05) return v + (0.05 - fraction) * LSB;
    if (fraction > 0.95) return v - (fraction - 0.95) * LSB;
    return v;
  endfunction

`ifndef BENCH_BITS
  // the model holds its input at the end of phi1, well after the input has moved;
  // it carries the input's last segment forward, so a common-mode step 1 ns later makes the segment flat
  always @(posedge clk) begin
    #5;
    inp = 0.9 + input_v[cycle] / 2.0;
    inn = 0.9 - input_v[cycle] / 2.0;
    #1;
    inp = inp + ((cycle % 2) ? 1e-3 : -1e-3);
    inn = inn + ((cycle % 2) ? 1e-3 : -1e-3);
  end
`endif

  always @(posedge clk) begin
    #(PERIOD / 4);
    zero_seen[cycle] = zero;
  end

  // bench-driven raw bits
  // each group's bits go unknown and then settle at a time from the table, relative to its latch edge (the
  // other group's capture edge); the legal window reaches 50 ns either side, to the group's own capture edges.
  // +late_bits settles every group 1 ns after its own capture edge, and the codes must go wrong
`ifdef BENCH_BITS
  real settle [9] = '{-48.0, -2.0, 0.0, 0.5, 3.0, 10.0, 30.0, 45.0, 49.0};
  bit  late_bits = 1'b0;
  bit  [1:0] bits1 [CYCLES];
  bit  [1:0] bits2 [CYCLES];
  bit  [1:0] bits3 [CYCLES];
  bit  [1:0] bits4 [CYCLES];
  bit  [1:0] bits5 [CYCLES];
  bit  [2:0] bits_flash [CYCLES];

  initial late_bits = $test$plusargs("late_bits");

  function automatic bit [1:0] decide(input real v);
    return {v > 0.125, v > -0.125};
  endfunction

  function automatic int digit(input bit [1:0] pair);
    return int'(pair[1]) + int'(pair[0]) - 1;
  endfunction

  function automatic real settle_time(input int index);
    return late_bits ? 51.0 : settle[index % 9];
  endfunction

  // called 1 ns after the group's previous capture edge, half a period before its latch edge;
  // with the phases stopped no comparator latches, and the bits stay unknown
  task automatic drive(input int group, input logic [2:0] value, input real after_latch);
    real latch;
    real unknown_from;
    real known_at;
    latch = PERIOD / 2 - 1.0;
    unknown_from = latch + ((after_latch < 0.0) ? after_latch : 0.0) - 1.0;
    known_at = latch + after_latch;
    if (!run) value = 3'bxxx;
    case (group)
      1: begin {d1h, d1l} <= #(unknown_from) 2'bxx; {d1h, d1l} <= #(known_at) value[1:0]; end
      2: begin {d2h, d2l} <= #(unknown_from) 2'bxx; {d2h, d2l} <= #(known_at) value[1:0]; end
      3: begin {d3h, d3l} <= #(unknown_from) 2'bxx; {d3h, d3l} <= #(known_at) value[1:0]; end
      4: begin {d4h, d4l} <= #(unknown_from) 2'bxx; {d4h, d4l} <= #(known_at) value[1:0]; end
      5: begin {d5h, d5l} <= #(unknown_from) 2'bxx; {d5h, d5l} <= #(known_at) value[1:0]; end
      default: begin {f3, f2, f1} <= #(unknown_from) 3'bxxx; {f3, f2, f1} <= #(known_at) value; end
    endcase
  endtask

  // odd stages, latched at the end of phi1
  always @(posedge clk) begin
    int n;
    #1;
    n = cycle;
    bits1[n] = decide(input_v[n] + offset_v);
    drive(1, {1'b0, bits1[n]}, settle_time(n));
    drive(3, (n >= 1) ? {1'b0, bits3[n-1]} : 3'bxxx, settle_time(n + 2));
    drive(5, (n >= 2) ? {1'b0, bits5[n-2]} : 3'bxxx, settle_time(n + 4));
  end
`endif

  // even stages and flash, latched at the end of phi2
  always @(negedge clk) begin
    int n;
    real residue;
    int  d1;
    #1;
    n = cycle;
    hold_seen[n] = zero_hold;
    held_v[n] = (zero_seen[n] ? 0.0 : input_v[n]) + offset_v;
`ifdef BENCH_BITS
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
    drive(2, {1'b0, bits2[n]}, settle_time(n + 1));
    drive(4, (n >= 1) ? {1'b0, bits4[n-1]} : 3'bxxx, settle_time(n + 3));
    drive(6, (n >= 2) ? bits_flash[n-2] : 3'bxxx, settle_time(n + 5));
`endif
  end

  // offsets of the bench-driven bits, in LSB; the model runs without offset
  real offsets [11] = '{2.3, -1.4, 0.4, 20.3, -20.3, 7.7, -9.2, 0.1, 3.6, -5.1, 12.8};
  int  offset_index = 0;

  task automatic new_offset();
    offset_v = MODEL ? 0.0 : offsets[offset_index % 11] * LSB;
    offset_index++;
  endtask

  // output edges
  // every output moves on a rising edge, except zero_hold, which falls on a falling edge
  real last_posedge = 0.0;
  real last_negedge = 0.0;

  always @(posedge clk) last_posedge = $realtime;
  always @(negedge clk) last_negedge = $realtime;

  always @(code, valid, sleep, init, run, zero, zero_code)
    if (reset_done) check($realtime == last_posedge, "an output moved off the rising edge");

  always @(posedge zero_hold)
    if (reset_done) check($realtime == last_posedge, "zero_hold rose off the rising edge");

  always @(negedge zero_hold)
    if (reset_done) check($realtime == last_negedge, "zero_hold fell off the falling edge");

  // unknown outputs, at every edge and every output change from the end of reset on
  task automatic count_unknown();
    if (reset_done && ((^{code, valid, sleep, init, run, zero, zero_hold, zero_code}) === 1'bx)) begin
      unknown_outputs++;
      $display("FAIL at %t: unknown output", $realtime);
    end
  endtask

  always @(posedge clk or negedge clk) begin
    #1;
    count_unknown();
  end

  always @(code, valid, sleep, init, run, zero, zero_hold, zero_code) count_unknown();

  // output codes
  // each valid code is checked against the ideal transfer of its sample less the zero sample's offset
  int expected_zero = 64;

  always @(posedge clk) begin
    int sample;
    int expected;
    #0.5;
    sample = cycle - 4;
    if (sample >= 0 && zero_seen[sample] && hold_seen[sample]) expected_zero = ideal_code(held_v[sample]);
    if (valid && sample >= 0) begin
      expected = clip(ideal_code(held_v[sample]) - expected_zero + 64);
      check(!zero_seen[sample] && !hold_seen[sample], $sformatf("valid code of sample %0d is the zero sample", sample));
      check(code === 7'(expected), $sformatf("sample %0d code %0d, expected %0d", sample, code, expected));
      check(zero_code === 7'(expected_zero), $sformatf("zero_code %0d, expected %0d", zero_code, expected_zero));
      checked_codes++;
      if (expected == 0) clipped_low++;
      if (expected == 127) clipped_high++;
    end
  end

  // wake-up monitor
  // valid is legal only after init of exactly wake_cycles cycles (0 acts as 1), one settling cycle and a zero
  // sample, all since the last pd pulse, however short
  bit pd_seen = 1'b1;
  int init_count = 0;
  int settle_count = 0;
  int zero_cycle = -1;
  bit valid_before = 1'b0;

  always @(posedge pd) pd_seen = 1'b1;

  always @(posedge clk) begin
    #0.5;
    if (reset_done) begin
      if (pd_seen) begin
        init_count = 0;
        settle_count = 0;
        zero_cycle = -1;
        pd_seen = pd;
      end
      if (run && init) init_count++;
      if (run && !init && !zero && zero_cycle < 0) settle_count++;
      if (zero && zero_cycle < 0) begin
        zero_cycle = cycle;
        check(init_count == ((wake_cycles < 1) ? 1 : wake_cycles),
              $sformatf("init lasted %0d cycles with wake_cycles %0d", init_count, wake_cycles));
        check(settle_count == 1, $sformatf("%0d settling cycles between init and the zero sample", settle_count));
      end
      if (valid) check(zero_cycle >= 0 && cycle >= zero_cycle + 5, "valid without a whole wake-up and zero sample since pd");
      if (valid && !valid_before) check(cycle == zero_cycle + 5, "first valid code not five cycles after the zero sample");
      valid_before = valid;
    end
  end

  // sequence checks
  task automatic expect_powered_down(input string where);
    check(sleep && init && !run && !zero && !zero_hold && !valid, {"power-down outputs ", where});
  endtask

  // pd fell in cycle fall_cycle; the wake-up is checked edge by edge up to the first valid code
  task automatic expect_wake(input int fall_cycle, input int samples);
    int init_cycles;
    int zero_at;
    init_cycles = (wake_cycles < 1) ? 1 : wake_cycles;

    if (cycle < fall_cycle + 2) begin
      at_edge(fall_cycle + 2);
      check(sleep && init && !run && !zero && !valid, "held off until the synchroniser releases");
    end
    at_edge(fall_cycle + 3);
    check(!sleep && run && init && !zero, "sleep falls and run rises on the third edge after pd falls");

    repeat (init_cycles - 1) begin
      at_edge(cycle + 1);
      check(!sleep && run && init && !zero && !zero_hold, "init held for wake_cycles");
    end
    at_edge(cycle + 1);
    check(!sleep && run && !init && !zero && !zero_hold && !valid, "init falls a cycle before the zero sample");
    @(negedge clk);
    #1;
    check(!zero && !zero_hold && !init, "zero waits for the zero sample's rising edge");

    at_edge(cycle + 1);
    zero_at = cycle;
    check(!init && zero && zero_hold, "zero and zero_hold rise after the settling cycle");
    check(zero_at == fall_cycle + 4 + init_cycles, "zero sample a cycle after init of wake_cycles");
    @(negedge clk);
    #1;
    check(zero && zero_hold, "zero held over phi1 of the zero sample");
    at_edge(cycle + 1);
    check(!zero && zero_hold && !valid, "zero lasts one cycle, zero_hold spans the following phi2");
    @(negedge clk);
    #1;
    check(!zero_hold, "zero_hold falls half a cycle after zero");

    repeat (3) begin
      at_edge(cycle + 1);
      check(!valid, "valid waits for the first corrected code");
    end
    at_edge(cycle + 1);
    check(valid, "valid rises five cycles after the zero sample");
    check(zero_code === 7'(expected_zero), "zero code taken with d1 = 0");

    repeat (samples) begin
      at_edge(cycle + 1);
      check(valid && run && !sleep && !init && !zero, "valid held while converting");
    end
  endtask

  task automatic release_pd(input int cycles_of_init, output int fall_cycle);
    wake_cycles = 4'(cycles_of_init);
    @(posedge clk);
    #(PERIOD / 8);
    pd = 1'b0;
    fall_cycle = cycle;
  endtask

  task automatic power_down(input int cycles);
    @(posedge clk);
    #(PERIOD / 8);
    pd = 1'b1;
    new_offset();
    at_edge(cycle + 1);
    check(!run && !valid && init, "run and valid fall at the first edge after pd rises");
    repeat (cycles) begin
      at_edge(cycle + 1);
      expect_powered_down("while pd is held");
    end
  endtask

  // a pd pulse starting offset ns after the next rising edge, with a new offset behind it
  task automatic pulse_pd(input real width, input real offset, input int cycles_of_init, input int samples);
    int fall_cycle;
    @(posedge clk);
    #(offset);
    pd = 1'b1;
    pulses++;
    new_offset();
    wake_cycles = 4'(cycles_of_init);
    fork
      begin
        #(width);
        pd = 1'b0;
        fall_cycle = cycle;
      end
      begin
        at_edge(cycle + 1);
        check(!run && !valid && !zero && init, $sformatf("run and valid fall at the first edge after a %0.0f ns pd pulse", width));
        at_edge(cycle + 1);
        check(!run && !valid && sleep, "sleep rises a cycle after run falls");
      end
    join
    expect_wake(fall_cycle, samples);
  endtask

  // stimulus
  real widths [3] = '{20.0, 30.0, 200.0};
  real phases [6] = '{7.0, 23.0, 41.0, 58.0, 77.0, 93.0};
  int  wake_steps [7] = '{1, 3, 5, 6, 7, 9, 11};
  real overrange [6] = '{0.7, 0.7, -0.7, 0.51, -0.51, -0.7};

  initial begin
    int fall_cycle;
    $timeformat(-9, 1, " ns", 10);
    for (int n = 0; n < CYCLES; n++) input_v[n] = clear_of_steps(-0.55 + 1.1 * (n * 0.6180339887 - $floor(n * 0.6180339887)));

    // reset from time 0, with pd high
    repeat (3) @(posedge clk);
    #(PERIOD / 3);
    rst_n = 1'b1;
    reset_done = 1'b1;
    count_unknown();
    repeat (4) begin
      at_edge(cycle + 1);
      expect_powered_down("after reset with pd high");
    end

    // first burst
    new_offset();
    release_pd(3, fall_cycle);
    expect_wake(fall_cycle, 400);

    // pd pulses during a burst, at six phases of the clock
    for (int w = 0; w < 3; w++)
      for (int p = 0; p < 6; p++)
        pulse_pd(widths[w], phases[p], (p % 2) ? 6 : 3, 20);

    // pd pulses during a wake-up: synchroniser release, init, the settling cycle, the zero sample and its way
    // down the pipeline
    for (int w = 0; w < 3; w++)
      for (int s = 0; s < 7; s++) begin
        power_down(2);
        release_pd(3, fall_cycle);
        at_edge(fall_cycle + wake_steps[s] - 1);
        pulse_pd(widths[w], phases[(s + w) % 6], 3, 8);
      end

    // wake_cycles 6 and 3 after a long power-down
    power_down(10);
    release_pd(6, fall_cycle);
    expect_wake(fall_cycle, 40);
    power_down(10);
    release_pd(3, fall_cycle);
    expect_wake(fall_cycle, 40);

    // overrange of either sign, with a small offset so that codes clip at both ends;
    // wake_cycles of 0 and 1 both give one cycle of init
    for (int k = 0; k < 2; k++) begin
      power_down(4);
      offset_v = MODEL ? 0.0 : 0.4 * LSB;
      for (int n = cycle; n < cycle + 60; n++) input_v[n] = (k ? -1.0 : 1.0) * overrange[n % 6];
      release_pd(k, fall_cycle);
      expect_wake(fall_cycle, 40);
    end

    // held in power-down
    power_down(10);

    check(checked_codes > 1000, $sformatf("only %0d codes checked", checked_codes));
    check(clipped_low > 20 && clipped_high > 20, $sformatf("%0d codes clipped at 0 and %0d at 127", clipped_low, clipped_high));
    check(pulses == 39, $sformatf("%0d pd pulses", pulses));
    $display("codes_checked = %0d", checked_codes);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures + unknown_outputs);
    $finish;
  end

endmodule
