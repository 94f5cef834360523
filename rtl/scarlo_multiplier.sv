// Shift-and-add multiplier for the calibration arithmetic, one bit of b a cycle from the top.
// product is valid while done is high, from B_WIDTH cycles after start until the next start. done
// still shows the last product in the cycle that start is high.

module scarlo_multiplier #(
    parameter int A_WIDTH = 32,
    parameter int B_WIDTH = 24
) (
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic                         start,
    input  logic [A_WIDTH-1:0]           a,
    input  logic [B_WIDTH-1:0]           b,
    output logic [A_WIDTH+B_WIDTH-1:0]   product,
    output logic                         done
);

  logic [B_WIDTH-1:0] bits;
  logic [7:0]         remaining;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      product   <= '0;
      bits      <= '0;
      remaining <= 8'd0;
      done      <= 1'b0;
    end else if (start) begin
      product   <= '0;
      bits      <= b;
      remaining <= 8'(B_WIDTH);
      done      <= 1'b0;
    end else if (remaining != 8'd0) begin
      product   <= (product << 1) + (bits[B_WIDTH-1] ? (A_WIDTH+B_WIDTH)'(a) : '0);
      bits      <= bits << 1;
      remaining <= remaining - 8'd1;
      done      <= remaining == 8'd1;
    end

endmodule
