`timescale 1s/1fs
// 125 MHz reference: square wave, advanced by ref_phase_step_s from the next rising edge on

module scarlo_reference_model (
    input  logic loaded,
    input  real  ref_hz,
    input  real  ref_phase_step_s,
    output logic ref_clk
);

  real applied_step_s;
  real next_rise_s;

  initial begin
    ref_clk = 1'b0;
    applied_step_s = 0.0;
    wait (loaded);
    next_rise_s = 0.5 / ref_hz;
    forever begin
      #(next_rise_s - $realtime);
      ref_clk = 1'b1;
      #(0.5 / ref_hz);
      ref_clk = 1'b0;

      next_rise_s += 1.0 / ref_hz - (ref_phase_step_s - applied_step_s);
      applied_step_s = ref_phase_step_s;
      if (next_rise_s <= $realtime)
        $fatal(1, "reference step of %g s does not fit in half a period", ref_phase_step_s);
    end
  end

endmodule
