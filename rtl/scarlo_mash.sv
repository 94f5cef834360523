// MASH 1-1 on div_clk: sets the modulus of each divider cycle from the channel word plus the chirp
// ramp's offset. Two 24-bit accumulators work modulo one on the fraction, with one LSB of LFSR
// dither into the first, and y = c1 + c2[n] - c2[n-1] adds -1 to +2 to the integer part. The word
// is loaded from the ref_clk holding register when the synchronised apply toggle changes, and on
// the first div_clk edge after the divider hold, which also clears the accumulators.

module scarlo_mash #(
    parameter logic [4:0]  N_INT_RESET = 5'd29,
    parameter logic [23:0] N_FRAC_RESET = 24'h666666,
    parameter logic [23:0] MASH_START_RESET = 24'h800000
) (
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic        hold,

    input  logic [28:0]        word_hold,
    input  logic               apply_toggle,
    input  logic signed [31:0] offset,

    output logic               reload,
    output logic [3:0]         p
);

  logic        apply_sync;
  logic        apply_seen;
  logic [28:0] n_word;
  logic [28:0] word_base;
  logic [28:0] word;
  logic [4:0]  n_int;
  logic [4:0]  n_int_last;
  logic [23:0] n_frac;
  logic [22:0] lfsr;
  logic [23:0] accumulator1;
  logic [23:0] accumulator2;
  logic        carry1_last;
  logic        carry2_last;
  logic [24:0] sum1;
  logic [24:0] sum2;
  logic signed [2:0] y;
  logic [5:0]  modulus;
  logic [3:0]  program_bits;
  logic        restart_n;
  logic        loaded;
  logic        integer_channel;

  // apply toggle from ref_clk
  scarlo_sync apply_synchroniser (
      .clk       (div_clk),
      .rst_n     (rst_n),
      .level     (apply_toggle),
      .level_sync(apply_sync)
  );

  // The hold stops div_clk before it is asserted and releases it a whole divider period before the
  // next edge, so it serves as an asynchronous restart without a synchroniser.
  assign restart_n = rst_n && !hold;

  // The holding register is only read after the toggle has passed two flops, or on the first edge
  // after the hold, and it stays still until the next apply, so the multi-bit word needs no
  // synchroniser of its own.
  always_ff @(posedge div_clk or negedge restart_n)
    if (!restart_n) begin
      loaded     <= 1'b0;
      apply_seen <= 1'b0;
    end else begin
      loaded     <= 1'b1;
      apply_seen <= apply_sync;
    end

  assign reload = !loaded || apply_sync != apply_seen;

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n)
      n_word <= {N_INT_RESET, N_FRAC_RESET};
    else if (reload)
      n_word <= word_hold;

  // The ramp is idle (offset zero) on the first edge after a hold.
  assign word_base = loaded ? n_word : word_hold;
  assign word      = word_base + offset[28:0];
  assign n_int     = word[28:24];
  assign n_frac    = word[23:0];

  // dither, x^23 + x^18 + 1
  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n)
      lfsr <= 23'h5A5A5A;
    else
      lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};

  // The second accumulator adds the registered first one, and c1 is delayed a cycle to match, so
  // the two 24-bit adders work side by side. The output is the usual MASH 1-1 sequence one cycle
  // later, and the first stage's error still cancels.
  // An integer channel with no ramp clears both accumulators and stops the dither. A residue left
  // from a fractional channel would otherwise stay in the first accumulator, and the second would
  // overflow at a fixed rate, a tone that one LSB of dither hardly moves.
  assign integer_channel = n_frac == 24'd0 && offset == 32'sd0;
  assign sum1 = {1'b0, accumulator1} + {1'b0, n_frac} + 25'(lfsr[0]);
  assign sum2 = {1'b0, accumulator2} + {1'b0, accumulator1};
  assign y    = 3'(signed'({2'b00, carry1_last})) + 3'(signed'({2'b00, sum2[24]}))
              - 3'(signed'({2'b00, carry2_last}));

  // The integer part is delayed with c1, so that a word that moves N_int (a chirp or a trim point
  // across N = 29) adds no extra oscillator period at the change.
  assign modulus = 6'(signed'({1'b0, loaded ? n_int_last : n_int})) + 6'(y);

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n)
      n_int_last <= N_INT_RESET;
    else
      n_int_last <= n_int;

  always_ff @(posedge div_clk or negedge restart_n)
    if (!restart_n) begin
      // Starting the first accumulator at one half centres the divider's phase error on zero
      // from the first cycles on. From zero it would sit half a period of the fraction late.
      // A simulation that starts in lock may choose another start for the order of its moduli.
      accumulator1 <= MASH_START_RESET;
      accumulator2 <= 24'd0;
      carry1_last  <= 1'b0;
      carry2_last  <= 1'b0;
      program_bits <= 4'(N_INT_RESET - 5'd16);
    end else if (integer_channel) begin
      accumulator1 <= 24'd0;
      accumulator2 <= 24'd0;
      carry1_last  <= 1'b0;
      carry2_last  <= 1'b0;
      program_bits <= 4'(modulus - 6'd16);
    end else begin
      accumulator1 <= sum1[23:0];
      accumulator2 <= sum2[23:0];
      carry1_last  <= sum1[24];
      carry2_last  <= sum2[24];
      program_bits <= 4'(modulus - 6'd16);
    end

  // Until the first edge after a hold the divider counts the integer part of the held word.
  assign p = loaded ? program_bits : 4'(word_hold[28:24] - 5'd16);

`ifndef SYNTHESIS
  // modulus range of the 2/3 chain
  logic checking;

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n)
      checking <= 1'b0;
    else
      checking <= 1'b1;

`ifdef VERILATOR
  // Under d_cosim the failure is printed instead of raised. Verilator's $error takes a lock in a
  // context that the ngspice shim has already freed, and the co-simulation then hangs.
  always @(posedge div_clk)
    if (checking && (modulus < 6'd27 || modulus > 6'd31))
      $display("%%Error: scarlo_mash: modulus %0d outside 27 to 31 (N_int %0d, y %0d)", modulus,
               n_int, y);
`else
  always @(posedge div_clk)
    if (checking)
      assert (modulus >= 6'd27 && modulus <= 6'd31)
      else $error("scarlo_mash: modulus %0d outside 27 to 31 (N_int %0d, y %0d)", modulus, n_int, y);
`endif
`endif

endmodule
