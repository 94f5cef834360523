// Two-flop synchroniser for a level, optionally with its second flop on the falling edge

module scarlo_sync #(
    parameter logic RESET_VALUE = 1'b0,
    parameter bit   HALF_CYCLE = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic level,
    output logic level_sync
);

  logic stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      stage <= RESET_VALUE;
    else
      stage <= level;

  if (HALF_CYCLE) begin : falling
    always_ff @(negedge clk or negedge rst_n)
      if (!rst_n)
        level_sync <= RESET_VALUE;
      else
        level_sync <= stage;
  end else begin : rising
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n)
        level_sync <= RESET_VALUE;
      else
        level_sync <= stage;
  end

endmodule
