// Chirp control on ref_clk. While tracking with a shape and the run bit set, it starts one ramp
// period after another on div_clk through a toggle, holding the settings still while the period
// runs. A shadow ramp on ref_clk follows the same sequence and adds each cycle's frequency step,
// divided by the trimmed oscillator gain, to the loop's integrator, so the TDC sees only the error
// of that estimate.

module scarlo_chirp (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               tracking,
    input  logic               polarity,
    input  logic [15:0]        oscillator_gain,
    input  logic signed [15:0] chirp_step,
    input  logic [15:0]        chirp_length,
    input  logic [1:0]         chirp_shape,
    input  logic               chirp_run,
    input  logic [11:0]        chirp_return,

    output logic signed [15:0] step_hold,
    output logic [15:0]        length_hold,
    output logic [1:0]         shape_hold,
    output logic [11:0]        return_hold,
    output logic               start_toggle,
    output logic signed [27:0] feed_forward
);

  localparam logic [2:0] IDLE        = 3'd0;
  localparam logic [2:0] STEP_FEED   = 3'd1;
  localparam logic [2:0] RETURN_FEED = 3'd2;
  localparam logic [2:0] ALIGN       = 3'd3;
  localparam logic [2:0] RUN         = 3'd4;
  localparam logic [2:0] GAP         = 3'd5;

  // The div_clk ramp starts about three reference cycles after the toggle.
  localparam logic [3:0] ALIGN_CYCLES = 4'd2;
  localparam logic [3:0] GAP_CYCLES   = 4'd8;

  logic [2:0]         control;
  logic [3:0]         wait_count;
  logic [26:0]        feed_gain;
  logic [27:0]        step_feed;
  logic [27:0]        return_feed;
  logic               shadow_start;
  logic signed [31:0] shadow_offset;
  logic [1:0]         shadow_phase;
  logic               shadow_busy;
  logic               multiply_start;
  logic [26:0]        multiply_a;
  logic [15:0]        multiply_b;
  logic [42:0]        product;
  logic               multiply_done;
  logic               rising;

  scarlo_multiplier #(
      .A_WIDTH(27),
      .B_WIDTH(16)
  ) multiplier (
      .clk    (clk),
      .rst_n  (rst_n),
      .start  (multiply_start),
      .a      (multiply_a),
      .b      (multiply_b),
      .product(product),
      .done   (multiply_done)
  );

  scarlo_ramp shadow (
      .clk        (clk),
      .rst_n      (rst_n),
      .start      (shadow_start),
      .stop       (!tracking),
      .step       (step_hold),
      .length     (length_hold),
      .shape      (shape_hold),
      .return_step(return_hold),
      .offset     (shadow_offset),
      .phase      (shadow_phase),
      .busy       (shadow_busy)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      control        <= IDLE;
      wait_count     <= 4'd0;
      step_hold      <= 16'sd0;
      length_hold    <= 16'd0;
      shape_hold     <= 2'd0;
      return_hold    <= 12'd0;
      start_toggle   <= 1'b0;
      feed_gain      <= 27'd0;
      step_feed      <= 28'd0;
      return_feed    <= 28'd0;
      shadow_start   <= 1'b0;
      multiply_start <= 1'b0;
      multiply_a     <= 27'd0;
      multiply_b     <= 16'd0;
    end else begin
      shadow_start   <= 1'b0;
      multiply_start <= 1'b0;
      wait_count     <= wait_count + 4'd1;

      if (!tracking) begin
        control <= IDLE;
      end else
        case (control)
          IDLE:
            if (chirp_run && (chirp_shape == 2'd1 || chirp_shape == 2'd2) && chirp_length != 16'd0) begin
              step_hold      <= chirp_step;
              length_hold    <= chirp_length;
              shape_hold     <= chirp_shape;
              return_hold    <= chirp_return;
              feed_gain      <= 27'(oscillator_gain) * 27'd1250;
              control        <= STEP_FEED;
              multiply_start <= 1'b1;
              multiply_a     <= 27'(oscillator_gain) * 27'd1250;
              multiply_b     <= chirp_step < 0 ? -chirp_step : chirp_step;
            end
          STEP_FEED:
            if (multiply_done && !multiply_start) begin
              step_feed      <= 28'(product >> 18);
              multiply_start <= 1'b1;
              multiply_a     <= feed_gain;
              multiply_b     <= {return_hold, 4'd0};
              control        <= RETURN_FEED;
            end
          RETURN_FEED:
            if (multiply_done && !multiply_start) begin
              return_feed  <= 28'(product >> 18);
              start_toggle <= !start_toggle;
              wait_count   <= 4'd0;
              control      <= ALIGN;
            end
          ALIGN:
            if (wait_count == ALIGN_CYCLES) begin
              shadow_start <= 1'b1;
              control      <= RUN;
            end
          RUN:
            if (!shadow_busy && !shadow_start) begin
              wait_count <= 4'd0;
              control    <= GAP;
            end
          default:
            if (wait_count == GAP_CYCLES)
              control <= IDLE;
        endcase
    end

  // Feed-forward for the offset change at this edge. The offset has the sign of the step while
  // the ramp is up, so a sawtooth return runs against it. The last, partial return step gets none.
  assign rising = (step_hold >= 0) ^ polarity;

  always_comb
    case (shadow_phase)
      2'd1:    feed_forward = rising ? 28'(step_feed) : -28'(step_feed);
      2'd2:    feed_forward = rising ? -28'(step_feed) : 28'(step_feed);
      2'd3:    feed_forward = !tracking || (shadow_offset < 0 ? -shadow_offset : shadow_offset)
                              <= 32'(signed'({1'b0, return_hold, 4'd0})) ? 28'sd0
                            : rising ? -28'(return_feed) : 28'(return_feed);
      default: feed_forward = 28'sd0;
    endcase

endmodule
