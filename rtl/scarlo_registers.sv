// Register block on ref_clk: control, channel word, presets, chirp settings and status.
// Every register is written on a rising edge with reg_we, and reg_rdata is registered, so a read
// returns one cycle after reg_addr is set. A CONTROL write with the apply bit set only applies the
// channel word and leaves the other CONTROL bits as they were. An apply or a chirp write that would
// put the channel or the chirp's far end outside 28.8 to 29.92 is dropped and sets refused, and so
// is a CHIRP_MODE write of a sawtooth with return step 0.

module scarlo_registers #(
    parameter logic [4:0]  BAND_RESET = 5'd16,
    parameter logic [15:0] PRESET_RESET = {10'd512, 6'd0},
    parameter logic [15:0] GAIN_RESET = 16'd1024,
    parameter logic [1:0]  BANDWIDTH_RESET = 2'd0,
    parameter logic [4:0]  CONTROL_RESET = 5'd0,
    parameter logic [4:0]  N_INT_RESET = 5'd29,
    parameter logic [23:0] N_FRAC_RESET = 24'h666666
) (
    input  logic               clk,
    input  logic               rst_n,

    input  logic [3:0]         reg_addr,
    input  logic [15:0]        reg_wdata,
    input  logic               reg_we,
    output logic [15:0]        reg_rdata,

    output logic               loop_enable,
    output logic               fast_start_skip,
    output logic               polarity,
    output logic               tune_override_enable,
    output logic               calibration_bypass,
    output logic [9:0]         tune_override,
    output logic [4:0]         band_setting,
    output logic [15:0]        integrator_preset,
    output logic               integrator_load,
    output logic [15:0]        gain,
    output logic [1:0]         bandwidth,

    output logic [28:0]        channel,
    output logic               channel_apply,

    output logic signed [15:0] chirp_step,
    output logic [15:0]        chirp_length,
    output logic [1:0]         chirp_shape,
    output logic               chirp_run,
    output logic [11:0]        chirp_return,

    input  logic [3:0]         state,
    input  logic [4:0]         band,
    input  logic               lock,
    input  logic               cal_fail,
    input  logic               vreg_ok,
    input  logic [9:0]         tune,
    input  logic [9:0]         search_count,
    input  logic [15:0]        trimmed_gain
);

  localparam logic [3:0] ADDR_CONTROL      = 4'd0;
  localparam logic [3:0] ADDR_N_WORD       = 4'd1;
  localparam logic [3:0] ADDR_FRAC_LOW     = 4'd2;
  localparam logic [3:0] ADDR_BAND         = 4'd3;
  localparam logic [3:0] ADDR_TUNE_FORCE   = 4'd4;
  localparam logic [3:0] ADDR_PRESET       = 4'd5;
  localparam logic [3:0] ADDR_GAIN         = 4'd6;
  localparam logic [3:0] ADDR_BANDWIDTH    = 4'd7;
  localparam logic [3:0] ADDR_CHIRP_STEP   = 4'd8;
  localparam logic [3:0] ADDR_CHIRP_LENGTH = 4'd9;
  localparam logic [3:0] ADDR_CHIRP_MODE   = 4'd10;
  localparam logic [3:0] ADDR_STATUS       = 4'd12;
  localparam logic [3:0] ADDR_TUNE         = 4'd13;
  localparam logic [3:0] ADDR_SEARCH_COUNT = 4'd14;
  localparam logic [3:0] ADDR_TRIMMED_GAIN = 4'd15;

  // 28.8 and 29.92 rounded to the nearest word
  localparam logic [28:0] CHANNEL_MIN = 29'h1CCCCCCD;
  localparam logic [28:0] CHANNEL_MAX = 29'h1DEB851F;

  // sawtooth return of 4.0 MHz/us, in 16 LSB of the fraction per divider cycle
  localparam logic [11:0] CHIRP_RETURN_RESET = 12'd268;

  logic [4:0]  n_int;
  logic [23:0] n_frac;
  logic [28:0] written;
  logic        write_control;
  logic        apply_request;
  logic        control_update;
  logic        word_valid;
  logic        refused;
  logic        status_read;

  logic               write_chirp;
  logic [28:0]        channel_next;
  logic signed [15:0] step_next;
  logic [15:0]        length_next;
  logic [1:0]         shape_next;
  logic signed [32:0] span;
  logic signed [33:0] chirp_end;
  logic               span_valid;
  logic               chirp_refused;
  logic               return_refused;

  assign written        = {n_int, n_frac};
  assign word_valid     = (n_int == 5'd28 || n_int == 5'd29)
                       && written >= CHANNEL_MIN && written <= CHANNEL_MAX;
  assign write_control  = reg_we && reg_addr == ADDR_CONTROL;
  assign apply_request  = write_control && reg_wdata[8];
  assign control_update = write_control && !reg_wdata[8];
  assign status_read    = !reg_we && reg_addr == ADDR_STATUS;

  // a sawtooth with return step 0 would never return
  assign return_refused = reg_we && reg_addr == ADDR_CHIRP_MODE && reg_wdata[1:0] == 2'd1
                       && reg_wdata[15:4] == 12'd0;

  // Chirp span, checked against the settings as they would be after this write. The ramp moves the
  // word from the channel to channel + step x length and back, so only that far end needs a check.
  // The product changes only on register writes.
  assign write_chirp  = reg_we && (reg_addr == ADDR_CHIRP_STEP || reg_addr == ADDR_CHIRP_LENGTH
                                || reg_addr == ADDR_CHIRP_MODE);
  assign channel_next = apply_request ? written : channel;
  assign step_next    = reg_we && reg_addr == ADDR_CHIRP_STEP ? reg_wdata : chirp_step;
  assign length_next  = reg_we && reg_addr == ADDR_CHIRP_LENGTH ? reg_wdata : chirp_length;
  assign shape_next   = reg_we && reg_addr == ADDR_CHIRP_MODE ? reg_wdata[1:0] : chirp_shape;
  assign span         = 33'(step_next) * 33'(signed'({1'b0, length_next}));
  assign chirp_end    = 34'(signed'({1'b0, channel_next})) + 34'(span);
  assign span_valid   = !(shape_next == 2'd1 || shape_next == 2'd2)
                     || (chirp_end >= 34'(signed'({1'b0, CHANNEL_MIN}))
                         && chirp_end <= 34'(signed'({1'b0, CHANNEL_MAX})));
  assign chirp_refused = write_chirp && !span_valid;

  // writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      loop_enable          <= CONTROL_RESET[0];
      polarity             <= CONTROL_RESET[1];
      tune_override_enable <= CONTROL_RESET[2];
      fast_start_skip      <= CONTROL_RESET[3];
      calibration_bypass   <= CONTROL_RESET[4];
      n_int                <= N_INT_RESET;
      n_frac               <= N_FRAC_RESET;
      band_setting         <= BAND_RESET;
      tune_override        <= 10'd512;
      integrator_preset    <= PRESET_RESET;
      gain                 <= GAIN_RESET;
      bandwidth            <= BANDWIDTH_RESET;
      chirp_step           <= 16'sd0;
      chirp_length         <= 16'd0;
      chirp_shape          <= 2'd0;
      chirp_run            <= 1'b0;
      chirp_return         <= CHIRP_RETURN_RESET;
    end else if (reg_we && !chirp_refused && !return_refused) begin
      case (reg_addr)
        ADDR_CONTROL:
          if (control_update) begin
            loop_enable          <= reg_wdata[0];
            polarity             <= reg_wdata[1];
            tune_override_enable <= reg_wdata[2];
            fast_start_skip      <= reg_wdata[3];
            calibration_bypass   <= reg_wdata[4];
          end
        ADDR_N_WORD: begin
          n_int         <= reg_wdata[4:0];
          n_frac[23:16] <= reg_wdata[15:8];
        end
        ADDR_FRAC_LOW:     n_frac[15:0]      <= reg_wdata;
        ADDR_BAND:         band_setting      <= reg_wdata[4:0];
        ADDR_TUNE_FORCE:   tune_override     <= reg_wdata[9:0];
        ADDR_PRESET:       integrator_preset <= reg_wdata;
        ADDR_GAIN:         gain              <= reg_wdata;
        ADDR_BANDWIDTH:    bandwidth         <= reg_wdata[1:0];
        ADDR_CHIRP_STEP:   chirp_step        <= reg_wdata;
        ADDR_CHIRP_LENGTH: chirp_length      <= reg_wdata;
        ADDR_CHIRP_MODE: begin
          chirp_shape  <= reg_wdata[1:0];
          chirp_run    <= reg_wdata[2];
          chirp_return <= reg_wdata[15:4];
        end
        default: ;
      endcase
    end

  // The preset is loaded when written, and again when the calibration bypass is switched on, so that
  // it may be written before or after the bypass bit.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      integrator_load <= 1'b0;
    else
      integrator_load <= (reg_we && reg_addr == ADDR_PRESET)
                      || (control_update && reg_wdata[4] && !calibration_bypass);

  // applied channel, and the refused flag until STATUS is read or a word is accepted
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      channel       <= {N_INT_RESET, N_FRAC_RESET};
      channel_apply <= 1'b0;
      refused       <= 1'b0;
    end else begin
      channel_apply <= apply_request && word_valid && span_valid;
      if (apply_request && word_valid && span_valid) begin
        channel <= written;
        refused <= 1'b0;
      end else if (apply_request || chirp_refused || return_refused) begin
        refused <= 1'b1;
      end else if (status_read) begin
        refused <= 1'b0;
      end
    end

  // read back
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reg_rdata <= 16'd0;
    else
      case (reg_addr)
        ADDR_CONTROL:      reg_rdata <= {11'd0, calibration_bypass, fast_start_skip, tune_override_enable,
                                         polarity, loop_enable};
        ADDR_N_WORD:       reg_rdata <= {n_frac[23:16], 3'd0, n_int};
        ADDR_FRAC_LOW:     reg_rdata <= n_frac[15:0];
        ADDR_BAND:         reg_rdata <= {11'd0, band_setting};
        ADDR_TUNE_FORCE:   reg_rdata <= {6'd0, tune_override};
        ADDR_PRESET:       reg_rdata <= integrator_preset;
        ADDR_GAIN:         reg_rdata <= gain;
        ADDR_BANDWIDTH:    reg_rdata <= {14'd0, bandwidth};
        ADDR_CHIRP_STEP:   reg_rdata <= chirp_step;
        ADDR_CHIRP_LENGTH: reg_rdata <= chirp_length;
        ADDR_CHIRP_MODE:   reg_rdata <= {chirp_return, 1'b0, chirp_run, chirp_shape};
        ADDR_STATUS:       reg_rdata <= {3'd0, refused, vreg_ok, cal_fail, lock, band, state};
        ADDR_TUNE:         reg_rdata <= {6'd0, tune};
        ADDR_SEARCH_COUNT: reg_rdata <= {6'd0, search_count};
        ADDR_TRIMMED_GAIN: reg_rdata <= trimmed_gain;
        default:           reg_rdata <= 16'd0;
      endcase

endmodule
