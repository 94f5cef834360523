// Frequency counter for the band search: counts div_clk edges while the ref_clk window is open.
// The window level passes a two-flop synchroniser, so its start and its end are delayed alike and
// the count covers the window within one divider period. A request toggle from ref_clk is answered
// by an acknowledge toggle from div_clk once the window has closed, and the count is read after the
// acknowledge has been synchronised back, while it stands still. The same handshake with the
// window closed shows that div_clk runs at all.

module scarlo_frequency_counter (
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       rst_n,

    input  logic       window,
    input  logic       request,
    output logic       acknowledge,
    output logic [9:0] count
);

  logic window_sync;
  logic window_last;
  logic request_sync;
  logic acknowledge_div;

  // div_clk side
  scarlo_sync window_synchroniser (
      .clk       (div_clk),
      .rst_n     (rst_n),
      .level     (window),
      .level_sync(window_sync)
  );

  scarlo_sync request_synchroniser (
      .clk       (div_clk),
      .rst_n     (rst_n),
      .level     (request),
      .level_sync(request_sync)
  );

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) begin
      window_last     <= 1'b0;
      count           <= 10'd0;
      acknowledge_div <= 1'b0;
    end else begin
      window_last     <= window_sync;
      acknowledge_div <= request_sync;
      if (window_sync)
        count <= window_last ? count + 10'd1 : 10'd1;
    end

  // back to ref_clk
  scarlo_sync acknowledge_synchroniser (
      .clk       (ref_clk),
      .rst_n     (rst_n),
      .level     (acknowledge_div),
      .level_sync(acknowledge)
  );

endmodule
