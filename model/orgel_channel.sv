// Real-number model of one orgel-pore channel around the controller's own RTL.
`timescale 1ns/1ps

module orgel_channel #(
  parameter real OFFSET_SIGMAS     = 0.0,   // TIA offset, sigmas from its nominal
  parameter real CARRY_SIGMAS      = 0.0,   // worst carry step, sigmas from its nominal
  parameter real COMPARATOR_SIGMAS = 0.0,   // comparator offset, sigmas from zero
  parameter bit  NOISE             = 1'b1,
  parameter int  SEED              = 1
) (
  input  logic       CLK_SAR,
  input  logic       CLK_CHOP,
  input  logic       RST_N,
  input  logic       MANUAL,
  input  logic [2:0] TRIM_IN,
  input  logic [5:0] CODE_IN,
  input  real        PORE_CURRENT,          // into IN, A
  input  real        PORE_CONDUCTANCE,      // S, the offset's gain and nothing else
  output logic [9:0] DOUT,
  output logic       DVALID,
  output logic [9:0] ZERO,
  output logic [2:0] TRIM,
  output logic [5:0] CODE,
  output logic       CAL_DONE,
  output logic       CAL_FAIL,
  output real        DAC_CURRENT,           // A sunk from IN at the present CODE
  output real        SAMPLED                // V on the bottom plates at the last sample
);

  // PARAMETER FILE
  // One "name value" pair a line, written by the block simulations of the corner. Every name is required.
  localparam int TAPS = 8;
  localparam int DAC_BITS = 6;
  localparam int CDAC_BITS = 10;
  localparam int COUNT = 17 + 3 * TAPS + DAC_BITS + CDAC_BITS;

  string names [0:COUNT-1];
  real   values [0:COUNT-1];
  bit    loaded = 1'b0;

  real vcm, vrefp, vrefn, vdd;
  real rf [0:TAPS-1];                // feedback resistance of each tap
  real pole_hz [0:TAPS-1];           // closed-loop natural frequency
  real damping [0:TAPS-1];
  real tia_offset;                   // input-referred, chopped, this instance's draw
  real tia_input_current;            // into IN at zero pore current
  real bend2, bend3;                 // static transfer's bend in the output swing, per V and per V^2
  real ripple_peak;                  // chopper triangle at TIA_OUT, peak at the CLK_CHOP edges
  real tia_noise;                    // rms at TIA_OUT, white from sample to sample
  real dac_code0;
  real dac_bit [0:DAC_BITS-1];
  int  carry_bit;
  real cdac_share [0:CDAC_BITS-1];   // C of a bit over all C on the top plate
  real dummy_share;
  real comparator_offset, comparator_noise, sampling_noise;

  // TIA state: the selected tap, the settled level, the output and its slope
  int  tap_index = 0;
  real target = 0.0, level = 0.0, slope = 0.0;
  real settled_at = 0.0;

  initial begin
    names[0]  = "vdd";                  names[1]  = "tia_offset_v";
    names[2]  = "tia_offset_sigma_v";   names[3]  = "tia_input_current_a";
    names[4]  = "ripple_peak_v";        names[5]  = "tia_noise_v";
    names[6]  = "dac_code0_a";          names[7]  = "dac_carry_bit";
    names[8]  = "dac_carry_sigma_a";    names[9]  = "cdac_dummy_share";
    names[10] = "comparator_offset_v";  names[11] = "comparator_offset_sigma_v";
    names[12] = "comparator_noise_v";   names[13] = "sampling_noise_v";
    names[14] = "span_v";               names[15] = "tia_bend2_per_v";
    names[16] = "tia_bend3_per_v2";
    for (int k = 0; k < TAPS; k++) begin
      names[17 + k]            = $sformatf("rf_ohm_%0d", k);
      names[17 + TAPS + k]     = $sformatf("pole_hz_%0d", k);
      names[17 + 2 * TAPS + k] = $sformatf("damping_%0d", k);
    end
    for (int k = 0; k < DAC_BITS; k++)  names[17 + 3 * TAPS + k] = $sformatf("dac_bit_a_%0d", k);
    for (int k = 0; k < CDAC_BITS; k++) names[17 + 3 * TAPS + DAC_BITS + k] = $sformatf("cdac_share_%0d", k);
  end

  function automatic real value_of(input string name);
    for (int k = 0; k < COUNT; k++)
      if (names[k] == name) return values[k];
    $fatal(1, "orgel_channel: no parameter %s", name);
    return 0.0;
  endfunction

  // A second call replaces every parameter in place, as a temperature change does.
  task automatic load_parameters(input string path);
    integer file;
    string  name;
    real    value;
    bit     found [0:COUNT-1];
    real    span;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "orgel_channel: cannot read the parameter file %s", path);
    while ($fscanf(file, "%s %f\n", name, value) == 2)
      for (int k = 0; k < COUNT; k++)
        if (names[k] == name) begin
          values[k] = value;
          found[k]  = 1'b1;
        end
    $fclose(file);
    for (int k = 0; k < COUNT; k++)
      if (!found[k]) $fatal(1, "orgel_channel: %s has no %s", path, names[k]);

    vdd   = value_of("vdd");
    span  = value_of("span_v");
    vcm   = vdd / 2.0;
    vrefp = vcm + span / 2.0;
    vrefn = vcm - span / 2.0;
    for (int k = 0; k < TAPS; k++) begin
      rf[k]      = value_of($sformatf("rf_ohm_%0d", k));
      pole_hz[k] = value_of($sformatf("pole_hz_%0d", k));
      damping[k] = value_of($sformatf("damping_%0d", k));
    end
    tia_offset        = value_of("tia_offset_v") + OFFSET_SIGMAS * value_of("tia_offset_sigma_v");
    tia_input_current = value_of("tia_input_current_a");
    bend2             = value_of("tia_bend2_per_v");
    bend3             = value_of("tia_bend3_per_v2");
    ripple_peak       = value_of("ripple_peak_v");
    tia_noise         = NOISE ? value_of("tia_noise_v") : 0.0;
    dac_code0         = value_of("dac_code0_a");
    for (int k = 0; k < DAC_BITS; k++) dac_bit[k] = value_of($sformatf("dac_bit_a_%0d", k));
    carry_bit = int'(value_of("dac_carry_bit"));
    if (carry_bit < 0 || carry_bit >= DAC_BITS) $fatal(1, "orgel_channel: carry bit %0d out of range", carry_bit);
    dac_bit[carry_bit] += CARRY_SIGMAS * value_of("dac_carry_sigma_a");
    for (int k = 0; k < CDAC_BITS; k++) cdac_share[k] = value_of($sformatf("cdac_share_%0d", k));
    dummy_share       = value_of("cdac_dummy_share");
    comparator_offset = value_of("comparator_offset_v") + COMPARATOR_SIGMAS * value_of("comparator_offset_sigma_v");
    comparator_noise  = NOISE ? value_of("comparator_noise_v") : 0.0;
    sampling_noise    = NOISE ? value_of("sampling_noise_v") : 0.0;
    retarget();
    if (!loaded) begin
      level = target;
      slope = 0.0;
    end
    loaded = 1'b1;
  endtask

  // CONTROLLER
  logic [7:0] tap;
  logic [9:0] bits;
  logic       comp = 1'b0;
  logic       muxv, track, top;

  orgel_ctrl controller (
    .CLK_SAR (CLK_SAR), .CLK_CHOP (CLK_CHOP), .RST_N (RST_N), .COMP (comp), .MANUAL (MANUAL),
    .TRIM_IN (TRIM_IN), .CODE_IN (CODE_IN),
    .DOUT (DOUT), .DVALID (DVALID), .ZERO (ZERO), .TRIM (TRIM), .CODE (CODE),
    .CAL_DONE (CAL_DONE), .CAL_FAIL (CAL_FAIL), .TAP (tap), .MUXV (muxv), .TRACK (track), .TOP (top), .B (bits)
  );

  always @(posedge RST_N)
    if (!loaded) $fatal(1, "orgel_channel: reset released before the parameters were loaded");

  // BASELINE DAC
  // The sum of the bits' currents as simulated one at a time, over the current at code 0.
  function automatic real dac_sink(input logic [5:0] code);
    dac_sink = dac_code0;
    for (int k = 0; k < DAC_BITS; k++)
      if (code[k]) dac_sink += dac_bit[k];
  endfunction

  // TIA
  // TIA_OUT settles towards VCM + x + b2 x^2 + b3 x^3, with x = Vos (1 + Rf Gpore) - Rf (Ipore + Iin - Idac),
  // through the two closed-loop poles of the selected tap. The state is advanced exactly between changes of
  // its target.
  function automatic int one_hot(input logic [7:0] taps);
    one_hot = -1;
    for (int k = 0; k < TAPS; k++)
      if (taps == (8'd1 << k)) one_hot = k;
  endfunction

  task automatic advance();
    real dt, omega, sigma, damped, error, decay, c, s, error_next, slope_next;
    dt = ($realtime - settled_at) * 1e-9;
    settled_at = $realtime;
    if (dt <= 0.0 || tap_index < 0) return;
    omega = 2.0 * 3.141592653589793 * pole_hz[tap_index];
    sigma = damping[tap_index] * omega;
    error = level - target;
    if (sigma * dt > 60.0) begin
      level = target;
      slope = 0.0;
      return;
    end
    decay = $exp(-sigma * dt);
    if (damping[tap_index] < 0.999) begin
      damped = omega * $sqrt(1.0 - damping[tap_index] ** 2);
      c = $cos(damped * dt);
      s = $sin(damped * dt);
    end else if (damping[tap_index] > 1.001) begin
      damped = omega * $sqrt(damping[tap_index] ** 2 - 1.0);
      c = ($exp(damped * dt) + $exp(-damped * dt)) / 2.0;
      s = ($exp(damped * dt) - $exp(-damped * dt)) / 2.0;
    end else begin
      // critically damped within 0.1%: the limit of both branches
      error_next = decay * (error + (slope + sigma * error) * dt);
      slope_next = decay * (slope - (sigma * slope + omega * omega * error) * dt);
      level = target + error_next;
      slope = slope_next;
      return;
    end
    error_next = decay * (error * c + (slope + sigma * error) / damped * s);
    slope_next = decay * (slope * c - (sigma * slope + omega * omega * error) / damped * s);
    level = target + error_next;
    slope = slope_next;
  endtask

  task automatic retarget();
    real current, swing;
    advance();
    tap_index = one_hot(tap);
    current = PORE_CURRENT + tia_input_current - dac_sink(CODE);
    DAC_CURRENT = dac_sink(CODE);
    if (tap_index < 0) begin
      // no tap or two taps: the loop is open, so the output sits at a rail
      target = current > 0.0 ? 0.0 : vdd;
      level  = target;
      slope  = 0.0;
      return;
    end
    swing  = tia_offset * (1.0 + rf[tap_index] * PORE_CONDUCTANCE) - rf[tap_index] * current;
    target = vcm + swing + bend2 * swing ** 2 + bend3 * swing ** 3;
    if (target < 0.0) target = 0.0;
    if (target > vdd) target = vdd;
  endtask

  always @(tap or CODE or PORE_CURRENT or PORE_CONDUCTANCE) if (loaded) retarget();

  // CHOPPER
  // Chopping is modelled by what it leaves at the sample: the chopped offset above, and the triangle that the
  // demodulated first-stage offset makes on TIA_OUT, which peaks at the CLK_CHOP edges and crosses its mean
  // half-way through each half period, where the top plate opens.
  real chop_rise = 0.0;
  real chop_fall = 0.0;

  always @(posedge CLK_CHOP) chop_rise = $realtime;
  always @(negedge CLK_CHOP) chop_fall = $realtime;

  function automatic real ripple();
    real since, half;
    half  = (chop_rise > 0.0 && chop_fall > 0.0) ? $abs(chop_fall - chop_rise) : 5000.0;
    since = $realtime - (chop_fall > chop_rise ? chop_fall : chop_rise);
    ripple = (chop_fall > chop_rise ? -1.0 : 1.0) * ripple_peak * (1.0 - 2.0 * since / half);
  endfunction

  // NOISE
  int seed = SEED;

  function automatic real gauss();
    gauss = $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // CAP DAC AND COMPARATOR
  // The bottom plates sample when the top plate opens. In each trial the top plate moves from VCM by
  // sum(C_k (V_k - V_sample)) / C_top, the dummy unit on VREFN, and COMP is high when that lies below
  // the comparator's offset and noise, so the trial bit is kept.
  always @(negedge top) begin
    advance();
    SAMPLED = muxv ? vcm : level + ripple() + tia_noise * gauss();
    SAMPLED += sampling_noise * gauss();
  end

  function automatic real top_plate(input logic [9:0] trial);
    top_plate = dummy_share * (vrefn - SAMPLED);
    for (int k = 0; k < CDAC_BITS; k++)
      top_plate += cdac_share[k] * ((trial[k] ? vrefp : vrefn) - SAMPLED);
  endfunction

  always @(negedge CLK_SAR)
    if (track === 1'b0)
      comp <= top_plate(bits) < comparator_offset + comparator_noise * gauss();

endmodule
