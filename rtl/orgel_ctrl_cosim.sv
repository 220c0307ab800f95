// Wrapper of orgel_ctrl for the ngspice d_cosim model, with vector ports only.
`timescale 1ns/1ps
`default_nettype none

// The Icarus shim of d_cosim packs each port into one 32-bit VPI word, so the output vector is
// split in two ports. Nodes are listed port by port and from the highest bit down, which gives
// the same node list as one vector dout[52:0]:
//   actrl [din13 din12 ... din0] [dout52 dout51 ... dout0] ctrl_vlog
//   .model ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/orgel_ctrl.vvp"] delay=1n
module orgel_ctrl_cosim #(
  parameter int SETTLE_FRAMES    = 12,
  parameter int ZERO_CONVERSIONS = 4
) (
  input  wire [13:0]  din,
  output wire [52:32] dout_high,
  output wire [31:0]  dout_low
);

  wire [52:0] dout;

  assign dout_high = dout[52:32];
  assign dout_low  = dout[31:0];

  orgel_ctrl #(
    .SETTLE_FRAMES    (SETTLE_FRAMES),
    .ZERO_CONVERSIONS (ZERO_CONVERSIONS)
  ) ctrl (
    .CLK_SAR  (din[0]),
    .CLK_CHOP (din[1]),
    .RST_N    (din[2]),
    .COMP     (din[3]),
    .MANUAL   (din[4]),
    .TRIM_IN  (din[7:5]),
    .CODE_IN  (din[13:8]),
    .DOUT     (dout[9:0]),
    .DVALID   (dout[10]),
    .ZERO     (dout[20:11]),
    .TRIM     (dout[23:21]),
    .CODE     (dout[29:24]),
    .CAL_DONE (dout[30]),
    .CAL_FAIL (dout[31]),
    .TAP      (dout[39:32]),
    .MUXV     (dout[40]),
    .TRACK    (dout[41]),
    .TOP      (dout[42]),
    .B        (dout[52:43])
  );

endmodule

`default_nettype wire
