// Self-checking testbench of orgel_ctrl around a behavioural channel.
`timescale 1ns/1ps

module tb_orgel_ctrl;

  // With NO_WAIT the controller converts straight after every CODE or TRIM change. The gain step
  // must then read short and load a wrong trim without CAL_FAIL, and the early-conversion monitor must fire.
  parameter bit NO_WAIT = 1'b0;

  localparam int SETTLE_FRAMES       = 4;
  localparam int WAIT_FRAMES         = 4;
  localparam int STEP_WAIT_FRAMES    = 2;
  localparam int ZERO_CONVERSIONS    = 4;
  localparam int GAIN_TOLERANCE      = 2;
  localparam int GAIN_TRIES          = 3;
  localparam int GAIN_TARGET         = 1076;
  localparam int GAIN_FLOOR          = 789;
  localparam int WINDOW_NUM          = 3;
  localparam int WINDOW_DEN          = 5;
  localparam int CONFIRM_BAND        = 2;
  localparam int CONFIRM_CONVERSIONS = 4;
  localparam int NEGATIVE_LIMIT      = 8;

  // CHANNEL CONSTANTS
  localparam real VCM         = 0.6;
  localparam real VREFN       = VCM - 0.4;
  localparam real LSB         = 0.8 / 1024.0;
  localparam real SUPPLY      = 1.2;
  localparam real DAC_UNIT    = 0.5e-9;
  localparam real BLOCKADE    = 5e-9;
  localparam real TAU         = 30e-6;    // TIA settling, one pole
  localparam real RIPPLE_LSB  = 3.0;      // chopper triangle, peak at the CLK_CHOP edges
  localparam real OFFSET_LSB  = 1.4;      // comparator offset, taken out by ZERO
  localparam real FRAME_NS    = 50000.0;
  localparam real CHOP_NS     = 10000.0;
  localparam real RESIDUAL_LIMIT = 0.4e-9;

  // Sample numbers after reset release: ZERO first, then the gain step's readings at DAC 0, 32, 0 and 32.
  localparam int FIRST_GAIN_SAMPLE = ZERO_CONVERSIONS + 1;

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
    .SETTLE_FRAMES       (SETTLE_FRAMES),
    .WAIT_FRAMES         (NO_WAIT ? 0 : WAIT_FRAMES),
    .STEP_WAIT_FRAMES    (NO_WAIT ? 0 : STEP_WAIT_FRAMES),
    .ZERO_CONVERSIONS    (ZERO_CONVERSIONS),
    .GAIN_TOLERANCE      (GAIN_TOLERANCE),
    .GAIN_TRIES          (GAIN_TRIES),
    .GAIN_TARGET         (GAIN_TARGET),
    .GAIN_FLOOR          (GAIN_FLOOR),
    .WINDOW_NUM          (WINDOW_NUM),
    .WINDOW_DEN          (WINDOW_DEN),
    .CONFIRM_BAND        (CONFIRM_BAND),
    .CONFIRM_CONVERSIONS (CONFIRM_CONVERSIONS),
    .NEGATIVE_LIMIT      (NEGATIVE_LIMIT)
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
  int passed = 0, failed = 0, misses = 0;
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
  // Rf(T) = Rseg x (7 + T): seven equal segments up to tap 0 and one more for each tap after it.
  real rf0 = 6.0e6;               // Rf at trim code 0
  real dac_scale = 1.0;           // DAC current over its nominal, at every code
  real carry_step = 0.5e-9;       // current step from DAC code 15 to 16
  real noise_lsb = 0.0;           // comparator noise, rms, a fresh draw at every decision
  int  sweep_seed = 20261224;     // +seed=N overrides it
  int  seed;
  real i_base = 0.0;              // pore baseline into IN
  real event_current = BLOCKADE;  // a pore event lowers the pore current by this much
  bit  blocked = 1'b0;
  bit  [63:0] event_mask = '0;    // pore event over the conversion with this sample number
  int  event_code = -1;           // pore event over the first conversion at this CODE only
  bit  event_done = 1'b0;
  real v_from = VCM, v_to = VCM, t_from = 0.0;
  real v_sample = VCM;

  function automatic int tap_index(input logic [7:0] taps);
    tap_index = -1;
    for (int k = 0; k < 8; k++)
      if (taps == (8'd1 << k)) tap_index = k;
  endfunction

  function automatic real rf_at(input int trim_code);
    rf_at = rf0 * (7 + trim_code) / 7.0;
  endfunction

  // Every unit scaled alike, and the 16 group carrying the carry error
  function automatic real dac_current(input int dac_code);
    dac_current = DAC_UNIT * dac_scale * dac_code;
    if (dac_code[4]) dac_current += carry_step - DAC_UNIT * dac_scale;
  endfunction

  function automatic real settled(input real current, input int trim_code, input int dac_code);
    real v;
    v = VCM - (current - dac_current(dac_code)) * rf_at(trim_code);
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

  // One-pole lag, solved exactly between changes of TAP, CODE or the pore current
  function automatic real v_out();
    v_out = v_to + (v_from - v_to) * $exp(-($realtime - t_from) * 1e-9 / TAU);
  endfunction

  task automatic retarget();
    int index;
    index = tap_index(tap);
    if (index < 0) begin
      if (rst_n === 1'b1) tap_errors++;
      index = 0;
    end
    v_from = v_out();
    t_from = $realtime;
    v_to   = settled(i_base - (blocked ? event_current : 0.0), index, code);
  endtask

  always @(tap or code or blocked) retarget();

  function automatic real gauss();
    gauss = $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // A trial code B is kept when the held input, plus noise, lies above B - 0.5 LSB.
  always @(negedge clk_sar)
    if (track === 1'b0)
      comp <= ((v_sample - VREFN) / LSB + OFFSET_LSB + noise_lsb * gauss() > b - 0.5);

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
  real done_time = 0.0;
  real sample_times[$];
  int  sample_codes[$];
  int  codes[$];
  int  run_codes[$];
  real run_times[$];

  always @(clk_sar)
    if (x_watch && ^{dout, dvalid, zero, trim, code, cal_done, cal_fail, tap, muxv, track, top, b} === 1'bx)
      reset_unknowns++;

  // The early-conversion monitor holds the nominal waits, also in the NO_WAIT build.
  always @(negedge top) if (watching) begin
    top_fall = $realtime;
    v_sample = muxv ? VCM : v_out() + ripple($realtime);
    samples++;
    sample_times.push_back($realtime);
    sample_codes.push_back(code);
    if ($realtime - last_chop_rise != 7500.0 || clk_sar !== 1'b0 || track !== 1'b1) timing_errors++;

    if (!cal_done) begin
      calibration_samples++;
      if (code == 6'd32 && last_sample_code == 0) gain_steps++;
      last_sample_code = code;
      if (!manual && samples > 1 &&
          $realtime - last_change < (last_change_large ? WAIT_FRAMES : STEP_WAIT_FRAMES) * FRAME_NS + 37500.0)
        early_conversions++;
    end

    // The pore changes right after a conversion, so the next one sees it settled for at least a frame.
    if (samples >= FIRST_GAIN_SAMPLE && samples < 63) blocked = event_mask[samples + 1];
    if (event_code >= 0 && !event_done && int'(code) == event_code && !muxv) begin
      blocked = 1'b0;
      event_done = 1'b1;
    end
  end

  always @(code) if (watching && event_code >= 0 && !event_done && int'(code) == event_code) blocked = 1'b1;

  always @(posedge cal_done) if (watching) done_time = $realtime;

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
  // The documented procedure on settled readings without noise.
  typedef struct packed {
    int zero;
    int trim;
    int code;
    bit fail;
    int samples;         // calibration conversions
  } outcome_t;

  real reference_window;  // in codes, from the last reference run

  function automatic bit is_rail(input int value);
    is_rail = (value == 0 || value == 1023);
  endfunction

  function automatic outcome_t reference(input real current);
    outcome_t result;
    int  a0, a32, gain_sum, reading;
    real distance;
    result.zero    = code_of(VCM);
    result.trim    = 0;
    result.code    = 0;
    result.fail    = is_rail(result.zero);
    result.samples = 1;
    reference_window = 0.0;
    if (result.fail) return result;

    a0  = code_of(settled(current, 0, 0));
    a32 = code_of(settled(current, 0, 32));
    result.samples = ZERO_CONVERSIONS + 1;
    if (is_rail(a0)) begin
      result.fail = 1'b1;
      return result;
    end
    result.samples++;
    if (is_rail(a32)) begin
      result.fail = 1'b1;
      result.code = 32;
      return result;
    end
    result.samples += 2;

    gain_sum = 2 * (a32 - a0);
    result.trim = -1;
    for (int t = 7; t >= 0; t--)
      if (gain_sum * (7 + t) >= 2 * GAIN_TARGET) result.trim = t;
    if (result.trim < 0) begin
      result.trim = 7;
      if (gain_sum * 14 < 2 * GAIN_FLOOR) begin
        result.fail = 1'b1;
        return result;
      end
    end
    reference_window = real'(WINDOW_NUM) / WINDOW_DEN * gain_sum * (7 + result.trim) / (2 * 7 * 32);

    while (1'b1) begin
      reading = code_of(settled(current, result.trim, result.code));
      distance = result.zero - reading;
      result.samples++;
      if (is_rail(reading) || (result.code == 0 && distance < -NEGATIVE_LIMIT)) begin
        result.fail = 1'b1;
        return result;
      end
      if (distance < reference_window - CONFIRM_BAND) return result;
      if (distance <= reference_window + CONFIRM_BAND) begin
        result.samples += CONFIRM_CONVERSIONS - 1;
        if (distance <= reference_window) return result;
      end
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

  // Channel settings for the next case
  task automatic set_channel(input real rf_trim0, input real scale, input real carry, input real noise);
    rf0        = rf_trim0;
    dac_scale  = scale;
    carry_step = carry;
    noise_lsb  = noise;
  endtask

  // Asserts reset in mid-run, sets the pore, and releases reset at a given CLK_SAR position of
  // the chopper period.
  task automatic start_case(input string name, input real current, input bit [63:0] mask,
                            input bit manual_mode, input int release_position, input bit quiet = 1'b0);
    watching = 1'b0;
    #137;
    rst_n = 1'b0;
    #1;
    if (!quiet) check_reset_values(name);

    i_base     = current;
    event_mask = mask;
    event_done = 1'b0;
    blocked    = mask[FIRST_GAIN_SAMPLE];
    manual     = manual_mode;
    v_from     = settled(current - (blocked ? event_current : 0.0), 0, 0);
    v_to       = v_from;
    t_from     = $realtime;
    samples    = 0;
    gain_steps = 0;
    calibration_samples = 0;
    last_sample_code = -1;
    last_change = 0.0;
    done_time = 0.0;
    sample_times.delete();
    sample_codes.delete();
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

  function automatic real residual_now();
    residual_now = i_base - dac_current(code);
  endfunction

  function automatic int samples_at_last_code();
    samples_at_last_code = 0;
    for (int k = calibration_samples - 1; k >= 0 && sample_codes[k] == code; k--) samples_at_last_code++;
  endfunction

  // Checks an automatic calibration against the reference.
  task automatic check_calibration(input string name, input outcome_t want, input int want_tries);
    real residual;
    bit  run_ok;
    $display("  %s: TRIM %0d CODE %0d ZERO %0d CAL_FAIL %b, %0d calibration conversions, CAL_DONE %.0f us after release",
             name, trim, code, zero, cal_fail, calibration_samples, (done_time - release_time) / 1000.0);
    check({name, " done"}, cal_done === 1'b1, "CAL_DONE never rose");
    check({name, " zero"}, zero == want.zero, $sformatf("ZERO %0d, expected %0d", zero, want.zero));
    check({name, " trim"}, trim == want.trim && tap == (8'd1 << want.trim),
          $sformatf("TRIM %0d TAP %b, expected %0d", trim, tap, want.trim));
    check({name, " code"}, code == want.code, $sformatf("CODE %0d, expected %0d", code, want.code));
    check({name, " fail flag"}, cal_fail == want.fail, $sformatf("CAL_FAIL %0d, expected %0d", cal_fail, want.fail));
    if (want_tries > 0)
      check({name, " gain tries"}, gain_steps == 2 * want_tries,
            $sformatf("%0d steps from DAC 0 to 32, expected %0d", gain_steps, 2 * want_tries));
    if (want.samples > 0)
      check({name, " conversions"}, calibration_samples == want.samples,
            $sformatf("%0d calibration conversions, expected %0d", calibration_samples, want.samples));

    run_ok = run_codes.size() >= 3;
    for (int k = 1; k < run_codes.size(); k++)
      if (run_times[k] - run_times[k - 1] != FRAME_NS) run_ok = 1'b0;
    check({name, " runs on"}, run_ok && muxv === 1'b0,
          $sformatf("%0d run conversions, MUXV %b", run_codes.size(), muxv));

    if (!want.fail) begin
      residual = residual_now();
      check({name, " residual"}, residual <= RESIDUAL_LIMIT && residual >= -RESIDUAL_LIMIT,
            $sformatf("residual %.3f nA", residual * 1e9));
      if (rf_at(7) * dac_scale >= 7.5e6)
        check({name, " trimmed Rf"},
              rf_at(trim) * dac_scale >= 7.5e6 * 0.99 && (trim == 0 || rf_at(trim - 1) * dac_scale < 7.5e6 * 1.01),
              $sformatf("Rf %.2f Mohm at trim %0d", rf_at(trim) * 1e-6, trim));
    end
  endtask

  // An event_fails case spoils every gain step, so it must end in CAL_FAIL at TRIM 0 and CODE 0.
  task automatic automatic_case(input string name, input real current, input bit [63:0] mask = '0,
                                input int want_tries = 1, input bit event_fails = 1'b0);
    int errors_before, early_before;
    outcome_t want;
    errors_before = timing_errors;
    early_before  = early_conversions;
    start_case(name, current, mask, 1'b0, 3);
    finish_case(3);
    want = reference(current);
    if (want_tries > 1) want.samples += 4 * (want_tries - 1);
    if (event_fails) begin
      want.trim    = 0;
      want.code    = 0;
      want.fail    = 1'b1;
      want.samples = ZERO_CONVERSIONS + 4 * want_tries;
    end
    check_calibration(name, want, want_tries);
    check({name, " frame timing"}, timing_errors == errors_before,
          $sformatf("%0d timing errors", timing_errors - errors_before));
    check({name, " waits"}, early_conversions == early_before,
          $sformatf("%0d conversions too soon after a CODE or TRIM change", early_conversions - early_before));
  endtask

  // Lowest baseline, searched in 1 pA steps from a start, that the reference calibrates to a CODE above a given one
  function automatic real window_edge(input real start, input int below_code);
    outcome_t result;
    window_edge = start;
    result = reference(window_edge);
    while (result.code <= below_code && window_edge < start + 2e-9) begin
      window_edge += 1e-12;
      result = reference(window_edge);
    end
  endfunction

  // SWEEP CHANNELS
  // Trimmed Rf of 7.2, 7.5 and 8.6 Mohm. The DAC scale error moves the measured Rf away from the true one,
  // with enough margin from the table's thresholds that noise cannot move the trim.
  real sweep_rf[3], sweep_scale[3];
  int  sweep_trim[3];

  initial begin
    sweep_rf[0] = 5.6e6;         sweep_scale[0] = 1.055; sweep_trim[0] = 2;
    sweep_rf[1] = 7.5e6 * 7 / 9; sweep_scale[1] = 1.015; sweep_trim[1] = 2;
    sweep_rf[2] = 8.6e6 * 7 / 8; sweep_scale[2] = 0.985; sweep_trim[2] = 1;
  end

  function automatic real magnitude(input real x);
    magnitude = x < 0.0 ? -x : x;
  endfunction

  // STIMULUS
  initial begin
    outcome_t want, settled_want;
    real first_offsets[10];
    int  first_codes[$];
    real first_spacing[$];
    bit  same;
    real sync_edge, frame_rise;
    real boundary, residual, worst, worst_all, worst_base;
    int  worst_code;
    int  fails, first_step, settled_step;
    real short_fraction;

    if ($value$plusargs("seed=%d", sweep_seed)) $display("comparator noise seed %0d", sweep_seed);

    // Reset before any clock edge
    rst_n = 1'b0;
    #1;
    x_watch = 1'b1;
    check_reset_values("power-up");

    if (NO_WAIT) begin
      // The first try reads short and its zero readings disagree. From the second try on, the readings
      // settle into a cycle that repeats itself, so they agree and the short gain loads a trim.
      set_channel(6.0e6, 1.0, 0.5e-9, 0.0);
      start_case("no waits", 5e-9, '0, 1'b0, 3);
      finish_case(3);
      want = reference(5e-9);
      settled_step = code_of(settled(5e-9, 0, 32)) - code_of(settled(5e-9, 0, 0));
      first_step = codes[FIRST_GAIN_SAMPLE] - codes[FIRST_GAIN_SAMPLE - 1];
      short_fraction = 1.0 - real'(first_step) / settled_step;
      $display("  no waits: first gain step %0d codes for %0d settled (%.1f%% short), %0d gain tries, TRIM %0d for %0d, CAL_FAIL %b, %0d early conversions",
               first_step, settled_step, 100.0 * short_fraction, gain_steps / 2, trim, want.trim, cal_fail,
               early_conversions);
      check("no waits: gain step reads 20 to 35% short", short_fraction >= 0.20 && short_fraction <= 0.35,
            $sformatf("%.1f%% short", 100.0 * short_fraction));
      check("no waits: trim silently wrong", cal_done && !cal_fail && trim != want.trim,
            $sformatf("DONE %b FAIL %b TRIM %0d for %0d", cal_done, cal_fail, trim, want.trim));
      check("no waits: early-conversion monitor fires", early_conversions > 0, "no early conversion seen");
    end else begin
      // Calibration over Rf and baseline
      set_channel(6.0e6, 1.0, 0.5e-9, 0.0);
      automatic_case("typical", 5.0e-9);
      automatic_case("typical no baseline", 0.0);
      automatic_case("typical 1.5 nA", 1.5e-9);
      $display("  typical 1.5 nA: %0d calibration conversions, CAL_DONE %.0f frames after release",
               calibration_samples, (done_time - release_time) / FRAME_NS);
      automatic_case("typical 15 nA", 15.0e-9);
      set_channel(7.98e6, 1.0, 0.5e-9, 0.0);
      automatic_case("slow Rf", 12.0e-9);
      set_channel(4.08e6, 1.0, 0.5e-9, 0.0);
      automatic_case("fast Rf", 2.5e-9);

      // Trim range
      set_channel(4.08e6, 0.97, 0.5e-9, 0.0);
      automatic_case("fast Rf, code-32 current 3% low", 5.0e-9);
      check("fast Rf, code-32 current 3% low: found at TRIM 7", trim == 3'd7 && !cal_fail,
            $sformatf("TRIM %0d CAL_FAIL %b", trim, cal_fail));
      set_channel(3.6e6, 1.0, 0.5e-9, 0.0);
      automatic_case("no trim code, 7.2 Mohm at 7", 5.0e-9);
      check("no trim code, 7.2 Mohm at 7: TRIM 7 and baseline searched", trim == 3'd7 && code == 6'd10 && !cal_fail,
            $sformatf("TRIM %0d CODE %0d CAL_FAIL %b", trim, code, cal_fail));
      set_channel(2.6e6, 1.0, 0.5e-9, 0.0);
      automatic_case("no trim code, 5.2 Mohm at 7", 5.0e-9);
      check("no trim code, 5.2 Mohm at 7: TRIM 7 and CAL_FAIL", trim == 3'd7 && code == 6'd0 && cal_fail,
            $sformatf("TRIM %0d CODE %0d CAL_FAIL %b", trim, code, cal_fail));

      // Failures
      set_channel(6.0e6, 1.0, 0.5e-9, 0.0);
      automatic_case("code 63 reached", 35.0e-9);
      check("code 63 reached: CODE", code == 6'd63 && cal_fail, $sformatf("CODE %0d", code));
      automatic_case("rail low", 80.0e-9, '0, 0);
      check("rail low: fails at the first gain reading", cal_fail && calibration_samples == FIRST_GAIN_SAMPLE,
            $sformatf("CAL_FAIL %b after %0d conversions", cal_fail, calibration_samples));
      automatic_case("rail high", -80.0e-9, '0, 0);
      automatic_case("negative baseline", -2.0e-9);

      // Baseline window
      boundary = window_edge(2.5e-9, 5);
      want = reference(boundary);
      $display("  window at typical: %.3f codes, band %0d codes", reference_window, CONFIRM_BAND);
      $display("  edge between CODE 5 and 6 at %.3f nA", boundary * 1e9);
      // 20 pA is 0.2 codes, more than the 1% of a step that the short wait leaves.
      automatic_case("window edge, just inside", boundary - 20e-12);
      check("window edge, just inside: CODE 5 after a confirmation", code == 6'd5 && samples_at_last_code() == 4 &&
            int'(zero) - run_codes[0] <= reference_window && int'(zero) - run_codes[0] + 1 > reference_window,
            $sformatf("CODE %0d, %0d conversions there, ZERO - DOUT %0d", code, samples_at_last_code(),
                      int'(zero) - run_codes[0]));
      automatic_case("window edge, just outside", boundary + 20e-12);
      check("window edge, just outside: CODE 6", code == 6'd6 && sample_codes[calibration_samples - 2] == 5 &&
            sample_codes[calibration_samples - 5] == 5,
            $sformatf("CODE %0d", code));
      automatic_case("far inside, one conversion", boundary - 0.35e-9);
      check("far inside, one conversion: no confirmation", samples_at_last_code() == 1,
            $sformatf("%0d conversions at CODE %0d", samples_at_last_code(), code));

      // A 0.2 nA dip over the first conversion at CODE 5 reads inside; the mean of four reads outside.
      boundary = window_edge(2.5e-9, 5);
      event_current = 0.2e-9;
      event_code = 5;
      automatic_case("needs the confirmation", boundary + 0.15e-9);
      check("needs the confirmation: CODE 6, four conversions at CODE 5", code == 6'd6 &&
            sample_codes[calibration_samples - 2] == 5 && sample_codes[calibration_samples - 5] == 5 &&
            sample_codes[calibration_samples - 6] == 4,
            $sformatf("CODE %0d", code));
      event_code = -1;
      event_current = BLOCKADE;

      // Pore events during the gain step
      automatic_case("blockade over the first zero reading", 5.0e-9, 64'd1 << FIRST_GAIN_SAMPLE, 2);
      automatic_case("blockade over the first code-32 reading", 5.0e-9, 64'd1 << (FIRST_GAIN_SAMPLE + 1), 2);
      automatic_case("blockade over the second code-32 reading", 5.0e-9, 64'd1 << (FIRST_GAIN_SAMPLE + 3), 2);
      automatic_case("blockade over the first zero reading of every try", 5.0e-9,
                     (64'd1 << FIRST_GAIN_SAMPLE) | (64'd1 << (FIRST_GAIN_SAMPLE + 4)) | (64'd1 << (FIRST_GAIN_SAMPLE + 8)),
                     GAIN_TRIES, 1'b1);

      // Blocked at both zero readings and open at both code-32 readings, the pore reads as a smaller gain.
      start_case("blocked at both zero readings", 5.0e-9, (64'd1 << FIRST_GAIN_SAMPLE) | (64'd1 << (FIRST_GAIN_SAMPLE + 2)),
                 1'b0, 3);
      finish_case(3);
      want = reference(5.0e-9);
      if (cal_fail || trim == want.trim) begin
        check("blocked at both zero readings: correct trim or CAL_FAIL", 1'b1, "");
      end else begin
        misses++;
        $display("MISS blocked at both zero readings: TRIM %0d for %0d with CAL_FAIL low", trim, want.trim);
      end

      // Residual over the baseline range, with comparator noise and the worst carry step
      seed = sweep_seed;
      worst_all = 0.0;
      for (int r = 0; r < 3; r++) begin
        set_channel(sweep_rf[r], sweep_scale[r], 0.61e-9, 0.25e-3 / LSB);
        worst = 0.0;
        fails = 0;
        for (int step = 0; step <= 60; step++) begin
          start_case("sweep", step * 0.25e-9, '0, 1'b0, 3, 1'b1);
          finish_case(1);
          residual = residual_now();
          if (cal_fail || !cal_done || residual > RESIDUAL_LIMIT || residual < -RESIDUAL_LIMIT || trim != sweep_trim[r]) begin
            fails++;
            $display("  sweep at %.2f Mohm: %.2f nA gives TRIM %0d CODE %0d CAL_FAIL %b, residual %.3f nA",
                     rf_at(sweep_trim[r]) * 1e-6, step * 0.25, trim, code, cal_fail, residual * 1e9);
          end
          if (magnitude(residual) > magnitude(worst)) begin
            worst = residual;
            worst_base = step * 0.25;
            worst_code = code;
          end
        end
        if (magnitude(worst) > magnitude(worst_all)) worst_all = worst;
        check($sformatf("residual within 0.4 nA from 0 to 15 nA at %.2f Mohm", rf_at(sweep_trim[r]) * 1e-6), fails == 0,
              $sformatf("%0d of 61 baselines outside", fails));
        $display("  worst residual at %.2f Mohm: %.3f nA, at a %.2f nA baseline and CODE %0d",
                 rf_at(sweep_trim[r]) * 1e-6, worst * 1e9, worst_base, worst_code);
      end
      $display("worst residual: %.3f nA", worst_all * 1e9);
      set_channel(6.0e6, 1.0, 0.5e-9, 0.0);

      // Reset release at every CLK_SAR position of the chopper period
      for (int position = 0; position < 10; position++) begin
        int errors_before;
        errors_before = timing_errors;
        start_case($sformatf("release at %0d us", position), 5.0e-9, '0, 1'b0, position);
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
      start_case("manual", 5.0e-9, '0, 1'b1, 6);
      finish_case(6);
      check("manual: zero conversions only", calibration_samples == ZERO_CONVERSIONS && zero == code_of(VCM),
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
    check("tap one-hot", tap_errors == 0, $sformatf("%0d channel updates without a one-hot TAP", tap_errors));

    $display("reset unknowns: %0d", reset_unknowns);
    $display("%0d listed misses", misses);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "testbench failed");
    $finish;
  end

endmodule
