// Logic and behavioural divider in one d_cosim library, for the loop's settling run
module settling_cosim #(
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
    output wire [24:0] outputs
);

  /* verilator lint_off UNUSEDSIGNAL */
  wire [15:0] reg_rdata;
  /* verilator lint_on UNUSEDSIGNAL */
  wire [3:0]  p;
  wire        div_hold;
  wire [0:0]  div_clk;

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
      .div_clk  (div_clk[0]),
      .rst_n    (inputs[29]),
      .vreg_ok  (inputs[28]),
      .code     (inputs[27:21]),
      .reg_we   (inputs[20]),
      .reg_addr (inputs[19:16]),
      .reg_wdata(inputs[15:0]),
      .reg_rdata(reg_rdata),
      .tune     (outputs[24:15]),
      .band     (outputs[14:10]),
      .p        (p),
      .div_hold (div_hold),
      .pfd_rst  (outputs[4]),
      .bias_rst (outputs[3]),
      .lock     (outputs[2]),
      .cal_fail (outputs[1])
  );

  // inputs[30] is the behavioural oscillator's clock
  divider_model divider (
      .in ({div_hold, p, inputs[30]}),
      .out(div_clk)
  );

  assign outputs[9:6] = p;
  assign outputs[5]   = div_hold;
  assign outputs[0]   = div_clk[0];

endmodule
