// Logic bench: scarlo_core closed around the real-number model, one self-checking case a run

`timescale 1ns / 1ps

module logic_bench;

  localparam logic [3:0] CONTROL = 4'd0, N_WORD = 4'd1, FRAC_LOW = 4'd2, CHIRP_STEP = 4'd8,
                         CHIRP_LENGTH = 4'd9, CHIRP_MODE = 4'd10, STATUS = 4'd12, TRIMMED_GAIN = 4'd15;
  localparam logic [15:0] LOOP_ENABLE = 16'h0001, APPLY = 16'h0100;
  localparam logic [15:0] SAWTOOTH = 16'h0001, CHIRP_RUN = 16'h0004, RETURN_4_MHZ_US = 16'd268 << 4;
  localparam logic [3:0] WAIT_CLOCK = 4'd8, BAND_SEARCH = 4'd2, TRACK = 4'd5, FAILED = 4'd6;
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
  bit      watching = 1'b0;

  always @(posedge ref_clk)
    if (watching) begin
      logic was_locked;
      was_locked = lock;
      #0.001;
      if (core.lost && core.state != TRACK)
        lost_outside_track++;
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

  // cold start at channel n: search, acquisition, trim and lock within 40 us of the reset
  task automatic cold_start(input real n, input real scale, input bit program_chirp = 1'b0);
    logic [15:0] gain_read;
    real         mean_hz;
    real         wanted;

    analog.gain_scale = scale;
    reset_logic();
    if (program_chirp) begin
      write_register(CHIRP_STEP, 16'd859);
      write_register(CHIRP_LENGTH, 16'd6250);
      write_register(CHIRP_MODE, RETURN_4_MHZ_US | SAWTOOTH);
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
    $display("logic_bench: %s: trimmed gain %0d, expected %.0f from the model's slope", case_name,
             gain_read, wanted);
    check("trimmed gain within 5% of the model", real'(gain_read) > 0.95 * wanted && real'(gain_read) < 1.05 * wanted);
    check("no saturated run in tracking", longest_tracking_run <= 2);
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

  // the chirp of the specification, three times with its sawtooth return
  task automatic chirps();
    logic [4:0] band_locked;
    int         periods;
    bit         start_last;
    bit         lock_held;
    bit         band_held;

    cold_start(29.2, 1.0, 1'b1);
    if (lock !== 1'b1)
      return;
    band_locked = band;
    longest_tracking_run = 0;
    write_register(CHIRP_MODE, RETURN_4_MHZ_US | SAWTOOTH | CHIRP_RUN);

    periods    = 0;
    start_last = core.start_toggle;
    lock_held  = 1'b1;
    band_held  = 1'b1;
    // a chirp period is 6250 cycles up and about 1250 back
    for (int cycle = 0; cycle < 30000 && periods < 3; cycle++) begin
      @(posedge ref_clk);
      if (core.start_toggle != start_last)
        periods++;
      start_last = core.start_toggle;
      lock_held &= lock === 1'b1;
      band_held &= band == band_locked;
    end
    write_register(CHIRP_MODE, RETURN_4_MHZ_US | SAWTOOTH);
    for (int cycle = 0; cycle < 10000 && (core.chirp.control != 3'd0 || core.chirp.shadow_busy); cycle++) begin
      @(posedge ref_clk);
      lock_held &= lock === 1'b1;
      band_held &= band == band_locked;
    end
    $display("logic_bench: %s: longest saturated run during the chirps %0d", case_name, longest_tracking_run);
    check("three chirps started", periods == 3);
    check("last chirp ended", core.chirp.control == 3'd0 && !core.chirp.shadow_busy);
    check("lock held over three chirps", lock_held);
    check("band held over three chirps", band_held);
    check("no saturated run during the chirps", longest_tracking_run <= 2);
    check("state still tracking", core.state == TRACK);
  endtask

  initial begin
    logic [15:0] status;
    logic [15:0] control;
    real         mean_hz;
    int          others;
    realtime     release_time;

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
      chirps();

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
