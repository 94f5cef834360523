// Logic and behavioural divider in one d_cosim library, for the loop's settling run
module settling_cosim (
    input  wire [31:0] inputs,
    output wire [24:0] outputs
);

  /* verilator lint_off UNUSEDSIGNAL */
  wire [15:0] reg_rdata;
  /* verilator lint_on UNUSEDSIGNAL */
  wire [3:0]  p;
  wire        div_hold;
  wire [0:0]  div_clk;

  scarlo_core core (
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
