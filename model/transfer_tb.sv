// DC transfer of the model with TRIM and CODE pinned, one lane per pore current.
`timescale 1ns/1ps

module transfer_tb;

  localparam int  POINTS     = 9;
  localparam real FIRST      = -40.0e-9;
  localparam real STEP       = 10.0e-9;
  localparam real PORE_GAIN  = 20.0e-9;    // the pore conductance of the transistor decks
  localparam real RELEASE_NS = 5210.0;
  localparam int  SETTLED    = 20;         // conversions after CAL_DONE before the reading

  logic clk_sar = 1'b0, clk_chop = 1'b0, rst_n = 1'b0;
  int   sar_edges = 0;
  logic [2:0] trim_in = 3'd0;
  int   reported = 0;

  always #500 clk_sar = ~clk_sar;

  always @(posedge clk_sar) begin
    sar_edges++;
    if (sar_edges % 5 == 0) clk_chop <= #2 ~clk_chop;
  end

  initial begin
    int trim;
    if (!$value$plusargs("trim=%d", trim)) $fatal(1, "transfer_tb: no +trim=N");
    trim_in = 3'(trim);
    #RELEASE_NS rst_n = 1'b1;
  end

  for (genvar p = 0; p < POINTS; p++) begin : lane
    real        current = FIRST + STEP * p;
    real        sink, sampled;
    logic [9:0] dout, zero;
    logic [2:0] trim;
    logic [5:0] code;
    logic       dvalid, cal_done, cal_fail;
    int         conversions = 0;

    orgel_channel #(.NOISE (1'b0), .SEED (p + 1)) channel (
      .CLK_SAR (clk_sar), .CLK_CHOP (clk_chop), .RST_N (rst_n), .MANUAL (1'b1),
      .TRIM_IN (trim_in), .CODE_IN (6'd0), .PORE_CURRENT (current), .PORE_CONDUCTANCE (PORE_GAIN),
      .DOUT (dout), .DVALID (dvalid), .ZERO (zero), .TRIM (trim), .CODE (code),
      .CAL_DONE (cal_done), .CAL_FAIL (cal_fail), .DAC_CURRENT (sink), .SAMPLED (sampled)
    );

    initial begin
      string path;
      if (!$value$plusargs("parameters=%s", path)) $fatal(1, "transfer_tb: no +parameters=FILE");
      channel.load_parameters(path);
    end

    always @(posedge dvalid) if (cal_done) begin
      conversions++;
      if (conversions == SETTLED) begin
        #1;
        $display("transfer point=%0d current_a=%.6e trim=%0d code=%0d zero=%0d sampled_v=%.6f", p, current, trim, dout, zero, sampled);
        reported++;
      end
    end
  end

  initial begin
    fork
      wait (reported == POINTS);
      #20.0e6;
    join_any
    $display("points %0d", reported);
    $finish;
  end

endmodule
