// MASH 1-1 against a reference model: every modulus, mean, range, phase and tones

`timescale 1ps / 1ps

module mash_test;

  localparam int CYCLES = 65536;

  logic        div_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [28:0] word_hold = {5'd29, 24'd0};
  logic signed [31:0] offset = 32'sd0;
  logic        apply_toggle = 1'b0;
  logic [3:0]  p;
  logic        reload;

  scarlo_mash mash (
      .div_clk     (div_clk),
      .rst_n       (rst_n),
      .hold        (1'b0),
      .word_hold   (word_hold),
      .apply_toggle(apply_toggle),
      .offset      (offset),
      .reload      (reload),
      .p           (p)
  );

  always #3600 div_clk = !div_clk;

  int failures = 0;

  // Reference MASH 1-1: first accumulator from one half with one LSB of x^23 + x^18 + 1 dither,
  // second accumulator on the registered first, first carry and integer part delayed one cycle,
  // so that the modulus sums to the channel across a change of N_int. It reads the word
  // that the MASH is using and predicts every program value.
  logic [23:0] reference_a1 = 24'h800000;
  logic [23:0] reference_a2 = 24'd0;
  logic        reference_c1 = 1'b0;
  logic        reference_c2 = 1'b0;
  logic [22:0] reference_lfsr = 23'h5A5A5A;
  int          reference_int = 29;
  int          reference_p;
  int          reference_mismatches = 0;
  int          reference_cycles = 0;

  always @(posedge div_clk)
    if (rst_n) begin
      logic [28:0] word;
      logic [24:0] sum1;
      logic [24:0] sum2;
      int          y;

      word = mash.word;
      sum1 = {1'b0, reference_a1} + {1'b0, word[23:0]} + 25'(reference_lfsr[0]);
      sum2 = {1'b0, reference_a2} + {1'b0, reference_a1};
      y    = int'(reference_c1) + int'(sum2[24]) - int'(reference_c2);
      reference_p = (reference_cycles == 0 ? int'(word[28:24]) : reference_int) + y - 16;
      reference_int = int'(word[28:24]);
      if (word[23:0] == 24'd0 && offset == 32'sd0) begin
        reference_a1 = 24'd0;
        reference_a2 = 24'd0;
        reference_c1 = 1'b0;
        reference_c2 = 1'b0;
      end else begin
        reference_a1 = sum1[23:0];
        reference_a2 = sum2[23:0];
        reference_c1 = sum1[24];
        reference_c2 = sum2[24];
      end
      reference_lfsr = {reference_lfsr[21:0], reference_lfsr[22] ^ reference_lfsr[17]};
      #100;
      reference_cycles++;
      if (int'(p) != reference_p) begin
        if (reference_mismatches < 5)
          $display("mash_test: p %0d, reference %0d at divider cycle %0d", p, reference_p, reference_cycles);
        reference_mismatches++;
      end
    end

  // Share of the modulus variance that repeats with a period of 512 cycles. A fraction of k/256
  // without dither repeats exactly (share 1), with dither it is about 0.005.
  function automatic real periodic_share(input int values[], input int count);
    real mean;
    real total;
    real folded [512];
    real periodic;

    mean = 0.0;
    for (int i = 0; i < count; i++)
      mean += real'(values[i]);
    mean /= real'(count);
    total = 0.0;
    foreach (folded[j])
      folded[j] = 0.0;
    for (int i = 0; i < count; i++) begin
      total += (real'(values[i]) - mean) ** 2;
      folded[i % 512] += real'(values[i]) - mean;
    end
    if (total == 0.0)
      return 0.0;
    periodic = 0.0;
    foreach (folded[j])
      periodic += (folded[j] / real'(count / 512)) ** 2;
    return periodic * real'(count / 512) / total;
  endfunction

  // the same reference alone, dither on or off, for the tone check's own check
  function automatic real reference_share(input logic [23:0] fraction, input bit dither);
    int          values [];
    logic [23:0] a1;
    logic [23:0] a2;
    logic        c1;
    logic        c2;
    logic [22:0] lfsr;
    logic [24:0] sum1;
    logic [24:0] sum2;

    values = new[CYCLES];
    a1   = 24'h800000;
    a2   = 24'd0;
    c1   = 1'b0;
    c2   = 1'b0;
    lfsr = 23'h5A5A5A;
    for (int i = 0; i < CYCLES; i++) begin
      sum1 = {1'b0, a1} + {1'b0, fraction} + 25'(dither && lfsr[0]);
      sum2 = {1'b0, a2} + {1'b0, a1};
      values[i] = 29 + int'(c1) + int'(sum2[24]) - int'(c2);
      a1   = sum1[23:0];
      a2   = sum2[23:0];
      c1   = sum1[24];
      c2   = sum2[24];
      lfsr = {lfsr[21:0], lfsr[22] ^ lfsr[17]};
    end
    return periodic_share(values, CYCLES);
  endfunction

  task automatic apply(input int n_int, input real fraction);
    @(negedge div_clk);
    word_hold    = {5'(n_int), 24'($rtoi(fraction * 16777216.0 + 0.5))};
    apply_toggle = !apply_toggle;
    repeat (8) @(negedge div_clk);
  endtask

  // mean, range and phase swing of the modulus over CYCLES divider cycles
  // Phase in oscillator periods against the word in use, which the modulus follows one cycle
  // later; the offset moves by step each cycle.
  real crossing_sum = 0.0;
  real crossing_word_last = 0.0;
  real mean_before;
  real mean_ramp;
  real mean_after;

  task automatic crossing_phase(input int cycles, input int step, output real mean);
    real total;
    total = 0.0;
    for (int i = 0; i < cycles; i++) begin
      @(negedge div_clk);
      offset = offset + 32'(step);
      @(posedge div_clk);
      #100;
      if (crossing_word_last > 0.0)
        crossing_sum += real'(int'(p) + 16) - crossing_word_last;
      crossing_word_last = real'(mash.word) / 16777216.0;
      total += crossing_sum;
    end
    mean = total / real'(cycles);
  endtask

  int  recorded [];
  real last_share;

  // The first stage's input summed over a window follows exactly from the moduli and the MASH state
  // at both ends, so its mean is known to a fraction of an LSB, far finer than the mean modulus shows.
  // With the state after edge k as A1, C1 (first carry, delayed) and C2, the moduli after edges s+1
  // to e sum to N_int (e - s) + sum(C1 over s to e-1) + C2_e - C2_s.
  logic [23:0] start_a1;
  logic        start_c1;
  logic        start_c2;
  logic [23:0] start_fraction;

  task automatic mark_start();
    start_a1       = mash.accumulator1;
    start_c1       = mash.carry1_last;
    start_c2       = mash.carry2_last;
    start_fraction = mash.word[23:0];
  endtask

  function automatic real input_error(input longint carries_sum, input int cycles);
    longint first_carries;
    longint inputs;
    first_carries = carries_sum - longint'(mash.carry2_last) + longint'(start_c2) - longint'(start_c1)
                  + longint'(mash.carry1_last);
    inputs = first_carries * 64'sd16777216 + longint'(mash.accumulator1) - longint'(start_a1);
    return real'(inputs - longint'(cycles) * longint'(start_fraction)) / real'(cycles);
  endfunction

  task automatic measure(input string name, input real wanted);
    longint sum;
    real    phase_sum;
    real    phase_square;
    real    rms;
    int     modulus;
    int     lowest;
    int     highest;
    real    mean;
    real    phase;
    real    phase_low;
    real    phase_high;
    real    fraction_error;
    real    expected_error;

    sum     = 0;
    lowest  = 99;
    highest = 0;
    phase      = 0.0;
    phase_low  = 0.0;
    phase_high = 0.0;
    phase_sum    = 0.0;
    phase_square = 0.0;
    recorded = new[CYCLES];
    mark_start();
    for (int i = 0; i < CYCLES; i++) begin
      @(posedge div_clk);
      #100;
      modulus = int'(p) + 16;
      recorded[i] = modulus;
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
      phase_sum    += phase;
      phase_square += phase * phase;
    end
    mean = real'(sum) / real'(CYCLES);
    fraction_error = input_error(sum - longint'(CYCLES) * longint'(mash.word[28:24]), CYCLES);
    rms  = $sqrt(phase_square / real'(CYCLES) - (phase_sum / real'(CYCLES)) ** 2);
    last_share = periodic_share(recorded, CYCLES);
    $display("mash_test: %-24s mean %.6f wanted %.6f moduli %0d to %0d phase %.3f periods p-p, %.3f rms, periodic share %.4f, input %+.4f LSB",
             name, mean, wanted, lowest, highest, phase_high - phase_low, rms, last_share, fraction_error);
    // The MASH 1-1 phase is about 0.41 periods rms; an undelayed first carry gives about 0.6.
    if (rms > 0.5) begin
      $display("mash_test: %s phase is %.3f periods rms", name, rms);
      failures++;
    end
    if (mean - wanted > 1.0e-4 || wanted - mean > 1.0e-4) begin
      $display("mash_test: %s mean is off by %.2e", name, mean - wanted);
      failures++;
    end
    // The dither of 0 or +1 LSB adds half an LSB to the mean input (3.7 Hz at the output). That
    // offset is kept on purpose: it walks the first accumulator off the k/256 grid after a restart,
    // which a zero-mean dither does not. Over 2^16 cycles the LFSR's bit leaves about 0.004 LSB.
    expected_error = start_fraction == 24'd0 ? 0.0 : 0.5;
    if (fraction_error > expected_error + 0.1 || fraction_error < expected_error - 0.1) begin
      $display("mash_test: %s mean input is %+.4f LSB off the fraction, %+.1f expected", name,
               fraction_error, expected_error);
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
  int  tone_fractions [4] = '{1, 3, 129, 255};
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
    word_hold = {5'd28, 24'h800000};
    measure("word not applied", n_word);

    // fractions of k/256 repeat exactly without dither; the dither must break the tones up
    if (reference_share(24'h010000, 1'b0) < 0.5) begin
      $display("mash_test: the tone check misses the undithered reference");
      failures++;
    end
    foreach (tone_fractions[i]) begin
      apply(29, real'(tone_fractions[i]) / 256.0);
      measure($sformatf("N_int 29 fraction %0d/256", tone_fractions[i]),
              29.0 + real'(tone_fractions[i]) / 256.0);
      if (last_share > 0.05) begin
        $display("mash_test: tone at fraction %0d/256, periodic share %.3f", tone_fractions[i], last_share);
        failures++;
      end
    end

    // the loop bench's channel
    apply(29, 0.625);
    measure("N_int 29 fraction 5/8", 29.625);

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

    // A ramp across N = 29 must leave the divider's phase where it was: the integer part moves with
    // the first carry, or the crossing adds a whole oscillator period.
    apply(28, 0.95);
    crossing_phase(2000, 0, mean_before);
    crossing_phase(1000, 1678, mean_ramp);
    crossing_phase(2000, 0, mean_after);
    $display("mash_test: phase across N = 29, mean %.3f before and %.3f after the ramp", mean_before, mean_after);
    if (mean_after - mean_before > 0.3 || mean_before - mean_after > 0.3) begin
      $display("mash_test: the ramp across N = 29 moved the phase by %.3f periods", mean_after - mean_before);
      failures++;
    end
    offset = 32'sd0;

    $display("mash_test: %0d of %0d program values differ from the reference", reference_mismatches,
             reference_cycles);
    if (reference_mismatches > 0 || reference_cycles < CYCLES)
      failures++;

    $display("failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "mash_test failed");
    $finish;
  end

endmodule
