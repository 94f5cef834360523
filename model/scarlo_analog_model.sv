`timescale 1s/1fs
// Real-number model of SCARLO's analog side, port for port against scarlo_core.
//
// Parameters are read at time 0 from the file named by +params=PATH. A bench may change these
// variables of the instance while it runs:
//   gain_scale           oscillator gain multiplier about each band's mid-code (1)
//   frequency_offset_hz  added to every band, for a channel the bank cannot reach (0)
//   div_clk_stopped      1 stops the divider output while the count goes on (0)
//   vreg_ok_delay_s      bias_rst falling to vreg_ok (vreg_start_s of the file)
//   osc_start_s          vreg_ok to the oscillator running (osc_start_s of the file)
//   ref_phase_step_s     the reference is advanced by this much from its next rising edge (0)
//   seed                 oscillator start phase, read once the file is loaded (+seed=N, 1)
// oscillator.phase_at($realtime) and oscillator.frequency_at($realtime) give the oscillator's phase in
// cycles and its frequency now; frequency_hz is the frequency at the oscillator's last update only.

module scarlo_analog_model (
    input  logic [4:0] band,
    input  logic [9:0] tune,
    input  logic [3:0] p,
    input  logic       div_hold,
    input  logic       pfd_rst,
    input  logic       bias_rst,
    output logic       ref_clk,
    output logic       div_clk,
    output logic [6:0] code,
    output logic       vreg_ok
);

  localparam int  BANDS = 32;
  localparam int  KNOTS = 9;

  real  gain_scale = 1.0;
  real  frequency_offset_hz = 0.0;
  logic div_clk_stopped = 1'b0;
  real  vreg_ok_delay_s;
  real  osc_start_s;
  real  ref_phase_step_s = 0.0;
  int   seed = 1;

  // parameters from the file
  logic loaded = 1'b0;
  real  ref_hz;
  real  dac_pole_hz;
  real  divider_latency_s;
  real  tdc_unit_ps;
  real  tdc_offset_ps;
  real  tdc_full_scale_ps;
  real  tdc_overload_recovery_cycles;
  real  tdc_gain;
  real  vreg_start_s;
  real  dac_error_bound_lsb = 0.0;

  // blocks
  logic oscillator_running;
  real  dac_start_s;
  real  dac_start_lsb;
  real  dac_target_lsb;
  int   dac_updates;
  real  phase_cycles;
  real  phase_time_s;
  real  frequency_hz;
  real  frequency_target_hz;
  real  tau_s;

  scarlo_supply_model supply (
      .loaded            (loaded),
      .bias_rst          (bias_rst),
      .vreg_ok_delay_s   (vreg_ok_delay_s),
      .osc_start_s       (osc_start_s),
      .vreg_ok           (vreg_ok),
      .oscillator_running(oscillator_running)
  );

  scarlo_reference_model reference (
      .loaded          (loaded),
      .ref_hz          (ref_hz),
      .ref_phase_step_s(ref_phase_step_s),
      .ref_clk         (ref_clk)
  );

  scarlo_tune_dac_model tune_dac (
      .loaded           (loaded),
      .tune             (tune),
      .pole_hz          (dac_pole_hz),
      .segment_start_s  (dac_start_s),
      .segment_start_lsb(dac_start_lsb),
      .target_lsb       (dac_target_lsb),
      .updates          (dac_updates)
  );

  scarlo_oscillator_model oscillator (
      .loaded             (loaded),
      .running            (oscillator_running),
      .band               (band),
      .dac_start_s        (dac_start_s),
      .dac_start_lsb      (dac_start_lsb),
      .dac_target_lsb     (dac_target_lsb),
      .dac_updates        (dac_updates),
      .dac_pole_hz        (dac_pole_hz),
      .gain_scale         (gain_scale),
      .frequency_offset_hz(frequency_offset_hz),
      .dac_error_bound_lsb(dac_error_bound_lsb),
      .seed               (seed),
      .phase_cycles       (phase_cycles),
      .phase_time_s       (phase_time_s),
      .frequency_hz       (frequency_hz),
      .frequency_target_hz(frequency_target_hz),
      .tau_s              (tau_s)
  );

  scarlo_divider_rn_model divider (
      .loaded             (loaded),
      .p                  (p),
      .div_hold           (div_hold),
      .stopped            (div_clk_stopped),
      .latency_s          (divider_latency_s),
      .phase_cycles       (phase_cycles),
      .phase_time_s       (phase_time_s),
      .frequency_hz       (frequency_hz),
      .frequency_target_hz(frequency_target_hz),
      .tau_s              (tau_s),
      .div_clk            (div_clk)
  );

  scarlo_tdc_model tdc (
      .loaded                  (loaded),
      .ref_clk                 (ref_clk),
      .div_clk                 (div_clk),
      .pfd_rst                 (pfd_rst),
      .unit_ps                 (tdc_unit_ps),
      .full_scale_ps           (tdc_full_scale_ps),
      .gain                    (tdc_gain),
      .offset_ps               (tdc_offset_ps),
      .overload_recovery_cycles(tdc_overload_recovery_cycles),
      .code                    (code)
  );

  // parameter file
  string path;
  string tokens [0:15];
  int    token_count;
  string seen [$];
  int    error_codes [$];
  real   error_values [$];

  // Characters are compared as codes (space, tab, newline, return, #): Icarus mishandles a byte
  // compared with a string literal here.
  function automatic void split(input string line);
    int  start;
    bit  separator;
    byte character;
    token_count = 0;
    start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      character = i < line.len() ? line[i] : 8'd35;
      separator = character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13
                  || character == 8'd35;
      if (separator && start >= 0) begin
        if (token_count == 16) $fatal(1, "%s: too many fields in '%s'", path, line);
        tokens[token_count++] = line.substr(start, i - 1);
      end
      if (separator) start = -1;
      else if (start < 0) start = i;
      if (character == 8'd35) break;
    end
  endfunction

  function automatic bit was_seen(input string key);
    foreach (seen[i]) if (seen[i] == key) return 1'b1;
    return 1'b0;
  endfunction

  function automatic real number(input int index);
    real   value;
    string text;
    string rest;
    text = tokens[index];
    if ($sscanf(text, "%f%s", value, rest) != 1)
      $fatal(1, "%s: '%s' is not a number (key %s)", path, tokens[index], tokens[0]);
    return value;
  endfunction

  function automatic void expect_fields(input int count);
    if (token_count != count)
      $fatal(1, "%s: key %s takes %0d values, the line has %0d", path, tokens[0], count - 1, token_count - 1);
  endfunction

  function automatic real positive(input int index);
    real value;
    value = number(index);
    if (value <= 0.0) $fatal(1, "%s: %s must be positive", path, tokens[0]);
    return value;
  endfunction

  task automatic read_parameters();
    int    file;
    int    line_number;
    string line;
    string key;
    int    index;
    bit    band_seen [0:BANDS-1];
    real   code_value;
    string required [0:9];
    required = '{"ref_hz", "dac_pole_hz", "divider_latency_s", "tdc_unit_ps", "tdc_offset_ps",
                 "tdc_full_scale_ps", "tdc_overload_recovery_cycles", "tdc_gain", "vreg_start_s", "osc_start_s"};

    if (!$value$plusargs("params=%s", path)) $fatal(1, "no parameter file: give +params=PATH");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open parameter file %s", path);
    foreach (band_seen[i]) band_seen[i] = 1'b0;
    line_number = 0;

    while ($fgets(line, file) > 0) begin
      line_number++;
      split(line);
      if (token_count == 0) continue;
      key = tokens[0];
      if (key != "osc_band_hz" && key != "dac_error_lsb") begin
        if (was_seen(key)) $fatal(1, "%s line %0d: %s given twice", path, line_number, key);
        seen.push_back(key);
      end

      if (key == "ref_hz") begin expect_fields(2); ref_hz = positive(1); end
      else if (key == "dac_pole_hz") begin expect_fields(2); dac_pole_hz = positive(1); end
      else if (key == "divider_latency_s") begin expect_fields(2); divider_latency_s = number(1); end
      else if (key == "tdc_unit_ps") begin expect_fields(2); tdc_unit_ps = positive(1); end
      else if (key == "tdc_offset_ps") begin expect_fields(2); tdc_offset_ps = number(1); end
      else if (key == "tdc_full_scale_ps") begin expect_fields(2); tdc_full_scale_ps = positive(1); end
      else if (key == "tdc_overload_recovery_cycles") begin
        expect_fields(2);
        tdc_overload_recovery_cycles = number(1);
        if (tdc_overload_recovery_cycles < 1.0) $fatal(1, "%s: %s must be 1 or more", path, key);
      end
      else if (key == "tdc_gain") begin expect_fields(2); tdc_gain = positive(1); end
      else if (key == "vreg_start_s") begin expect_fields(2); vreg_start_s = number(1); end
      else if (key == "osc_start_s") begin expect_fields(2); osc_start_s = number(1); end
      else if (key == "osc_band_hz") begin
        expect_fields(KNOTS + 2);
        code_value = number(1);
        index = $rtoi(code_value);
        if (index < 0 || index >= BANDS || index != code_value)
          $fatal(1, "%s line %0d: band %s out of 0 to 31", path, line_number, tokens[1]);
        if (band_seen[index]) $fatal(1, "%s line %0d: band %0d given twice", path, line_number, index);
        band_seen[index] = 1'b1;
        for (int knot = 0; knot < KNOTS; knot++)
          oscillator.band_hz[index * KNOTS + knot] = positive(knot + 2);
      end
      else if (key == "dac_error_lsb") begin
        expect_fields(3);
        code_value = number(1);
        index = $rtoi(code_value);
        if (index < 0 || index > 1023 || index != code_value)
          $fatal(1, "%s line %0d: DAC code %s out of 0 to 1023", path, line_number, tokens[1]);
        if (error_codes.size() > 0 && index <= error_codes[$])
          $fatal(1, "%s line %0d: dac_error_lsb codes must rise", path, line_number);
        error_codes.push_back(index);
        error_values.push_back(number(2));
      end
      else $fatal(1, "%s line %0d: unknown key %s", path, line_number, key);
    end
    $fclose(file);

    foreach (band_seen[i])
      if (!band_seen[i]) $fatal(1, "%s: no osc_band_hz line for band %0d", path, i);
    foreach (required[i])
      if (!was_seen(required[i])) $fatal(1, "%s: %s missing", path, required[i]);

    // DAC error: linear between listed codes, 0 outside them
    for (int value = 0; value < 1024; value++) tune_dac.error_lsb[value] = 0.0;
    foreach (error_codes[i]) begin
      tune_dac.error_lsb[error_codes[i]] = error_values[i];
      if (i > 0)
        for (int value = error_codes[i-1] + 1; value < error_codes[i]; value++)
          tune_dac.error_lsb[value] = error_values[i-1] + (error_values[i] - error_values[i-1])
                                      * (value - error_codes[i-1]) / (error_codes[i] - error_codes[i-1]);
      if ($abs(error_values[i]) > dac_error_bound_lsb) dac_error_bound_lsb = $abs(error_values[i]);
    end
  endtask

  initial begin
    read_parameters();
    vreg_ok_delay_s = vreg_start_s;
    void'($value$plusargs("seed=%d", seed));
    loaded = 1'b1;
  end

  // No unknown input once the logic has been reset (bias_rst is set by its reset). Each check waits
  // 1 ps so that the logic's reset has settled through its deltas, and it reduces the inputs because
  // Icarus returns 1 for $isunknown of a concatenation.
  logic reset_seen = 1'b0;
  always @(posedge bias_rst) reset_seen = 1'b1;
  always @(band or tune or p or div_hold or pfd_rst or bias_rst or posedge ref_clk)
    if (reset_seen) begin
      #1e-12;
      if ((^{band, tune, p, div_hold, pfd_rst, bias_rst}) === 1'bx)
        $error("unknown input to the analog model: band %b tune %b p %b div_hold %b pfd_rst %b bias_rst %b",
               band, tune, p, div_hold, pfd_rst, bias_rst);
    end

endmodule
