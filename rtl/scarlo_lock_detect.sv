// Lock detector: lock rises after a 64-cycle window whose mean TDC value is inside one unit
// (50 ps) and falls on the 16th saturated TDC cycle in a row, which also pulses lost. Both act
// only while armed (tracking), and everything is cleared whenever run is low.

module scarlo_lock_detect (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              run,
    input  logic              arm,
    input  logic signed [3:0] phase_error,
    output logic              lock,
    output logic              lost
);

  logic [5:0]        window_count;
  logic signed [9:0] window_sum;
  logic signed [9:0] window_total;
  logic [3:0]        saturated_count;
  logic              saturated;

  assign window_total = window_sum + 10'(phase_error);
  assign saturated    = phase_error == 4'sd7 || phase_error == -4'sd7;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      window_count    <= 6'd0;
      window_sum      <= 10'sd0;
      saturated_count <= 4'd0;
      lock            <= 1'b0;
      lost            <= 1'b0;
    end else if (!run || !arm) begin
      window_count    <= 6'd0;
      window_sum      <= 10'sd0;
      saturated_count <= 4'd0;
      lock            <= 1'b0;
      lost            <= 1'b0;
    end else begin
      window_count <= window_count + 6'd1;
      window_sum   <= window_count == 6'd63 ? 10'sd0 : window_total;

      if (!saturated)
        saturated_count <= 4'd0;
      else if (saturated_count != 4'd15)
        saturated_count <= saturated_count + 4'd1;

      lost <= saturated && saturated_count == 4'd15;
      if (saturated && saturated_count == 4'd15)
        lock <= 1'b0;
      else if (window_count == 6'd63 && window_total > -10'sd64 && window_total < 10'sd64)
        lock <= 1'b1;
    end

endmodule
