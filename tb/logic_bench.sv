// Logic bench: scarlo_core closed around the real-number model, one self-checking case a run

`timescale 1ns / 1ps

module logic_bench;

  localparam logic [3:0] CONTROL = 4'd0, N_WORD = 4'd1, FRAC_LOW = 4'd2, BAND = 4'd3, PRESET = 4'd5,
                         CHIRP_STEP = 4'd8, CHIRP_LENGTH = 4'd9, CHIRP_MODE = 4'd10, STATUS = 4'd12,
                         TRIMMED_GAIN = 4'd15;
  localparam logic [15:0] LOOP_ENABLE = 16'h0001, BYPASS = 16'h0010, APPLY = 16'h0100;
  localparam logic [15:0] SAWTOOTH = 16'h0001, TRIANGLE = 16'h0002, CHIRP_RUN = 16'h0004,
                          RETURN_4_MHZ_US = 16'd268 << 4;
  localparam logic [3:0] WAIT_CLOCK = 4'd8, BAND_SEARCH = 4'd2, ACQUIRE = 4'd3, GAIN_TRIM = 4'd4,
                         TRACK = 4'd5, FAILED = 4'd6;
  localparam real F_REF = 125.0e6;
  localparam real K_NOMINAL = 100.0e3;

  logic        rst_n = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;

  logic [4:0]  band;
  logic [9:0]  tune;
  logic [3:0]  p;
  logic        div_hold;
  logic        pfd_rst;
  logic        bias_rst;
  logic        lock;
  logic        cal_fail;
  logic        ref_clk;
  logic        div_clk;
  logic [6:0]  code;
  logic        vreg_ok;

  scarlo_core core (.*);

  scarlo_analog_model analog (.*);

  // A second pair whose logic comes out of reset in lock at band 19, code 473 and N = 29.5723
  // (3.6965 GHz on the model's table), as the loop bench's transistor run does.
  logic        preset_rst_n = 1'b0;
  logic [15:0] preset_rdata;
  logic [4:0]  preset_band;
  logic [9:0]  preset_tune;
  logic [3:0]  preset_p;
  logic        preset_div_hold;
  logic        preset_pfd_rst;
  logic        preset_bias_rst;
  logic        preset_lock;
  logic        preset_cal_fail;
  logic        preset_ref_clk;
  logic        preset_div_clk;
  logic [6:0]  preset_code;
  logic        preset_vreg_ok;

  scarlo_core #(
      .BAND_RESET   (5'd19),
      .PRESET_RESET ({10'd473, 6'd0}),
      .GAIN_RESET   (16'd1026),
      .CONTROL_RESET(5'b11001),
      .N_INT_RESET  (5'd29),
      .N_FRAC_RESET (24'h927FA8)
  ) preset_core (
      .ref_clk  (preset_ref_clk),
      .div_clk  (preset_div_clk),
      .rst_n    (preset_rst_n),
      .vreg_ok  (preset_vreg_ok),
      .code     (preset_code),
      .reg_addr (4'd0),
      .reg_wdata(16'd0),
      .reg_we   (1'b0),
      .reg_rdata(preset_rdata),
      .band     (preset_band),
      .tune     (preset_tune),
      .p        (preset_p),
      .div_hold (preset_div_hold),
      .pfd_rst  (preset_pfd_rst),
      .bias_rst (preset_bias_rst),
      .lock     (preset_lock),
      .cal_fail (preset_cal_fail)
  );

  scarlo_analog_model preset_analog (
      .band    (preset_band),
      .tune    (preset_tune),
      .p       (preset_p),
      .div_hold(preset_div_hold),
      .pfd_rst (preset_pfd_rst),
      .bias_rst(preset_bias_rst),
      .ref_clk (preset_ref_clk),
      .div_clk (preset_div_clk),
      .code    (preset_code),
      .vreg_ok (preset_vreg_ok)
  );

  string case_name;
  int    problems = 0;

  task automatic check(input string what, input bit condition);
    if (!condition) begin
      $display("logic_bench: %s: %s failed", case_name, what);
      problems++;
    end
  endtask

  // register port, set on the falling edge and taken on the next rising edge
  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge ref_clk);
    reg_we    = 1'b0;
    reg_addr  = 4'd13;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    @(negedge ref_clk);
    data     = reg_rdata;
    reg_addr = 4'd13;
  endtask

  function automatic logic [28:0] channel_word(input real n);
    return 29'($rtoi(n * 16777216.0 + 0.5));
  endfunction

  // The apply write leaves the other CONTROL bits alone, so the loop is enabled by its own write.
  task automatic write_channel(input real n);
    logic [28:0] word;
    word = channel_word(n);
    write_register(FRAC_LOW, word[15:0]);
    write_register(N_WORD, {word[23:16], 3'd0, word[28:24]});
    write_register(CONTROL, APPLY);
  endtask

  // monitors, from the reset on
  realtime reset_time;
  realtime lock_time = -1.0;
  int      lost_outside_track = 0;
  int      saturated_run = 0;
  int      longest_tracking_run = 0;
  int      lock_rises = 0;
  int      lock_falls = 0;
  int      run_at_fall = -1;
  int      sign_at_fall = 0;
  int      lost_in_calibration = 0;
  int      moduli_outside = 0;
  bit      watching = 1'b0;

  always @(posedge ref_clk)
    if (watching) begin
      logic was_locked;
      was_locked = lock;
      #0.001;
      if (core.lost && core.state != TRACK)
        lost_outside_track++;
      if (core.lost && (core.state == ACQUIRE || core.state == GAIN_TRIM))
        lost_in_calibration++;
      if (!was_locked && lock) begin
        lock_rises++;
        if (lock_time < 0.0)
          lock_time = $realtime;
      end
      if (was_locked && !lock) begin
        lock_falls++;
        if (run_at_fall < 0)
          run_at_fall = saturated_run;
      end
      if (core.phase_error == 4'sd7 || core.phase_error == -4'sd7) begin
        saturated_run++;
        sign_at_fall = core.phase_error;
      end else begin
        saturated_run = 0;
      end
      if (core.state == TRACK && core.filter_run && saturated_run > longest_tracking_run)
        longest_tracking_run = saturated_run;
    end

  // every divider cycle's modulus, which must stay within 27 to 31
  always @(posedge div_clk)
    if (watching && !div_hold) begin
      #0.1;
      if (p < 4'd11 || p > 4'd15)
        moduli_outside++;
    end

  task automatic reset_logic();
    rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n      = 1'b1;
    reset_time = $realtime;
    watching   = 1'b1;
    // the logic leaves reset half a cycle before the second reference edge
    wait_cycles(3);
  endtask

  task automatic wait_lock(input real limit_us);
    realtime start;
    start = $realtime;
    while (!lock && !cal_fail && $realtime - start < limit_us * 1000.0)
      @(posedge ref_clk);
  endtask

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge ref_clk);
  endtask

  // oscillator frequency averaged over 256 reference cycles, from 2 us after the call, because
  // lock is declared while the integral path still settles
  task automatic mean_frequency(output real mean_hz);
    real sum;
    wait_cycles(250);
    sum = 0.0;
    repeat (256) begin
      @(posedge ref_clk);
      sum += analog.frequency_hz;
    end
    mean_hz = sum / 256.0;
  endtask

  // trimmed gain expected from the model's own curve about the tracking code
  function automatic real expected_gain(input real n, input real scale);
    real slope;
    slope = scale * (analog.oscillator.curve_hz(band, real'(tune) + 40.0)
                     - analog.oscillator.curve_hz(band, real'(tune) - 40.0)) / 80.0;
    return 1024.0 * K_NOMINAL / slope * n / 29.4;
  endfunction

  // Model frequency at a mean tuning code. The loop dithers tune between the two codes about the
  // mean, so it sees the DAC's transfer error of both.
  function automatic real model_hz(input real code_mean);
    int  low;
    real low_hz;
    real high_hz;
    low = $rtoi($floor(code_mean));
    if (low < 0) low = 0;
    if (low > 1022) low = 1022;
    low_hz  = analog.oscillator.tuned_hz(real'(low) + analog.tune_dac.error_lsb[low]);
    high_hz = analog.oscillator.tuned_hz(real'(low + 1) + analog.tune_dac.error_lsb[low + 1]);
    return low_hz + (high_hz - low_hz) * (code_mean - real'(low));
  endfunction

  function automatic real code_for(input real hz);
    real low;
    real high;
    real middle;
    low  = 0.0;
    high = 1023.0;
    repeat (40) begin
      middle = 0.5 * (low + high);
      if (model_hz(middle) < hz)
        low = middle;
      else
        high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // The trim's gain ratio, K_nominal / K_measured x 1024, as the model's own curve between the two
  // trim points gives it, and the trimmed gain from the RTL's own words. The RTL takes N / 29.4 as
  // channel x 35666 / 2^29 and the product's bits 30 to 15, both truncated.
  task automatic check_trim();
    logic [15:0] gain_read;
    logic [15:0] ratio_word;
    logic [47:0] n_factor;
    logic [47:0] exact_word;
    real         codes;
    real         ratio_model;
    real         n_channel;
    real         wanted;

    read_register(TRIMMED_GAIN, gain_read);
    ratio_word = core.sequencer.oscillator_gain;
    n_channel  = real'(core.channel) / 16777216.0;
    n_factor   = (48'(core.channel) * 48'd35666) >> 29;
    exact_word = (48'(ratio_word) * n_factor) >> 15;
    $display("logic_bench: %s: trimmed gain %0d from ratio %0d, %0d from the RTL's words, %.2f exact",
             case_name, gain_read, ratio_word, exact_word, real'(ratio_word) * n_channel / 29.4);
    check("trimmed gain is the ratio x N / 29.4 in the RTL's words", 48'(gain_read) == exact_word);
    check("trimmed gain within 1.5 LSB of the ratio x N / 29.4",
          real'(gain_read) <= real'(ratio_word) * n_channel / 29.4 + 0.01
          && real'(gain_read) >= real'(ratio_word) * n_channel / 29.4 - 1.5);

    codes = code_for(real'(core.sequencer.point_two) / 16777216.0 * F_REF)
          - code_for(real'(core.sequencer.point_one) / 16777216.0 * F_REF);
    if (codes < 0.0)
      codes = -codes;
    ratio_model = 1024.0 * K_NOMINAL * codes / (F_REF / 32.0);
    $display("logic_bench: %s: gain ratio %0d, %.1f from the model between the trim points (%+.2f%%)",
             case_name, ratio_word, ratio_model, 100.0 * (real'(ratio_word) / ratio_model - 1.0));
    check("gain ratio within 1% of the model between the trim points",
          real'(ratio_word) > 0.99 * ratio_model && real'(ratio_word) < 1.01 * ratio_model);
    wanted = ratio_model * n_channel / 29.4;
    check("trimmed gain within 1% of the model x N / 29.4",
          real'(gain_read) > 0.99 * wanted && real'(gain_read) < 1.01 * wanted);
  endtask

  // cold start at channel n: search, acquisition, trim and lock within 40 us of the reset
  task automatic cold_start(input real n, input real scale, input bit program_chirp = 1'b0,
                            input logic signed [15:0] step = 16'sd859, input logic [15:0] shape = SAWTOOTH);
    logic [15:0] gain_read;
    real         mean_hz;
    real         wanted;

    analog.gain_scale = scale;
    reset_logic();
    if (program_chirp) begin
      write_register(CHIRP_STEP, step);
      write_register(CHIRP_LENGTH, 16'd6250);
      write_register(CHIRP_MODE, RETURN_4_MHZ_US | shape);
    end
    write_channel(n);
    write_register(CONTROL, LOOP_ENABLE);
    wait_lock(60.0);
    check("lock asserted", lock === 1'b1);
    check("cal_fail low", cal_fail === 1'b0);
    if (lock_time > 0.0)
      $display("logic_bench: %s: lock %.2f us after reset, band %0d, tune %0d", case_name,
               (lock_time - reset_time) / 1000.0, band, tune);
    check("lock within 40 us", lock_time > 0.0 && lock_time - reset_time <= 40000.0);
    check("no loss of lock outside tracking", lost_outside_track == 0);
    if (lock !== 1'b1)
      return;

    mean_frequency(mean_hz);
    $display("logic_bench: %s: frequency %.6f GHz for %.6f GHz", case_name, mean_hz / 1e9, n * F_REF / 1e9);
    check("frequency within 50 kHz", mean_hz - n * F_REF < 50.0e3 && n * F_REF - mean_hz < 50.0e3);
    check("tuning code inside the band's reach", tune > 10'd100 && tune < 10'd924);

    read_register(TRIMMED_GAIN, gain_read);
    wanted = expected_gain(n, scale);
    $display("logic_bench: %s: trimmed gain %0d, %.0f from the model's slope about the tracking code",
             case_name, gain_read, wanted);
    check("trimmed gain within 5% of the model's slope about the tracking code",
          real'(gain_read) > 0.95 * wanted && real'(gain_read) < 1.05 * wanted);
    check("no saturated run in tracking", longest_tracking_run <= 2);
    check_trim();
  endtask

  // loss of lock on a reference step: lock falls after exactly 16 saturated codes of the step's sign
  task automatic loss_of_lock(input real step_ns, input int sign);
    cold_start(29.4, 1.0);
    if (lock !== 1'b1)
      return;
    wait_cycles(100);
    analog.ref_phase_step_s = step_ns * 1.0e-9;
    wait_cycles(60);
    check("lock lost", lock === 1'b0 && lock_falls == 1);
    $display("logic_bench: %s: lock fell after %0d saturated codes of sign %0d", case_name, run_at_fall,
             sign_at_fall);
    check("lock lost on the 16th saturated code", run_at_fall == 16);
    check("saturated with the step's sign", sign_at_fall == 7 * sign);
    check("search restarted", core.state == WAIT_CLOCK || core.state == BAND_SEARCH);
  endtask

  // TDC value s on the ramp away from the channel (index 0) and on a triangle's way back (index 1),
  // which the ramp feed-forward keeps centred
  int ramp_cycles [2];
  int ramp_sum [2];
  int ramp_saturated;

  task automatic add_ramp_cycle();
    int index;
    if (core.chirp.shadow_phase == 2'd1 || core.chirp.shadow_phase == 2'd2) begin
      index = core.chirp.shadow_phase == 2'd2;
      ramp_cycles[index]++;
      ramp_sum[index] += int'(core.phase_error);
      if (core.phase_error == 4'sd7 || core.phase_error == -4'sd7)
        ramp_saturated++;
    end
  endtask

  // Chirps of 40 MHz in 50 us (step 859 for 6250 cycles) from channel n, calibrated at their centre.
  // A sawtooth period is 6250 cycles up and about 1250 back, a triangle 12500.
  task automatic chirps(input real n, input logic signed [15:0] step, input logic [15:0] shape,
                        input int wanted_periods);
    logic [4:0] band_locked;
    int         periods;
    bit         start_last;
    bit         lock_held;
    bit         band_held;
    real        lowest;
    real        highest;
    real        offset;
    real        ramp_mean [2];

    cold_start(n, 1.0, 1'b1, step, shape);
    if (lock !== 1'b1)
      return;
    band_locked = band;
    longest_tracking_run = 0;
    moduli_outside = 0;
    write_register(CHIRP_MODE, RETURN_4_MHZ_US | shape | CHIRP_RUN);

    periods    = 0;
    start_last = core.start_toggle;
    lock_held  = 1'b1;
    band_held  = 1'b1;
    lowest     = 0.0;
    highest    = 0.0;
    ramp_cycles    = '{0, 0};
    ramp_sum       = '{0, 0};
    ramp_saturated = 0;
    for (int cycle = 0; cycle < 30000 && periods < wanted_periods; cycle++) begin
      @(posedge ref_clk);
      if (core.start_toggle != start_last)
        periods++;
      start_last = core.start_toggle;
      lock_held &= lock === 1'b1;
      band_held &= band == band_locked;
      add_ramp_cycle();
      offset = real'(core.ramp_offset) / 16777216.0;
      if (offset < lowest) lowest = offset;
      if (offset > highest) highest = offset;
    end
    write_register(CHIRP_MODE, RETURN_4_MHZ_US | shape);
    for (int cycle = 0; cycle < 15000 && (core.chirp.control != 3'd0 || core.chirp.shadow_busy); cycle++) begin
      @(posedge ref_clk);
      lock_held &= lock === 1'b1;
      band_held &= band == band_locked;
      add_ramp_cycle();
    end
    for (int index = 0; index < 2; index++)
      ramp_mean[index] = ramp_cycles[index] > 0 ? real'(ramp_sum[index]) / real'(ramp_cycles[index]) : 0.0;
    $display("logic_bench: %s: %0d periods, offset %+.4f to %+.4f, longest saturated run %0d, %0d moduli outside 27 to 31",
             case_name, periods, lowest, highest, longest_tracking_run, moduli_outside);
    $display("logic_bench: %s: mean TDC value %+.3f units out, %+.3f back, %0d saturated codes over %0d ramp cycles",
             case_name, ramp_mean[0], ramp_mean[1], ramp_saturated, ramp_cycles[0] + ramp_cycles[1]);
    check("every chirp started", periods == wanted_periods);
    check("last chirp ended", core.chirp.control == 3'd0 && !core.chirp.shadow_busy && core.ramp_offset == 0);
    check("chirp span reached", step > 0 ? highest > 0.3199 && lowest == 0.0 : lowest < -0.3199 && highest == 0.0);
    check("lock held over the chirps", lock_held);
    check("band held over the chirps", band_held);
    check("no saturated run during the chirps", longest_tracking_run <= 2);
    check("moduli within 27 to 31", moduli_outside == 0);
    check("state still tracking", core.state == TRACK);
    check("TDC centred on the ramp, mean within 0.25 units (12.5 ps)", ramp_cycles[0] > 0
          && ramp_mean[0] < 0.25 && ramp_mean[0] > -0.25 && ramp_mean[1] < 0.25 && ramp_mean[1] > -0.25);
    check("saturated codes on at most 1 in 1000 ramp cycles", ramp_saturated * 1000 <= ramp_cycles[0] + ramp_cycles[1]);
  endtask

  // Mean modulus over a number of divider cycles, from the program bits. The divider must be running.
  task automatic mean_modulus(input int cycles, output real mean);
    int sum;
    sum = 0;
    repeat (cycles) begin
      @(posedge div_clk);
      #0.1;
      sum += 16 + int'(p);
    end
    mean = real'(sum) / real'(cycles);
  endtask

  // The loop closed through the calibration bypass at channel n: lock within 20 us, the divider's
  // mean modulus on the channel word over 8192 cycles (within 1e-3, where the MASH's own error is
  // under 4e-4) and the frequency on the channel.
  task automatic check_bypass_channel(input real n);
    real mean;
    real mean_hz;
    real wanted;

    // cal_fail stays set from a failed search, so wait_lock would not wait
    for (int cycle = 0; cycle < 2500 && lock !== 1'b1; cycle++)
      @(posedge ref_clk);
    check("lock through the bypass", lock === 1'b1 && core.state == TRACK);
    check("divider running through the bypass", div_hold === 1'b0);
    if (div_hold !== 1'b0)
      return;
    wanted = real'(channel_word(n)) / 16777216.0;
    mean_modulus(8192, mean);
    $display("logic_bench: %s: mean modulus %.5f for the channel word %.5f, word held %.5f", case_name, mean,
             wanted, real'(core.word_hold) / 16777216.0);
    check("mean modulus on the channel word", mean - wanted < 1.0e-3 && wanted - mean < 1.0e-3);
    check("held word is the channel register's", core.word_hold == core.channel);
    mean_frequency(mean_hz);
    $display("logic_bench: %s: frequency %.6f GHz for %.6f GHz", case_name, mean_hz / 1e9, n * F_REF / 1e9);
    check("frequency within 50 kHz", mean_hz - n * F_REF < 50.0e3 && n * F_REF - mean_hz < 50.0e3);
  endtask

  // Sawtooth periods of a step and length run through the bypass, counted by their starts. Lock is
  // not required, because a ramp of 1.12 of N leaves the reach of one band.
  task automatic bypass_chirps(input logic signed [15:0] step, input logic [15:0] length, input int wanted_periods);
    logic [15:0] status;
    int          periods;
    bit          start_last;
    real         lowest;
    real         highest;
    real         offset;
    real         span;

    write_register(CHIRP_STEP, step);
    write_register(CHIRP_LENGTH, length);
    write_register(CHIRP_MODE, RETURN_4_MHZ_US | SAWTOOTH);
    read_register(STATUS, status);
    check("chirp accepted", status[12] === 1'b0 && core.chirp_shape == 2'd1);
    write_register(CHIRP_MODE, RETURN_4_MHZ_US | SAWTOOTH | CHIRP_RUN);

    periods    = 0;
    start_last = core.start_toggle;
    lowest     = 0.0;
    highest    = 0.0;
    for (int cycle = 0; cycle < 20000 && periods < wanted_periods; cycle++) begin
      @(posedge ref_clk);
      if (core.start_toggle != start_last)
        periods++;
      start_last = core.start_toggle;
      offset = real'(core.ramp_offset) / 16777216.0;
      if (offset < lowest) lowest = offset;
      if (offset > highest) highest = offset;
    end
    // The div_clk ramp can end after the shadow, because the loop loses the ramp beyond its band.
    write_register(CHIRP_MODE, RETURN_4_MHZ_US | SAWTOOTH);
    for (int cycle = 0; cycle < 20000 && (core.chirp.control != 3'd0 || core.chirp.shadow_busy || core.ramp_offset != 0);
         cycle++) begin
      @(posedge ref_clk);
      offset = real'(core.ramp_offset) / 16777216.0;
      if (offset < lowest) lowest = offset;
      if (offset > highest) highest = offset;
    end
    span = real'(step) * real'(length) / 16777216.0;
    $display("logic_bench: %s: %0d periods, offset %+.4f to %+.4f for a span of %+.4f, %0d moduli outside 27 to 31",
             case_name, periods, lowest, highest, span, moduli_outside);
    check("every chirp started", periods == wanted_periods);
    check("last chirp ended", core.chirp.control == 3'd0 && !core.chirp.shadow_busy && core.ramp_offset == 0);
    // sampled on ref_clk, so the last step or two can be missed
    check("chirp span reached", step > 0 ? highest > span - 2.0 * real'(step) / 16777216.0
                                         : lowest < span - 2.0 * real'(step) / 16777216.0);
    check("moduli within 27 to 31", moduli_outside == 0);
  endtask

  // A saturated code forced on the logic's input for one cycle, as the comparators would give it.
  // The model's own TDC is not touched.
  task automatic force_saturated(input int cycles, input bit positive);
    @(negedge ref_clk);
    #0.5;
    if (positive)
      force core.code = 7'b1111111;
    else
      force core.code = 7'b0000000;
    repeat (cycles) @(negedge ref_clk);
    #0.5;
    release core.code;
  endtask

  // Lone saturated codes, pairs and triples during the acquisition and trim waits, then a run of
  // four: only the run restarts the wait.
  task automatic lone_saturated_codes();
    int  injected;
    int  restarts;
    int  run_restarts;
    int  waited;
    int  settle_start;
    bit  positive;

    analog.gain_scale = 1.0;
    reset_logic();
    write_channel(29.4);
    write_register(CONTROL, LOOP_ENABLE);

    injected = 0;
    restarts = 0;
    positive = 1'b1;
    for (int wait_index = 0; wait_index < 2; wait_index++) begin
      // the wait, once the loop has settled for 40 cycles
      waited = 0;
      while (!(core.state == (wait_index == 0 ? ACQUIRE : GAIN_TRIM) && core.sequencer.step == (wait_index == 0 ? 4'd6 : 4'd3)
               && core.sequencer.settle >= 12'd40) && waited < 10000) begin
        @(posedge ref_clk);
        waited++;
      end
      check($sformatf("wait %0d reached", wait_index), waited < 10000);
      for (int group = 0; group < 6; group++) begin
        settle_start = int'(core.sequencer.settle);
        force_saturated(1 + group % 3, positive);
        positive = !positive;
        injected++;
        repeat (2) @(posedge ref_clk);
        #0.001;
        if (int'(core.sequencer.settle) < settle_start)
          restarts++;
        repeat (60) @(posedge ref_clk);
      end
    end

    // a run of four in the trim's wait, which must restart it
    run_restarts = 0;
    if (core.state == GAIN_TRIM && core.sequencer.step == 4'd3) begin
      settle_start = int'(core.sequencer.settle);
      force_saturated(4, 1'b1);
      repeat (2) @(posedge ref_clk);
      #0.001;
      if (int'(core.sequencer.settle) < settle_start)
        run_restarts++;
    end
    $display("logic_bench: %s: %0d groups of 1 to 3 saturated codes, %0d restarts; run of four restarted %0d times",
             case_name, injected, restarts, run_restarts);
    check("no restart on 1 to 3 saturated codes", restarts == 0);
    check("restart on a run of four", run_restarts == 1);

    wait_lock(60.0);
    check("lock asserted", lock === 1'b1);
    check("cal_fail low", cal_fail === 1'b0);
    if (lock_time > 0.0)
      $display("logic_bench: %s: lock %.2f us after reset", case_name, (lock_time - reset_time) / 1000.0);
    check("lock within 40 us", lock_time > 0.0 && lock_time - reset_time <= 40000.0);
    check("no loss of lock outside tracking", lost_outside_track == 0);
    if (lock === 1'b1)
      check_trim();
  endtask

  initial begin
    logic [15:0] status;
    logic [15:0] control;
    real         mean_hz;
    int          others;
    realtime     release_time;
    logic [15:0] mode;
    bit          start_last;
    int          starts;

    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "logic_bench: no case, give +case=NAME");

    preset_rst_n = 1'b0;
    if (case_name == "closed_after_reset") begin
      // regulator and oscillator already running, as in the transistor run
      wait (preset_analog.loaded);
      preset_analog.supply.vreg_ok = 1'b1;
      preset_analog.supply.oscillator_running = 1'b1;
      repeat (4) @(posedge preset_ref_clk);
      @(negedge preset_ref_clk);
      preset_rst_n = 1'b1;
      release_time = -1.0;
      for (int edge_index = 1; edge_index <= 6; edge_index++) begin
        @(posedge preset_ref_clk);
        #0.001;
        if (!preset_div_hold && release_time < 0.0) begin
          release_time = real'(edge_index);
          reset_time   = $realtime;
        end
      end
      check("divider released on the second reference edge", release_time == 2.0);
      check("gain products ready at the release", preset_core.products_ready);
      repeat (1250) begin
        @(posedge preset_ref_clk);
        if (preset_lock && lock_time < 0.0)
          lock_time = $realtime;
      end
      $display("logic_bench: %s: lock %.2f us after the release", case_name, (lock_time - reset_time) / 1000.0);
      check("lock within 10 us", lock_time > 0.0);
      check("cal_fail low", preset_cal_fail === 1'b0);
      check("band kept", preset_band == 5'd19);

    end else if (case_name == "lock_28_8") begin
      cold_start(28.8, 1.0);
    end else if (case_name == "lock_29_4") begin
      cold_start(29.4, 1.0);
    end else if (case_name == "lock_29_92") begin
      cold_start(29.92, 1.0);
    end else if (case_name == "search_phase_a") begin
      cold_start(29.023, 1.0);
    end else if (case_name == "search_phase_b") begin
      // Every band 7.1 MHz faster moves each count by half a count against the window, so the
      // decisions see the other count phase; the oscillator's start phase alone moves it by 3%.
      analog.frequency_offset_hz = 7.1e6;
      cold_start(29.023, 1.0);
    end else if (case_name == "trim_gain_half") begin
      cold_start(29.4, 0.5);
    end else if (case_name == "trim_gain_double") begin
      cold_start(29.4, 2.0);

    end else if (case_name == "failed_search") begin
      analog.frequency_offset_hz = 300.0e6;
      reset_logic();
      write_channel(29.4);
      write_register(CONTROL, LOOP_ENABLE);
      wait_lock(60.0);
      wait_cycles(1000);
      check("cal_fail set", cal_fail === 1'b1);
      check("lock never asserted", lock_rises == 0);
      check("loop held open", div_hold === 1'b1 && pfd_rst === 1'b1);
      check("state FAILED", core.state == FAILED);

    end else if (case_name == "div_clk_stopped") begin
      analog.div_clk_stopped = 1'b1;
      reset_logic();
      write_channel(29.4);
      write_register(CONTROL, LOOP_ENABLE);
      wait_lock(20.0);
      check("cal_fail set by the timeout", cal_fail === 1'b1);
      check("lock never asserted", lock_rises == 0);
      check("state FAILED", core.state == FAILED);

    end else if (case_name == "vreg_ok_late") begin
      analog.vreg_ok_delay_s = 8.0e-6;
      reset_logic();
      write_channel(29.4);
      write_register(CONTROL, LOOP_ENABLE);
      wait_cycles(500);
      check("divider held while vreg_ok is low", div_hold === 1'b1 && vreg_ok === 1'b0);
      check("no failure while waiting", cal_fail === 1'b0);
      wait_lock(60.0);
      check("lock after a late vreg_ok", lock === 1'b1 && cal_fail === 1'b0);

    end else if (case_name == "loss_of_lock_positive") begin
      loss_of_lock(2.0, 1);
    end else if (case_name == "loss_of_lock_negative") begin
      loss_of_lock(-2.0, -1);

    end else if (case_name == "channel_write") begin
      cold_start(29.4, 1.0);
      if (lock === 1'b1) begin
        lock_time = -1.0;
        write_channel(29.0);
        wait_cycles(3);
        check("search restarted on the channel write", core.state == WAIT_CLOCK && lock === 1'b0);
        read_register(CONTROL, control);
        check("loop_enable kept by the apply", control[0] === 1'b1 && core.loop_enable === 1'b1);
        check("divider running after the apply", div_hold === 1'b0);
        reset_time = $realtime;
        wait_lock(45.0);
        check("lock at the new channel", lock === 1'b1 && cal_fail === 1'b0);
        if (lock === 1'b1) begin
          mean_frequency(mean_hz);
          $display("logic_bench: %s: frequency %.6f GHz", case_name, mean_hz / 1e9);
          check("frequency at the new channel", mean_hz - 29.0 * F_REF < 50.0e3 && 29.0 * F_REF - mean_hz < 50.0e3);
        end
      end

    end else if (case_name == "chirps") begin
      chirps(29.2, 16'sd859, SAWTOOTH, 3);
    end else if (case_name == "chirp_triangle") begin
      chirps(29.3, 16'sd859, TRIANGLE, 2);
    end else if (case_name == "chirp_down") begin
      chirps(29.6, -16'sd859, SAWTOOTH, 2);

    end else if (case_name == "chirp_refused_29_9") begin
      // The chirp would end at 30.22. It is set up while the shape is off, and the write that
      // starts it is refused.
      cold_start(29.9, 1.0);
      if (lock === 1'b1) begin
        write_register(CHIRP_STEP, 16'd859);
        write_register(CHIRP_LENGTH, 16'd6250);
        read_register(STATUS, status);
        check("step and length taken with the shape off", core.chirp_step == 16'sd859 && core.chirp_length == 16'd6250
              && status[12] === 1'b0);
        moduli_outside = 0;
        lock_falls     = 0;
        start_last     = core.start_toggle;
        starts         = 0;
        write_register(CHIRP_MODE, RETURN_4_MHZ_US | SAWTOOTH | CHIRP_RUN);
        read_register(STATUS, status);
        check("refused flagged", status[12] === 1'b1);
        read_register(CHIRP_MODE, mode);
        check("CHIRP_MODE kept", mode == RETURN_4_MHZ_US);
        repeat (8000) begin
          @(posedge ref_clk);
          if (core.start_toggle != start_last)
            starts++;
          start_last = core.start_toggle;
        end
        $display("logic_bench: %s: %0d chirp starts, %0d lock falls, %0d moduli outside 27 to 31", case_name,
                 starts, lock_falls, moduli_outside);
        check("no chirp started", starts == 0 && core.ramp_offset == 0);
        check("no lock lost", lock_falls == 0 && lock === 1'b1 && core.state == TRACK);
        check("moduli within 27 to 31", moduli_outside == 0);
      end

    end else if (case_name == "chirp_apply_refused") begin
      // A chirp from 29.5 ends at 29.82 and is accepted. Moving its channel to 29.9 is refused
      // because the chirp would then end at 30.22, and the same for 28.7 downwards.
      cold_start(29.5, 1.0, 1'b1);
      if (lock === 1'b1) begin
        moduli_outside = 0;
        lock_falls     = 0;
        write_channel(29.9);
        read_register(STATUS, status);
        check("refused flagged", status[12] === 1'b1);
        check("channel kept", core.channel == channel_word(29.5));
        wait_cycles(100);
        check("still tracking in lock", core.state == TRACK && lock === 1'b1 && lock_falls == 0);
        write_register(CHIRP_MODE, RETURN_4_MHZ_US);
        write_register(CHIRP_STEP, -16'sd859);
        write_register(CHIRP_MODE, RETURN_4_MHZ_US | SAWTOOTH);
        read_register(STATUS, status);
        check("downward chirp from 29.5 accepted", status[12] === 1'b0 && core.chirp_shape == 2'd1);
        write_channel(28.95);
        read_register(STATUS, status);
        check("downward chirp from 28.95 refused", status[12] === 1'b1 && core.channel == channel_word(29.5));

        // a sawtooth that would never return
        write_register(CHIRP_MODE, SAWTOOTH | CHIRP_RUN);
        read_register(STATUS, status);
        check("sawtooth with return step 0 refused", status[12] === 1'b1);
        read_register(CHIRP_MODE, mode);
        check("CHIRP_MODE kept", mode == (RETURN_4_MHZ_US | SAWTOOTH));
        write_register(CHIRP_MODE, 16'd0);
        write_register(CHIRP_MODE, SAWTOOTH);
        read_register(STATUS, status);
        check("sawtooth with return step 0 refused with the shape off before", status[12] === 1'b1
              && core.chirp_shape == 2'd0);
        write_register(CHIRP_MODE, TRIANGLE);
        read_register(STATUS, status);
        check("triangle with return step 0 accepted", status[12] === 1'b0 && core.chirp_shape == 2'd2);

        wait_cycles(100);
        check("lock held", core.state == TRACK && lock === 1'b1 && lock_falls == 0);
        check("no chirp started", core.ramp_offset == 0 && core.chirp.control == 3'd0);
        check("moduli within 27 to 31", moduli_outside == 0);
      end

    end else if (case_name == "channel_write_in_chirp") begin
      // a channel applied halfway up a running chirp stops it, searches again and chirps on
      cold_start(29.2, 1.0, 1'b1);
      if (lock === 1'b1) begin
        write_register(CHIRP_MODE, RETURN_4_MHZ_US | SAWTOOTH | CHIRP_RUN);
        wait_cycles(3000);
        check("chirp running", core.ramp_offset > 0);
        moduli_outside = 0;
        lost_outside_track = 0;
        write_channel(29.5);
        wait_cycles(3);
        check("search restarted on the channel write", core.state == WAIT_CLOCK && lock === 1'b0);
        wait (core.state == BAND_SEARCH);
        check("ramp stopped when the search starts", core.ramp_offset == 0 && core.chirp.control == 3'd0);
        reset_time = $realtime;
        lock_time  = -1.0;
        wait_lock(45.0);
        if (lock_time > 0.0)
          $display("logic_bench: %s: lock %.2f us after the write, calibrated at %.4f", case_name,
                   (lock_time - reset_time) / 1000.0, real'(core.sequencer.calibration_channel) / 16777216.0);
        check("lock at the new channel", lock === 1'b1 && cal_fail === 1'b0);
        check("calibrated at the new chirp centre", core.sequencer.calibration_channel == channel_word(29.5) + 29'd2684375);
        start_last = core.start_toggle;
        starts     = 0;
        repeat (8000) begin
          @(posedge ref_clk);
          if (core.start_toggle != start_last)
            starts++;
          start_last = core.start_toggle;
        end
        check("chirps again from the new channel", starts >= 1 && lock === 1'b1 && core.state == TRACK);
        check("moduli within 27 to 31", moduli_outside == 0);
        check("no loss of lock outside tracking", lost_outside_track == 0);
      end

    end else if (case_name == "refused_29_95") begin
      // fractions beyond the range with the integer part allowed
      cold_start(29.4, 1.0);
      if (lock === 1'b1) begin
        write_channel(29.95);
        read_register(STATUS, status);
        check("29.95 refused", status[12] === 1'b1);
        write_channel(28.75);
        read_register(STATUS, status);
        check("28.75 refused", status[12] === 1'b1);
        check("channel kept", core.channel == channel_word(29.4));
        wait_cycles(100);
        check("still tracking in lock", core.state == TRACK && lock === 1'b1 && lock_falls == 0);
      end

    end else if (case_name == "lone_saturated_codes") begin
      lone_saturated_codes();

    end else if (case_name == "saturated_in_calibration") begin
      // 20 saturated codes in a row in the acquisition's wait: the wait restarts, loss of lock is
      // not armed and the calibration goes on
      analog.gain_scale = 1.0;
      reset_logic();
      write_channel(29.4);
      write_register(CONTROL, LOOP_ENABLE);
      wait (core.state == ACQUIRE && core.sequencer.step == 4'd6 && core.sequencer.settle >= 12'd100);
      force_saturated(20, 1'b1);
      wait_lock(60.0);
      $display("logic_bench: %s: loss of lock in calibration on %0d cycles, lock %.2f us after reset", case_name,
               lost_in_calibration, lock_time > 0.0 ? (lock_time - reset_time) / 1000.0 : -1.0);
      check("loss of lock never in calibration", lost_in_calibration == 0 && lost_outside_track == 0);
      check("lock asserted", lock === 1'b1 && cal_fail === 1'b0);
      check("lock within 40 us", lock_time > 0.0 && lock_time - reset_time <= 40000.0);

    end else if (case_name == "failed_search_hole") begin
      // Bands 17 and below moved 100 MHz down and 18 and above 100 MHz up leave 3.675 GHz
      // (N = 29.4) out of reach of every band. The search ends inside the range and fails on |x|.
      wait (analog.loaded);
      for (int b = 0; b < 32; b++)
        for (int knot = 0; knot < 9; knot++)
          analog.oscillator.band_hz[b * 9 + knot] += b <= 17 ? -100.0e6 : 100.0e6;
      reset_logic();
      write_channel(29.4);
      write_register(CONTROL, LOOP_ENABLE);
      wait_lock(60.0);
      wait_cycles(1000);
      $display("logic_bench: %s: band %0d, x %.1f counts", case_name, band,
               real'(core.sequencer.x_acquire) / 16777216.0 / 29.0);
      check("cal_fail set", cal_fail === 1'b1);
      check("kept band inside the range", band != 5'd0 && band != 5'd31);
      check("lock never asserted", lock_rises == 0);
      check("loop held open", div_hold === 1'b1 && pfd_rst === 1'b1);
      check("state FAILED", core.state == FAILED);

    end else if (case_name == "bypass_after_apply") begin
      // 28.8 applied with the loop and the bypass off, then both switched on by one CONTROL write.
      // Band 12 at code 537 is 3.600 GHz on the model's table.
      reset_logic();
      write_channel(28.8);
      write_register(BAND, 16'd12);
      write_register(PRESET, {10'd537, 6'd0});
      write_register(CONTROL, LOOP_ENABLE | BYPASS);
      check_bypass_channel(28.8);
      // the whole range, 28.8 to 29.92
      bypass_chirps(16'sd32000, 16'd587, 2);

    end else if (case_name == "bypass_after_failed_search") begin
      // The search at 28.9 fails with every band 300 MHz fast, which leaves the divider word at 28.0.
      // The offset is then removed, and the bypass is switched on with the loop still enabled, on
      // band 13 at code 519 (3.6125 GHz).
      analog.frequency_offset_hz = 300.0e6;
      reset_logic();
      write_channel(28.9);
      write_register(CONTROL, LOOP_ENABLE);
      wait_lock(60.0);
      check("search failed", cal_fail === 1'b1 && core.state == FAILED);
      $display("logic_bench: %s: search failed with the word %.5f held", case_name,
               real'(core.word_hold) / 16777216.0);
      analog.frequency_offset_hz = 0.0;
      write_register(BAND, 16'd13);
      write_register(PRESET, {10'd519, 6'd0});
      write_register(CONTROL, LOOP_ENABLE | BYPASS);
      check_bypass_channel(28.9);
      // down to 28.8
      bypass_chirps(-16'sd2858, 16'd587, 2);

    end else if (case_name == "refused_30_8") begin
      cold_start(29.4, 1.0);
      if (lock === 1'b1) begin
        write_channel(30.8);
        read_register(STATUS, status);
        check("refused flagged", status[12] === 1'b1);
        check("channel kept", core.channel == channel_word(29.4));
        check("still tracking in lock", core.state == TRACK && lock === 1'b1);
        read_register(STATUS, status);
        check("refused cleared by reading STATUS", status[12] === 1'b0);
      end

    end else if (case_name == "integer_from_fraction") begin
      cold_start(28.9, 1.0);
      if (lock === 1'b1) begin
        write_channel(29.0);
        wait_cycles(3);
        check("search restarted on the channel write", core.state == WAIT_CLOCK && lock === 1'b0);
        reset_time = $realtime;
        lock_time  = -1.0;
        wait_lock(45.0);
        check("lock at N = 29", lock === 1'b1);
        if (lock === 1'b1) begin
          others = 0;
          repeat (2000) begin
            @(posedge div_clk);
            #0.1;
            if (p != 4'd13)
              others++;
          end
          check("modulus 29 on every divider cycle", others == 0);
          mean_frequency(mean_hz);
          $display("logic_bench: %s: frequency %.6f GHz", case_name, mean_hz / 1e9);
          check("frequency at N = 29", mean_hz - 29.0 * F_REF < 50.0e3 && 29.0 * F_REF - mean_hz < 50.0e3);
        end
      end

    end else begin
      $fatal(1, "logic_bench: unknown case %s", case_name);
    end

    $display("case %s %s", case_name, problems == 0 ? "pass" : "fail");
    $finish;
  end

endmodule
