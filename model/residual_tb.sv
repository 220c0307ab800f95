// Start-up calibration of the model over pore baselines of 0 to 15 nA at the worst offsets and carry steps.
`timescale 1ns/1ps

module residual_tb;

  localparam int  BASELINES  = 61;
  localparam real BASE_STEP  = 0.25e-9;
  localparam real PORE_BIAS  = 0.3;
  localparam int  CASES      = 4;        // TIA offset and carry step, each at +3 and -3 sigma
  localparam real RELEASE_NS = 5210.0;
  localparam real TIMEOUT_NS = 30.0e6;

  // CLOCKS
  // CLK_CHOP is CLK_SAR divided by 10 and moves 2 ns after a CLK_SAR rising edge.
  logic clk_sar = 1'b0, clk_chop = 1'b0, rst_n = 1'b0;
  int   sar_edges = 0;

  always #500 clk_sar = ~clk_sar;

  always @(posedge clk_sar) begin
    sar_edges++;
    if (sar_edges % 5 == 0) clk_chop <= #2 ~clk_chop;
  end

  initial #RELEASE_NS rst_n = 1'b1;

  // LANES
  int reported = 0;

  for (genvar c = 0; c < CASES; c++) begin : case_
    for (genvar b = 0; b < BASELINES; b++) begin : lane
      localparam real OFFSET     = (c % 2 == 0) ? 3.0 : -3.0;
      localparam real CARRY      = (c / 2 == 0) ? 3.0 : -3.0;
      localparam real COMPARATOR = real'(b % 7 - 3);   // the zero conversion must take any of these out

      real        baseline = BASE_STEP * b;
      real        conductance = BASE_STEP * b / PORE_BIAS;
      real        sink, sampled;
      logic [9:0] dout, zero;
      logic [2:0] trim;
      logic [5:0] code;
      logic       dvalid, cal_done, cal_fail;
      bit         done = 1'b0;

      orgel_channel #(
        .OFFSET_SIGMAS (OFFSET), .CARRY_SIGMAS (CARRY), .COMPARATOR_SIGMAS (COMPARATOR),
        .SEED (1000 + c * BASELINES + b)
      ) channel (
        .CLK_SAR (clk_sar), .CLK_CHOP (clk_chop), .RST_N (rst_n), .MANUAL (1'b0),
        .TRIM_IN (3'd0), .CODE_IN (6'd0), .PORE_CURRENT (baseline), .PORE_CONDUCTANCE (conductance),
        .DOUT (dout), .DVALID (dvalid), .ZERO (zero), .TRIM (trim), .CODE (code),
        .CAL_DONE (cal_done), .CAL_FAIL (cal_fail), .DAC_CURRENT (sink), .SAMPLED (sampled)
      );

      initial begin
        string path;
        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "residual_tb: no +parameters=FILE");
        channel.load_parameters(path);
      end

      task automatic report(input bit finished);
        $display("result baseline_a=%.6e offset_sigmas=%.1f carry_sigmas=%.1f done=%0d cal_fail=%0d trim=%0d code=%0d zero=%0d dac_a=%.6e",
                 baseline, OFFSET, CARRY, finished, cal_fail, trim, code, zero, sink);
        reported++;
      endtask

      always @(posedge cal_done) begin
        #1;
        done = 1'b1;
        report(1'b1);
      end

      initial begin
        #TIMEOUT_NS;
        if (!done) report(1'b0);
      end
    end
  end

  initial begin
    wait (reported == CASES * BASELINES);
    #1;
    $display("lanes %0d", reported);
    $finish;
  end

endmodule
