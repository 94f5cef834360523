`timescale 1s/1fs
// Scenario bench: scarlo_core closed around the real-number model, one case per run (+case=NAME)

module model_bench #(
    // the MASH's first accumulator after a restart; the runner sets it to match the runs it is compared with
    parameter logic [23:0] MASH_START = 24'h800000
);

  // register map (SCARLO logic, register map)
  localparam logic [3:0] CONTROL = 4'd0, N_WORD = 4'd1, FRAC_LOW = 4'd2, BAND = 4'd3, PRESET = 4'd5,
                         GAIN = 4'd6, CHIRP_STEP = 4'd8, CHIRP_LENGTH = 4'd9, CHIRP_MODE = 4'd10, STATUS = 4'd12,
                         TRIMMED_GAIN = 4'd15;
  localparam logic [15:0] CHIRP_SAWTOOTH = 16'h0001, CHIRP_RUN = 16'h0004, CHIRP_SHAPE_AND_RUN = 16'h0007;
  localparam logic [15:0] LOOP_ENABLE = 16'h0001, POLARITY = 16'h0002, FAST_START_SKIP = 16'h0008,
                          CALIBRATION_BYPASS = 16'h0010, APPLY = 16'h0100;
  localparam logic [3:0] ACQUIRE = 4'd3, GAIN_TRIM = 4'd4, TRACK = 4'd5;

  logic        rst_n = 1'b1;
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

  scarlo_core #(.MASH_START_RESET(MASH_START)) core (.*);

  scarlo_analog_model analog (.*);

  // case settings
  string case_name;
  string records_path;
  real   n_channel = 29.6;
  int    preset_band = 19;
  int    preset_word = 473 << 6;
  int    gain_word = 1024;
  int    polarity = 0;
  real   step_ps = 1000.0;
  real   align_ps = 0.0;
  int    cycles = 14;
  real   run_us = 50.0;
  int    hold_cycles = 0;
  real   offset_hz = 0.0;
  int    chirp_step = 859;
  int    chirp_length = 6250;
  int    chirp_periods = 2;
  int    records;

  // register port, set on the falling edge and taken on the next rising edge
  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    @(posedge ref_clk);
    @(negedge ref_clk);
    data = reg_rdata;
  endtask

  task automatic write_channel(input real n);
    int whole;
    int fraction;
    whole = $rtoi(n);
    fraction = $rtoi((n - whole) * 16777216.0 + 0.5);
    write_register(N_WORD, 16'((fraction >> 16) << 8 | whole));
    write_register(FRAC_LOW, 16'(fraction & 16'hffff));
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  // rst_n starts high and falls after three reference edges, so every flop sees a reset edge
  task automatic reset_logic();
    wait_cycles(3);
    rst_n = 1'b0;
    wait_cycles(4);
    rst_n = 1'b1;
    wait_cycles(3);
  endtask

  // records for the runner: every reference edge and every divider edge
  bit  states_seen [0:15];
  bit  lock_seen = 1'b0;
  bit  cal_fail_seen = 1'b0;

  function automatic real phase_now();
    return analog.oscillator.phase_at($realtime);
  endfunction

  function automatic int ones(input logic [6:0] value);
    int count = 0;
    for (int i = 0; i < 7; i++) count += value[i];
    return count;
  endfunction

  // the loop filter's gain on the last cycle with the loop closed, -1 if it never closed
  int closed_loop_gain = -1;
  always @(posedge ref_clk)
    if (rst_n && (core.state == ACQUIRE || core.state == GAIN_TRIM || core.state == TRACK))
      closed_loop_gain = core.filter_gain;

  bit reset_applied = 1'b0;
  always @(negedge rst_n) reset_applied = 1'b1;

  always @(posedge ref_clk) if (records != 0 && reset_applied && rst_n) begin
    $fdisplay(records, "ref %.15e %.9f %0d %0d %0d %0d %0d %0d %0d", $realtime, phase_now(), ones(code), tune,
              band, core.state, lock, cal_fail, div_hold);
    states_seen[core.state] = 1'b1;
    if (lock) lock_seen = 1'b1;
    if (cal_fail) cal_fail_seen = 1'b1;
  end

  // The chirp ramp's offset (fraction LSB) that the MASH takes at this edge. The runner sets
  // SCARLO_RAMP when the logic has its ramp, whose instance the bench reads hierarchically.
  always @(posedge div_clk) if (records != 0 && reset_applied)
`ifdef SCARLO_RAMP
    $fdisplay(records, "div %.15e %0d", $realtime, core.ramp.offset);
`else
    $fdisplay(records, "div %.15e 0", $realtime);
`endif

  // TDC input within full scale while tracking in lock: the divider edge against the nearest
  // reference edge. Single codes of 0 or 7 are normal sigma-delta output near full scale, so the
  // codes are not checked.
  real last_reference_s = 0.0;
  always @(posedge ref_clk) last_reference_s = $realtime;

  always @(posedge div_clk) if (rst_n && core.state == TRACK && lock === 1'b1) begin
    real offset_s;
    offset_s = $realtime - last_reference_s;
    if (offset_s > 0.5 / analog.ref_hz) offset_s -= 1.0 / analog.ref_hz;
    if ($abs(offset_s) * 1e12 > analog.tdc_full_scale_ps)
      $error("divider %.1f ps from the reference, beyond the TDC's full scale, while tracking in lock",
             offset_s * 1e12);
  end

  task automatic report_states();
    string visited;
    visited = "";
    for (int state = 0; state < 16; state++)
      if (states_seen[state]) visited = {visited, $sformatf("%0d", state)};
    $display("states_visited = %s", visited);
    $display("final_state = %0d", core.state);
    $display("final_band = %0d", band);
    $display("lock_seen = %0d", lock_seen);
    $display("cal_fail_seen = %0d", cal_fail_seen);
  endtask

  // step: start in lock at a preset, no calibration, reference advanced from rising edge 4 after the
  // release on.
  // align_ps advances the reference from the first edge after the release, so that the divider's
  // mean offset over the MASH pattern starts near zero (the phase a settled loop would hold).
  task automatic run_step();
    real         release_s;
    logic [15:0] control;
    control = FAST_START_SKIP | CALIBRATION_BYPASS | (polarity != 0 ? POLARITY : 16'h0000);
    analog.vreg_ok_delay_s = 0.0;
    analog.osc_start_s = 0.0;
    reset_logic();
    // bypass first, so that the PRESET write loads the integrator
    write_register(CONTROL, control);
    write_register(GAIN, 16'(gain_word));
    write_channel(n_channel);
    write_register(BAND, 16'(preset_band));
    write_register(PRESET, 16'(preset_word));
    write_register(CONTROL, APPLY);
    write_register(CONTROL, control | LOOP_ENABLE);
    @(negedge div_hold);
    release_s = $realtime;
    $display("release_s = %.15e", release_s);
    analog.ref_phase_step_s = align_ps * 1e-12;
    // The reference takes a new step at its next falling edge, and the release comes just after
    // rising edge 0, so a write 3 cycles later moves rising edge 4 (3.5 cycles moved edge 5).
    #(3.0 / analog.ref_hz);
    analog.ref_phase_step_s = (align_ps + step_ps) * 1e-12;
    $display("step_s = %.15e", $realtime);
    #(cycles / analog.ref_hz + 1e-12);
  endtask

  // cold start from reset through band search and gain trim
  task automatic run_cold_start();
    logic [15:0] status;
    logic [15:0] trimmed;
    analog.frequency_offset_hz = offset_hz;
    reset_logic();
    write_channel(n_channel);
    write_register(CONTROL, APPLY);
    write_register(CONTROL, LOOP_ENABLE);

    // With hold_cycles set, the run ends that many cycles after lock in tracking instead of at run_us.
    if (hold_cycles > 0) begin
      fork
        wait (lock === 1'b1 && core.state == TRACK);
        #(run_us * 1e-6 - $realtime);
      join_any
      if (lock === 1'b1 && core.state == TRACK) #(hold_cycles / analog.ref_hz);
    end else
      #(run_us * 1e-6 - $realtime);

    read_register(STATUS, status);
    read_register(TRIMMED_GAIN, trimmed);
    $display("status_word = %0d", status);
    $display("trimmed_gain = %0d", trimmed);
    $display("closed_loop_gain = %0d", closed_loop_gain);
  endtask

  // chirp: cold start, then the sawtooth once locked, with the logic's own return slope. The run
  // leaves room for chirp_periods ramps and returns of up to half a ramp each. The chirp registers
  // read back 0 where the logic has none.
  task automatic run_chirp();
    logic [15:0] readback;
    logic [15:0] mode;
    real         run_s;
    reset_logic();
    write_register(CHIRP_STEP, 16'(chirp_step));
    read_register(CHIRP_STEP, readback);
    $display("chirp_registers = %0d", readback == 16'(chirp_step));
    if (readback != 16'(chirp_step)) return;
    write_register(CHIRP_LENGTH, 16'(chirp_length));
    read_register(CHIRP_MODE, mode);
    write_register(CHIRP_MODE, (mode & ~CHIRP_SHAPE_AND_RUN) | CHIRP_SAWTOOTH);
    write_channel(n_channel);
    write_register(CONTROL, APPLY);
    write_register(CONTROL, LOOP_ENABLE);

    fork
      wait (lock === 1'b1 && core.state == TRACK);
      #(run_us * 1e-6);
    join_any
    if (lock !== 1'b1 || core.state != TRACK) begin
      $display("chirp_locked = 0");
      return;
    end
    $display("chirp_locked = 1");
    $display("lock_s = %.15e", $realtime);
    write_register(CHIRP_MODE, (mode & ~CHIRP_SHAPE_AND_RUN) | CHIRP_SAWTOOTH | CHIRP_RUN);
    $display("chirp_start_s = %.15e", $realtime);
    run_s = chirp_periods * 1.5 * chirp_length / analog.ref_hz + 2e-6;
    $display("chirp_run_s = %.15e", run_s);
    #(run_s);
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no case: give +case=NAME");
    if (!$value$plusargs("records=%s", records_path)) $fatal(1, "no records file: give +records=PATH");
    void'($value$plusargs("n=%f", n_channel));
    void'($value$plusargs("band=%d", preset_band));
    void'($value$plusargs("preset=%d", preset_word));
    void'($value$plusargs("gain=%d", gain_word));
    void'($value$plusargs("polarity=%d", polarity));
    void'($value$plusargs("step_ps=%f", step_ps));
    void'($value$plusargs("align_ps=%f", align_ps));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("run_us=%f", run_us));
    void'($value$plusargs("hold_cycles=%d", hold_cycles));
    void'($value$plusargs("offset_hz=%f", offset_hz));
    void'($value$plusargs("chirp_step=%d", chirp_step));
    void'($value$plusargs("chirp_length=%d", chirp_length));
    void'($value$plusargs("chirp_periods=%d", chirp_periods));
    records = $fopen(records_path, "w");
    if (records == 0) $fatal(1, "cannot write %s", records_path);
    foreach (states_seen[i]) states_seen[i] = 1'b0;
    wait (analog.loaded);

    // Icarus compares strings of unequal length wrongly in a case statement
    if (case_name == "step") run_step();
    else if (case_name == "lock" || case_name == "failed_search") run_cold_start();
    else if (case_name == "chirp") run_chirp();
    else $fatal(1, "unknown case %s", case_name);

    report_states();
    $fclose(records);
    $display("bench_done = 1");
    $finish;
  end

endmodule
