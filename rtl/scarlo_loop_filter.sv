// Digital loop filter: TDC code to tuning code through gain normalisation, PI and one IIR pole.
// The comparator code is counted, turned into the filter's two steps and registered on the rising
// edge after the strobe, and tune is registered on the next rising edge. While run is low the
// integrator and IIR state hold, and a preset write loads both of them at any time. The g x Kp and
// g x Ki products take four cycles after a change of g or bandwidth, and ready is low until then.

module scarlo_loop_filter #(
    parameter logic [15:0] PRESET_RESET = {10'd512, 6'd0},
    parameter logic [15:0] GAIN_RESET = 16'd1024,
    parameter logic [1:0]  BANDWIDTH_RESET = 2'd0
) (
    input  logic               clk,
    input  logic               rst_n,

    input  logic [6:0]         code,
    input  logic               run,
    input  logic               polarity,
    input  logic [15:0]        gain,
    input  logic [1:0]         bandwidth,
    input  logic [15:0]        preset,
    input  logic               preset_load,
    input  logic signed [27:0] ramp_step,
    input  logic signed [27:0] jump,
    input  logic               tune_override_enable,
    input  logic [9:0]         tune_override,

    output logic signed [3:0]  phase_error,
    output logic [25:0]        integrator,
    output logic               ready,
    output logic [9:0]         tune
);

  // Internal values are tuning LSBs with 16 fractional bits. The integrator and IIR state carry an
  // extra half LSB, so truncating the IIR output gives round-to-nearest without another adder.
  localparam int FRACTION = 16;
  localparam logic [25:0] HALF_LSB = 26'd1 << (FRACTION - 1);
  localparam logic [25:0] RESET_STATE = {PRESET_RESET[15:6], 16'd0} + HALF_LSB;
  localparam logic signed [28:0] INTEGRATOR_MAX = (29'sd1 <<< 26) - 29'sd1;

  logic [2:0]         code_count;
  logic               step_negative;
  logic [1:0]         step_select;
  logic               increment_negative;
  logic [21:0]        integral_increment;
  logic [27:0]        iir_increment;

  logic [17:0]        kp_code;
  logic [10:0]        ki_code;
  logic [15:0]        gain_used;
  logic [1:0]         bandwidth_used;
  logic [1:0]         product_step;
  logic               product_ready;
  logic [25:0]        kp_partial;
  logic [18:0]        ki_partial;
  logic [25:0]        kp_scaled;
  logic [18:0]        ki_scaled;
  logic [27:0]        iir_step [4];
  logic [21:0]        integral_step [4];

  logic signed [29:0] iir;
  logic signed [28:0] integrator_sum;
  logic [25:0]        integrator_next;
  logic signed [29:0] iir_sum;
  logic [15:0]        preset_sixtyfourths;
  logic [25:0]        preset_state;
  logic [25:0]        integrator_new;
  logic signed [29:0] iir_new;
  logic signed [13:0] tune_whole;
  logic [9:0]         tune_next;
  logic               advance;

  // The error s = 2c - 7 is odd, so |s| = 2j + 1 with j taken straight from the count c. Bubbles
  // in the thermometer code are tolerated because the ones are counted rather than the edge found.
  assign code_count    = 3'(code[0]) + 3'(code[1]) + 3'(code[2]) + 3'(code[3]) + 3'(code[4])
                       + 3'(code[5]) + 3'(code[6]);
  assign step_select   = code_count[2] ? code_count[1:0] : ~code_count[1:0];
  assign step_negative = !code_count[2] ^ polarity;

  // Sampling the code also selects the steps, complemented when negative. The missing +1 of the
  // negation is carried in increment_negative and added in the sums.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase_error        <= 4'sd1;
      increment_negative <= 1'b0;
      integral_increment <= 22'd0;
      iir_increment      <= 28'd0;
    end else begin
      phase_error        <= 4'(signed'({1'b0, code_count, 1'b0})) - 4'sd7;
      increment_negative <= step_negative;
      integral_increment <= integral_step[step_select] ^ {22{step_negative}};
      iir_increment      <= iir_step[step_select] ^ {28{step_negative}};
    end

  // bandwidth table, Kp and Ki x 2^14
  function automatic logic [17:0] kp_of(input logic [1:0] setting);
    case (setting)
      2'd1:    return 18'd57754;
      2'd2:    return 18'd86630;
      2'd3:    return 18'd173261;
      default: return 18'd115507;
    endcase
  endfunction

  function automatic logic [10:0] ki_of(input logic [1:0] setting);
    case (setting)
      2'd1:    return 11'd435;
      2'd2:    return 11'd653;
      2'd3:    return 11'd1306;
      default: return 11'd871;
    endcase
  endfunction

  // steps for |s| = 1, 3, 5 and 7: (3/16)(Kp + Ki) g |s| for the IIR, Ki g |s| for the integrator
  function automatic logic [27:0] iir_step_of(input logic [25:0] kp, input logic [18:0] ki,
                                              input int j);
    logic [31:0] combined;
    combined = 32'(kp) + 32'(ki);
    return 28'((combined * 32'(6 * j + 3)) >> 4);
  endfunction

  function automatic logic [21:0] integral_step_of(input logic [18:0] ki, input int j);
    return 22'(ki) * 22'(2 * j + 1);
  endfunction

  // products at the reset values, so that the loop can close straight after reset
  localparam logic [25:0] KP_RESET = 26'((34'(kp_of(BANDWIDTH_RESET)) * 34'(GAIN_RESET)) >> 8);
  localparam logic [18:0] KI_RESET = 19'((27'(ki_of(BANDWIDTH_RESET)) * 27'(GAIN_RESET)) >> 8);

  assign kp_code = kp_of(bandwidth_used);
  assign ki_code = ki_of(bandwidth_used);

  // The products change only on register writes and calibration, so they are built over two cycles
  // from the two bytes of g, and the step tables in a third. A full 16 x 18 multiplier would sit
  // in a one-cycle path at 125 MHz.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gain_used      <= GAIN_RESET;
      bandwidth_used <= BANDWIDTH_RESET;
      product_step   <= 2'd0;
      product_ready  <= 1'b1;
      kp_partial     <= 26'd0;
      ki_partial     <= 19'd0;
      kp_scaled      <= KP_RESET;
      ki_scaled      <= KI_RESET;
    end else if (gain != gain_used || bandwidth != bandwidth_used) begin
      gain_used      <= gain;
      bandwidth_used <= bandwidth;
      product_step   <= 2'd1;
      product_ready  <= 1'b0;
    end else begin
      case (product_step)
        2'd1: begin
          kp_partial   <= 26'(kp_code) * 26'(gain_used[15:8]);
          ki_partial   <= 19'(ki_code) * 19'(gain_used[15:8]);
          product_step <= 2'd2;
        end
        2'd2: begin
          kp_scaled    <= kp_partial + 26'((34'(kp_code) * 34'(gain_used[7:0])) >> 8);
          ki_scaled    <= ki_partial + 19'((27'(ki_code) * 27'(gain_used[7:0])) >> 8);
          product_step <= 2'd3;
        end
        2'd3: begin
          product_step  <= 2'd0;
          product_ready <= 1'b1;
        end
        default: ;
      endcase
    end

  assign ready = product_ready && gain == gain_used && bandwidth == bandwidth_used;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int j = 0; j < 4; j++) begin
        iir_step[j]      <= iir_step_of(KP_RESET, KI_RESET, j);
        integral_step[j] <= integral_step_of(KI_RESET, j);
      end
    end else if (product_step == 2'd3) begin
      for (int j = 0; j < 4; j++) begin
        iir_step[j]      <= iir_step_of(kp_scaled, ki_scaled, j);
        integral_step[j] <= integral_step_of(ki_scaled, j);
      end
    end

  // Integrator with ramp feed-forward, clamped to the tuning range. The IIR takes the integrator
  // before this cycle's ramp step, so the ramp reaches it one cycle later. A jump moves both at
  // once, so that a channel step's feed-forward reaches tune without the IIR's lag.
  assign integrator_sum = 29'(integrator) + 29'(ramp_step) + 29'(jump)
                        + 29'(signed'({increment_negative, integral_increment}))
                        + 29'(increment_negative);

  assign integrator_next = integrator_sum < 0              ? 26'd0
                         : integrator_sum > INTEGRATOR_MAX ? INTEGRATOR_MAX[25:0]
                         :                                   integrator_sum[25:0];

  // IIR pole, y += (3/16)(I + (Kp + Ki) e - y)
  assign iir_sum = iir - (iir >>> 3) - (iir >>> 4)
                 + 30'(signed'({1'b0, integrator >> 3})) + 30'(signed'({1'b0, integrator >> 4}))
                 + 30'(signed'({increment_negative, iir_increment}))
                 + 30'(signed'({1'b0, increment_negative})) + 30'(jump);

  // Preset, code plus a signed fraction in 1/64 LSB. Code 0 with a negative fraction wraps here
  // and comes back to zero when the half LSB is added.
  assign preset_sixtyfourths = {preset[15:6], 6'd0} + 16'(signed'(preset[5:0]));
  assign preset_state        = {preset_sixtyfourths, 10'd0};

  assign advance = run && !tune_override_enable;

  // next state
  assign integrator_new = preset_load ? preset_state + HALF_LSB
                        : advance     ? integrator_next
                        :               integrator;

  assign iir_new = preset_load ? 30'(signed'({4'd0, preset_state + HALF_LSB}))
                 : advance     ? iir_sum
                 :               iir;

  // round and saturate
  assign tune_whole = iir_new[29:16];
  assign tune_next  = tune_whole < 0          ? 10'd0
                    : tune_whole > 14'sd1023  ? 10'd1023
                    :                           tune_whole[9:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integrator <= RESET_STATE;
      iir        <= 30'(RESET_STATE);
      tune       <= PRESET_RESET[15:6];
    end else begin
      integrator <= integrator_new;
      iir        <= iir_new;
      tune       <= tune_override_enable ? tune_override : tune_next;
    end

endmodule
