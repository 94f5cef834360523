// Chirp ramp: one period of the channel offset, in LSBs of the 24-bit fraction, per start pulse.
// The offset rises by step for length cycles, then comes back to exactly zero, either down at the
// same slope (triangle) or along a return of return_step a cycle (sawtooth). The same module runs on
// div_clk for the MASH and on ref_clk as the shadow that schedules the loop's feed-forward, so the
// two follow the same sequence.

module scarlo_ramp (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic               stop,
    input  logic signed [15:0] step,
    input  logic [15:0]        length,
    input  logic [1:0]         shape,
    input  logic [11:0]        return_step,

    output logic signed [31:0] offset,
    output logic [1:0]         phase,
    output logic               busy
);

  localparam logic [1:0] IDLE   = 2'd0;
  localparam logic [1:0] UP     = 2'd1;
  localparam logic [1:0] DOWN   = 2'd2;
  localparam logic [1:0] RETURN = 2'd3;

  localparam logic [1:0] SHAPE_SAWTOOTH = 2'd1;
  localparam logic [1:0] SHAPE_TRIANGLE = 2'd2;

  logic [15:0]        remaining;
  logic signed [31:0] return_signed;
  logic signed [31:0] magnitude;

  assign busy          = phase != IDLE;
  assign return_signed = offset < 0 ? 32'(signed'({1'b0, return_step, 4'd0}))
                                    : -32'(signed'({1'b0, return_step, 4'd0}));
  assign magnitude     = offset < 0 ? -offset : offset;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase     <= IDLE;
      offset    <= 32'sd0;
      remaining <= 16'd0;
    end else if (stop) begin
      phase     <= IDLE;
      offset    <= 32'sd0;
      remaining <= 16'd0;
    end else
      case (phase)
        IDLE:
          if (start && length != 16'd0 && (shape == SHAPE_SAWTOOTH || shape == SHAPE_TRIANGLE)) begin
            phase     <= UP;
            remaining <= length;
          end
        UP: begin
          offset    <= offset + 32'(step);
          remaining <= remaining - 16'd1;
          if (remaining == 16'd1) begin
            phase     <= shape == SHAPE_TRIANGLE ? DOWN : RETURN;
            remaining <= length;
          end
        end
        DOWN: begin
          offset    <= offset - 32'(step);
          remaining <= remaining - 16'd1;
          if (remaining == 16'd1)
            phase <= IDLE;
        end
        default:
          // the last return step lands on zero exactly
          if (magnitude <= 32'(signed'({1'b0, return_step, 4'd0}))) begin
            offset <= 32'sd0;
            phase  <= IDLE;
          end else begin
            offset <= offset + return_signed;
          end
      endcase

endmodule
