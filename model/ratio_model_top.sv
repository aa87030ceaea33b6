`timescale 1ns / 1ps

// the model of ratio_analog under the conversion control, wired as the transistor benches wire the macro
module ratio_model_top (
    input  real        inp,
    input  real        inn,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [3:0] wake_cycles,
    output logic [6:0] code,
    output logic       valid,
    output logic [6:0] zero_code
);

  logic run, sleep, init, zero, zero_hold;
  logic d1h, d1l, d2h, d2l, d3h, d3l, d4h, d4l, d5h, d5l, f1, f2, f3;

  ratio_analog_model analog (
      .inp, .inn, .clk, .run, .sleep, .init, .zero, .zero_hold,
      .d1h, .d1l, .d2h, .d2l, .d3h, .d3l, .d4h, .d4l, .d5h, .d5l, .f1, .f2, .f3
  );

  ratio_ctrl dut (
      .clk, .rst_n, .pd, .wake_cycles,
      .d1h, .d1l, .d2h, .d2l, .d3h, .d3l, .d4h, .d4l, .d5h, .d5l, .f1, .f2, .f3,
      .code, .valid, .sleep, .init, .run, .zero, .zero_hold, .zero_code
  );

endmodule
