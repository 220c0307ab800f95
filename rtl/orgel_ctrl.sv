// SAR sequencer and start-up calibration of one orgel-pore channel.
`timescale 1ns/1ps

module orgel_ctrl #(
  parameter int SETTLE_FRAMES    = 4,
  parameter int WAIT_FRAMES      = 4,
  parameter int STEP_WAIT_FRAMES = 2,
  parameter int GAIN_TOLERANCE   = 2,
  parameter int GAIN_TRIES       = 3,
  parameter int GAIN_TARGET      = 1229,  // 8 x 7.5 Mohm x 16 nA in LSB of 0.8 V / 1024, rounded up
  parameter int U_CODES          = 3,
  parameter int NEGATIVE_LIMIT   = 8
) (
  input  logic       CLK_SAR,
  input  logic       CLK_CHOP,
  input  logic       RST_N,
  input  logic       COMP,
  input  logic       MANUAL,
  input  logic [2:0] TRIM_IN,
  input  logic [5:0] CODE_IN,
  output logic [9:0] DOUT,
  output logic       DVALID,
  output logic [9:0] ZERO,
  output logic [2:0] TRIM,
  output logic [5:0] CODE,
  output logic       CAL_DONE,
  output logic       CAL_FAIL,
  output logic [7:0] TAP,
  output logic       MUXV,
  output logic       TRACK,
  output logic       TOP,
  output logic [9:0] B
);

  // FRAME POSITIONS
  // Cycle k is the CLK_SAR rising edge k us after the CLK_CHOP rising edge that starts the frame.
  localparam logic [5:0] FRAME     = 6'd50;  // also stands for k = 0 while waiting for CLK_CHOP
  localparam logic [5:0] TOP_OPEN  = 6'd37;  // opens on the falling edge after this cycle
  localparam logic [5:0] SAMPLE    = 6'd38;
  localparam logic [5:0] FIRST_BIT = 6'd39;
  localparam logic [5:0] LAST_BIT  = 6'd48;
  localparam logic [5:0] RETRACK   = 6'd49;

  localparam logic [9:0] RAIL_HIGH = 10'h3ff;
  localparam logic [5:0] CODE_MAX  = 6'd63;

  typedef enum logic [2:0] {
    ZERO_STEP,
    GAIN_BEFORE,
    GAIN_STEP,
    GAIN_AFTER,
    BASELINE,
    RUN
  } step_t;

  step_t      step;
  logic [7:0] frames_left;
  logic [3:0] tries;
  logic [9:0] a0, a32;       // zero-code and code-32 readings of the gain step
  logic       manual, mode_taken;

  // RESET RELEASE
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge CLK_SAR or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // CHOPPER PHASE
  // CLK_CHOP changes on CLK_SAR rising edges, so it is sampled on the falling edge.
  // Both samples reset high: a release while CLK_CHOP is high must not count as a rising edge.
  logic chop_fall, chop_last, chop_rise;

  always_ff @(negedge CLK_SAR or negedge reset_n)
    if (!reset_n) chop_fall <= 1'b1;
    else          chop_fall <= CLK_CHOP;

  always_ff @(posedge CLK_SAR or negedge reset_n)
    if (!reset_n) chop_last <= 1'b1;
    else          chop_last <= chop_fall;

  assign chop_rise = chop_fall & ~chop_last;

  // FRAME COUNTER
  // A frame starts only from a detected CLK_CHOP rising edge, which the falling-edge sample
  // shows at k = 1. After k = 49 the counter waits for that edge again.
  logic [5:0] cycle, edge_cycle;
  logic       frame_end;

  always_comb
    if (cycle == FRAME) edge_cycle = chop_rise ? 6'd1 : FRAME;
    else                edge_cycle = cycle + 6'd1;

  always_ff @(posedge CLK_SAR or negedge reset_n)
    if (!reset_n) cycle <= FRAME;
    else          cycle <= edge_cycle;

  assign frame_end = (edge_cycle == LAST_BIT);

  // SUCCESSIVE APPROXIMATION
  logic       convert;     // this frame converts
  logic [9:0] trial;       // bit under trial, one-hot
  logic [9:0] decided;
  logic       bit_cycle;

  assign bit_cycle = convert && edge_cycle >= FIRST_BIT && edge_cycle <= LAST_BIT;
  assign decided   = (B & ~trial) | (COMP ? trial : 10'd0);

  always_ff @(posedge CLK_SAR or negedge reset_n)
    if (!reset_n) begin
      TRACK  <= 1'b1;
      B      <= 10'd0;
      trial  <= 10'd0;
      DOUT   <= 10'd0;
      DVALID <= 1'b0;
    end else begin
      DVALID <= 1'b0;
      if (convert && edge_cycle == SAMPLE) begin
        TRACK <= 1'b0;
        B     <= 10'b10_0000_0000;
        trial <= 10'b10_0000_0000;
      end else if (bit_cycle) begin
        B     <= decided | (trial >> 1);
        trial <= trial >> 1;
        if (frame_end) begin
          DOUT   <= decided;
          DVALID <= 1'b1;
        end
      end else if (edge_cycle == RETRACK) begin
        TRACK <= 1'b1;
      end
    end

  // Top plate on the falling edge, half way through the chopper half period [35, 40].
  always_ff @(negedge CLK_SAR or negedge reset_n)
    if (!reset_n)                          TOP <= 1'b1;
    else if (convert && cycle == TOP_OPEN) TOP <= 1'b0;
    else if (cycle == LAST_BIT)            TOP <= 1'b1;

  // GAIN TABLE
  logic signed [10:0] gain_step, drift, residual;
  logic        [2:0]  trim_pick;
  logic               trim_found;
  logic               rail, drifted;

  assign gain_step = $signed({1'b0, a32}) - $signed({1'b0, a0});
  assign drift     = $signed({1'b0, decided}) - $signed({1'b0, a0});
  assign residual  = $signed({1'b0, ZERO}) - $signed({1'b0, decided});
  assign rail      = (decided == 10'd0) || (decided == RAIL_HIGH);
  assign drifted   = (drift > GAIN_TOLERANCE) || (drift < -GAIN_TOLERANCE);

  // The rule gain_step x (8 + t) >= GAIN_TARGET is compared as gain_step >= ceil(GAIN_TARGET / (8 + t)),
  // which needs no multiplier.
  always_comb begin
    trim_found = 1'b0;
    trim_pick  = 3'd7;
    for (int t = 7; t >= 0; t--)
      if (gain_step >= (GAIN_TARGET + 7 + t) / (8 + t)) begin
        trim_found = 1'b1;
        trim_pick  = 3'(t);
      end
  end

  // CALIBRATION
  always_ff @(posedge CLK_SAR or negedge reset_n)
    if (!reset_n) begin
      step        <= ZERO_STEP;
      frames_left <= 8'(SETTLE_FRAMES);
      convert     <= (SETTLE_FRAMES == 0);
      tries       <= 4'd1;
      a0          <= 10'd0;
      a32         <= 10'd0;
      manual      <= 1'b0;
      mode_taken  <= 1'b0;
      ZERO        <= 10'd0;
      TRIM        <= 3'd0;
      TAP         <= 8'd1;
      CODE        <= 6'd0;
      MUXV        <= 1'b1;
      CAL_DONE    <= 1'b0;
      CAL_FAIL    <= 1'b0;
    end else begin
      if (!mode_taken) begin
        manual     <= MANUAL;
        mode_taken <= 1'b1;
      end

      if (step == RUN && manual) begin
        TRIM <= TRIM_IN;
        TAP  <= 8'd1 << TRIM_IN;
        CODE <= CODE_IN;
      end

      if (frame_end) begin
        if (frames_left != 8'd0) begin
          frames_left <= frames_left - 8'd1;
          convert     <= (frames_left == 8'd1);
        end else if (convert && step != RUN) begin
          if (step == ZERO_STEP) begin
            ZERO <= decided;
            MUXV <= 1'b0;
          end

          // A failed step keeps TRIM and CODE as they are and runs on, so the host still sees data.
          if (rail) begin
            CAL_FAIL <= 1'b1;
            CAL_DONE <= 1'b1;
            MUXV     <= 1'b0;
            step     <= RUN;
          end else begin
            case (step)
              ZERO_STEP: begin
                if (manual) begin
                  CAL_DONE <= 1'b1;
                  step     <= RUN;
                end else begin
                  step <= GAIN_BEFORE;
                end
              end

              GAIN_BEFORE: begin
                a0          <= decided;
                CODE        <= 6'd32;
                frames_left <= 8'(WAIT_FRAMES);
                convert     <= (WAIT_FRAMES == 0);
                step        <= GAIN_STEP;
              end

              GAIN_STEP: begin
                a32         <= decided;
                CODE        <= 6'd0;
                frames_left <= 8'(WAIT_FRAMES);
                convert     <= (WAIT_FRAMES == 0);
                step        <= GAIN_AFTER;
              end

              GAIN_AFTER: begin
                // A pore event between the two zero-code readings spoils the step, so it is repeated.
                if (drifted && tries >= 4'(GAIN_TRIES)) begin
                  CAL_FAIL <= 1'b1;
                  CAL_DONE <= 1'b1;
                  step     <= RUN;
                end else if (drifted) begin
                  tries       <= tries + 4'd1;
                  a0          <= decided;
                  CODE        <= 6'd32;
                  frames_left <= 8'(WAIT_FRAMES);
                  convert     <= (WAIT_FRAMES == 0);
                  step        <= GAIN_STEP;
                end else if (!trim_found) begin
                  TRIM     <= 3'd7;
                  TAP      <= 8'h80;
                  CAL_FAIL <= 1'b1;
                  CAL_DONE <= 1'b1;
                  step     <= RUN;
                end else begin
                  TRIM        <= trim_pick;
                  TAP         <= 8'd1 << trim_pick;
                  frames_left <= 8'(WAIT_FRAMES);
                  convert     <= (WAIT_FRAMES == 0);
                  step        <= BASELINE;
                end
              end

              BASELINE: begin
                if (CODE == 6'd0 && residual < -NEGATIVE_LIMIT) begin
                  CAL_FAIL <= 1'b1;
                  CAL_DONE <= 1'b1;
                  step     <= RUN;
                end else if (residual <= U_CODES) begin
                  CAL_DONE <= 1'b1;
                  step     <= RUN;
                end else if (CODE == CODE_MAX) begin
                  CAL_FAIL <= 1'b1;
                  CAL_DONE <= 1'b1;
                  step     <= RUN;
                end else begin
                  CODE        <= CODE + 6'd1;
                  frames_left <= 8'(STEP_WAIT_FRAMES);
                  convert     <= (STEP_WAIT_FRAMES == 0);
                end
              end

              default: ;
            endcase
          end
        end
      end
    end

endmodule
