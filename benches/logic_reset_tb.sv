// Reset test of orgel_ctrl, alone and inside the channel model, with every input unknown while RST_N is low.
`timescale 1ns/1ps

module logic_reset_tb;

  localparam real PORE_BIAS = 0.3;

  // INPUTS
  // The clocks run only while inputs_known is set, and sit at X otherwise.
  logic       clk_sar, clk_chop, rst_n, manual, comp;
  logic [2:0] trim_in;
  logic [5:0] code_in;
  bit         inputs_known = 1'b0;
  int         sar_edges = 0;
  real        baseline = 4e-9;
  real        conductance = 4e-9 / PORE_BIAS;

  always #500 if (inputs_known) clk_sar = (clk_sar === 1'b1) ? 1'b0 : 1'b1;

  always @(posedge clk_sar) if (inputs_known) begin
    sar_edges++;
    if (sar_edges % 5 == 0) clk_chop <= #2 ~clk_chop;
  end

  // The bare controller's comparator input follows a fixed LFSR.
  logic [15:0] lfsr = 16'hace1;

  always @(negedge clk_sar) if (inputs_known) begin
    lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    comp <= lfsr[0];
  end

  // DEVICES UNDER TEST
  real        sink, sampled;
  logic [9:0] dout, zero;
  logic [2:0] trim;
  logic [5:0] code;
  logic       dvalid, cal_done, cal_fail;

  orgel_channel #(.NOISE (1'b0), .SEED (11)) channel (
    .CLK_SAR (clk_sar), .CLK_CHOP (clk_chop), .RST_N (rst_n), .MANUAL (manual),
    .TRIM_IN (trim_in), .CODE_IN (code_in), .PORE_CURRENT (baseline), .PORE_CONDUCTANCE (conductance),
    .DOUT (dout), .DVALID (dvalid), .ZERO (zero), .TRIM (trim), .CODE (code),
    .CAL_DONE (cal_done), .CAL_FAIL (cal_fail), .DAC_CURRENT (sink), .SAMPLED (sampled)
  );

  logic [9:0] bare_dout, bare_zero, bare_b;
  logic [2:0] bare_trim;
  logic [5:0] bare_code;
  logic [7:0] bare_tap;
  logic       bare_dvalid, bare_done, bare_fail, bare_muxv, bare_track, bare_top;

  orgel_ctrl bare (
    .CLK_SAR (clk_sar), .CLK_CHOP (clk_chop), .RST_N (rst_n), .COMP (comp), .MANUAL (manual),
    .TRIM_IN (trim_in), .CODE_IN (code_in),
    .DOUT (bare_dout), .DVALID (bare_dvalid), .ZERO (bare_zero), .TRIM (bare_trim), .CODE (bare_code),
    .CAL_DONE (bare_done), .CAL_FAIL (bare_fail), .TAP (bare_tap), .MUXV (bare_muxv), .TRACK (bare_track),
    .TOP (bare_top), .B (bare_b)
  );

  // UNKNOWN OUTPUTS
  int    passed = 0, failed = 0, unknowns = 0;
  bit    watching = 1'b0;
  string first_unknown = "";

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  function automatic bit is_number(input real x);
    is_number = x == x;
  endfunction

  task automatic look(input string when);
    bit model_known, bare_known;
    model_known = ^{dout, dvalid, zero, trim, code, cal_done, cal_fail} !== 1'bx &&
                  is_number(sink) && is_number(sampled);
    bare_known  = ^{bare_dout, bare_dvalid, bare_zero, bare_trim, bare_code, bare_done, bare_fail, bare_tap,
                    bare_muxv, bare_track, bare_top, bare_b} !== 1'bx;
    if (!model_known || !bare_known) begin
      unknowns++;
      if (first_unknown == "")
        first_unknown = $sformatf("%s at %.1f us: model DOUT %b ZERO %b TRIM %b CODE %b DONE %b FAIL %b, bare TAP %b B %b TOP %b",
                                  when, $realtime / 1000.0, dout, zero, trim, code, cal_done, cal_fail,
                                  bare_tap, bare_b, bare_top);
    end
  endtask

  always @(clk_sar) if (watching) look("clock edge");

  always @(dout or dvalid or zero or trim or code or cal_done or cal_fail or bare_dout or bare_dvalid or bare_zero or
           bare_trim or bare_code or bare_done or bare_fail or bare_tap or bare_muxv or bare_track or bare_top or bare_b)
    if (watching) #0 look("output change");

  // SEQUENCE
  task automatic unknown_inputs();
    inputs_known = 1'b0;
    clk_sar  = 1'bx;
    clk_chop = 1'bx;
    comp     = 1'bx;
    manual   = 1'bx;
    trim_in  = 3'bx;
    code_in  = 6'bx;
  endtask

  // Inputs become known together with the release, with CLK_SAR low 250 ns before its next rise.
  task automatic release_reset(input bit manual_mode, input int chop_phase);
    clk_sar   = 1'b0;
    clk_chop  = chop_phase >= 5;
    sar_edges = chop_phase;
    comp      = 1'b0;
    manual    = manual_mode;
    trim_in   = 3'd3;
    code_in   = 6'd12;
    rst_n     = 1'b1;
    inputs_known = 1'b1;
  endtask

  task automatic assert_reset(input string name);
    @(posedge clk_sar);
    #300;
    rst_n = 1'b0;
    unknown_inputs();
    #1;
    check({name, ": reset values with every input unknown"},
          dout === 10'd0 && dvalid === 1'b0 && zero === 10'd0 && trim === 3'd0 && code === 6'd0 &&
          cal_done === 1'b0 && cal_fail === 1'b0 && bare_tap === 8'd1 && bare_muxv === 1'b1 &&
          bare_track === 1'b1 && bare_top === 1'b1 && bare_b === 10'd0 && bare_done === 1'b0,
          $sformatf("DOUT %b ZERO %b TRIM %b CODE %b DONE %b FAIL %b TAP %b MUXV %b TRACK %b TOP %b B %b",
                    dout, zero, trim, code, cal_done, cal_fail, bare_tap, bare_muxv, bare_track, bare_top, bare_b));
  endtask

  task automatic conversions(input int count);
    repeat (count) @(posedge dvalid);
    #2;
  endtask

  initial begin
    string path;
    if (!$value$plusargs("parameters=%s", path)) begin
      $display("FATAL logic_reset_tb: no +parameters=FILE");
      $fatal(1, "logic_reset_tb: no parameter file");
    end
    channel.load_parameters(path);

    // Power-up: reset and every input unknown from time 0
    unknown_inputs();
    rst_n = 1'bx;
    #5;
    rst_n = 1'b0;
    #1;
    watching = 1'b1;
    check("power-up: reset values with every input unknown",
          dout === 10'd0 && zero === 10'd0 && trim === 3'd0 && code === 6'd0 && cal_done === 1'b0 &&
          bare_tap === 8'd1 && bare_b === 10'd0 && bare_top === 1'b1,
          $sformatf("DOUT %b ZERO %b TRIM %b CODE %b TAP %b B %b", dout, zero, trim, code, bare_tap, bare_b));
    #20244;
    release_reset(1'b0, 3);

    // Reset in the gain step, then a whole calibration
    conversions(6);
    assert_reset("during the gain step");
    #13450;
    release_reset(1'b0, 7);
    wait (cal_done === 1'b1);
    conversions(3);
    check("calibration after the reset", cal_done === 1'b1 && cal_fail === 1'b0 && trim === 3'd2,
          $sformatf("CAL_DONE %b CAL_FAIL %b TRIM %0d", cal_done, cal_fail, trim));

    // Reset in the run, released into manual mode
    assert_reset("in the run");
    #8450;
    release_reset(1'b1, 0);
    conversions(8);
    check("manual mode after the reset", cal_done === 1'b1 && trim === 3'd3 && code === 6'd12,
          $sformatf("CAL_DONE %b TRIM %b CODE %b", cal_done, trim, code));

    // Reset in manual mode, released into a calibration
    assert_reset("in manual mode");
    #5450;
    release_reset(1'b0, 9);
    conversions(12);

    watching = 1'b0;
    check("no unknown output after reset", unknowns == 0, $sformatf("%0d samples, first: %s", unknowns, first_unknown));
    $display("reset unknowns: %0d", unknowns);
    $display("checks: %0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
