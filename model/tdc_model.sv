`timescale 1s/1fs
// Tri-state PFD and first-order continuous-time sigma-delta TDC, in ps of divider offset

module scarlo_tdc_model (
    input  logic       loaded,
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       pfd_rst,
    input  real        unit_ps,
    input  real        full_scale_ps,
    input  real        gain,
    input  real        offset_ps,
    input  real        overload_recovery_cycles,
    output logic [6:0] code
);

  logic up;
  logic down;
  real  up_since_s;
  real  released_s;
  real  down_since_s;
  real  pulse_ps;          // net UP time since the last strobe
  real  integrator_ps;
  int   level;             // s = 2c - 7, held for the cycle

  initial begin
    up = 1'b0;
    down = 1'b0;
    pulse_ps = 0.0;
    integrator_ps = 0.0;
    level = -1;
    code = 7'b000_0111;
    released_s = 0.0;
  end

  // PFD
  always @(posedge ref_clk) if (pfd_rst === 1'b0) begin
    if (down) begin
      pulse_ps -= ($realtime - down_since_s) * 1e12;
      down = 1'b0;
    end else if (!up) begin
      up = 1'b1;
      up_since_s = $realtime;
    end
  end

  always @(posedge div_clk) if (pfd_rst === 1'b0) begin
    if (up) begin
      pulse_ps += ($realtime - up_since_s) * 1e12;
      up = 1'b0;
    end else if (!down) begin
      down = 1'b1;
      down_since_s = $realtime;
    end
  end

  // The reset shorts the integrator, so it restarts from zero charge.
  always @(pfd_rst)
    if (pfd_rst !== 1'b0) begin
      up = 1'b0;
      down = 1'b0;
      pulse_ps = 0.0;
      integrator_ps = 0.0;
    end else
      released_s = $realtime;

  // Strobe on the falling reference edge. The NRZ DAC has fed back the held level over the whole
  // cycle. The clamp keeps no charge beyond full scale, so the code is back inside full scale on the
  // first cycle after an overload; each further recovery cycle stores one more cycle of charge.
  // pfd_rst is released on a falling edge, and that strobe still sees the integrator in reset.
  always @(negedge ref_clk) if (loaded) begin
    real limit_ps;
    int  count;
    if (pfd_rst === 1'b0 && released_s < $realtime) begin
      if (up) begin
        pulse_ps += ($realtime - up_since_s) * 1e12;
        up_since_s = $realtime;
      end
      if (down) begin
        pulse_ps -= ($realtime - down_since_s) * 1e12;
        down_since_s = $realtime;
      end
      integrator_ps += gain * pulse_ps + offset_ps - level * unit_ps;
      pulse_ps = 0.0;
      limit_ps = full_scale_ps + unit_ps + (overload_recovery_cycles - 1.0) * full_scale_ps;
      if (integrator_ps > limit_ps) integrator_ps = limit_ps;
      if (integrator_ps < -limit_ps) integrator_ps = -limit_ps;
    end

    count = 0;
    for (int threshold = -3; threshold <= 3; threshold++)
      if (integrator_ps > 2.0 * threshold * unit_ps) count++;
    level = 2 * count - 7;
    code = 7'((1 << count) - 1);
  end

endmodule
