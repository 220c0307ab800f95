// Calibration at one temperature, then the channel read at another with TRIM and CODE held.
`timescale 1ns/1ps

module temperature_tb;

  localparam real PORE_BIAS  = 0.3;
  localparam real STEP       = 40.0e-9;
  localparam real RELEASE_NS = 5210.0;
  localparam int  SETTLED    = 10;     // conversions after each change before the readings
  localparam int  READINGS   = 4;

  logic clk_sar = 1'b0, clk_chop = 1'b0, rst_n = 1'b0;
  int   sar_edges = 0;
  real  baseline = 0.0, current = 0.0;

  always #500 clk_sar = ~clk_sar;

  always @(posedge clk_sar) begin
    sar_edges++;
    if (sar_edges % 5 == 0) clk_chop <= #2 ~clk_chop;
  end

  real        sink, sampled;
  logic [9:0] dout, zero;
  logic [2:0] trim;
  logic [5:0] code;
  logic       dvalid, cal_done, cal_fail;

  orgel_channel #(.SEED (7)) channel (
    .CLK_SAR (clk_sar), .CLK_CHOP (clk_chop), .RST_N (rst_n), .MANUAL (1'b0),
    .TRIM_IN (3'd0), .CODE_IN (6'd0), .PORE_CURRENT (current), .PORE_CONDUCTANCE (baseline / PORE_BIAS),
    .DOUT (dout), .DVALID (dvalid), .ZERO (zero), .TRIM (trim), .CODE (code),
    .CAL_DONE (cal_done), .CAL_FAIL (cal_fail), .DAC_CURRENT (sink), .SAMPLED (sampled)
  );

  task automatic read_mean(output real mean);
    mean = 0.0;
    repeat (SETTLED) @(posedge dvalid);
    repeat (READINGS) begin
      @(posedge dvalid);
      #1 mean += dout / real'(READINGS);
    end
  endtask

  initial begin
    string calibrate, measure;
    real   base_code, positive, negative, sink_before;
    if (!$value$plusargs("calibrate=%s", calibrate)) $fatal(1, "temperature_tb: no +calibrate=FILE");
    if (!$value$plusargs("measure=%s", measure)) $fatal(1, "temperature_tb: no +measure=FILE");
    if (!$value$plusargs("baseline=%f", baseline)) $fatal(1, "temperature_tb: no +baseline=A");
    current = baseline;
    channel.load_parameters(calibrate);
    #RELEASE_NS rst_n = 1'b1;

    fork
      @(posedge cal_done);
      #30.0e6 $fatal(1, "temperature_tb: no CAL_DONE within 30 ms");
    join_any
    disable fork;
    #1 sink_before = sink;

    channel.load_parameters(measure);
    read_mean(base_code);
    current = baseline + STEP;
    read_mean(positive);
    current = baseline - STEP;
    read_mean(negative);
    $display("temperature cal_fail=%0d trim=%0d code=%0d zero=%0d base=%.3f positive=%.3f negative=%.3f residual_before_a=%.6e residual_after_a=%.6e",
             cal_fail, trim, code, zero, base_code, positive, negative, baseline - sink_before, baseline - sink);
    $finish;
  end

endmodule
