`timescale 1s/1fs
// Four-cell 2/3 divider in the phase domain: a count of 16 + p oscillator cycles per period

module scarlo_divider_rn_model (
    input  logic       loaded,
    input  logic [3:0] p,
    input  logic       div_hold,
    input  logic       stopped,
    input  real        latency_s,
    input  real        phase_cycles,
    input  real        phase_time_s,
    input  real        frequency_hz,
    input  real        frequency_target_hz,
    input  real        tau_s,
    output logic       div_clk
);

  // 27 fs at 3.7 GHz, well above the 1 fs time precision
  localparam real CROSSING_TOLERANCE_CYCLES = 1e-4;

  logic counting;
  real  target_cycles;
  int   modulus;
  int   arm_generation;
  int   hold_generation;

  // oscillator phase, as the oscillator model integrates it until its next update
  function automatic real phase_at(input real time_s);
    real elapsed;
    elapsed = time_s - phase_time_s;
    return phase_cycles + frequency_target_hz * elapsed
           + (frequency_hz - frequency_target_hz) * tau_s * (1.0 - $exp(-elapsed / tau_s));
  endfunction

  // Time at which the phase reaches the count's end. The phase rises monotonically, so Newton's
  // method from the straight-line guess converges in a few steps.
  function automatic real crossing_time();
    real time_s;
    time_s = $realtime;
    for (int step = 0; step < 8; step++) begin
      real error_cycles, slope_hz;
      error_cycles = target_cycles - phase_at(time_s);
      slope_hz = frequency_target_hz + (frequency_hz - frequency_target_hz) * $exp(-(time_s - phase_time_s) / tau_s);
      if (error_cycles <= 0.0 && step == 0) return time_s;
      time_s += error_cycles / slope_hz;
    end
    return time_s;
  endfunction

  function automatic int checked_modulus();
    if ($isunknown(p)) begin
      $error("divider program bits unknown at a count end");
      return 29;
    end
    if (16 + p < 27 || 16 + p > 31)
      $error("divider modulus %0d outside 27 to 31", 16 + p);
    return 16 + p;
  endfunction

  task automatic output_edge(input int generation, input real rise_after_s, input real high_s);
    #(rise_after_s);
    if (generation != hold_generation) return;
    div_clk = 1'b1;
    #(high_s);
    if (generation != hold_generation) return;
    div_clk = 1'b0;
  endtask

  // Program bits set after output edge n are read here, at the count end that comes a latency
  // before edge n + 1, and so set the period from edge n + 1 to n + 2.
  task automatic count_end();
    int  generation;
    real high_s;
    arm_generation++;
    generation = hold_generation;
    high_s = 0.5 * modulus / frequency_hz;
    if (!stopped)
      fork
        output_edge(generation, latency_s, high_s);
      join_none
    modulus = checked_modulus();
    target_cycles += modulus;
    arm();
  endtask

  // A count end that comes early on a stale estimate is armed again.
  task automatic fire(input int generation, input real wait_s);
    #(wait_s);
    if (generation == arm_generation && counting) begin
      if (target_cycles - phase_at($realtime) > CROSSING_TOLERANCE_CYCLES) arm();
      else count_end();
    end
  endtask

  // Every oscillator update re-arms the count end from the new phase and frequency; the generation
  // count drops the earlier one, also when the oscillator has stopped.
  task automatic arm();
    int  generation;
    real wait_s;
    arm_generation++;
    if (!counting || frequency_hz <= 0.0 || frequency_target_hz <= 0.0) return;
    wait_s = crossing_time() - $realtime;
    if (wait_s < 0.0) wait_s = 0.0;
    generation = arm_generation;
    fork
      fire(generation, wait_s);
    join_none
  endtask

  initial begin
    div_clk = 1'b0;
    counting = 1'b0;
    arm_generation = 0;
    hold_generation = 0;
  end

  // The repaired chain restarts from a known state, so the first period after the hold is exactly
  // the programmed modulus, counted from the first oscillator edge after the release.
  always @(div_hold) if (loaded) begin
    if (div_hold !== 1'b0) begin
      counting = 1'b0;
      hold_generation++;
      arm_generation++;
      div_clk = 1'b0;
    end else begin
      modulus = checked_modulus();
      target_cycles = $floor(phase_at($realtime)) + modulus;
      counting = 1'b1;
      arm();
    end
  end

  // port values can arrive in separate deltas, so each of them re-arms
  always @(phase_cycles or phase_time_s or frequency_hz or frequency_target_hz or tau_s) arm();

endmodule
