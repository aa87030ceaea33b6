`timescale 1ns / 1ps

// Real-number model of ratio_analog: five 1.5-bit stages, the 2-bit flash and the sampling around them.
// Every value comes from the parameter file named by +params=PATH, in SI units, one `name = value` a line.
module ratio_analog_model (
    input  real  inp,
    input  real  inn,
    input  logic clk,
    input  logic run,
    input  logic sleep,
    input  logic init,
    input  logic zero,
    input  logic zero_hold,
    output logic d1h,
    output logic d1l,
    output logic d2h,
    output logic d2l,
    output logic d3h,
    output logic d3l,
    output logic d4h,
    output logic d4l,
    output logic d5h,
    output logic d5l,
    output logic f1,
    output logic f2,
    output logic f3
);

  // parameter file
  localparam int COUNT = 32;
  localparam int OTA_GAIN = 0, OTA_SLEW = 1, LOOP_TAU = 2, CS_A = 3, CF_A = 4, CS_B = 5, CF_B = 6, CIN = 7,
                 AMPLIFY_TIME = 8, SAMPLE_DELAY = 9, COMPARATOR_DELAY = 10, TAP1 = 11, TAP3 = 12, TAP5 = 13,
                 TAP7 = 14, REFP = 15, REFN = 16, STAGE_TRIP_HIGH = 17, FLASH_TRIP1 = 18, NOISE_RMS = 19,
                 INPUT_TAU = 20, FLASH_TRIP2 = 21, FLASH_TRIP3 = 22, COMPARATOR_CM_GAIN = 23, RESIDUE_CM = 24,
                 RON1 = 25, RON5 = 29, INPUT_CAP = 30, STAGE_TRIP_LOW = 31;
  localparam int RON_POINTS = 5;

  real value[COUNT];
  bit  given[COUNT];

  function automatic string name_of(int index);
    case (index)
      OTA_GAIN:         return "ota_gain";
      OTA_SLEW:         return "ota_slew";
      LOOP_TAU:         return "loop_tau";
      CS_A:             return "cs_a";
      CF_A:             return "cf_a";
      CS_B:             return "cs_b";
      CF_B:             return "cf_b";
      CIN:              return "cin";
      AMPLIFY_TIME:     return "amplify_time";
      SAMPLE_DELAY:     return "sample_delay";
      COMPARATOR_DELAY: return "comparator_delay";
      TAP1:             return "tap1";
      TAP3:             return "tap3";
      TAP5:             return "tap5";
      TAP7:             return "tap7";
      REFP:             return "refp";
      REFN:             return "refn";
      STAGE_TRIP_HIGH:  return "stage_trip_high";
      STAGE_TRIP_LOW:   return "stage_trip_low";
      FLASH_TRIP1:      return "flash_trip1";
      FLASH_TRIP2:      return "flash_trip2";
      FLASH_TRIP3:      return "flash_trip3";
      NOISE_RMS:        return "noise_rms";
      INPUT_TAU:        return "input_tau";
      COMPARATOR_CM_GAIN: return "comparator_cm_gain";
      RESIDUE_CM:       return "residue_cm";
      RON1:             return "ron_1";
      RON1 + 1:         return "ron_2";
      RON1 + 2:         return "ron_3";
      RON1 + 3:         return "ron_4";
      RON5:             return "ron_5";
      INPUT_CAP:        return "input_cap";
      default:          return "";
    endcase
  endfunction

  function automatic int index_of(string name);
    for (int index = 0; index < COUNT; index++)
      if (name_of(index) == name) return index;
    return -1;
  endfunction

  // Icarus has no string case and no getc, so each line is split by hand at '#' and '='
  task automatic read_params(string path);
    int    file, count, at, cut, index, line_number;
    string line, name, text, rest;
    real   number;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "ratio_analog_model: cannot open the parameter file %s", path);
    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      cut = line.len();
      for (at = 0; at < line.len(); at++)
        if (line[at] == "#") begin
          cut = at;
          break;
        end
      if (cut == 0) continue;
      line = line.substr(0, cut - 1);
      if ($sscanf(line, "%s", text) < 1) continue;

      cut = -1;
      for (at = 0; at < line.len(); at++)
        if (line[at] == "=") begin
          cut = at;
          break;
        end
      if (cut < 1 || cut == line.len() - 1)
        $fatal(1, "ratio_analog_model: %s line %0d is not 'name = value': %s", path, line_number, line);
      text  = line.substr(0, cut - 1);
      count = $sscanf(text, "%s %s", name, rest);
      if (count != 1) $fatal(1, "ratio_analog_model: %s line %0d has no single name", path, line_number);
      text  = line.substr(cut + 1, line.len() - 1);
      count = $sscanf(text, "%g %s", number, rest);
      if (count != 1)
        $fatal(1, "ratio_analog_model: %s line %0d: the value of %s is not a number", path, line_number, name);

      index = index_of(name);
      if (index >= 0) begin
        value[index] = number;
        given[index] = 1'b1;
      end
    end
    $fclose(file);

    for (index = 0; index < COUNT; index++)
      if (!given[index]) $fatal(1, "ratio_analog_model: %s gives no %s", path, name_of(index));
  endtask

  // circuit quantities
  real gain, slew, tau, cs[1:5], cf[1:5], beta[1:5], amplify_time, sample_delay, comparator_delay, input_tau;
  real stage_trip_high, stage_trip_low, cm_scale, flash_threshold[1:3], vref, noise_rms, input_cap;
  real ron[RON_POINTS];
  integer seed;

  initial begin
    string path;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "ratio_analog_model: no +params=PATH given");
    read_params(path);
    if (!$value$plusargs("noise_seed=%d", seed)) seed = 1;

    gain = value[OTA_GAIN];
    slew = value[OTA_SLEW];
    tau = value[LOOP_TAU];
    amplify_time = value[AMPLIFY_TIME];
    sample_delay = value[SAMPLE_DELAY];
    comparator_delay = value[COMPARATOR_DELAY];
    input_tau = value[INPUT_TAU];
    if (gain <= 0 || slew <= 0 || tau <= 0 || amplify_time <= 0 || sample_delay < 0 || comparator_delay < 0
        || input_tau < 0)
      $fatal(1, "ratio_analog_model: gain, slew, tau and times must be positive");

    // stages 1, 3, 5 are side a of their core, 2 and 4 side b
    for (int stage = 1; stage <= 5; stage++) begin
      cs[stage] = stage % 2 ? value[CS_A] : value[CS_B];
      cf[stage] = stage % 2 ? value[CF_A] : value[CF_B];
      if (cs[stage] <= 0 || cf[stage] <= 0 || value[CIN] < 0)
        $fatal(1, "ratio_analog_model: capacitors must be positive");
      beta[stage] = cf[stage] / (cs[stage] + cf[stage] + value[CIN]);
    end

    // a residue below the taps' common mode widens the later stages' trip points by cm_scale
    stage_trip_high = value[STAGE_TRIP_HIGH];
    stage_trip_low = value[STAGE_TRIP_LOW];
    if (stage_trip_low >= stage_trip_high)
      $fatal(1, "ratio_analog_model: the stage comparators' trip points are out of order");
    cm_scale = 1.0 - value[COMPARATOR_CM_GAIN] * value[RESIDUE_CM];
    flash_threshold[1] = value[FLASH_TRIP1];
    flash_threshold[2] = value[FLASH_TRIP2];
    flash_threshold[3] = value[FLASH_TRIP3];
    // a broken loop can put the residue far from the taps, beyond where the common-mode term was measured, so the
    // scale is kept from turning over rather than stopping the model; the logic counts the flash bits as they come
    if (cm_scale < 0.1) cm_scale = 0.1;
    vref = value[REFP] - value[REFN];
    noise_rms = value[NOISE_RMS];
    input_cap = value[INPUT_CAP];
    for (int point = 0; point < RON_POINTS; point++) begin
      ron[point] = value[RON1 + point];
      if (ron[point] <= 0) $fatal(1, "ratio_analog_model: the input switch's resistance must be positive");
    end
  end

  // input history
  // Each side is taken as piecewise linear between the values it was given, like a pwl source. In track the
  // input network (switch resistance on the sampling capacitors) lags the pin by input_tau at the common
  // mode, which for any input slow against it is a delay. The switch's resistance changes with the level, so
  // each side lags by its own time constant, which is where the input network's distortion comes from.
  localparam int DEPTH = 4096;
  real past_time[DEPTH], past_p[DEPTH], past_n[DEPTH];
  int newest = 0, filled = 0;

  always @(inp, inn) begin
    if (filled == 0 || past_time[newest] != $realtime) begin
      newest = (newest + 1) % DEPTH;
      if (filled < DEPTH) filled++;
    end
    past_time[newest] = $realtime;
    past_p[newest] = inp;
    past_n[newest] = inn;
  end

  function automatic real side_at(bit negative, real when);
    int later, earlier;
    real older, newer;

    if (filled == 0) $fatal(1, "ratio_analog_model: the input was never driven");
    later = newest;
    for (int step = 1; step < filled; step++) begin
      earlier = (later + DEPTH - 1) % DEPTH;
      older = negative ? past_n[earlier] : past_p[earlier];
      newer = negative ? past_n[later] : past_p[later];
      if (past_time[earlier] <= when)
        return older + (newer - older) * (when - past_time[earlier]) / (past_time[later] - past_time[earlier]);
      later = earlier;
    end
    if (filled == DEPTH) $fatal(1, "ratio_analog_model: the input history is too short, drive the input less often");
    return negative ? past_n[later] : past_p[later];
  endfunction

  // switch resistance at a level, from the table at vcm - 0.25 V to vcm + 0.25 V in steps of 0.125 V
  function automatic real ron_at(real level);
    real place;
    int below;

    place = (level - (value[REFN] + value[REFP]) / 2 + 0.25) / 0.125;
    if (place <= 0) return ron[0];
    if (place >= RON_POINTS - 1) return ron[RON_POINTS - 1];
    below = int'($floor(place));
    return ron[below] + (ron[below + 1] - ron[below]) * (place - below);
  endfunction

  // one side as its capacitors hold it at the hold instant (ns)
  function automatic real side_held(bit negative, real instant);
    real lag;

    lag = input_tau + input_cap * (ron_at(side_at(negative, instant)) - ron[RON_POINTS / 2]);
    return side_at(negative, instant - lag * 1e9);
  endfunction

  // residue of one stage after the amplify phase
  // the outputs start from zero, since the balance switches short them in the gap before
  function automatic real residue(int stage, real vin, int d);
    real final_value, step, error, slew_time;

    // the closed loop's exact factor, 1 - 1/(A beta) to first order, so that a low gain is not overstated
    final_value = ((1.0 + cs[stage] / cf[stage]) * vin - d * (cs[stage] / cf[stage]) * vref)
                  / (1.0 + 1.0 / (gain * beta[stage]));
    step = final_value < 0 ? -final_value : final_value;

    // slewing until the remaining step is slew * tau, then linear settling
    slew_time = step > slew * tau ? (step - slew * tau) / slew : 0.0;
    if (amplify_time <= slew_time) error = step - slew * amplify_time;
    else error = (step - slew * slew_time) * $exp(-(amplify_time - slew_time) / tau);
    return final_value < 0 ? final_value + error : final_value - error;
  endfunction

  // the two comparators give a thermometer pair: +1 is (1, 1), 0 is (0, 1), -1 is (0, 0)
  // stage 1's comparators see the input at the taps' common mode, the later ones a residue
  function automatic int decide(int stage, real vin);
    real scale;

    scale = stage == 1 ? 1.0 : cm_scale;
    return (vin > stage_trip_high * scale) + (vin > stage_trip_low * scale) - 1;
  endfunction

  function automatic logic [1:0] pair(int digit);
    return {digit > 0, digit >= 0};
  endfunction

  function automatic real gaussian(real rms);
    return rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // pipeline state: what each stage holds and what its amplifier drives at the end of its amplify phase
  real held[1:5], amplified[1:5];
  int  digit[1:5];
  logic phase1_on, phase2_on;
  logic [1:3] flash;
  real hold_instant, hold_noise;
  logic hold_zero;

  initial begin
    for (int stage = 1; stage <= 5; stage++) begin
      held[stage] = 0.0;
      amplified[stage] = 0.0;
      digit[stage] = 0;
    end
    flash = 3'b110;
    phase1_on = 1'b0;
    phase2_on = 1'b0;
    hold_instant = 0.0;
    hold_noise = 0.0;
    hold_zero = 1'b0;
    {d1h, d2h, d3h, d4h, d5h} = '0;
    {d1l, d2l, d3l, d4l, d5l} = '1;
    {f1, f2, f3} = 3'b110;
  end

  // run gate
  // run changes on the rising edge; the clock gates pass phi1 only after a whole low phase of run, and phi2
  // from the next falling edge, so the value before each edge decides that edge's phase
  always @(posedge clk) phase1_on = run;
  always @(negedge clk) phase2_on = run;

  // end of phi1: odd stages hold and their comparators latch, even stages end their amplify phase
  always @(negedge clk) begin
    if (phase1_on) begin
      #(sample_delay * 1e9);
      odd_stages();
    end
  end

  // end of phi2: even stages and the flash
  always @(posedge clk) begin
    if (phase2_on) begin
      #(sample_delay * 1e9);
      even_stages();
    end
  end

  // the bias is off in sleep, and init holds every ota output at vcm; stage 1's dac stays at vcm under zero_hold
  task automatic amplify(int stage);
    int dac;

    dac = stage == 1 && zero_hold ? 0 : digit[stage];
    amplified[stage] = sleep || init ? 0.0 : residue(stage, held[stage], dac);
  endtask

  task automatic odd_stages();
    amplify(2);
    amplify(4);

    // Stage 1's held value is taken from the input history at the end of phi2, once the input beyond the
    // hold instant is known, so that it is interpolated rather than extrapolated. The zero sample puts 0 V
    // on the capacitors, while the comparators still see the live input.
    hold_instant = $realtime;
    hold_zero = zero;
    hold_noise = gaussian(noise_rms);
    digit[1] = decide(1, inp - inn);

    held[3] = amplified[2];
    digit[3] = decide(3, held[3]);
    held[5] = amplified[4];
    digit[5] = decide(5, held[5]);

    {d1h, d1l} <= #(comparator_delay * 1e9) pair(digit[1]);
    {d3h, d3l} <= #(comparator_delay * 1e9) pair(digit[3]);
    {d5h, d5l} <= #(comparator_delay * 1e9) pair(digit[5]);
  endtask

  task automatic even_stages();
    held[1] = (hold_zero ? 0.0 : side_held(0, hold_instant) - side_held(1, hold_instant)) + hold_noise;
    amplify(1);
    amplify(3);
    amplify(5);

    // flash on ota5's outputs
    for (int index = 1; index <= 3; index++)
      flash[index] = amplified[5] > flash_threshold[index];

    held[2] = amplified[1];
    digit[2] = decide(2, held[2]);
    held[4] = amplified[3];
    digit[4] = decide(4, held[4]);

    {d2h, d2l} <= #(comparator_delay * 1e9) pair(digit[2]);
    {d4h, d4l} <= #(comparator_delay * 1e9) pair(digit[4]);
    {f1, f2, f3} <= #(comparator_delay * 1e9) flash;
  endtask

endmodule
