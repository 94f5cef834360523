// SCARLO logic: registers, sequencer, loop filter, lock detector and chirp control on ref_clk,
// MASH, chirp ramp and the frequency counter's div_clk side on div_clk. The loop filter turns each
// TDC code into a tuning code two rising edges after the PFD event, and the MASH sets the divider
// modulus for every div_clk cycle from the applied channel word plus the ramp's offset. The reset
// parameters let a simulation start in lock without a register write.

module scarlo_core #(
    parameter logic [4:0]  BAND_RESET = 5'd16,
    parameter logic [15:0] PRESET_RESET = {10'd512, 6'd0},
    parameter logic [15:0] GAIN_RESET = 16'd1024,
    parameter logic [1:0]  BANDWIDTH_RESET = 2'd0,
    parameter logic [4:0]  CONTROL_RESET = 5'd0,
    parameter logic [4:0]  N_INT_RESET = 5'd29,
    parameter logic [23:0] N_FRAC_RESET = 24'h666666,
    parameter logic [23:0] MASH_START_RESET = 24'h800000
) (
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


  logic               ref_rst_n;
  logic               vreg_ok_sync;

  logic               loop_enable;
  logic               fast_start_skip;
  logic               calibration_bypass;
  logic               polarity;
  logic               tune_override_enable;
  logic [9:0]         tune_override;
  logic [4:0]         band_setting;
  logic [15:0]        register_preset;
  logic               register_preset_load;
  logic [15:0]        gain_setting;
  logic [1:0]         bandwidth;
  logic [28:0]        channel;
  logic               channel_apply;
  logic signed [15:0] chirp_step;
  logic [15:0]        chirp_length;
  logic [1:0]         chirp_shape;
  logic               chirp_run;
  logic [11:0]        chirp_return;

  logic [3:0]         state;
  logic               tracking;
  logic               filter_run;
  logic [4:0]         search_band;
  logic [28:0]        word_hold;
  logic               apply_toggle;
  logic [15:0]        sequencer_preset;
  logic               sequencer_preset_load;
  logic signed [27:0] sequencer_feed;
  logic               use_trimmed_gain;
  logic [15:0]        trimmed_gain;
  logic [15:0]        oscillator_gain;
  logic [9:0]         search_count;
  logic               count_window;
  logic               count_request;
  logic               count_acknowledge;
  logic [9:0]         count;

  logic signed [3:0]  phase_error;
  logic [25:0]        integrator;
  logic               products_ready;
  logic [15:0]        filter_gain;
  logic               lost;

  logic signed [15:0] step_hold;
  logic [15:0]        length_hold;
  logic [1:0]         shape_hold;
  logic [11:0]        return_hold;
  logic               start_toggle;
  logic signed [27:0] chirp_feed;
  logic               start_sync;
  logic               start_seen;
  logic signed [31:0] ramp_offset;
  logic               mash_reload;

  // resets and synchronisers
  scarlo_reset_sync ref_reset (
      .clk       (ref_clk),
      .rst_n     (rst_n),
      .rst_sync_n(ref_rst_n)
  );

  // vreg_ok is sampled from the release of rst_n itself and, like the reset, passes its second flop
  // on the falling edge. A logic reset with the regulator already in regulation can then release
  // the divider on the second rising reference edge.
  scarlo_sync #(
      .HALF_CYCLE(1'b1)
  ) vreg_ok_synchroniser (
      .clk       (ref_clk),
      .rst_n     (rst_n),
      .level     (vreg_ok),
      .level_sync(vreg_ok_sync)
  );

  // registers
  scarlo_registers #(
      .BAND_RESET     (BAND_RESET),
      .PRESET_RESET   (PRESET_RESET),
      .GAIN_RESET     (GAIN_RESET),
      .BANDWIDTH_RESET(BANDWIDTH_RESET),
      .CONTROL_RESET  (CONTROL_RESET),
      .N_INT_RESET    (N_INT_RESET),
      .N_FRAC_RESET   (N_FRAC_RESET)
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
      .calibration_bypass  (calibration_bypass),
      .tune_override       (tune_override),
      .band_setting        (band_setting),
      .integrator_preset   (register_preset),
      .integrator_load     (register_preset_load),
      .gain                (gain_setting),
      .bandwidth           (bandwidth),
      .channel             (channel),
      .channel_apply       (channel_apply),
      .chirp_step          (chirp_step),
      .chirp_length        (chirp_length),
      .chirp_shape         (chirp_shape),
      .chirp_run           (chirp_run),
      .chirp_return        (chirp_return),
      .state               (state),
      .band                (band),
      .lock                (lock),
      .cal_fail            (cal_fail),
      .vreg_ok             (vreg_ok_sync),
      .tune                (tune),
      .search_count        (search_count),
      .trimmed_gain        (trimmed_gain)
  );

  // sequencer and band search counter
  scarlo_sequencer #(
      .BAND_RESET           (BAND_RESET),
      .FAST_START_SKIP_RESET(CONTROL_RESET[3]),
      .N_INT_RESET          (N_INT_RESET),
      .N_FRAC_RESET         (N_FRAC_RESET)
  ) sequencer (
      .clk               (ref_clk),
      .rst_n             (ref_rst_n),
      .loop_enable       (loop_enable),
      .fast_start_skip   (fast_start_skip),
      .calibration_bypass(calibration_bypass),
      .polarity          (polarity),
      .vreg_ok           (vreg_ok_sync),
      .channel           (channel),
      .channel_apply     (channel_apply),
      .chirp_step        (chirp_step),
      .chirp_length      (chirp_length),
      .chirp_shape       (chirp_shape),
      .products_ready    (products_ready),
      .phase_error       (phase_error),
      .lost              (lost),
      .integrator        (integrator),
      .count_window      (count_window),
      .count_request     (count_request),
      .count_acknowledge (count_acknowledge),
      .count             (count),
      .state             (state),
      .tracking          (tracking),
      .bias_rst          (bias_rst),
      .div_hold          (div_hold),
      .pfd_rst           (pfd_rst),
      .filter_run        (filter_run),
      .band              (search_band),
      .word_hold         (word_hold),
      .apply_toggle      (apply_toggle),
      .preset            (sequencer_preset),
      .preset_load       (sequencer_preset_load),
      .integrator_add    (sequencer_feed),
      .use_trimmed_gain  (use_trimmed_gain),
      .trimmed_gain      (trimmed_gain),
      .oscillator_gain   (oscillator_gain),
      .search_count      (search_count),
      .cal_fail          (cal_fail)
  );

  scarlo_frequency_counter frequency_counter (
      .ref_clk    (ref_clk),
      .div_clk    (div_clk),
      .rst_n      (ref_rst_n),
      .window     (count_window),
      .request    (count_request),
      .acknowledge(count_acknowledge),
      .count      (count)
  );

  assign band        = calibration_bypass ? band_setting : search_band;
  assign filter_gain = calibration_bypass ? gain_setting : use_trimmed_gain ? trimmed_gain : 16'd1024;

  // loop filter
  scarlo_loop_filter #(
      .PRESET_RESET   (PRESET_RESET),
      .GAIN_RESET     (CONTROL_RESET[4] ? GAIN_RESET : 16'd1024),
      .BANDWIDTH_RESET(BANDWIDTH_RESET)
  ) loop_filter (
      .clk                 (ref_clk),
      .rst_n               (ref_rst_n),
      .code                (code),
      .run                 (filter_run),
      .polarity            (polarity),
      .gain                (filter_gain),
      .bandwidth           (bandwidth),
      .preset              (calibration_bypass ? register_preset : sequencer_preset),
      .preset_load         (calibration_bypass ? register_preset_load : sequencer_preset_load),
      .ramp_step           (chirp_feed),
      .jump                (sequencer_feed),
      .tune_override_enable(tune_override_enable),
      .tune_override       (tune_override),
      .phase_error         (phase_error),
      .integrator          (integrator),
      .ready               (products_ready),
      .tune                (tune)
  );

  // lock detector, armed in tracking only
  scarlo_lock_detect lock_detect (
      .clk        (ref_clk),
      .rst_n      (ref_rst_n),
      .run        (filter_run),
      .arm        (tracking),
      .phase_error(phase_error),
      .lock       (lock),
      .lost       (lost)
  );

  // chirp control and its shadow ramp on ref_clk
  scarlo_chirp chirp (
      .clk            (ref_clk),
      .rst_n          (ref_rst_n),
      .tracking       (tracking),
      .polarity       (polarity),
      .oscillator_gain(calibration_bypass ? gain_setting : oscillator_gain),
      .chirp_step     (chirp_step),
      .chirp_length   (chirp_length),
      .chirp_shape    (chirp_shape),
      .chirp_run      (chirp_run),
      .chirp_return   (chirp_return),
      .step_hold      (step_hold),
      .length_hold    (length_hold),
      .shape_hold     (shape_hold),
      .return_hold    (return_hold),
      .start_toggle   (start_toggle),
      .feed_forward   (chirp_feed)
  );

  // The div_clk side takes the held settings only after the start toggle has passed two flops,
  // and they stay still until the period has ended.
  scarlo_sync start_synchroniser (
      .clk       (div_clk),
      .rst_n     (ref_rst_n),
      .level     (start_toggle),
      .level_sync(start_sync)
  );

  always_ff @(posedge div_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      start_seen <= 1'b0;
    else
      start_seen <= start_sync;

  scarlo_ramp ramp (
      .clk        (div_clk),
      .rst_n      (ref_rst_n),
      .start      (start_sync != start_seen),
      .stop       (mash_reload),
      .step       (step_hold),
      .length     (length_hold),
      .shape      (shape_hold),
      .return_step(return_hold),
      .offset     (ramp_offset),
      /* verilator lint_off PINCONNECTEMPTY */
      .phase      (),
      .busy       ()
      /* verilator lint_on PINCONNECTEMPTY */
  );

  // MASH. Its reset is the reference-side one: div_hold is high from reset until the loop is
  // enabled, so div_clk is stopped whenever that reset is released, and a div_clk synchroniser
  // would keep the MASH in reset for the first two cycles after the hold.
  scarlo_mash #(
      .N_INT_RESET     (N_INT_RESET),
      .N_FRAC_RESET    (N_FRAC_RESET),
      .MASH_START_RESET(MASH_START_RESET)
  ) mash (
      .div_clk     (div_clk),
      .rst_n       (ref_rst_n),
      .hold        (div_hold),
      .word_hold   (word_hold),
      .apply_toggle(apply_toggle),
      .offset      (ramp_offset),
      .reload      (mash_reload),
      .p           (p)
  );

endmodule
