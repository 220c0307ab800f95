// Controller of the whole-channel bench, with the bench's pore-step timer beside it.
`timescale 1ns/1ps

// One Icarus image serves the d_cosim instance, so the timer shares the controller's wrapper.
// Output nodes are listed port by port and from the highest bit down:
//   actrl [din13 ... din0] [dout52 ... dout0 finish step_neg step_pos] control
module channel_cosim #(
  parameter int STEP_DELAY  = 92,   // CLK_SAR cycles from CAL_DONE to the +40 nA step (k = 40)
  parameter int STEP_CYCLES = 210,  // each step lasts four conversions and one strobe
  parameter int TAIL_CYCLES = 5
) (
  input  [13:0]  din,
  output [52:32] dout_high,
  output [31:0]  dout_low,
  output [2:0]   steps
);

  orgel_ctrl_cosim controller (
    .din       (din),
    .dout_high (dout_high),
    .dout_low  (dout_low)
  );

  // PORE STEP TIMER
  // Counts CLK_SAR rising edges after CAL_DONE, so the steps follow the calibration by a fixed time
  // whatever it took, and start just after a sample.
  localparam int NEGATIVE_AT = STEP_DELAY + STEP_CYCLES;
  localparam int FINISH_AT   = NEGATIVE_AT + STEP_CYCLES + TAIL_CYCLES;

  wire clk_sar  = din[0];
  wire rst_n    = din[2];
  wire cal_done = dout_low[30];

  logic [11:0] cycles;
  logic        step_pos, step_neg, finish;

  always_ff @(posedge clk_sar or negedge rst_n)
    if (!rst_n)                                  cycles <= 12'd0;
    else if (cal_done && cycles != 12'hfff)      cycles <= cycles + 12'd1;

  always_comb begin
    step_pos = cycles >= STEP_DELAY && cycles < NEGATIVE_AT;
    step_neg = cycles >= NEGATIVE_AT && cycles < FINISH_AT - TAIL_CYCLES;
    finish   = cycles >= FINISH_AT;
  end

  assign steps = {finish, step_neg, step_pos};

endmodule
