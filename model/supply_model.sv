`timescale 1s/1fs
// Regulator and bias start-up: vreg_ok after bias_rst falls, the oscillator after vreg_ok

module scarlo_supply_model (
    input  logic loaded,
    input  logic bias_rst,
    input  real  vreg_ok_delay_s,
    input  real  osc_start_s,
    output logic vreg_ok,
    output logic oscillator_running
);

  initial begin
    vreg_ok = 1'b0;
    oscillator_running = 1'b0;
  end

  // Only a fall from a known 1 counts, so the unknown bias_rst before the logic's reset starts nothing.
  // Once up, the regulator stays up: a later bias fast start does not drop vreg.
  logic bias_was_set = 1'b0;
  always @(bias_rst or loaded) if (bias_rst === 1'b1) bias_was_set = 1'b1;

  always @(negedge bias_rst) begin
    wait (loaded);
    if (bias_was_set && bias_rst === 1'b0 && !vreg_ok) begin
      #(vreg_ok_delay_s);
      vreg_ok = 1'b1;
      #(osc_start_s);
      oscillator_running = 1'b1;
    end
  end

endmodule
