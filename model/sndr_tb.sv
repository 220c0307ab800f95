// A 200 Hz sine at the pore through the model, coherently sampled, with the channel's noise.
`timescale 1ns/1ps

module sndr_tb;

  localparam int  RECORD     = 4096;
  localparam int  CYCLES     = 41;         // prime, so every code phase is visited: 200.2 Hz at 20 kS/s
  localparam real FRAME_NS   = 50000.0;
  localparam real PORE_GAIN  = 20.0e-9;
  localparam real RELEASE_NS = 5210.0;
  localparam int  SKIPPED    = 20;         // conversions after CAL_DONE before the record

  logic clk_sar = 1'b0, clk_chop = 1'b0, rst_n = 1'b0;
  int   sar_edges = 0;
  logic [2:0] trim_in = 3'd0;
  real  amplitude = 0.0, current = 0.0;

  always #500 clk_sar = ~clk_sar;

  always @(posedge clk_sar) begin
    sar_edges++;
    if (sar_edges % 5 == 0) clk_chop <= #2 ~clk_chop;
  end

  // The pore current moves in 1 us steps, far inside the TIA's bandwidth.
  always #1000 current = amplitude * $sin(2.0 * 3.141592653589793 * CYCLES * $realtime / (RECORD * FRAME_NS));

  real        sink, sampled;
  logic [9:0] dout, zero;
  logic [2:0] trim;
  logic [5:0] code;
  logic       dvalid, cal_done, cal_fail;
  int         conversions = 0;

  orgel_channel #(.SEED (20261224)) channel (
    .CLK_SAR (clk_sar), .CLK_CHOP (clk_chop), .RST_N (rst_n), .MANUAL (1'b1),
    .TRIM_IN (trim_in), .CODE_IN (6'd0), .PORE_CURRENT (current), .PORE_CONDUCTANCE (PORE_GAIN),
    .DOUT (dout), .DVALID (dvalid), .ZERO (zero), .TRIM (trim), .CODE (code),
    .CAL_DONE (cal_done), .CAL_FAIL (cal_fail), .DAC_CURRENT (sink), .SAMPLED (sampled)
  );

  initial begin
    string path;
    int    trim_code;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "sndr_tb: no +parameters=FILE");
    if (!$value$plusargs("trim=%d", trim_code)) $fatal(1, "sndr_tb: no +trim=N");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "sndr_tb: no +amplitude=A");
    channel.load_parameters(path);
    trim_in = 3'(trim_code);
    #RELEASE_NS rst_n = 1'b1;
  end

  always @(posedge dvalid) if (cal_done) begin
    conversions++;
    if (conversions > SKIPPED) begin
      #1;
      $display("sample %0d %0d", conversions - SKIPPED - 1, dout);
      if (conversions == SKIPPED + RECORD) $finish;
    end
  end

  initial begin
    #((RECORD + SKIPPED + 20) * FRAME_NS);
    $display("record cut short at %0d conversions", conversions);
    $finish;
  end

endmodule
