// The controller under a behavioural channel, dumping its ports under the channel bench's node names.
`timescale 1ns/1ps
`default_nettype none

module channel_ports_tb;

  parameter int RUN_FRAMES = 6;

  localparam real VCM      = 0.6;
  localparam real VREFN    = VCM - 0.4;
  localparam real LSB      = 0.8 / 1024.0;
  localparam real DAC_UNIT = 0.5e-9;
  localparam real BASELINE = 1.5e-9;

  // CHANNEL NODES
  logic clk_d = 1'b0, chop_d = 1'b0, rstn_d = 1'b0, comp_d = 1'b0, manual_d = 1'b0;
  logic tin0 = 1'b0, tin1 = 1'b0, tin2 = 1'b0;
  logic cin0 = 1'b0, cin1 = 1'b0, cin2 = 1'b0, cin3 = 1'b0, cin4 = 1'b0, cin5 = 1'b0;
  wire  dout0, dout1, dout2, dout3, dout4, dout5, dout6, dout7, dout8, dout9, dvalid;
  wire  zero0, zero1, zero2, zero3, zero4, zero5, zero6, zero7, zero8, zero9;
  wire  trim0, trim1, trim2, code0, code1, code2, code3, code4, code5, cal_done, cal_fail;
  wire  tap0, tap1, tap2, tap3, tap4, tap5, tap6, tap7, muxv, track, top;
  wire  b0, b1, b2, b3, b4, b5, b6, b7, b8, b9;

  orgel_ctrl dut (
    .CLK_SAR (clk_d), .CLK_CHOP (chop_d), .RST_N (rstn_d), .COMP (comp_d), .MANUAL (manual_d),
    .TRIM_IN ({tin2, tin1, tin0}), .CODE_IN ({cin5, cin4, cin3, cin2, cin1, cin0}),
    .DOUT ({dout9, dout8, dout7, dout6, dout5, dout4, dout3, dout2, dout1, dout0}), .DVALID (dvalid),
    .ZERO ({zero9, zero8, zero7, zero6, zero5, zero4, zero3, zero2, zero1, zero0}),
    .TRIM ({trim2, trim1, trim0}), .CODE ({code5, code4, code3, code2, code1, code0}),
    .CAL_DONE (cal_done), .CAL_FAIL (cal_fail),
    .TAP ({tap7, tap6, tap5, tap4, tap3, tap2, tap1, tap0}), .MUXV (muxv), .TRACK (track), .TOP (top),
    .B ({b9, b8, b7, b6, b5, b4, b3, b2, b1, b0})
  );

  // CLOCKS
  int sar_edges = 0;

  always #500 clk_d = ~clk_d;

  always @(posedge clk_d) begin
    sar_edges++;
    if (sar_edges % 5 == 0) chop_d <= #2 ~chop_d;
  end

  // BEHAVIOURAL CHANNEL
  real held = VCM;

  always @(negedge top)
    held = muxv ? VCM : VCM - (BASELINE - DAC_UNIT * {code5, code4, code3, code2, code1, code0}) *
                        6.0e6 * (7 + {trim2, trim1, trim0}) / 7.0;

  always @(negedge clk_d)
    if (track === 1'b0) comp_d <= (held - VREFN) / LSB > {b9, b8, b7, b6, b5, b4, b3, b2, b1, b0} - 0.5;

  // STIMULUS
  initial begin
    $dumpfile("channel_ports.vcd");
    $dumpvars(0, clk_d, chop_d, rstn_d, comp_d, manual_d, tin0, tin1, tin2, cin0, cin1, cin2, cin3, cin4, cin5,
              dout0, dout1, dout2, dout3, dout4, dout5, dout6, dout7, dout8, dout9, dvalid,
              zero0, zero1, zero2, zero3, zero4, zero5, zero6, zero7, zero8, zero9,
              trim0, trim1, trim2, code0, code1, code2, code3, code4, code5, cal_done, cal_fail,
              tap0, tap1, tap2, tap3, tap4, tap5, tap6, tap7, muxv, track, top, b0, b1, b2, b3, b4, b5, b6, b7, b8, b9);
    #5210;
    rstn_d = 1'b1;
    wait (cal_done === 1'b1);
    repeat (RUN_FRAMES) @(posedge dvalid);
    #1000;
    $display("channel_ports_tb: CAL_DONE %b CAL_FAIL %b at %.1f us", cal_done, cal_fail, $realtime / 1000.0);
    $finish;
  end

endmodule

`default_nettype wire
