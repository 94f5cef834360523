// Digital loop filter: TDC code to tuning code through gain normalisation, PI and one IIR pole.
// The comparator code is counted, turned into the filter's two steps and registered on the rising
// edge after the strobe. The filter is evaluated in the following cycle and tune is registered on
// the next rising edge. While run is low the integrator and IIR state hold, and a preset write
// loads both of them at any time.

module scarlo_loop_filter #(
    parameter logic [15:0] PRESET_RESET = {10'd512, 6'd0}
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
    input  logic signed [23:0] ramp_step,
    input  logic               tune_override_enable,
    input  logic [9:0]         tune_override,

    output logic signed [3:0]  phase_error,
    output logic [9:0]         tune
);

  // Internal values are tuning LSBs with 16 fractional bits. The integrator and IIR state carry an
  // extra half LSB, so truncating the IIR output gives round-to-nearest without another adder.
  localparam int FRACTION = 16;
  localparam logic [25:0] HALF_LSB = 26'd1 << (FRACTION - 1);
  localparam logic [25:0] RESET_STATE = {PRESET_RESET[15:6], 16'd0} + HALF_LSB;
  localparam logic signed [27:0] INTEGRATOR_MAX = (28'sd1 <<< 26) - 28'sd1;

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
  logic [3:0]         product_step;
  logic               product_busy;
  logic               gain_bit;
  logic [33:0]        kp_partial;
  logic [26:0]        ki_partial;
  logic [33:0]        kp_partial_next;
  logic [26:0]        ki_partial_next;
  logic [25:0]        kp_scaled;
  logic [18:0]        ki_scaled;
  logic [26:0]        combined;
  logic [27:0]        iir_step [4];
  logic [21:0]        integral_step [4];

  logic [25:0]        integrator;
  logic signed [29:0] iir;
  logic signed [27:0] integrator_sum;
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
  always_comb
    case (bandwidth_used)
      2'd1:    begin kp_code = 18'd56934;  ki_code = 11'd429;  end
      2'd2:    begin kp_code = 18'd85402;  ki_code = 11'd644;  end
      2'd3:    begin kp_code = 18'd170803; ki_code = 11'd1288; end
      default: begin kp_code = 18'd113869; ki_code = 11'd859;  end
    endcase

  // The gain products change only on register writes, so they are built one bit of g a cycle
  // with a single adder each. A full multiplier here would sit in a one-cycle path at 125 MHz.
  // The first product is built straight after reset, well inside the bias fast start.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gain_used      <= 16'd1024;
      bandwidth_used <= 2'd0;
      product_step   <= 4'd0;
      product_busy   <= 1'b1;
      kp_partial     <= 34'd0;
      ki_partial     <= 27'd0;
      kp_scaled      <= 26'd0;
      ki_scaled      <= 19'd0;
    end else if (!product_busy) begin
      if (gain != gain_used || bandwidth != bandwidth_used) begin
        gain_used      <= gain;
        bandwidth_used <= bandwidth;
        product_step   <= 4'd0;
        product_busy   <= 1'b1;
        kp_partial     <= 34'd0;
        ki_partial     <= 27'd0;
      end
    end else begin
      kp_partial   <= kp_partial_next;
      ki_partial   <= ki_partial_next;
      product_step <= product_step + 4'd1;
      if (product_step == 4'd15) begin
        kp_scaled    <= kp_partial_next[33:8];
        ki_scaled    <= ki_partial_next[26:8];
        product_busy <= 1'b0;
      end
    end

  assign gain_bit        = gain_used[4'd15 - product_step];
  assign kp_partial_next = (kp_partial << 1) + (gain_bit ? 34'(kp_code) : 34'd0);
  assign ki_partial_next = (ki_partial << 1) + (gain_bit ? 27'(ki_code) : 27'd0);

  // Steps for |s| = 1, 3, 5 and 7 are kept ready, so the cycle from the sampled code to tune
  // holds only one multi-operand sum and the saturation. The IIR step is (3/16)(Kp + Ki) g |s|,
  // and the integrator step is Ki g |s|.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      combined <= 27'd0;
      for (int j = 0; j < 4; j++) begin
        iir_step[j]      <= 28'd0;
        integral_step[j] <= 22'd0;
      end
    end else begin
      combined         <= 27'(kp_scaled) + 27'(ki_scaled);
      iir_step[0]      <= 28'((32'(combined) * 32'd3) >> 4);
      iir_step[1]      <= 28'((32'(combined) * 32'd9) >> 4);
      iir_step[2]      <= 28'((32'(combined) * 32'd15) >> 4);
      iir_step[3]      <= 28'((32'(combined) * 32'd21) >> 4);
      integral_step[0] <= 22'(ki_scaled);
      integral_step[1] <= 22'(ki_scaled) * 22'd3;
      integral_step[2] <= 22'(ki_scaled) * 22'd5;
      integral_step[3] <= 22'(ki_scaled) * 22'd7;
    end

  // Integrator with ramp feed-forward, clamped to the tuning range. The IIR takes the integrator
  // before this cycle's ramp step, so the ramp reaches it one cycle later.
  assign integrator_sum = 28'(integrator) + 28'(ramp_step)
                        + 28'(signed'({increment_negative, integral_increment}))
                        + 28'(increment_negative);

  assign integrator_next = integrator_sum < 0              ? 26'd0
                         : integrator_sum > INTEGRATOR_MAX ? INTEGRATOR_MAX[25:0]
                         :                                   integrator_sum[25:0];

  // IIR pole, y += (3/16)(I + (Kp + Ki) e - y)
  assign iir_sum = iir - (iir >>> 3) - (iir >>> 4)
                 + 30'(signed'({1'b0, integrator >> 3})) + 30'(signed'({1'b0, integrator >> 4}))
                 + 30'(signed'({increment_negative, iir_increment}))
                 + 30'(signed'({1'b0, increment_negative}));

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
