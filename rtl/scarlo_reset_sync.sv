// Reset synchroniser, asserted asynchronously and released on the falling edge after the first
// rising clock edge

module scarlo_reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);

  logic stage;

  // The second flop takes the falling edge, so that the logic leaves reset half a cycle before
  // the second rising edge and can act on it. Half a cycle still leaves the first flop about 4 ns
  // to settle at 125 MHz.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      stage <= 1'b0;
    else
      stage <= 1'b1;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      rst_sync_n <= 1'b0;
    else
      rst_sync_n <= stage;

endmodule
