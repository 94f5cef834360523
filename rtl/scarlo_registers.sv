// Register block on ref_clk: control, channel word, presets, overrides and status.
// Every register is written on a rising edge with reg_we, and reg_rdata is registered, so a read
// returns one cycle after reg_addr is set. Writing the apply bit copies the channel word into a
// holding register and toggles apply_toggle, which the div_clk side synchronises before it loads.

module scarlo_registers #(
    parameter logic [4:0]  N_INT_RESET = 5'd29,
    parameter logic [23:0] N_FRAC_RESET = 24'h666666
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [3:0]  reg_addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0] reg_wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    output logic        loop_enable,
    output logic        fast_start_skip,
    output logic        polarity,
    output logic        tune_override_enable,
    output logic [9:0]  tune_override,
    output logic [4:0]  band,
    output logic [15:0] integrator_preset,
    output logic        integrator_load,
    output logic [15:0] gain,
    output logic [1:0]  bandwidth,

    output logic [4:0]  n_int_hold,
    output logic [23:0] n_frac_hold,
    output logic        apply_toggle,

    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic        vreg_ok,
    input  logic [9:0]  tune
);

  localparam logic [3:0] ADDR_CONTROL    = 4'd0;
  localparam logic [3:0] ADDR_N_WORD     = 4'd1;
  localparam logic [3:0] ADDR_FRAC_LOW   = 4'd2;
  localparam logic [3:0] ADDR_BAND       = 4'd3;
  localparam logic [3:0] ADDR_TUNE_FORCE = 4'd4;
  localparam logic [3:0] ADDR_PRESET     = 4'd5;
  localparam logic [3:0] ADDR_GAIN       = 4'd6;
  localparam logic [3:0] ADDR_BANDWIDTH  = 4'd7;
  localparam logic [3:0] ADDR_STATUS     = 4'd12;
  localparam logic [3:0] ADDR_TUNE       = 4'd13;

  logic [4:0]  n_int;
  logic [23:0] n_frac;
  logic        write_control;

  assign write_control = reg_we && reg_addr == ADDR_CONTROL;

  // writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      loop_enable          <= 1'b0;
      fast_start_skip      <= 1'b0;
      polarity             <= 1'b0;
      tune_override_enable <= 1'b0;
      n_int                <= N_INT_RESET;
      n_frac               <= N_FRAC_RESET;
      band                 <= 5'd16;
      tune_override        <= 10'd512;
      integrator_preset    <= {10'd512, 6'd0};
      gain                 <= 16'd1024;
      bandwidth            <= 2'd0;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CONTROL: begin
          loop_enable          <= reg_wdata[0];
          fast_start_skip      <= reg_wdata[3];
          polarity             <= reg_wdata[1];
          tune_override_enable <= reg_wdata[2];
        end
        ADDR_N_WORD: begin
          n_int         <= reg_wdata[4:0];
          n_frac[23:16] <= reg_wdata[15:8];
        end
        ADDR_FRAC_LOW:   n_frac[15:0]      <= reg_wdata;
        ADDR_BAND:       band              <= reg_wdata[4:0];
        ADDR_TUNE_FORCE: tune_override     <= reg_wdata[9:0];
        ADDR_PRESET:     integrator_preset <= reg_wdata;
        ADDR_GAIN:       gain              <= reg_wdata;
        ADDR_BANDWIDTH:  bandwidth         <= reg_wdata[1:0];
        default: ;
      endcase
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      integrator_load <= 1'b0;
    else
      integrator_load <= reg_we && reg_addr == ADDR_PRESET;

  // channel word towards div_clk
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      n_int_hold   <= N_INT_RESET;
      n_frac_hold  <= N_FRAC_RESET;
      apply_toggle <= 1'b0;
    end else if (write_control && reg_wdata[8]) begin
      n_int_hold   <= n_int;
      n_frac_hold  <= n_frac;
      apply_toggle <= !apply_toggle;
    end

  // read back
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reg_rdata <= 16'd0;
    else
      case (reg_addr)
        ADDR_CONTROL:    reg_rdata <= {12'd0, fast_start_skip, tune_override_enable, polarity, loop_enable};
        ADDR_N_WORD:     reg_rdata <= {n_frac[23:16], 3'd0, n_int};
        ADDR_FRAC_LOW:   reg_rdata <= n_frac[15:0];
        ADDR_BAND:       reg_rdata <= {11'd0, band};
        ADDR_TUNE_FORCE: reg_rdata <= {6'd0, tune_override};
        ADDR_PRESET:     reg_rdata <= integrator_preset;
        ADDR_GAIN:       reg_rdata <= gain;
        ADDR_BANDWIDTH:  reg_rdata <= {14'd0, bandwidth};
        ADDR_STATUS:     reg_rdata <= {4'd0, vreg_ok, cal_fail, lock, band, state};
        ADDR_TUNE:       reg_rdata <= {6'd0, tune};
        default:         reg_rdata <= 16'd0;
      endcase

endmodule
