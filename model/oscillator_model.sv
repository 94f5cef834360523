`timescale 1s/1fs
// LC oscillator in the phase domain: per-band tuning curve from the parameter table, driven by the
// tuning DAC's exponential segments

module scarlo_oscillator_model (
    input  logic       loaded,
    input  logic       running,
    input  logic [4:0] band,
    input  real        dac_start_s,
    input  real        dac_start_lsb,
    input  real        dac_target_lsb,
    input  int         dac_updates,
    input  real        dac_pole_hz,
    input  real        gain_scale,
    input  real        frequency_offset_hz,
    input  real        dac_error_bound_lsb,
    input  int         seed,
    output real        phase_cycles,
    output real        phase_time_s,
    output real        frequency_hz,
    output real        frequency_target_hz,
    output real        tau_s
);

  localparam int KNOTS = 9;

  real band_hz [0:32*KNOTS-1];   // written by the top from the parameter file

  // settings in use since the last update
  logic [4:0] band_in_use;
  logic       running_in_use;
  real        gain_in_use;
  real        offset_in_use;
  real        segment_start_s;
  real        segment_start_lsb;
  real        segment_target_lsb;
  logic       ready = 1'b0;

  // table curve, linear between knots and beyond the end knots
  function automatic real curve_hz(input int b, input real code);
    int  segment;
    real low_code, high_code, low_hz, high_hz;
    segment = code < 0.0 ? 0 : $rtoi(code / 128.0);
    if (segment > KNOTS - 2) segment = KNOTS - 2;
    low_code = 128.0 * segment;
    high_code = segment == KNOTS - 2 ? 1023.0 : 128.0 * (segment + 1);
    low_hz = band_hz[b * KNOTS + segment];
    high_hz = band_hz[b * KNOTS + segment + 1];
    return low_hz + (high_hz - low_hz) * (code - low_code) / (high_code - low_code);
  endfunction

  // gain_scale acts about the band's mid-code
  function automatic real tuned_hz(input real code);
    real middle;
    middle = curve_hz(band_in_use, 512.0);
    return middle + gain_in_use * (curve_hz(band_in_use, code) - middle) + offset_in_use;
  endfunction

  function automatic real level_at(input real time_s);
    return segment_target_lsb + (segment_start_lsb - segment_target_lsb) * $exp(-(time_s - segment_start_s) / tau_s);
  endfunction

  // Phase at any time up to the next update. The frequency follows the DAC's exponential, which is
  // exact while the tuning curve is straight between the present and the target code.
  function automatic real phase_at(input real time_s);
    real elapsed;
    elapsed = time_s - phase_time_s;
    return phase_cycles + frequency_target_hz * elapsed
           + (frequency_hz - frequency_target_hz) * tau_s * (1.0 - $exp(-elapsed / tau_s));
  endfunction

  function automatic real frequency_at(input real time_s);
    return frequency_target_hz + (frequency_hz - frequency_target_hz) * $exp(-(time_s - phase_time_s) / tau_s);
  endfunction

  task automatic check_range();
    real low_hz, high_hz;
    low_hz = tuned_hz(-dac_error_bound_lsb);
    high_hz = tuned_hz(1023.0 + dac_error_bound_lsb);
    if (frequency_hz < low_hz - 1.0 || frequency_hz > high_hz + 1.0)
      $error("oscillator at %.6f GHz outside band %0d (%.6f to %.6f GHz)", frequency_hz / 1e9, band_in_use,
             low_hz / 1e9, high_hz / 1e9);
  endtask

  // Integrate from the last update to now on the settings in use until now, then take up the new
  // settings. Every input change calls this, in any order within a time step.
  task automatic advance();
    if (running_in_use && $realtime > phase_time_s) phase_cycles = phase_at($realtime);
    phase_time_s = $realtime;
    running_in_use = running === 1'b1;
    gain_in_use = gain_scale;
    offset_in_use = frequency_offset_hz;
    if (!$isunknown(band)) band_in_use = band;
    segment_start_lsb = level_at($realtime);
    segment_start_s = $realtime;
    if (dac_start_s == $realtime) segment_start_lsb = dac_start_lsb;
    segment_target_lsb = dac_target_lsb;
    frequency_hz = running_in_use ? tuned_hz(segment_start_lsb) : 0.0;
    frequency_target_hz = running_in_use ? tuned_hz(segment_target_lsb) : 0.0;
    if (running_in_use) check_range();
  endtask

  // start phase from the seed
  initial begin
    int state;
    frequency_hz = 0.0;
    frequency_target_hz = 0.0;
    phase_time_s = 0.0;
    running_in_use = 1'b0;
    band_in_use = 5'd16;
    wait (loaded);
    tau_s = 1.0 / (2.0 * 3.141592653589793 * dac_pole_hz);
    state = seed;
    phase_cycles = ($random(state) & 32'h7fff_ffff) / 2147483648.0;
    gain_in_use = gain_scale;
    offset_in_use = frequency_offset_hz;
    segment_start_s = dac_start_s;
    segment_start_lsb = dac_start_lsb;
    segment_target_lsb = dac_target_lsb;
    ready = 1'b1;
    advance();
  end

  // Port values can arrive in separate deltas, so every one of them triggers an update; the later
  // ones integrate over no time and only take up the new values.
  always @(dac_updates or dac_start_s or dac_start_lsb or dac_target_lsb or band or running or gain_scale
           or frequency_offset_hz)
    if (ready) advance();

endmodule
