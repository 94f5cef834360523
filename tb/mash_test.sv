// MASH 1-1: mean modulus and modulus range at the ends of the channel range

`timescale 1ps / 1ps

module mash_test;

  localparam int CYCLES = 65536;

  logic        div_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [4:0]  n_int_hold = 5'd29;
  logic [23:0] n_frac_hold = 24'd0;
  logic        apply_toggle = 1'b0;
  logic [3:0]  p;

  scarlo_mash mash (
      .div_clk     (div_clk),
      .rst_n       (rst_n),
      .hold        (1'b0),
      .n_int_hold  (n_int_hold),
      .n_frac_hold (n_frac_hold),
      .apply_toggle(apply_toggle),
      .p           (p)
  );

  always #3600 div_clk = !div_clk;

  int failures = 0;

  task automatic apply(input int n_int, input real fraction);
    @(negedge div_clk);
    n_int_hold   = 5'(n_int);
    n_frac_hold  = 24'($rtoi(fraction * 16777216.0 + 0.5));
    apply_toggle = !apply_toggle;
    repeat (8) @(negedge div_clk);
  endtask

  // mean, range and phase swing of the modulus over CYCLES divider cycles
  task automatic measure(input string name, input real wanted);
    longint sum;
    int     modulus;
    int     lowest;
    int     highest;
    real    mean;
    real    phase;
    real    phase_low;
    real    phase_high;

    sum     = 0;
    lowest  = 99;
    highest = 0;
    phase      = 0.0;
    phase_low  = 0.0;
    phase_high = 0.0;
    repeat (CYCLES) begin
      @(posedge div_clk);
      #100;
      modulus = int'(p) + 16;
      sum     = sum + modulus;
      if (modulus < lowest)
        lowest = modulus;
      if (modulus > highest)
        highest = modulus;
      phase = phase + real'(modulus) - wanted;
      if (phase < phase_low)
        phase_low = phase;
      if (phase > phase_high)
        phase_high = phase;
    end
    mean = real'(sum) / real'(CYCLES);
    $display("mash_test: %-24s mean %.6f wanted %.6f moduli %0d to %0d phase %.3f periods p-p", name,
             mean, wanted, lowest, highest, phase_high - phase_low);
    if (mean - wanted > 1.0e-4 || wanted - mean > 1.0e-4) begin
      $display("mash_test: %s mean is off by %.2e", name, mean - wanted);
      failures++;
    end
    // The divider edge moves by e2[n] - e2[n-1] oscillator periods, less than two peak to peak.
    if (phase_high - phase_low >= 2.0) begin
      $display("mash_test: %s phase moves %.3f periods", name, phase_high - phase_low);
      failures++;
    end
    if (lowest < 27 || highest > 31) begin
      $display("mash_test: %s modulus left 27 to 31", name);
      failures++;
    end
  endtask

  // every modulus of an integer channel
  task automatic integer_channel(input string name, input int wanted);
    int others;

    others = 0;
    repeat (CYCLES) begin
      @(posedge div_clk);
      #100;
      if (int'(p) + 16 != wanted)
        others++;
    end
    $display("mash_test: %-24s %0d of %0d moduli differ from %0d", name, others, CYCLES, wanted);
    if (others > 0)
      failures++;
  endtask

  real fractions [3] = '{0.8, 0.0, 0.92};
  real n_word;

  initial begin
    #10000 rst_n = 1'b1;

    foreach (fractions[i])
      for (int n_int = 28; n_int <= 29; n_int++) begin
        apply(n_int, fractions[i]);
        n_word = real'(n_int) + real'($rtoi(fractions[i] * 16777216.0 + 0.5)) / 16777216.0;
        measure($sformatf("N_int %0d fraction %.2f", n_int, fractions[i]), n_word);
      end

    // a new word without the apply toggle must not reach the accumulators
    @(negedge div_clk);
    n_int_hold  = 5'd28;
    n_frac_hold = 24'h800000;
    measure("word not applied", n_word);

    // An integer channel entered from a fractional one, as after the gain trim's two points at
    // N -/+ 1/256, must give the integer modulus every cycle and no tone.
    apply(29, 2.0 / 256.0);
    repeat (1000) @(posedge div_clk);
    apply(29, 0.0);
    integer_channel("N = 29 after 29 + 2/256", 29);
    apply(28, 1.0 / 256.0);
    repeat (1000) @(posedge div_clk);
    apply(28, 0.0);
    integer_channel("N = 28 after 28 + 1/256", 28);

    $display("failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "mash_test failed");
    $finish;
  end

endmodule
