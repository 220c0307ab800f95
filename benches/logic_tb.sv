// Self-checking testbench of orgel_ctrl inside the channel's real-number model, one model instance a case.
`timescale 1ns/1ps

module logic_tb;

  // CONTROLLER RULES
  localparam int  SETTLE_FRAMES    = 12;   // the controller's default
  localparam int  ZERO_CONVERSIONS = 4;
  localparam int  WAIT_FRAMES      = 4;
  localparam int  STEP_WAIT_FRAMES = 2;
  localparam int  GAIN_TRIES       = 3;
  localparam int  GAIN_TARGET      = 1076;
  localparam int  GAIN_FLOOR       = 789;
  localparam real WINDOW_SHARE     = 0.6;

  // BENCH CONSTANTS
  localparam real SAR_NS          = 1000.0;
  localparam real CHOP_NS         = 10000.0;
  localparam real FRAME_NS        = 50000.0;
  localparam real CHOP_DELAY_NS   = 2.0;       // CLK_CHOP moves 2 ns after a CLK_SAR rising edge
  localparam real DVALID_AFTER_CHOP_NS = 8000.0 - CHOP_DELAY_NS;  // k = 48, 8 us after the frame's last CLK_CHOP rise
  localparam real SAMPLE_TO_DVALID_NS  = 10500.0;                  // top plate opens at k = 37.5
  localparam real LSB             = 0.8 / 1024.0;
  localparam real PORE_BIAS       = 0.3;
  localparam real BLOCKADE        = 5e-9;
  localparam real OVERLOAD        = 100e-9;
  localparam int  OVERLOAD_FRAMES = 6;
  localparam int  RECOVERY_FRAMES = 6;         // conversions after an overload ends until DOUT is back
  localparam int  RECOVERY_CODES  = 2;
  localparam real RESIDUAL_LIMIT  = 0.5e-9;
  localparam real GAIN_SLACK      = 1.5;       // codes of quantisation and noise in the measured gain
  localparam real STOP_SLACK      = 2.0;       // codes around the window edge, the confirmation band
  localparam int  RUN_CONVERSIONS = 3;
  localparam int  MANUAL_SETTLED  = 5;         // run conversions before the manual-mode reading
  localparam int  LIMIT_FRAMES    = 320;       // from the last release; the longest case needs about 230
  localparam int  RECORDED        = 64;

  // CASES
  localparam int SWEEP_BASELINES = 31;         // 0 to 15 nA in 0.5 nA steps, moved across the window
  localparam int SWEEP_VARIANTS  = 3;
  localparam int SWEEP_LANES     = SWEEP_BASELINES * SWEEP_VARIANTS;
  localparam int LANES           = SWEEP_LANES + 33;

  typedef enum int {CALIBRATE, EVENT_STEP, EVENT_ZEROS, EVENT_EVERY, RELEASE, MANUAL_MODE, FAILS, RESET_MID,
                    OVERLOAD_RUN} kind_t;

  // Parameter variants: Rf of every tap and DAC current, each scaled from the typical file
  localparam int VARIANTS = 6;
  localparam int TYPICAL = 0, SLOW_RF = 1, FAST_RF = 2, FAST_DAC_LOW = 3, SHORT_USABLE = 4, SHORT_FAIL = 5;
  real variant_rf_scale  [VARIANTS] = '{1.0, 1.30, 0.68, 0.68, 0.58, 0.42};
  real variant_dac_scale [VARIANTS] = '{1.0, 1.0,  1.0,  0.97, 1.0,  1.0};
  string variant_names   [VARIANTS] = '{"typical Rf", "slow Rf", "fast Rf", "fast Rf, DAC 3% low",
                                        "no trim code, usable", "no trim code, too low"};

  string   lane_name     [LANES];
  kind_t   lane_kind     [LANES];
  real     lane_baseline [LANES];
  int      lane_variant  [LANES];
  int      lane_position [LANES];    // CLK_SAR cycles after a CLK_CHOP rise at release
  bit [63:0] lane_events [LANES];    // blocked over these conversions, counted from 1 after release
  int      lane_trim_in  [LANES];
  int      lane_code_in  [LANES];
  int      lane_reset_at [LANES];    // conversion after which RST_N falls again
  real     lane_overload [LANES];
  int      lane_want_trim [LANES];   // FAILS: expected TRIM and CODE, -1 where the rule decides
  int      lane_want_code [LANES];

  // RESULTS
  int  passed = 0, failed = 0, misses = 0, lanes_done = 0;
  real worst_recovery = 0;
  bit  ready = 1'b0;
  int  sequence_length [LANES];
  int  sequence_code   [LANES][0:RECORDED-1];
  real release_at      [LANES];

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // CLOCKS
  logic clk_sar = 1'b0, clk_chop = 1'b0;
  int   sar_edges = 0;
  real  last_chop_rise = -1.0;

  always #500 clk_sar = ~clk_sar;

  always @(posedge clk_sar) begin
    sar_edges++;
    if (sar_edges % 5 == 0) clk_chop <= #(CHOP_DELAY_NS) ~clk_chop;
  end

  always @(posedge clk_chop) last_chop_rise = $realtime;

  // CLK_SAR rising edge j is at 500 + 1000 j ns, and CLK_CHOP rises 2 ns after edges 4, 14, 24 ...
  function automatic real sar_edge(input int j);
    sar_edge = 500.0 + SAR_NS * j;
  endfunction

  // First DVALID after a release at time r: RST_N is synchronised on two CLK_SAR rising edges, CLK_CHOP
  // is sampled on the next falling edge, and the first frame starts on a CLK_CHOP rise after that.
  function automatic real first_dvalid_after(input real r);
    int edge_index, frame_index;
    edge_index  = $rtoi($ceil((r - 500.0) / SAR_NS)) + 1;   // the second edge after r
    frame_index = edge_index + 1;
    while (frame_index % 10 != 4) frame_index++;
    first_dvalid_after = sar_edge(frame_index) + SETTLE_FRAMES * FRAME_NS + 48.0 * SAR_NS;
  endfunction

  // A release time at a CLK_SAR position of the chopper period, 250 ns after that edge
  function automatic real release_time(input int chop_index, input int position);
    release_time = sar_edge(4 + 10 * chop_index + position) + 250.0;
  endfunction

  // PARAMETER FILE
  // The model reads plain "name value" lines; the variants are written beside it with Rf and the DAC scaled.
  string parameter_path;
  string param_names[$];
  real   param_values[$];
  real   rf_ohm [VARIANTS][8];
  real   dac_bit [VARIANTS][6];
  real   dac_code0 [VARIANTS];
  real   vdd, span, tia_offset, input_current;

  function automatic real parameter_value(input string name);
    foreach (param_names[k])
      if (param_names[k] == name) return param_values[k];
    $display("FATAL logic_tb: the parameter file has no %s", name);
    $fatal(1, "logic_tb: incomplete parameter file");
    return 0.0;
  endfunction

  task automatic read_parameters(input string path);
    integer file;
    string  line, name;
    real    value;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("FATAL logic_tb: cannot read the parameter file %s", path);
      $fatal(1, "logic_tb: no parameter file");
    end
    while (!$feof(file)) begin
      if ($fgets(line, file) > 0 && line.substr(0, 0) != "#" && $sscanf(line, "%s %f", name, value) == 2) begin
        param_names.push_back(name);
        param_values.push_back(value);
      end
    end
    $fclose(file);

    vdd           = parameter_value("vdd");
    span          = parameter_value("span_v");
    tia_offset    = parameter_value("tia_offset_v");
    input_current = parameter_value("tia_input_current_a");
    for (int v = 0; v < VARIANTS; v++) begin
      for (int t = 0; t < 8; t++) rf_ohm[v][t] = variant_rf_scale[v] * parameter_value($sformatf("rf_ohm_%0d", t));
      for (int k = 0; k < 6; k++) dac_bit[v][k] = variant_dac_scale[v] * parameter_value($sformatf("dac_bit_a_%0d", k));
      dac_code0[v] = variant_dac_scale[v] * parameter_value("dac_code0_a");
    end
  endtask

  function automatic string variant_path(input int v);
    variant_path = $sformatf("logic_variant_%0d.txt", v);
  endfunction

  task automatic write_variant(input int v);
    integer file;
    real    value;
    file = $fopen(variant_path(v), "w");
    if (file == 0) $fatal(1, "logic_tb: cannot write %s", variant_path(v));
    foreach (param_names[k]) begin
      value = param_values[k];
      if (param_names[k].substr(0, 5) == "rf_ohm") value *= variant_rf_scale[v];
      if (param_names[k].substr(0, 5) == "dac_bi" || param_names[k] == "dac_code0_a") value *= variant_dac_scale[v];
      $fdisplay(file, "%s %.9e", param_names[k], value);
    end
    $fclose(file);
  endtask

  // REFERENCE
  function automatic real dac_current(input int v, input int code);
    dac_current = dac_code0[v];
    for (int k = 0; k < 6; k++)
      if (code[k]) dac_current += dac_bit[v][k];
  endfunction

  // Code-32 step in codes at TRIM 0, as the gain step reads it settled and without noise
  function automatic real gain_codes(input int v);
    gain_codes = (dac_current(v, 32) - dac_current(v, 0)) * rf_ohm[v][0] / LSB;
  endfunction

  // The controller's trim rule on a gain in codes: -1 stands for CAL_FAIL.
  function automatic int trim_rule(input real gain);
    trim_rule = -1;
    for (int t = 7; t >= 0; t--)
      if (gain * (7 + t) >= GAIN_TARGET) trim_rule = t;
    if (trim_rule < 0 && gain * 14 >= GAIN_FLOOR) trim_rule = 7;
  endfunction

  // Every trim that a gain within GAIN_SLACK codes can give
  function automatic bit trim_allowed(input int v, input int trim, input bit fail);
    int low, high;
    low  = trim_rule(gain_codes(v) + GAIN_SLACK);
    high = trim_rule(gain_codes(v) - GAIN_SLACK);
    if (fail) trim_allowed = (high < 0 && trim == 7);
    else      trim_allowed = low >= 0 && trim >= low && (high < 0 || trim <= high);
  endfunction

  function automatic real magnitude(input real x);
    magnitude = x < 0.0 ? -x : x;
  endfunction

  // Baseline current that the controller's window sees at a CODE: the offset terms of ZERO - DOUT included
  function automatic real seen_current(input int v, input real baseline, input int trim, input int code);
    seen_current = baseline + input_current - dac_current(v, code) -
                   tia_offset * (1.0 / rf_ohm[v][trim] + magnitude(baseline) / PORE_BIAS);
  endfunction

  function automatic real window_current(input int v);
    window_current = WINDOW_SHARE * (dac_current(v, 32) - dac_current(v, 0)) / 32.0;
  endfunction

  // Settled code of the channel in manual mode or in the run, without noise
  function automatic real settled_code(input int v, input real current, input int trim, input int code);
    real swing, conductance;
    conductance = magnitude(current) / PORE_BIAS;
    swing = tia_offset * (1.0 + rf_ohm[v][trim] * conductance) -
            rf_ohm[v][trim] * (current + input_current - dac_current(v, code));
    settled_code = (swing + span / 2.0) / LSB;
  endfunction

  // CASE TABLE
  int lanes_set = 0;

  task automatic add_lane(input string name, input kind_t kind, input real baseline, input int variant,
                          input bit [63:0] events = '0, input int position = 3);
    lane_name[lanes_set]      = name;
    lane_kind[lanes_set]      = kind;
    lane_baseline[lanes_set]  = baseline;
    lane_variant[lanes_set]   = variant;
    lane_position[lanes_set]  = position;
    lane_events[lanes_set]    = events;
    lane_trim_in[lanes_set]   = 0;
    lane_code_in[lanes_set]   = 0;
    lane_reset_at[lanes_set]  = 0;
    lane_overload[lanes_set]  = 0.0;
    lane_want_trim[lanes_set] = -1;
    lane_want_code[lanes_set] = -1;
    lanes_set++;
  endtask

  localparam int GAIN_FIRST = ZERO_CONVERSIONS + 1;   // conversions 5 to 8 read DAC 0, 32, 0 and 32

  // The first gain reading follows the zero conversions without a wait, so a blockade over it starts during
  // the zero conversions, which read VCM through the mux and do not see it.
  localparam bit [63:0] SETTLED_BLOCKADE = 64'b111 << (GAIN_FIRST - 2);

  task automatic build_cases();
    int sweep_variants[3];
    sweep_variants = '{TYPICAL, SLOW_RF, FAST_RF};

    // Baselines from 0 to 15 nA at three Rf, comparator and TIA noise on (lanes 0 to SWEEP_LANES - 1)
    foreach (sweep_variants[r])
      for (int b = 0; b < SWEEP_BASELINES; b++)
        add_lane($sformatf("sweep %s %.1f nA", variant_names[sweep_variants[r]], 0.5 * b + 0.1 * (b % 5)),
                 CALIBRATE, (0.5 * b + 0.1 * (b % 5)) * 1e-9, sweep_variants[r]);

    // Noise is off in every lane below
    add_lane("fast Rf, DAC 3% low, 5 nA", CALIBRATE, 5e-9, FAST_DAC_LOW);
    add_lane("no trim code, usable at TRIM 7, 5 nA", CALIBRATE, 5e-9, SHORT_USABLE);

    // Pore events during the gain step
    foreach (sweep_variants[r]) begin
      add_lane($sformatf("blockade over the first code-32 reading, %s", variant_names[sweep_variants[r]]),
               EVENT_STEP, 5e-9, sweep_variants[r], 64'd1 << (GAIN_FIRST + 1));
      add_lane($sformatf("blockade over the second code-32 reading, %s", variant_names[sweep_variants[r]]),
               EVENT_STEP, 5e-9, sweep_variants[r], 64'd1 << (GAIN_FIRST + 3));
      add_lane($sformatf("blockade over both zero readings, %s", variant_names[sweep_variants[r]]),
               EVENT_ZEROS, 5e-9, sweep_variants[r], SETTLED_BLOCKADE | (64'd1 << (GAIN_FIRST + 2)));
    end
    add_lane("blockade over the first zero reading of every try", EVENT_EVERY, 5e-9, TYPICAL,
             SETTLED_BLOCKADE | (64'd1 << (GAIN_FIRST + 4)) | (64'd1 << (GAIN_FIRST + 8)));

    // Release at every CLK_SAR position of the chopper period
    for (int p = 0; p < 10; p++) add_lane($sformatf("release at %0d us", p), RELEASE, 5e-9, TYPICAL, '0, p);

    // Manual mode
    add_lane("manual, TRIM_IN 5, CODE_IN 17", MANUAL_MODE, 5e-9, TYPICAL);
    lane_trim_in[lanes_set - 1] = 5;
    lane_code_in[lanes_set - 1] = 17;
    add_lane("manual, TRIM_IN 0, CODE_IN 0, slow Rf", MANUAL_MODE, -3e-9, SLOW_RF, '0, 8);

    // Calibration failures
    add_lane("baseline beyond the DAC's range, 35 nA", FAILS, 35e-9, TYPICAL);
    lane_want_code[lanes_set - 1] = 63;
    add_lane("rail code low, 80 nA", FAILS, 80e-9, TYPICAL);
    lane_want_trim[lanes_set - 1] = 0;
    lane_want_code[lanes_set - 1] = 0;
    add_lane("rail code high, -80 nA", FAILS, -80e-9, TYPICAL);
    lane_want_trim[lanes_set - 1] = 0;
    lane_want_code[lanes_set - 1] = 0;
    add_lane("negative baseline, -2 nA", FAILS, -2e-9, TYPICAL);
    lane_want_code[lanes_set - 1] = 0;
    add_lane("no trim code, Rf too low", FAILS, 5e-9, SHORT_FAIL);
    lane_want_trim[lanes_set - 1] = 7;
    lane_want_code[lanes_set - 1] = 0;

    // Reset during calibration, released again at another chopper position
    add_lane("reset during the gain step", RESET_MID, 6e-9, TYPICAL, '0, 7);
    lane_reset_at[lanes_set - 1] = GAIN_FIRST + 1;
    add_lane("reset during the baseline search", RESET_MID, 9e-9, SLOW_RF, '0, 1);
    lane_reset_at[lanes_set - 1] = GAIN_FIRST + 8;

    // Overload after calibration
    add_lane("overload +100 nA", OVERLOAD_RUN, 5e-9, TYPICAL);
    lane_overload[lanes_set - 1] = OVERLOAD;
    add_lane("overload -100 nA", OVERLOAD_RUN, 5e-9, FAST_RF);
    lane_overload[lanes_set - 1] = -OVERLOAD;

    if (lanes_set != LANES) $fatal(1, "logic_tb: %0d cases for %0d lanes", lanes_set, LANES);
  endtask

  // LANES
  for (genvar l = 0; l < LANES; l++) begin : lane
    logic       rst_n, manual = 1'b0;
    logic [2:0] trim_in = 3'd0;
    logic [5:0] code_in = 6'd0;
    real        pore = 0.0, conductance = 0.0;
    real        sink, sampled;
    logic [9:0] dout, zero;
    logic [2:0] trim;
    logic [5:0] code;
    logic       dvalid, cal_done, cal_fail;

    orgel_channel #(.NOISE (l < SWEEP_LANES), .SEED (7001 + l)) channel (
      .CLK_SAR (clk_sar), .CLK_CHOP (clk_chop), .RST_N (rst_n), .MANUAL (manual),
      .TRIM_IN (trim_in), .CODE_IN (code_in), .PORE_CURRENT (pore), .PORE_CONDUCTANCE (conductance),
      .DOUT (dout), .DVALID (dvalid), .ZERO (zero), .TRIM (trim), .CODE (code),
      .CAL_DONE (cal_done), .CAL_FAIL (cal_fail), .DAC_CURRENT (sink), .SAMPLED (sampled)
    );

    // MONITORS
    int  conversions = 0;            // since the last release
    int  calibration_conversions = 0;
    int  gain_steps = 0;             // CODE moves from 0 to 32
    int  timing_errors = 0, early = 0, unknowns = 0;
    bit  blocked = 1'b0, watching = 1'b0, done_seen = 1'b0;
    real last_dvalid = -1.0, dvalid_rise = 0.0;
    real last_change = 0.0, earlier_change = 0.0;
    bit  last_change_large = 1'b0, earlier_change_large = 1'b0;
    bit  done_before = 1'b0;          // CAL_DONE before the CLK_SAR edge that raises DVALID
    int  previous_code = 0, previous_trim = 0;
    int  run_codes[$];
    string first_error = "";

    function automatic void timing_error(input string what);
      timing_errors++;
      if (first_error == "") first_error = $sformatf("%s at %.1f us", what, $realtime / 1000.0);
    endfunction

    always @(negedge clk_sar) done_before = cal_done;

    always @(posedge dvalid) if (watching) begin
      real sample, change;
      bit  long_wait;
      dvalid_rise = $realtime;
      sample = $realtime - SAMPLE_TO_DVALID_NS;
      #1;
      change = last_change > sample ? earlier_change : last_change;
      long_wait = last_change > sample ? earlier_change_large : last_change_large;
      conversions++;
      if (conversions == 1) begin
        if (dvalid_rise != first_dvalid_after(release_at[l]))
          timing_error($sformatf("first conversion %.1f us after release, expected %.1f",
                                 (dvalid_rise - release_at[l]) / 1000.0,
                                 (first_dvalid_after(release_at[l]) - release_at[l]) / 1000.0));
      end
      if (dvalid_rise - last_chop_rise != DVALID_AFTER_CHOP_NS)
        timing_error($sformatf("DVALID %.3f us after CLK_CHOP rose", (dvalid_rise - last_chop_rise) / 1000.0));
      if (last_dvalid >= 0.0) begin
        if ((dvalid_rise - last_dvalid) / FRAME_NS != $floor((dvalid_rise - last_dvalid) / FRAME_NS))
          timing_error("conversions off the frame grid");
        if (done_before && dvalid_rise - last_dvalid != FRAME_NS) timing_error("run conversions not in every frame");
      end
      last_dvalid = dvalid_rise;
      if (sequence_length[l] < RECORDED) begin
        sequence_code[l][sequence_length[l]] = dout;
        sequence_length[l]++;
      end

      if (!done_before) begin
        calibration_conversions++;
        if (!manual && conversions > 1 &&
            sample - change < (long_wait ? WAIT_FRAMES : STEP_WAIT_FRAMES) * FRAME_NS + 37500.0)
          early++;
      end else begin
        run_codes.push_back(dout);
      end

      // The pore changes right after a conversion, so the next one sees it settled.
      if (conversions < 63) blocked = lane_events[l][conversions + 1];
    end

    always @(negedge dvalid) if (watching && $realtime - dvalid_rise != SAR_NS) timing_error("DVALID not one cycle");

    // A TRIM change or a CODE jump needs the long wait, a single CODE step the short one.
    always @(code or trim) begin
      if (watching) begin
        earlier_change = last_change;
        earlier_change_large = last_change_large;
        last_change = $realtime;
        last_change_large = (int'(code) - previous_code > 1 || previous_code - int'(code) > 1 ||
                             int'(trim) != previous_trim);
        if (previous_code == 0 && code == 6'd32) gain_steps++;
      end
      previous_code = code;
      previous_trim = trim;
    end

    always @(posedge clk_sar)
      if (watching && ^{dout, dvalid, zero, trim, code, cal_done, cal_fail} === 1'bx) unknowns++;

    // STIMULUS AND CHECKS
    real base;

    always @(blocked) pore = base - (blocked ? BLOCKADE : 0.0);

    task automatic release_lane(input real at);
      conversions = 0;
      calibration_conversions = 0;
      gain_steps = 0;
      last_dvalid = -1.0;
      blocked = lane_events[l][1];
      release_at[l] = at;
      #(at - $realtime);
      watching = 1'b1;
      rst_n = 1'b1;
    endtask

    task automatic wait_frames_or_limit(input int frames);
      real limit;
      limit = release_at[l] + LIMIT_FRAMES * FRAME_NS;
      while ($realtime < limit && run_codes.size() < frames) @(posedge clk_chop);
    endtask

    function automatic string prefix(input string check_name);
      prefix = {lane_name[l], ": ", check_name};
    endfunction

    task automatic check_reset_outputs(input string name);
      check(prefix(name), dout === 10'd0 && dvalid === 1'b0 && zero === 10'd0 && trim === 3'd0 && code === 6'd0 &&
                          cal_done === 1'b0 && cal_fail === 1'b0,
            $sformatf("DOUT %b DVALID %b ZERO %b TRIM %b CODE %b CAL_DONE %b CAL_FAIL %b",
                      dout, dvalid, zero, trim, code, cal_done, cal_fail));
    endtask

    task automatic check_common();
      check(prefix("frame timing"), timing_errors == 0, $sformatf("%0d errors, first: %s", timing_errors, first_error));
      check(prefix("no unknown output"), unknowns == 0, $sformatf("%0d unknown samples", unknowns));
      if (!manual)
        check(prefix("waits"), early == 0,
              $sformatf("%0d conversions too soon after a CODE or TRIM change", early));
    endtask

    // A passing calibration: a trim the rule allows, and CODE where ZERO - DOUT first enters the window
    task automatic check_calibrated(input real baseline);
      int  v;
      real residual, window, slack, seen, seen_before;
      v        = lane_variant[l];
      residual = baseline - sink;
      window   = window_current(v);
      slack    = STOP_SLACK * LSB / rf_ohm[v][trim];
      seen        = seen_current(v, baseline, trim, code);
      seen_before = code == 6'd0 ? 1.0 : seen_current(v, baseline, trim, int'(code) - 1);
      check(prefix("calibrated"), cal_done === 1'b1 && cal_fail === 1'b0,
            $sformatf("CAL_DONE %b CAL_FAIL %b", cal_done, cal_fail));
      check(prefix("trim"), trim_allowed(v, trim, 1'b0),
            $sformatf("TRIM %0d for a %.1f-code gain step", trim, gain_codes(v)));
      check(prefix("Rf within 5.5 to 9.5 Mohm"), rf_ohm[v][trim] >= 5.5e6 && rf_ohm[v][trim] <= 9.5e6,
            $sformatf("%.2f Mohm at TRIM %0d", rf_ohm[v][trim] / 1e6, trim));
      check(prefix("residual within 0.5 nA"), residual <= RESIDUAL_LIMIT && residual >= -RESIDUAL_LIMIT,
            $sformatf("%.3f nA at CODE %0d", residual * 1e9, code));
      check(prefix("CODE is the first in the window"), seen <= window + slack && seen_before > window - slack,
            $sformatf("CODE %0d sees %.3f nA, CODE - 1 %.3f nA, window %.3f nA", code, seen * 1e9,
                      seen_before * 1e9, window * 1e9));
    endtask

    initial begin
      int    v, want_trim, reference_code, rail;
      real   limit, recovered_frames, expected;
      bit    held, railed;
      string note;

      rst_n = 1'b0;
      wait (ready);
      v = lane_variant[l];
      sequence_length[l] = 0;
      channel.load_parameters(variant_path(v));
      base        = lane_baseline[l];
      pore        = base;
      conductance = magnitude(base) / PORE_BIAS;
      manual      = lane_kind[l] == MANUAL_MODE;
      trim_in     = 3'(lane_trim_in[l]);
      code_in     = 6'(lane_code_in[l]);
      #1;
      check_reset_outputs("reset values");

      release_lane(release_time(1, lane_position[l]));

      if (lane_kind[l] == RESET_MID) begin
        while (conversions < lane_reset_at[l] && $realtime < release_at[l] + LIMIT_FRAMES * FRAME_NS)
          @(posedge clk_chop);
        note = $sformatf("TRIM %0d CODE %0d", trim, code);
        #3300;
        watching = 1'b0;
        rst_n = 1'b0;
        #1;
        check_reset_outputs($sformatf("outputs reset after %0d conversions (%s)", lane_reset_at[l], note));
        release_lane(release_time($rtoi($ceil(($realtime - 4500.0) / CHOP_NS)) + 1, 5));
      end

      limit = release_at[l] + LIMIT_FRAMES * FRAME_NS;
      while (!cal_done && $realtime < limit) @(posedge clk_chop);
      done_seen = cal_done;
      wait_frames_or_limit(lane_kind[l] == MANUAL_MODE ? MANUAL_SETTLED : RUN_CONVERSIONS);

      $display("  %s: TRIM %0d CODE %0d ZERO %0d CAL_FAIL %b, %0d calibration conversions, %0d gain tries, residual %.3f nA",
               lane_name[l], trim, code, zero, cal_fail, calibration_conversions, gain_steps / 2,
               (base - sink) * 1e9);
      check(prefix("CAL_DONE"), done_seen === 1'b1 && run_codes.size() >= RUN_CONVERSIONS,
            $sformatf("CAL_DONE %b, %0d run conversions within %0d frames", cal_done, run_codes.size(), LIMIT_FRAMES));

      case (lane_kind[l])
        CALIBRATE, RELEASE: begin
          check_calibrated(base);
          check(prefix("one gain step"), gain_steps == 2, $sformatf("%0d gain tries", gain_steps / 2));
        end

        EVENT_STEP: begin
          check_calibrated(base);
          check(prefix("step repeated"), gain_steps == 4, $sformatf("%0d gain tries", gain_steps / 2));
        end

        // A blockade over both zero readings shifts both zero readings alike, so the step reads a smaller
        // gain that no rule on the four readings can tell from a lower Rf.
        EVENT_ZEROS: begin
          if (cal_fail === 1'b1 || trim_allowed(v, trim, 1'b0)) begin
            check(prefix("correct trim or CAL_FAIL"), 1'b1, "");
          end else begin
            misses++;
            $display("MISS %s: TRIM %0d (%.2f Mohm) where the rule gives %0d (%.2f Mohm), CAL_FAIL low",
                     lane_name[l], trim, rf_ohm[v][trim] / 1e6, trim_rule(gain_codes(v)),
                     rf_ohm[v][trim_rule(gain_codes(v))] / 1e6);
          end
        end

        EVENT_EVERY: begin
          check(prefix("CAL_FAIL after three tries"), cal_fail === 1'b1 && trim == 3'd0 && code == 6'd0 &&
                gain_steps == 2 * GAIN_TRIES,
                $sformatf("CAL_FAIL %b TRIM %0d CODE %0d, %0d tries", cal_fail, trim, code, gain_steps / 2));
        end

        FAILS: begin
          want_trim = lane_want_trim[l];
          check(prefix("CAL_FAIL"), cal_done === 1'b1 && cal_fail === 1'b1,
                $sformatf("CAL_DONE %b CAL_FAIL %b", cal_done, cal_fail));
          check(prefix("TRIM and CODE"),
                (want_trim >= 0 ? trim == want_trim : trim_allowed(v, trim, 1'b0)) &&
                (lane_want_code[l] < 0 || code == lane_want_code[l]),
                $sformatf("TRIM %0d CODE %0d, expected %0d and %0d", trim, code, want_trim, lane_want_code[l]));
          if (want_trim == 7)
            check(prefix("the rule finds no trim"), trim_allowed(v, 7, 1'b1),
                  $sformatf("a %.1f-code gain step", gain_codes(v)));
        end

        MANUAL_MODE: begin
          expected = settled_code(v, base, lane_trim_in[l], lane_code_in[l]);
          check(prefix("zero conversions only"), calibration_conversions == ZERO_CONVERSIONS,
                $sformatf("%0d conversions before CAL_DONE", calibration_conversions));
          check(prefix("ZERO at mid-scale"), zero >= 10'd510 && zero <= 10'd514, $sformatf("ZERO %0d", zero));
          check(prefix("pins taken"), cal_done && !cal_fail && trim == trim_in && code == code_in,
                $sformatf("CAL_DONE %b CAL_FAIL %b TRIM %0d CODE %0d", cal_done, cal_fail, trim, code));
          check(prefix("run code"), run_codes.size() > 0 &&
                run_codes[run_codes.size() - 1] >= expected - 2.0 && run_codes[run_codes.size() - 1] <= expected + 2.0,
                $sformatf("DOUT %0d, settled %.1f", run_codes.size() > 0 ? run_codes[run_codes.size() - 1] : -1,
                          expected));
          @(posedge clk_sar);
          #300;
          trim_in = 3'd1;
          code_in = 6'd40;
          @(posedge clk_sar);
          #1;
          check(prefix("pins followed within a cycle"), trim == 3'd1 && code == 6'd40,
                $sformatf("TRIM %0d CODE %0d", trim, code));
        end

        RESET_MID: begin
          check_calibrated(base);
          check(prefix("calibration restarted"), calibration_conversions >= ZERO_CONVERSIONS + 4 && gain_steps == 2,
                $sformatf("%0d calibration conversions and %0d gain tries after the second release",
                          calibration_conversions, gain_steps / 2));
        end

        OVERLOAD_RUN: begin
          check_calibrated(base);
          reference_code = run_codes[run_codes.size() - 1];
          rail = lane_overload[l] > 0.0 ? 0 : 1023;
          held = 1'b1;
          railed = 1'b0;
          @(posedge dvalid);
          #2;
          base = lane_baseline[l] + lane_overload[l];
          pore = base;
          want_trim = trim;
          for (int k = 0; k < OVERLOAD_FRAMES; k++) begin
            @(posedge dvalid);
            #2;
            if (dout == 10'(rail)) railed = 1'b1;
            if (trim != want_trim || cal_fail !== 1'b0 || cal_done !== 1'b1) held = 1'b0;
          end
          base = lane_baseline[l];
          pore = base;
          recovered_frames = -1;
          for (int k = 1; k <= 2 * RECOVERY_FRAMES; k++) begin
            @(posedge dvalid);
            #2;
            if (trim != want_trim || cal_fail !== 1'b0 || cal_done !== 1'b1) held = 1'b0;
            if (recovered_frames < 0 && dout >= reference_code - RECOVERY_CODES &&
                dout <= reference_code + RECOVERY_CODES)
              recovered_frames = k;
            if (k == RECOVERY_FRAMES)
              check(prefix($sformatf("back within %0d codes %0d conversions after the overload",
                                     RECOVERY_CODES, RECOVERY_FRAMES)),
                    dout >= reference_code - RECOVERY_CODES && dout <= reference_code + RECOVERY_CODES,
                    $sformatf("DOUT %0d, %0d before", dout, reference_code));
          end
          $display("  %s: back at conversion %0.0f after the overload", lane_name[l], recovered_frames);
          if (recovered_frames > worst_recovery || recovered_frames < 0) worst_recovery = recovered_frames < 0 ? 99 : recovered_frames;
          check(prefix("rail code during the overload"), railed, $sformatf("never at code %0d", rail));
          check(prefix("calibration held"), held, "TRIM, CAL_DONE or CAL_FAIL moved");
        end

        default: ;
      endcase
      check_common();
      lanes_done++;
    end
  end

  // ORDER OF THE RUN
  initial begin
    real end_limit;
    if (!$value$plusargs("parameters=%s", parameter_path)) begin
      $display("FATAL logic_tb: no +parameters=FILE");
      $fatal(1, "logic_tb: no parameter file");
    end
    read_parameters(parameter_path);
    for (int v = 0; v < VARIANTS; v++) write_variant(v);
    build_cases();
    for (int v = 0; v < VARIANTS; v++)
      $display("  %s: %.1f-code gain step, rule gives TRIM %0d", variant_names[v], gain_codes(v),
               trim_rule(gain_codes(v)));
    ready = 1'b1;

    end_limit = release_time(1, 9) + 2 * LIMIT_FRAMES * FRAME_NS;
    while (lanes_done < LANES && $realtime < end_limit) @(posedge clk_chop);
    if (lanes_done < LANES) check("every case finished", 1'b0, $sformatf("%0d of %0d cases", lanes_done, LANES));
    #1;
    finish();
  end

  // Release lanes against the first: the same codes, so every sample fell at the same chopper phase
  task automatic finish();
    int first;
    bit same;
    first = -1;
    for (int l = 0; l < LANES; l++)
      if (lane_kind[l] == RELEASE) begin
        if (first < 0) first = l;
        same = sequence_length[l] == sequence_length[first];
        for (int k = 0; k < sequence_length[l] && k < sequence_length[first]; k++)
          if (sequence_code[l][k] != sequence_code[first][k]) same = 1'b0;
        if (l != first) check({lane_name[l], ": same codes as at release 0 us"}, same,
                              $sformatf("%0d codes against %0d", sequence_length[l], sequence_length[first]));
      end
    $display("overload recovery: %0.0f conversions", worst_recovery);
    $display("listed misses: %0d", misses);
    $display("checks: %0d passed, %0d failed", passed, failed);
    $finish;
  endtask

endmodule
