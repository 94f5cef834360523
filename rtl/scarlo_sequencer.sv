// Start-up sequencer: holds the bias reference in fast start for 64 cycles after reset, then keeps
// the divider and PFD in reset until loop_enable is set with the regulator in regulation. The
// divider is released on a rising edge and the PFD on the falling edge after it, and the filter
// starts two cycles later, when the first code measured by the running PFD has been sampled.

module scarlo_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       loop_enable,
    input  logic       fast_start_skip,
    input  logic       vreg_ok,

    output logic [3:0] state,
    output logic       bias_rst,
    output logic       div_hold,
    output logic       pfd_rst,
    output logic       filter_run
);

  // Codes 2 to 4 and 6 are kept for band search, acquisition, gain trim and failure.
  typedef enum logic [3:0] {
    BIAS_RESET  = 4'd0,
    HOLD        = 4'd1,
    BAND_SEARCH = 4'd2,
    ACQUIRE     = 4'd3,
    GAIN_TRIM   = 4'd4,
    TRACK       = 4'd5,
    FAILED      = 4'd6
  } state_t;

  state_t     current;
  state_t     next;
  logic [5:0] bias_count;
  logic [1:0] track_age;
  logic       pfd_hold_low;

  always_comb begin
    next = current;
    case (current)
      BIAS_RESET: if (bias_count == 6'd63 || fast_start_skip) next = HOLD;
      HOLD:       if (loop_enable && vreg_ok) next = TRACK;
      TRACK:      if (!loop_enable) next = HOLD;
      default:    next = HOLD;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      current    <= BIAS_RESET;
      bias_count <= 6'd0;
      bias_rst   <= 1'b1;
      div_hold   <= 1'b1;
      track_age  <= 2'd0;
    end else begin
      current  <= next;
      bias_rst <= next == BIAS_RESET;
      div_hold <= next != TRACK;

      if (current == BIAS_RESET)
        bias_count <= bias_count + 6'd1;

      if (current != TRACK)
        track_age <= 2'd0;
      else if (track_age != 2'd3)
        track_age <= track_age + 2'd1;
    end

  // The PFD leaves reset on the falling edge after the divider, so it starts measuring halfway
  // between reference edges. It enters reset together with the divider.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      pfd_hold_low <= 1'b1;
    else
      pfd_hold_low <= div_hold;

  assign pfd_rst    = div_hold || pfd_hold_low;
  assign state      = current;
  assign filter_run = current == TRACK && track_age >= 2'd2;

endmodule
