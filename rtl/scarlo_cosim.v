// d_cosim wrapper: scarlo_core with one input vector and one output vector.
// Both vectors stay within 32 bits because the ngspice shim sets and tests port bits with an
// int shift, and wider ports would lose their upper bits. reg_rdata is left out for that reason.
// The reset parameters pass straight through, so that a build with -G overrides starts in lock.

module scarlo_cosim #(
    parameter BAND_RESET = 16,
    parameter PRESET_RESET = 512 * 64,
    parameter GAIN_RESET = 1024,
    parameter BANDWIDTH_RESET = 0,
    parameter CONTROL_RESET = 0,
    parameter N_INT_RESET = 29,
    parameter N_FRAC_RESET = 24'h666666,
    parameter MASH_START_RESET = 24'h800000
) (
    input  wire [31:0] inputs,
    output wire [23:0] outputs
);

  /* verilator lint_off UNUSEDSIGNAL */
  wire [15:0] reg_rdata;
  /* verilator lint_on UNUSEDSIGNAL */

  scarlo_core #(
      .BAND_RESET     (BAND_RESET[4:0]),
      .PRESET_RESET   (PRESET_RESET[15:0]),
      .GAIN_RESET     (GAIN_RESET[15:0]),
      .BANDWIDTH_RESET(BANDWIDTH_RESET[1:0]),
      .CONTROL_RESET  (CONTROL_RESET[4:0]),
      .N_INT_RESET    (N_INT_RESET[4:0]),
      .N_FRAC_RESET   (N_FRAC_RESET[23:0]),
      .MASH_START_RESET(MASH_START_RESET[23:0])
  ) core (
      .ref_clk  (inputs[31]),
      .div_clk  (inputs[30]),
      .rst_n    (inputs[29]),
      .vreg_ok  (inputs[28]),
      .code     (inputs[27:21]),
      .reg_we   (inputs[20]),
      .reg_addr (inputs[19:16]),
      .reg_wdata(inputs[15:0]),
      .reg_rdata(reg_rdata),
      .tune     (outputs[23:14]),
      .band     (outputs[13:9]),
      .p        (outputs[8:5]),
      .div_hold (outputs[4]),
      .pfd_rst  (outputs[3]),
      .bias_rst (outputs[2]),
      .lock     (outputs[1]),
      .cal_fail (outputs[0])
  );

endmodule
