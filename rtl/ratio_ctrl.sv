module ratio_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [3:0] wake_cycles,
    input  logic       d1h,
    input  logic       d1l,
    input  logic       d2h,
    input  logic       d2l,
    input  logic       d3h,
    input  logic       d3l,
    input  logic       d4h,
    input  logic       d4l,
    input  logic       d5h,
    input  logic       d5l,
    input  logic       f1,
    input  logic       f2,
    input  logic       f3,
    output logic [6:0] code,
    output logic       valid,
    output logic       sleep,
    output logic       init,
    output logic       run,
    output logic       zero,
    output logic       zero_hold,
    output logic [6:0] zero_code
);

  typedef enum logic [2:0] {
    OFF         = 3'd0,
    STOP        = 3'd1,
    WAKE        = 3'd2,
    ZERO_SAMPLE = 3'd3,
    CONVERT     = 3'd4,
    SETTLE      = 3'd5
  } state_t;

  state_t state, state_next;
  logic [1:0] pd_sync;
  logic       asleep;
  logic [3:0] wake_count;
  logic       wake_done;

  // pd synchroniser
  // set asynchronously by pd so that a pulse shorter than a clock period
  // still restarts the wake-up; the analog side only sees registered outputs
  wire wake_allowed = rst_n & ~pd;

  always_ff @(posedge clk or negedge wake_allowed) begin
    if (!wake_allowed) pd_sync <= 2'b11;
    else         pd_sync <= {pd_sync[0], 1'b0};
  end

  assign asleep = pd_sync[1];

  // sequence
  assign wake_done = (wake_count >= wake_cycles);

  always_comb begin
    state_next = state;
    case (state)
      OFF:         if (!asleep) state_next = WAKE;
      STOP:        state_next = OFF;
      WAKE:        if (asleep) state_next = STOP;
                   else if (wake_done) state_next = SETTLE;
      // one cycle of normal operation between init and the zero sample: the init switches leave the ota common
      // modes a step off when they open, and the refresh works most of it off in one cycle
      SETTLE:      if (asleep) state_next = STOP;
                   else state_next = ZERO_SAMPLE;
      ZERO_SAMPLE: if (asleep) state_next = STOP;
                   else state_next = CONVERT;
      CONVERT:     if (asleep) state_next = STOP;
      default:     state_next = OFF;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= OFF;
      wake_count <= 4'd0;
      sleep      <= 1'b1;
      init       <= 1'b1;
      run        <= 1'b0;
      zero       <= 1'b0;
    end else begin
      state      <= state_next;
      sleep      <= (state_next == OFF);
      init       <= (state_next == OFF) || (state_next == STOP) || (state_next == WAKE);
      run        <= (state_next == WAKE) || (state_next == SETTLE) || (state_next == ZERO_SAMPLE) ||
                    (state_next == CONVERT);
      zero       <= (state_next == ZERO_SAMPLE);
      if (state_next != WAKE)  wake_count <= 4'd0;
      else if (wake_count != 4'd15) wake_count <= wake_count + 4'd1;
    end
  end

  // stage-1 dac hold
  // the phases lag clk by up to 5 ns, so a hold that fell on the posedge let stage 1's decoder apply the live
  // input's decision before stage 2 had sampled; the negedge copy keeps it over the whole of phi2
  logic hold_late;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) hold_late <= 1'b0;
    else        hold_late <= zero;
  end

  assign zero_hold = zero | hold_late;

  // raw bit capture, odd stages
  logic [2:0][1:0] stage1_q;
  logic [1:0][1:0] stage3_q;
  logic [1:0] stage5_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage1_q <= {3{2'b01}};
      stage3_q <= {2{2'b01}};
      stage5_q <= 2'b01;
    end else begin
      // stage 1 sees the live input during the zero sample, so its bits are dropped
      stage1_q[0] <= zero ? 2'b01 : {d1h, d1l};
      stage1_q[1] <= stage1_q[0];
      stage1_q[2] <= stage1_q[1];
      stage3_q[0] <= {d3h, d3l};
      stage3_q[1] <= stage3_q[0];
      stage5_q    <= {d5h, d5l};
    end
  end

  // raw bit capture, even stages and flash
  logic [2:0][1:0] stage2_q;
  logic [1:0][1:0] stage4_q;
  logic [2:0] flash_q;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage2_q <= {3{2'b01}};
      stage4_q <= {2{2'b01}};
      flash_q  <= 3'b011;
    end else begin
      stage2_q[0] <= {d2h, d2l};
      stage2_q[1] <= stage2_q[0];
      stage2_q[2] <= stage2_q[1];
      stage4_q[0] <= {d4h, d4l};
      stage4_q[1] <= stage4_q[0];
      flash_q     <= {f3, f2, f1};
    end
  end

  // sample tags
  // each phi1 sample is tagged as the zero sample or a conversion and the
  // tag follows its bits down the pipeline; power-down clears the tags
  logic [2:0] tag_zero;
  logic [2:0] tag_convert;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tag_zero    <= 3'd0;
      tag_convert <= 3'd0;
    end else if (asleep) begin
      tag_zero    <= 3'd0;
      tag_convert <= 3'd0;
    end else begin
      tag_zero    <= {tag_zero[1:0], state == ZERO_SAMPLE};
      tag_convert <= {tag_convert[1:0], state == CONVERT};
    end
  end

  // code assembly
  function automatic logic signed [2:0] digit(input logic [1:0] pair);
    return $signed({2'b00, pair[1]}) + $signed({2'b00, pair[0]}) - 3'sd1;
  endfunction

  logic signed [8:0] raw_code;
  logic signed [8:0] offset;
  logic signed [8:0] corrected;
  logic [1:0]        flash_count;

  assign flash_count = {1'b0, flash_q[0]} + {1'b0, flash_q[1]} + {1'b0, flash_q[2]};

  assign raw_code = 9'sd64
                  + 9'sd32 * digit(stage1_q[2])
                  + 9'sd16 * digit(stage2_q[2])
                  + 9'sd8  * digit(stage3_q[1])
                  + 9'sd4  * digit(stage4_q[1])
                  + 9'sd2  * digit(stage5_q)
                  + $signed({7'd0, flash_count}) - 9'sd2;

  assign offset    = tag_zero[2] ? raw_code : $signed({2'b00, zero_code});
  assign corrected = raw_code - offset + 9'sd64;

  // output registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code      <= 7'd0;
      valid     <= 1'b0;
      zero_code <= 7'd64;
    end else begin
      valid <= tag_convert[2] && !asleep;
      if (tag_zero[2]) zero_code <= raw_code[6:0];
      if (tag_zero[2] || tag_convert[2]) begin
        if (corrected < 0)        code <= 7'd0;
        else if (corrected > 127) code <= 7'd127;
        else                      code <= corrected[6:0];
      end
    end
  end

endmodule
