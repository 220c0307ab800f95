// Self-checking testbench of orgel_ctrl around a behavioural channel.
`timescale 1ns/1ps

module tb_orgel_ctrl;

  // With NO_WAIT the controller converts straight after every CODE or TRIM change, and the
  // typical calibration must then miss its trim, which shows that the channel's lag bites.
  parameter bit NO_WAIT = 1'b0;

  localparam int SETTLE_FRAMES    = 4;
  localparam int WAIT_FRAMES      = NO_WAIT ? 0 : 4;
  localparam int STEP_WAIT_FRAMES = NO_WAIT ? 0 : 2;
  localparam int GAIN_TOLERANCE   = 2;
  localparam int GAIN_TRIES       = 3;
  localparam int GAIN_TARGET      = 1229;
  localparam int U_CODES          = 3;
  localparam int NEGATIVE_LIMIT   = 8;

  // CHANNEL CONSTANTS
  localparam real VCM         = 0.6;
  localparam real VREFN       = VCM - 0.4;
  localparam real LSB         = 0.8 / 1024.0;
  localparam real SUPPLY      = 1.2;
  localparam real DAC_UNIT    = 0.5e-9;
  localparam real BLOCKADE    = 5e-9;
  localparam real TAU         = 30e-6;    // TIA settling, one pole
  localparam real STEP        = 100e-9;   // lag update interval
  localparam real RIPPLE_LSB  = 3.0;      // chopper triangle, peak at the CLK_CHOP edges
  localparam real OFFSET_LSB  = 1.4;      // comparator offset, taken out by ZERO
  localparam real FRAME_NS    = 50000.0;
  localparam real CHOP_NS     = 10000.0;

  // DEVICE UNDER TEST
  logic       clk_sar = 1'b0, clk_chop = 1'b0, comp = 1'b0, manual = 1'b0;
  logic       rst_n;
  logic [2:0] trim_in = 3'd0;
  logic [5:0] code_in = 6'd0;
  logic [9:0] dout, zero, b;
  logic [2:0] trim;
  logic [5:0] code;
  logic [7:0] tap;
  logic       dvalid, cal_done, cal_fail, muxv, track, top;

  orgel_ctrl #(
    .SETTLE_FRAMES    (SETTLE_FRAMES),
    .WAIT_FRAMES      (WAIT_FRAMES),
    .STEP_WAIT_FRAMES (STEP_WAIT_FRAMES),
    .GAIN_TOLERANCE   (GAIN_TOLERANCE),
    .GAIN_TRIES       (GAIN_TRIES),
    .GAIN_TARGET      (GAIN_TARGET),
    .U_CODES          (U_CODES),
    .NEGATIVE_LIMIT   (NEGATIVE_LIMIT)
  ) dut (
    .CLK_SAR (clk_sar), .CLK_CHOP (clk_chop), .RST_N (rst_n), .COMP (comp), .MANUAL (manual),
    .TRIM_IN (trim_in), .CODE_IN (code_in),
    .DOUT (dout), .DVALID (dvalid), .ZERO (zero), .TRIM (trim), .CODE (code),
    .CAL_DONE (cal_done), .CAL_FAIL (cal_fail), .TAP (tap), .MUXV (muxv),
    .TRACK (track), .TOP (top), .B (b)
  );

  // CLOCKS
  // CLK_CHOP toggles on every fifth CLK_SAR rising edge, as the divider in front of the channel does.
  int  sar_edges = 0;
  real last_chop_rise = 0.0;

  always #500 clk_sar = ~clk_sar;

  always @(posedge clk_sar) begin
    sar_edges = sar_edges + 1;
    if (sar_edges % 5 == 0) clk_chop <= ~clk_chop;
  end

  always @(posedge clk_chop) last_chop_rise = $realtime;

  // RESULT COUNTERS
  int passed = 0, failed = 0;
  int reset_unknowns = 0;
  int timing_errors = 0;
  int early_conversions = 0;
  int tap_errors = 0;

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // BEHAVIOURAL CHANNEL
  real rf0 = 6.0e6;         // Rf at trim code 0
  real i_base = 0.0;        // pore baseline into IN
  bit  blocked = 1'b0;      // blockade lowers the pore current
  int  event_kind = 0;      // 0 none, 1 one blockade, 2 repeated blockades
  real v_out = VCM;
  real v_sample = VCM;

  function automatic int tap_index(input logic [7:0] taps);
    tap_index = -1;
    for (int k = 0; k < 8; k++)
      if (taps == (8'd1 << k)) tap_index = k;
  endfunction

  function automatic real rf_at(input int trim_code);
    rf_at = rf0 * (8 + trim_code) / 8.0;
  endfunction

  function automatic real settled(input real current, input int trim_code, input int dac_code);
    real v;
    v = VCM - (current - DAC_UNIT * dac_code) * rf_at(trim_code);
    if (v < 0.0) v = 0.0;
    if (v > SUPPLY) v = SUPPLY;
    settled = v;
  endfunction

  function automatic int code_of(input real v);
    real x;
    x = (v - VREFN) / LSB + OFFSET_LSB;
    code_of = $rtoi($floor(x + 0.5));
    if (code_of < 0) code_of = 0;
    if (code_of > 1023) code_of = 1023;
  endfunction

  function automatic real ripple(input real now);
    real phase;
    phase = now - last_chop_rise;
    if (phase < CHOP_NS / 2) ripple = RIPPLE_LSB * LSB * (1.0 - 4.0 * phase / CHOP_NS);
    else                     ripple = RIPPLE_LSB * LSB * (-3.0 + 4.0 * phase / CHOP_NS);
  endfunction

  // First-order lag, updated off the clock edges to avoid races with the sample.
  initial begin
    int index;
    real current;
    #50;
    forever begin
      index = tap_index(tap);
      if (index < 0) begin
        if (rst_n === 1'b1) tap_errors++;
        index = 0;
      end
      current = i_base - (blocked ? BLOCKADE : 0.0);
      v_out = v_out + (settled(current, index, code) - v_out) * (1.0 - $exp(-STEP / TAU));
      #(STEP * 1e9);
    end
  end

  // Bit-accurate comparator: a trial code B is kept when the held input lies above B - 0.5 LSB.
  always @(negedge clk_sar)
    if (track === 1'b0)
      comp <= ((v_sample - VREFN) / LSB + OFFSET_LSB > b - 0.5);

  // MONITORS
  bit  watching = 1'b0;      // a reset has been released
  bit  x_watch = 1'b0;
  int  samples = 0;
  int  gain_steps = 0;
  int  calibration_samples = 0;
  int  last_sample_code = -1;
  real top_fall = 0.0, track_fall = 0.0, dvalid_rise = 0.0;
  real last_change = 0.0;
  bit  last_change_large = 1'b0;
  real sample_times[$];
  int  codes[$];
  int  run_codes[$];
  real run_times[$];

  always @(clk_sar)
    if (x_watch && ^{dout, dvalid, zero, trim, code, cal_done, cal_fail, tap, muxv, track, top, b} === 1'bx)
      reset_unknowns++;

  always @(negedge top) if (watching) begin
    top_fall = $realtime;
    v_sample = muxv ? VCM : v_out + ripple($realtime);
    samples++;
    sample_times.push_back($realtime);
    if ($realtime - last_chop_rise != 7500.0 || clk_sar !== 1'b0 || track !== 1'b1) timing_errors++;

    if (!cal_done) begin
      calibration_samples++;
      if (code == 6'd32 && last_sample_code == 0) gain_steps++;
      last_sample_code = code;
      if (!manual && !NO_WAIT && samples > 1 &&
          $realtime - last_change < (last_change_large ? WAIT_FRAMES : STEP_WAIT_FRAMES) * FRAME_NS + 37500.0)
        early_conversions++;
    end

    if (event_kind == 1 && samples == 2) blocked = 1'b0;
    if (event_kind == 2 && samples % 2 == 0 && samples <= 6) blocked = ~blocked;
  end

  always @(negedge track) if (watching) begin
    track_fall = $realtime;
    #1;
    if (track_fall - top_fall != 500.0 || b !== 10'b10_0000_0000) timing_errors++;
  end

  always @(posedge dvalid) if (watching) begin
    dvalid_rise = $realtime;
    if ($realtime - track_fall != 10000.0) timing_errors++;
    #1;
    codes.push_back(dout);
    if (cal_done) begin
      run_codes.push_back(dout);
      run_times.push_back($realtime);
    end
  end

  always @(negedge dvalid) if (watching && $realtime - dvalid_rise != 1000.0) timing_errors++;

  always @(posedge top) if (watching && $realtime - track_fall != 10500.0) timing_errors++;

  always @(posedge track) if (watching && $realtime - track_fall != 11000.0) timing_errors++;

  // A TRIM change or a CODE jump needs the long wait, a single CODE step the short one.
  int previous_code = 0;

  always @(code or trim) begin
    if (watching) begin
      last_change = $realtime;
      last_change_large = (int'(code) - previous_code > 1 || previous_code - int'(code) > 1 ||
                           int'(code) == previous_code);
    end
    previous_code = code;
  end

  // REFERENCE CALIBRATION
  // The documented procedure on settled, ideal readings.
  typedef struct packed {
    int zero;
    int trim;
    int code;
    bit fail;
    int tries;
  } outcome_t;

  function automatic bit is_rail(input int value);
    is_rail = (value == 0 || value == 1023);
  endfunction

  function automatic outcome_t reference(input real current);
    outcome_t result;
    int a0, a32, step, reading;
    result.zero  = code_of(VCM);
    result.trim  = 0;
    result.code  = 0;
    result.fail  = is_rail(result.zero);
    result.tries = 1;
    if (result.fail) return result;

    a0  = code_of(settled(current, 0, 0));
    a32 = code_of(settled(current, 0, 32));
    if (is_rail(a0)) begin
      result.fail = 1'b1;
      return result;
    end
    if (is_rail(a32)) begin
      result.fail = 1'b1;
      result.code = 32;
      return result;
    end

    step = a32 - a0;
    result.trim = 7;
    result.fail = 1'b1;
    for (int t = 7; t >= 0; t--)
      if (step * (8 + t) >= GAIN_TARGET) begin
        result.trim = t;
        result.fail = 1'b0;
      end
    if (result.fail) return result;

    while (1'b1) begin
      reading = code_of(settled(current, result.trim, result.code));
      if (is_rail(reading) || (result.code == 0 && result.zero - reading < -NEGATIVE_LIMIT)) begin
        result.fail = 1'b1;
        return result;
      end
      if (result.zero - reading <= U_CODES) return result;
      if (result.code == 63) begin
        result.fail = 1'b1;
        return result;
      end
      result.code++;
    end
  endfunction

  // CASE CONTROL
  real release_time;
  real release_chop_rise;

  task automatic check_reset_values(input string name);
    check({name, " reset values"},
          dout === 10'd0 && dvalid === 1'b0 && zero === 10'd0 && trim === 3'd0 && code === 6'd0 &&
          cal_done === 1'b0 && cal_fail === 1'b0 && tap === 8'd1 && muxv === 1'b1 &&
          track === 1'b1 && top === 1'b1 && b === 10'd0,
          $sformatf("DOUT %b DVALID %b ZERO %b TRIM %b CODE %b DONE %b FAIL %b TAP %b MUXV %b TRACK %b TOP %b B %b",
                    dout, dvalid, zero, trim, code, cal_done, cal_fail, tap, muxv, track, top, b));
  endtask

  // Asserts reset in mid-run, sets the channel, and releases reset at a given CLK_SAR position
  // of the chopper period.
  task automatic start_case(input string name, input real rf_trim0, input real current, input int kind,
                            input bit manual_mode, input int release_position);
    watching = 1'b0;
    #137;
    rst_n = 1'b0;
    #1;
    check_reset_values(name);

    rf0        = rf_trim0;
    i_base     = current;
    event_kind = kind;
    blocked    = (kind != 0);
    manual     = manual_mode;
    v_out      = settled(current - (blocked ? BLOCKADE : 0.0), 0, 0);
    samples    = 0;
    gain_steps = 0;
    calibration_samples = 0;
    last_sample_code = -1;
    last_change = 0.0;
    sample_times.delete();
    codes.delete();
    run_codes.delete();
    run_times.delete();

    repeat (2) @(posedge clk_chop);
    #(release_position * 1000.0 + 250.0);
    release_time = $realtime;
    release_chop_rise = last_chop_rise;
    watching = 1'b1;
    rst_n = 1'b1;
  endtask

  task automatic finish_case(input int run_frames);
    real limit;
    limit = release_time + 400 * FRAME_NS;
    while (cal_done !== 1'b1 && $realtime < limit) @(posedge clk_sar);
    repeat (run_frames) @(posedge dvalid);
    #2000;
  endtask

  // Checks the outcome of an automatic calibration against the reference.
  task automatic check_calibration(input string name, input outcome_t want, input int want_tries);
    real residual;
    int  last_run;
    bit  run_ok;
    $display("  %s: TRIM %0d CODE %0d ZERO %0d CAL_FAIL %b, %0d calibration conversions",
             name, trim, code, zero, cal_fail, calibration_samples);
    check({name, " done"}, cal_done === 1'b1, "CAL_DONE never rose");
    check({name, " zero"}, zero == want.zero, $sformatf("ZERO %0d, expected %0d", zero, want.zero));
    check({name, " trim"}, trim == want.trim && tap == (8'd1 << want.trim),
          $sformatf("TRIM %0d TAP %b, expected %0d", trim, tap, want.trim));
    check({name, " code"}, code == want.code, $sformatf("CODE %0d, expected %0d", code, want.code));
    check({name, " fail flag"}, cal_fail == want.fail, $sformatf("CAL_FAIL %0d, expected %0d", cal_fail, want.fail));
    if (want_tries > 0)
      check({name, " gain tries"}, gain_steps == want_tries,
            $sformatf("%0d gain steps, expected %0d", gain_steps, want_tries));

    run_ok = run_codes.size() >= 3;
    for (int k = 1; k < run_codes.size(); k++)
      if (run_times[k] - run_times[k - 1] != FRAME_NS) run_ok = 1'b0;
    check({name, " runs on"}, run_ok && muxv === 1'b0,
          $sformatf("%0d run conversions, MUXV %b", run_codes.size(), muxv));

    if (!want.fail && run_codes.size() > 0) begin
      residual = i_base - DAC_UNIT * code;
      last_run = int'(zero) - run_codes[run_codes.size() - 1];
      check({name, " residual"}, last_run <= U_CODES && residual <= 0.5e-9 && residual >= -0.5e-9,
            $sformatf("ZERO - DOUT %0d codes, residual %.3f nA", last_run, residual * 1e9));
      check({name, " trimmed Rf"},
            rf_at(trim) >= 7.5e6 * 0.99 && (trim == 0 || rf_at(trim - 1) < 7.5e6 * 1.01),
            $sformatf("Rf %.2f Mohm at trim %0d", rf_at(trim) * 1e-6, trim));
    end
  endtask

  // Repeated blockades spoil every gain step, so that case fails at TRIM 0 and CODE 0.
  task automatic automatic_case(input string name, input real rf_trim0, input real current, input int kind,
                                input int want_tries);
    int errors_before, early_before;
    outcome_t want;
    errors_before = timing_errors;
    early_before  = early_conversions;
    start_case(name, rf_trim0, current, kind, 1'b0, 3);
    finish_case(3);
    want = reference(current);
    if (kind == 2) begin
      want.trim = 0;
      want.code = 0;
      want.fail = 1'b1;
    end
    check_calibration(name, want, want_tries);
    check({name, " frame timing"}, timing_errors == errors_before,
          $sformatf("%0d timing errors", timing_errors - errors_before));
    check({name, " waits"}, early_conversions == early_before,
          $sformatf("%0d conversions too soon after a CODE or TRIM change", early_conversions - early_before));
  endtask

  // STIMULUS
  initial begin
    outcome_t want;
    real first_offsets[10];
    int  first_codes[$];
    real first_spacing[$];
    bit  same;
    real sync_edge, frame_rise;

    // Reset before any clock edge
    rst_n = 1'b0;
    #1;
    x_watch = 1'b1;
    check_reset_values("power-up");

    if (NO_WAIT) begin
      start_case("no waits", 6.0e6, 5e-9, 0, 1'b0, 3);
      finish_case(3);
      want = reference(5e-9);
      check("no waits: early readings miss the trim", trim != want.trim,
            $sformatf("TRIM %0d equals the settled choice", trim));
    end else begin
      // Calibration over Rf and baseline
      automatic_case("typical",            6.0e6,  5.0e-9, 0, 1);
      automatic_case("typical no baseline", 6.0e6,  0.0,    0, 1);
      automatic_case("typical 15 nA",      6.0e6, 15.0e-9, 0, 1);
      automatic_case("window edge",        6.0e6,  3.35e-9, 0, 1);
      check("window edge: stops at ZERO - DOUT = U", code == 6'd6 && int'(zero) - run_codes[0] == U_CODES,
            $sformatf("CODE %0d, ZERO - DOUT %0d", code, int'(zero) - run_codes[0]));
      automatic_case("slow Rf",            9.0e6, 12.0e-9, 0, 1);
      automatic_case("fast Rf",            4.6e6,  2.5e-9, 0, 1);

      // Failures
      automatic_case("code 63 reached",    6.0e6, 35.0e-9, 0, 1);
      check("code 63 reached: CODE", code == 6'd63, $sformatf("CODE %0d", code));
      automatic_case("rail low",           6.0e6, 80.0e-9, 0, 0);
      check("rail low: fails at A0", cal_fail && calibration_samples == 2,
            $sformatf("CAL_FAIL %b after %0d conversions", cal_fail, calibration_samples));
      automatic_case("rail high",          6.0e6, -80.0e-9, 0, 0);
      automatic_case("negative baseline",  6.0e6, -2.0e-9, 0, 1);
      automatic_case("trim out of reach",  3.0e6,  2.0e-9, 0, 1);
      check("trim out of reach: TRIM 7", trim == 3'd7 && cal_fail, $sformatf("TRIM %0d", trim));

      // Pore events during the gain step
      automatic_case("one blockade",       6.0e6,  5.0e-9, 1, 2);
      automatic_case("repeated blockades", 6.0e6,  5.0e-9, 2, GAIN_TRIES);
      check("repeated blockades: CAL_FAIL", cal_fail === 1'b1 && cal_done === 1'b1, "");

      // Reset release at every CLK_SAR position of the chopper period
      for (int position = 0; position < 10; position++) begin
        int errors_before;
        errors_before = timing_errors;
        start_case($sformatf("release at %0d us", position), 6.0e6, 5.0e-9, 0, 1'b0, position);
        finish_case(2);

        // The frame may start on the first chopper rising edge one CLK_SAR cycle after the
        // second synchroniser flop releases.
        sync_edge = release_chop_rise + 1000.0 * ($floor((release_time - release_chop_rise) / 1000.0) + 2.0);
        frame_rise = release_chop_rise + CHOP_NS * $ceil((sync_edge + 1000.0 - release_chop_rise) / CHOP_NS);
        first_offsets[position] = sample_times[0] - frame_rise;

        same = 1'b1;
        if (position == 0) begin
          first_codes = codes;
          first_spacing.delete();
          foreach (sample_times[k]) first_spacing.push_back(sample_times[k] - sample_times[0]);
        end else begin
          same = codes.size() == first_codes.size() && sample_times.size() == first_spacing.size();
          foreach (codes[k])
            if (k < first_codes.size() && codes[k] != first_codes[k]) same = 1'b0;
          foreach (sample_times[k])
            if (k < first_spacing.size() && sample_times[k] - sample_times[0] != first_spacing[k]) same = 1'b0;
        end
        check($sformatf("release at %0d us: top plate opens 37.5 us into the frame", position),
              first_offsets[position] == SETTLE_FRAMES * FRAME_NS + 37500.0 && timing_errors == errors_before,
              $sformatf("first sample %.1f ns after the frame's CLK_CHOP edge, %0d timing errors",
                        first_offsets[position], timing_errors - errors_before));
        check($sformatf("release at %0d us: same sequence", position), same,
              $sformatf("%0d conversions against %0d", codes.size(), first_codes.size()));
      end

      // Manual mode
      trim_in = 3'd5;
      code_in = 6'd17;
      start_case("manual", 6.0e6, 5.0e-9, 0, 1'b1, 6);
      finish_case(6);
      check("manual: zero conversion only", calibration_samples == 1 && zero == code_of(VCM),
            $sformatf("%0d calibration conversions, ZERO %0d", calibration_samples, zero));
      check("manual: pins taken", cal_done && !cal_fail && trim == 3'd5 && tap == 8'b0010_0000 && code == 6'd17,
            $sformatf("DONE %b FAIL %b TRIM %0d TAP %b CODE %0d", cal_done, cal_fail, trim, tap, code));
      check("manual: run code", run_codes[run_codes.size() - 1] == code_of(settled(5e-9, 5, 17)),
            $sformatf("DOUT %0d, expected %0d", run_codes[run_codes.size() - 1], code_of(settled(5e-9, 5, 17))));
      @(posedge clk_sar);
      #300;
      trim_in = 3'd1;
      code_in = 6'd40;
      @(posedge clk_sar);
      #1;
      check("manual: pins followed within a cycle", trim == 3'd1 && tap == 8'b0000_0010 && code == 6'd40,
            $sformatf("TRIM %0d TAP %b CODE %0d", trim, tap, code));
      manual = 1'b0;
      trim_in = 3'd0;
      code_in = 6'd0;
    end

    // Reset with the clocks running, and no unknown output anywhere after the first reset
    watching = 1'b0;
    #137;
    rst_n = 1'b0;
    #1;
    check_reset_values("final");
    check("no unknown output after reset", reset_unknowns == 0, $sformatf("%0d unknown samples", reset_unknowns));
    check("tap one-hot", tap_errors == 0, $sformatf("%0d lag updates without a one-hot TAP", tap_errors));

    $display("reset unknowns: %0d", reset_unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "testbench failed");
    $finish;
  end

endmodule
