// SAR sequencer and start-up calibration of one orgel-pore channel.
`timescale 1ns/1ps
`default_nettype none

module orgel_ctrl #(
  parameter int SETTLE_FRAMES       = 12,
  parameter int WAIT_FRAMES         = 4,
  parameter int STEP_WAIT_FRAMES    = 2,
  parameter int ZERO_CONVERSIONS    = 4,
  parameter int GAIN_TOLERANCE      = 2,
  parameter int GAIN_TRIES          = 3,
  parameter int GAIN_TARGET         = 1076,  // 7 x 7.5 Mohm x 16 nA in LSB of 0.8 V / 1024, rounded up
  parameter int GAIN_FLOOR          = 789,   // the same for 5.5 Mohm
  parameter int WINDOW_NUM          = 3,
  parameter int WINDOW_DEN          = 5,
  parameter int CONFIRM_BAND        = 2,
  parameter int CONFIRM_CONVERSIONS = 4,
  parameter int NEGATIVE_LIMIT      = 8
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

  typedef enum logic [1:0] {
    ZERO_STEP,
    GAIN_STEP,
    BASELINE,
    RUN
  } step_t;

  step_t       step;
  logic [7:0]  frames_left;
  logic [3:0]  tries;
  logic [3:0]  count;           // conversions taken in this step or at this CODE
  logic [9:0]  zero_first;      // gain step readings, in the order 0, 32, 0, 32
  logic [9:0]  step_first;
  logic [9:0]  zero_second;
  logic [15:0] unit_product;    // gain_sum x (7 + TRIM), 448 times one DAC unit step in codes
  logic        confirming;
  logic        manual, mode_taken;

  localparam int SUM_BITS = 10 + $clog2(ZERO_CONVERSIONS > CONFIRM_CONVERSIONS ? ZERO_CONVERSIONS : CONFIRM_CONVERSIONS);

  logic [SUM_BITS-1:0] zero_sum;
  logic [SUM_BITS-1:0] reading_sum;  // conversions at one CODE near the window's edge

  // The rounded mean of the zero conversions is taken one bit wider, so the rounding cannot wrap.
  localparam int ZERO_BITS = SUM_BITS + 1;
  localparam logic [ZERO_BITS-1:0] ZERO_DIVISOR = ZERO_BITS'(ZERO_CONVERSIONS);

  logic [ZERO_BITS-1:0] zero_total;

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

  assign bit_cycle  = convert && edge_cycle >= FIRST_BIT && edge_cycle <= LAST_BIT;
  assign decided    = (B & ~trial) | (COMP ? trial : 10'd0);
  assign zero_total = ZERO_BITS'(zero_sum) + ZERO_BITS'(decided) + ZERO_BITS'(ZERO_CONVERSIONS / 2);

  always_ff @(posedge CLK_SAR or negedge reset_n)
    if (!reset_n) begin
      TRACK  <= 1'b1;
      B      <= 10'd0;
      trial  <= 10'd0;
      DOUT   <= 10'd0;
      DVALID <= 1'b0;
    end else begin
      DVALID <= bit_cycle && frame_end;
      if (convert && edge_cycle == SAMPLE) begin
        TRACK <= 1'b0;
        B     <= 10'b10_0000_0000;
        trial <= 10'b10_0000_0000;
      end else if (bit_cycle) begin
        B     <= decided | (trial >> 1);
        trial <= trial >> 1;
        if (frame_end) DOUT <= decided;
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
  // The gain is the mean of the two code differences, kept doubled as gain_sum. The rule
  // gain x (7 + t) >= GAIN_TARGET becomes gain_sum >= ceil(2 GAIN_TARGET / (7 + t)), which needs no multiplier.
  logic signed [11:0] gain_sum;
  logic signed [10:0] zero_drift, step_drift;
  logic        [2:0]  trim_pick, trim_load;
  logic               trim_found, gain_usable, readings_agree, gain_retry, gain_accept, rail;

  assign gain_sum   = 12'(int'(step_first) - int'(zero_first) + int'(decided) - int'(zero_second));
  assign zero_drift = 11'(int'(zero_second) - int'(zero_first));
  assign step_drift = 11'(int'(decided) - int'(step_first));
  assign rail       = (decided == 10'd0) || (decided == RAIL_HIGH);

  localparam logic signed [10:0] DRIFT_LIMIT = 11'(GAIN_TOLERANCE);

  assign readings_agree = zero_drift <= DRIFT_LIMIT && zero_drift >= -DRIFT_LIMIT &&
                          step_drift <= DRIFT_LIMIT && step_drift >= -DRIFT_LIMIT;

  always_comb begin
    trim_found = 1'b0;
    trim_pick  = 3'd7;
    for (int t = 7; t >= 0; t--)
      if (gain_sum >= 12'((2 * GAIN_TARGET + 6 + t) / (7 + t))) begin
        trim_found = 1'b1;
        trim_pick  = 3'(t);
      end
  end

  // Short of the target but still above 5.5 Mohm at code 7, the channel is usable and goes on.
  assign gain_usable = trim_found || gain_sum >= 12'((2 * GAIN_FLOOR + 13) / 14);
  assign trim_load   = trim_found ? trim_pick : 3'd7;
  assign gain_retry  = !readings_agree && tries < 4'(GAIN_TRIES);
  assign gain_accept = readings_agree && gain_usable;

  // BASELINE WINDOW
  // A single conversion counts as CONFIRM_CONVERSIONS equal ones. Both sides are then scaled by
  // ZERO_CONVERSIONS x CONFIRM_CONVERSIONS x WINDOW_DEN x 448, so the mean ZERO, the mean reading and the
  // fractional window are compared without a divider.
  localparam int UNIT_SCALE  = 2 * 7 * 32;
  localparam int SCALED_BITS = $clog2(ZERO_CONVERSIONS * CONFIRM_CONVERSIONS * 1023 * WINDOW_DEN * UNIT_SCALE) + 2;
  localparam int BAND_SCALED = ZERO_CONVERSIONS * CONFIRM_CONVERSIONS * WINDOW_DEN * UNIT_SCALE * CONFIRM_BAND;

  logic signed [SCALED_BITS-1:0] distance, offset_scaled, window_scaled;
  logic below_limit, far_outside, far_inside, in_window;

  assign distance = SCALED_BITS'(CONFIRM_CONVERSIONS * int'(zero_sum) - ZERO_CONVERSIONS *
                                 (confirming ? int'(reading_sum) + int'(decided) : CONFIRM_CONVERSIONS * int'(decided)));
  assign offset_scaled = SCALED_BITS'(distance * (WINDOW_DEN * UNIT_SCALE));
  assign window_scaled = SCALED_BITS'(ZERO_CONVERSIONS * CONFIRM_CONVERSIONS * WINDOW_NUM * int'(unit_product));

  assign below_limit = distance < SCALED_BITS'(-ZERO_CONVERSIONS * CONFIRM_CONVERSIONS * NEGATIVE_LIMIT);
  assign far_outside = offset_scaled > window_scaled + SCALED_BITS'(BAND_SCALED);
  assign far_inside  = offset_scaled < window_scaled - SCALED_BITS'(BAND_SCALED);
  assign in_window   = offset_scaled <= window_scaled;

  // CALIBRATION
  always_ff @(posedge CLK_SAR or negedge reset_n)
    if (!reset_n) begin
      step         <= ZERO_STEP;
      frames_left  <= 8'(SETTLE_FRAMES);
      convert      <= (SETTLE_FRAMES == 0);
      tries        <= 4'd1;
      count        <= 4'd0;
      zero_first   <= 10'd0;
      step_first   <= 10'd0;
      zero_second  <= 10'd0;
      zero_sum     <= '0;
      reading_sum  <= '0;
      unit_product <= 16'd0;
      confirming   <= 1'b0;
      manual       <= 1'b0;
      mode_taken   <= 1'b0;
      ZERO         <= 10'd0;
      TRIM         <= 3'd0;
      TAP          <= 8'd1;
      CODE         <= 6'd0;
      MUXV         <= 1'b1;
      CAL_DONE     <= 1'b0;
      CAL_FAIL     <= 1'b0;
    end else begin
      if (!mode_taken) begin
        manual     <= MANUAL;
        mode_taken <= 1'b1;
      end

      // A step reaches RUN only after its last wait, so no wait runs alongside the manual pins.
      if (frame_end && frames_left != 8'd0) begin
        frames_left <= frames_left - 8'd1;
        convert     <= (frames_left == 8'd1);
      end else if (step == RUN) begin
        if (manual) begin
          TRIM <= TRIM_IN;
          TAP  <= 8'd1 << TRIM_IN;
          CODE <= CODE_IN;
        end
      end else if (frame_end && convert) begin
        // A failed step keeps TRIM and CODE as they are and runs on, so the host still sees data.
        if (rail) begin
          CAL_FAIL <= 1'b1;
          CAL_DONE <= 1'b1;
          MUXV     <= 1'b0;
          step     <= RUN;
        end else begin
          case (step)
            ZERO_STEP: begin
              zero_sum <= zero_sum + SUM_BITS'(decided);
              if (count == 4'(ZERO_CONVERSIONS - 1)) begin
                ZERO  <= 10'(zero_total / ZERO_DIVISOR);
                MUXV  <= 1'b0;
                count <= 4'd0;
                if (manual) begin
                  CAL_DONE <= 1'b1;
                  step     <= RUN;
                end else begin
                  step <= GAIN_STEP;
                end
              end else begin
                count <= count + 4'd1;
              end
            end

            // Readings at DAC 0, 32, 0 and 32, each after its own wait
            GAIN_STEP: begin
              // The run after a failed step converts every frame, so only a step that goes on waits.
              if (count != 4'd3 || gain_retry || gain_accept) begin
                frames_left <= 8'(WAIT_FRAMES);
                convert     <= (WAIT_FRAMES == 0);
              end
              case (count)
                4'd0: begin
                  count      <= 4'd1;
                  zero_first <= decided;
                  CODE       <= 6'd32;
                end
                4'd1: begin
                  count      <= 4'd2;
                  step_first <= decided;
                  CODE       <= 6'd0;
                end
                4'd2: begin
                  count       <= 4'd3;
                  zero_second <= decided;
                  CODE        <= 6'd32;
                end
                default: begin
                  // A pore event during the step shows as a pair that disagrees, and the step is repeated.
                  count <= 4'd0;
                  CODE  <= 6'd0;
                  if (gain_retry) begin
                    tries <= tries + 4'd1;
                  end else if (gain_accept) begin
                    TRIM         <= trim_load;
                    TAP          <= 8'd1 << trim_load;
                    unit_product <= 16'(gain_sum * (7 + int'(trim_load)));
                    step         <= BASELINE;
                  end else begin
                    if (readings_agree) begin
                      TRIM <= 3'd7;
                      TAP  <= 8'h80;
                    end
                    CAL_FAIL <= 1'b1;
                    CAL_DONE <= 1'b1;
                    step     <= RUN;
                  end
                end
              endcase
            end

            // One conversion a CODE, and CONFIRM_CONVERSIONS in all near the window's edge
            BASELINE: begin
              if (!confirming && CODE == 6'd0 && below_limit) begin
                CAL_FAIL <= 1'b1;
                CAL_DONE <= 1'b1;
                step     <= RUN;
              end else if (!confirming && far_inside) begin
                CAL_DONE <= 1'b1;
                step     <= RUN;
              end else if (!confirming && !far_outside && CONFIRM_CONVERSIONS > 1) begin
                confirming  <= 1'b1;
                count       <= 4'd1;
                reading_sum <= SUM_BITS'(decided);
              end else if (confirming && count != 4'(CONFIRM_CONVERSIONS - 1)) begin
                count       <= count + 4'd1;
                reading_sum <= reading_sum + SUM_BITS'(decided);
              end else if (in_window) begin
                confirming <= 1'b0;
                CAL_DONE   <= 1'b1;
                step       <= RUN;
              end else if (CODE == CODE_MAX) begin
                confirming <= 1'b0;
                CAL_FAIL   <= 1'b1;
                CAL_DONE   <= 1'b1;
                step       <= RUN;
              end else begin
                confirming  <= 1'b0;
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

endmodule

`default_nettype wire
