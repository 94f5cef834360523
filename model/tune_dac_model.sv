`timescale 1s/1fs
// Tuning DAC: code plus transfer error through the first-order output pole, in tuning LSB.
// Its output is given as the exponential segment since the last code change, which the oscillator
// integrates exactly.

module scarlo_tune_dac_model (
    input  logic       loaded,
    input  logic [9:0] tune,
    input  real        pole_hz,
    output real        segment_start_s,
    output real        segment_start_lsb,
    output real        target_lsb,
    output int         updates
);

  real error_lsb [0:1023];   // written by the top from the parameter file

  function automatic real level_at(input real time_s);
    return target_lsb + (segment_start_lsb - target_lsb)
           * $exp(-2.0 * 3.141592653589793 * pole_hz * (time_s - segment_start_s));
  endfunction

  initial begin
    updates = 0;
    segment_start_s = 0.0;
    segment_start_lsb = 0.0;
    target_lsb = 0.0;
    wait (loaded);
    target_lsb = $isunknown(tune) ? 512.0 : tune + error_lsb[tune];
    segment_start_lsb = target_lsb;
    segment_start_s = $realtime;
    updates++;
  end

  always @(tune) if (loaded && !$isunknown(tune)) begin
    segment_start_lsb = level_at($realtime);
    segment_start_s = $realtime;
    target_lsb = tune + error_lsb[tune];
    updates++;
  end

endmodule
