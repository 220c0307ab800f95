// Calibration and continuous conversion of orgel_ctrl, for the switching activity of its power figure.
`timescale 1ns/1ps
`default_nettype none

module activity_tb;

  // The window is whole frames of continuous conversion, starting on a frame boundary after CAL_DONE.
  parameter int WINDOW_FRAMES = 10;

  // CHANNEL CONSTANTS
  localparam real VCM      = 0.6;
  localparam real VREFN    = VCM - 0.4;
  localparam real LSB      = 0.8 / 1024.0;
  localparam real DAC_UNIT = 0.5e-9;
  localparam real RF_ZERO  = 6.0e6;     // Rf at trim code 0
  localparam real BASELINE = 1.5e-9;
  localparam real SIGNAL   = 30e-9;     // peak of a 1 kHz pore current once calibrated
  localparam real FRAME_NS = 50000.0;

  // DEVICE UNDER TEST
  logic       clk_sar = 1'b0, clk_chop = 1'b0, comp = 1'b0, rst_n = 1'b0;
  logic [9:0] dout, zero, b;
  logic [2:0] trim;
  logic [5:0] code;
  logic [7:0] tap;
  logic       dvalid, cal_done, cal_fail, muxv, track, top;

  orgel_ctrl dut (
    .CLK_SAR (clk_sar), .CLK_CHOP (clk_chop), .RST_N (rst_n), .COMP (comp), .MANUAL (1'b0),
    .TRIM_IN (3'd0), .CODE_IN (6'd0),
    .DOUT (dout), .DVALID (dvalid), .ZERO (zero), .TRIM (trim), .CODE (code),
    .CAL_DONE (cal_done), .CAL_FAIL (cal_fail), .TAP (tap), .MUXV (muxv),
    .TRACK (track), .TOP (top), .B (b)
  );

  // CLOCKS
  // CLK_CHOP moves 2 ns after every fifth CLK_SAR rising edge, as in the channel bench.
  int sar_edges = 0;

  always #500 clk_sar = ~clk_sar;

  always @(posedge clk_sar) begin
    sar_edges++;
    if (sar_edges % 5 == 0) clk_chop <= #2 ~clk_chop;
  end

  // BEHAVIOURAL CHANNEL
  real pore = BASELINE;
  real held = VCM;

  function automatic real tia_out(input real current);
    tia_out = VCM - (current - DAC_UNIT * code) * RF_ZERO * (7 + trim) / 7.0;
  endfunction

  always @(negedge top) held = muxv ? VCM : tia_out(pore);

  always @(negedge clk_sar)
    if (track === 1'b0) comp <= (held - VREFN) / LSB > b - 0.5;

  // STIMULUS
  real start;

  initial begin
    #5210;
    rst_n = 1'b1;

    fork
      wait (cal_done === 1'b1);
      #5ms;
    join_any
    if (cal_done !== 1'b1) $fatal(1, "activity_tb: CAL_DONE never rose");
    if (cal_fail !== 1'b0) $fatal(1, "activity_tb: CAL_FAIL is %b", cal_fail);
    $display("activity_tb: calibrated to TRIM %0d CODE %0d ZERO %0d at %.1f us", trim, code, zero, $realtime / 1000.0);

    @(posedge dvalid);
    start = $realtime;
    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
    while ($realtime < start + WINDOW_FRAMES * FRAME_NS) begin
      #1000;
      pore = BASELINE + SIGNAL * $sin(2.0 * 3.14159265 * ($realtime - start) * 1e-6);
    end
    $display("activity_tb: window %.1f us from %.1f us", ($realtime - start) / 1000.0, start / 1000.0);
    $finish;
  end

endmodule

`default_nettype wire
