// ------------------------------------------------------------------------------
// modulator_model.sv  real-number model of the second-order loop
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module modulator_model #(parameter int SEED_OFFSET = 0) (
  input  logic       clk,
  input  logic       reset,
  input  real        vin,
  input  logic       chop,
  input  logic [4:0] trim,
  input  real        cin_scale,
  input  real        comparator_offset_shift_mv = 0.0,
  input  real        ota1_offset_mv = 0.0,
  output logic       bitstream,
  output real        x1,
  output real        x2,
  output logic       clipped
);

  // ---------------------------------------------------------------- parameters
  real period_ns, settle_window_ns, vref_v;
  real ota1_gain_db, ota1_unity_mhz, ota1_slew_v_per_us, ota1_swing_v;
  real ota2_gain_db, ota2_unity_mhz, ota2_slew_v_per_us, ota2_swing_v;
  real comparator_offset_mv;
  real cin_pf, cref0_pf, cint1_pf, csum1_pf;
  real trim_group_ff [5];
  real cs2_pf, cref2_pf, cint2_pf, csum2_pf;
  real noise_white_uv, noise_flicker_nv, noise_in_band_uv;

  localparam real PI = 3.14159265358979;

  task automatic load_parameters(input string path);
    integer file, count, found;
    string  name;
    real    value;
    string  line;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model parameters: cannot open %s", path);
    found = 0;
    while (!$feof(file)) begin
      count = $fgets(line, file);
      if (count > 0 && line.substr(0, 0) != "#") begin
        count = $sscanf(line, "%s = %f", name, value);
        if (count == 2) begin
          found = found + 1;
          if      (name == "period_ns")            period_ns             = value;
          else if (name == "settle_window_ns")     settle_window_ns      = value;
          else if (name == "vref_v")               vref_v                = value;
          else if (name == "ota1_gain_db")         ota1_gain_db          = value;
          else if (name == "ota1_unity_mhz")       ota1_unity_mhz        = value;
          else if (name == "ota1_slew_v_per_us")   ota1_slew_v_per_us    = value;
          else if (name == "ota1_swing_v")         ota1_swing_v          = value;
          else if (name == "ota2_gain_db")         ota2_gain_db          = value;
          else if (name == "ota2_unity_mhz")       ota2_unity_mhz        = value;
          else if (name == "ota2_slew_v_per_us")   ota2_slew_v_per_us    = value;
          else if (name == "ota2_swing_v")         ota2_swing_v          = value;
          else if (name == "comparator_offset_mv") comparator_offset_mv  = value;
          else if (name == "cin_pf")               cin_pf                = value;
          else if (name == "cref0_pf")             cref0_pf              = value;
          else if (name == "trim_group0_ff")       trim_group_ff[0]      = value;
          else if (name == "trim_group1_ff")       trim_group_ff[1]      = value;
          else if (name == "trim_group2_ff")       trim_group_ff[2]      = value;
          else if (name == "trim_group3_ff")       trim_group_ff[3]      = value;
          else if (name == "trim_group4_ff")       trim_group_ff[4]      = value;
          else if (name == "cint1_pf")             cint1_pf              = value;
          else if (name == "csum1_pf")             csum1_pf              = value;
          else if (name == "cs2_pf")               cs2_pf                = value;
          else if (name == "cref2_pf")             cref2_pf              = value;
          else if (name == "cint2_pf")             cint2_pf              = value;
          else if (name == "csum2_pf")             csum2_pf              = value;
          else if (name == "noise_white_uv")       noise_white_uv        = value;
          else if (name == "noise_flicker_nv")     noise_flicker_nv      = value;
          else if (name == "noise_in_band_uv")     noise_in_band_uv      = value;
          else                                     found = found - 1;
        end else if (count > 0) begin
          $fatal(1, "model parameters: unreadable line in %s: %s", path, line);
        end
      end
    end
    $fclose(file);
    if (found != 28) $fatal(1, "model parameters: %0d of the 28 names found in %s", found, path);
  endtask

  // ---------------------------------------------------------------- seeded noise
  // xorshift64* for the uniform draws and Box-Muller for the Gaussian ones, so
  // a seed gives the same record in every simulator.
  longint unsigned state;
  logic            spare_ready;
  real             spare;

  function automatic real uniform();
    state = state ^ (state >> 12);
    state = state ^ (state << 25);
    state = state ^ (state >> 27);
    return (real'((state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius, angle;
    if (spare_ready) begin
      spare_ready = 0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle  = 2.0 * PI * uniform();
    spare = radius * $sin(angle);
    spare_ready = 1;
    return radius * $cos(angle);
  endfunction

  // The 1/f term is a sum of first-order lowpass sources with corners four
  // times apart, from 1 Hz up. Equal variances K^2 ln(4) give a density of
  // K^2/f between the first and last corner.
  localparam int FLICKER_POLES = 11;
  real flicker_state [FLICKER_POLES];
  real flicker_pole  [FLICKER_POLES];
  real flicker_drive [FLICKER_POLES];

  function automatic real input_noise();
    real total;
    total = gaussian() * noise_white_uv * 1e-6;
    if (noise_flicker_nv <= 0.0) return total;
    for (int k = 0; k < FLICKER_POLES; k++) begin
      flicker_state[k] = flicker_pole[k] * flicker_state[k] + flicker_drive[k] * gaussian();
      total = total + flicker_state[k];
    end
    return total;
  endfunction

  // ---------------------------------------------------------------- integrator phase
  // Linear settling with time constant tau, after slewing where the step is
  // larger than slew x tau (single-pole OTA with a slew limit).
  function automatic real settle(input real start, input real target, input real tau_ns,
                                 input real slew_v_per_ns, input real window_ns);
    real step, size, direction, slewing_ns;
    step = target - start;
    size = (step < 0) ? -step : step;
    direction = (step < 0) ? -1.0 : 1.0;
    if (size <= slew_v_per_ns * tau_ns)
      return target - step * $exp(-window_ns / tau_ns);
    slewing_ns = size / slew_v_per_ns - tau_ns;
    if (slewing_ns >= window_ns)
      return start + direction * slew_v_per_ns * window_ns;
    return target - direction * slew_v_per_ns * tau_ns * $exp(-(window_ns - slewing_ns) / tau_ns);
  endfunction

  function automatic real clip(input real value, input real level);
    if (value > level) return level;
    if (value < -level) return -level;
    return value;
  endfunction

  // Each trim bit switches its own group of branches, so the groups' wiring
  // sets the code's steps.
  function automatic real reference_pf(input logic [4:0] code);
    real total;
    total = cref0_pf;
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if (code[bit_index]) total = total + trim_group_ff[bit_index] * 1e-3;
    return total;
  endfunction

  // ---------------------------------------------------------------- derived values
  real gain1, gain2, tau1_ns, tau2_ns, slew1, slew2, offset_v;

  initial begin
    string  path;
    integer seed;
    real    flicker_k2, spacing;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "model parameters: no +params=FILE");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    load_parameters(path);

    gain1 = 10.0 ** (ota1_gain_db / 20.0);
    gain2 = 10.0 ** (ota2_gain_db / 20.0);
    slew1 = ota1_slew_v_per_us * 1e-3;
    slew2 = ota2_slew_v_per_us * 1e-3;
    offset_v = comparator_offset_mv * 1e-3;

    // feedback factors of the integrating phase, at the nominal trim code
    tau1_ns = 1e3 / (2.0 * PI * ota1_unity_mhz
              * cint1_pf / (cint1_pf + cin_pf + reference_pf(5'd16) + csum1_pf));
    tau2_ns = 1e3 / (2.0 * PI * ota2_unity_mhz
              * cint2_pf / (cint2_pf + cs2_pf + cref2_pf + csum2_pf));

    state = 64'h9E3779B97F4A7C15 ^ longint'(seed * 1000 + SEED_OFFSET + 1);
    spare_ready = 0;
    for (int k = 0; k < 8; k++) void'(uniform());

    spacing = 4.0;
    flicker_k2 = (noise_flicker_nv * 1e-9) ** 2 * 1e3 * $ln(spacing);
    for (int k = 0; k < FLICKER_POLES; k++) begin
      flicker_pole[k]  = $exp(-2.0 * PI * (spacing ** k) * period_ns * 1e-9);
      flicker_drive[k] = $sqrt((1.0 - flicker_pole[k] ** 2) * flicker_k2);
      flicker_state[k] = flicker_drive[k] / $sqrt(1.0 - flicker_pole[k] ** 2) * gaussian();
    end

    x1 = 0.0;
    x2 = 0.0;
    bitstream = 1'b0;
    clipped = 1'b0;
  end

  // ---------------------------------------------------------------- loop
  // Delaying integrators: the comparator decides on x2 of the last phase 2,
  // and x2 integrates the x1 that was held before x1 itself moves.
  // ota1_offset_mv is ota1's inp - inn (sumn - sump) at balance. The summing
  // nodes sit there in both phases, so each phase 2 the input and reference
  // capacitors, charged against vcm in phase 1, add (Cin + Cref) times it,
  // against 2 Cin times the input.
  always @(posedge clk) begin
    real feedback, input_v, cin, cref, denominator, target1, target2, next1, next2;

    if (reset) begin
      x1 <= 0.0;
      x2 <= 0.0;
      bitstream <= 1'b0;
      clipped <= 1'b0;
    end else begin
      feedback = (x2 - offset_v - comparator_offset_shift_mv * 1e-3 >= 0.0) ? 1.0 : -1.0;
      input_v = (chop ? -vin : vin) + input_noise();

      denominator = cint2_pf * (1.0 + 1.0 / gain2) + (csum2_pf + cs2_pf + cref2_pf) / gain2;
      target2 = (x2 * (cint2_pf * (1.0 + 1.0 / gain2) + csum2_pf / gain2)
                 + cs2_pf * x1 - 2.0 * cref2_pf * vref_v * feedback) / denominator;
      next2 = clip(settle(x2, target2, tau2_ns, slew2, settle_window_ns), ota2_swing_v);

      cin = cin_scale * cin_pf;
      cref = reference_pf(trim);
      denominator = cint1_pf * (1.0 + 1.0 / gain1) + (csum1_pf + cin + cref) / gain1;
      target1 = (x1 * (cint1_pf * (1.0 + 1.0 / gain1) + csum1_pf / gain1)
                 + 2.0 * (cin * input_v - cref * vref_v * feedback)
                 - (cin + cref) * ota1_offset_mv * 1e-3) / denominator;
      next1 = clip(settle(x1, target1, tau1_ns, slew1, settle_window_ns), ota1_swing_v);

      x1 <= next1;
      x2 <= next2;
      bitstream <= (feedback > 0.0);
      clipped <= (next1 >= ota1_swing_v || next1 <= -ota1_swing_v
                  || next2 >= ota2_swing_v || next2 <= -ota2_swing_v);
    end
  end

endmodule
