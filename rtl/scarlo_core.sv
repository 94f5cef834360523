// SCARLO logic: registers, sequencer, loop filter and lock detector on ref_clk, MASH on div_clk.
// The loop filter turns each TDC code into a tuning code two rising edges after the PFD event,
// and the MASH sets the divider modulus for every div_clk cycle from the applied channel word.
// Band search, gain trim and the chirp ramp are not built yet, so band comes straight from its
// register, the ramp feed-forward is zero and cal_fail stays low.

module scarlo_core (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic        vreg_ok,
    input  logic [6:0]  code,

    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    output logic [4:0]  band,
    output logic [9:0]  tune,
    output logic [3:0]  p,
    output logic        div_hold,
    output logic        pfd_rst,
    output logic        bias_rst,
    output logic        lock,
    output logic        cal_fail
);

  localparam logic [4:0]  N_INT_RESET = 5'd29;
  localparam logic [23:0] N_FRAC_RESET = 24'h666666;
  localparam logic [15:0] PRESET_RESET = {10'd512, 6'd0};

  logic              ref_rst_n;
  logic              vreg_ok_sync;

  logic              loop_enable;
  logic              fast_start_skip;
  logic              polarity;
  logic              tune_override_enable;
  logic [9:0]        tune_override;
  logic [15:0]       integrator_preset;
  logic              integrator_load;
  logic [15:0]       gain;
  logic [1:0]        bandwidth;
  logic [4:0]        n_int_hold;
  logic [23:0]       n_frac_hold;
  logic              apply_toggle;

  logic [3:0]        state;
  logic              filter_run;
  logic signed [3:0] phase_error;

  // resets and synchronisers
  scarlo_reset_sync ref_reset (
      .clk       (ref_clk),
      .rst_n     (rst_n),
      .rst_sync_n(ref_rst_n)
  );


  scarlo_sync vreg_ok_synchroniser (
      .clk       (ref_clk),
      .rst_n     (ref_rst_n),
      .level     (vreg_ok),
      .level_sync(vreg_ok_sync)
  );

  // registers
  scarlo_registers #(
      .N_INT_RESET (N_INT_RESET),
      .N_FRAC_RESET(N_FRAC_RESET)
  ) registers (
      .clk                 (ref_clk),
      .rst_n               (ref_rst_n),
      .reg_addr            (reg_addr),
      .reg_wdata           (reg_wdata),
      .reg_we              (reg_we),
      .reg_rdata           (reg_rdata),
      .loop_enable         (loop_enable),
      .fast_start_skip     (fast_start_skip),
      .polarity            (polarity),
      .tune_override_enable(tune_override_enable),
      .tune_override       (tune_override),
      .band                (band),
      .integrator_preset   (integrator_preset),
      .integrator_load     (integrator_load),
      .gain                (gain),
      .bandwidth           (bandwidth),
      .n_int_hold          (n_int_hold),
      .n_frac_hold         (n_frac_hold),
      .apply_toggle        (apply_toggle),
      .state               (state),
      .lock                (lock),
      .cal_fail            (cal_fail),
      .vreg_ok             (vreg_ok_sync),
      .tune                (tune)
  );

  // sequencer
  scarlo_sequencer sequencer (
      .clk        (ref_clk),
      .rst_n      (ref_rst_n),
      .loop_enable(loop_enable),
      .fast_start_skip(fast_start_skip),
      .vreg_ok    (vreg_ok_sync),
      .state      (state),
      .bias_rst   (bias_rst),
      .div_hold   (div_hold),
      .pfd_rst    (pfd_rst),
      .filter_run (filter_run)
  );

  // loop filter
  scarlo_loop_filter #(
      .PRESET_RESET(PRESET_RESET)
  ) loop_filter (
      .clk                 (ref_clk),
      .rst_n               (ref_rst_n),
      .code                (code),
      .run                 (filter_run),
      .polarity            (polarity),
      .gain                (gain),
      .bandwidth           (bandwidth),
      .preset              (integrator_preset),
      .preset_load         (integrator_load),
      .ramp_step           (24'sd0),
      .tune_override_enable(tune_override_enable),
      .tune_override       (tune_override),
      .phase_error         (phase_error),
      .tune                (tune)
  );

  // lock detector
  scarlo_lock_detect lock_detect (
      .clk        (ref_clk),
      .rst_n      (ref_rst_n),
      .run        (filter_run),
      .phase_error(phase_error),
      .lock       (lock)
  );

  // MASH. Its reset is the reference-side one: div_hold is high from reset until the loop is
  // enabled, so div_clk is stopped whenever that reset is released, and a div_clk synchroniser
  // would keep the MASH in reset for the first two cycles after the hold.
  scarlo_mash #(
      .N_INT_RESET (N_INT_RESET),
      .N_FRAC_RESET(N_FRAC_RESET)
  ) mash (
      .div_clk     (div_clk),
      .rst_n       (ref_rst_n),
      .hold        (div_hold),
      .n_int_hold  (n_int_hold),
      .n_frac_hold (n_frac_hold),
      .apply_toggle(apply_toggle),
      .p           (p)
  );

  assign cal_fail = 1'b0;

endmodule
