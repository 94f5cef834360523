// Chirp ramp: offsets of a sawtooth and a triangle period, the return slope, stop

`timescale 1ps / 1ps

module ramp_test;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               start = 1'b0;
  logic               stop = 1'b0;
  logic signed [15:0] step = 16'sd859;
  logic [15:0]        length = 16'd100;
  logic [1:0]         shape = 2'd1;
  logic [11:0]        return_step = 12'd268;
  logic signed [31:0] offset;
  logic [1:0]         phase;
  logic               busy;

  scarlo_ramp ramp (
      .clk        (clk),
      .rst_n      (rst_n),
      .start      (start),
      .stop       (stop),
      .step       (step),
      .length     (length),
      .shape      (shape),
      .return_step(return_step),
      .offset     (offset),
      .phase      (phase),
      .busy       (busy)
  );

  always #4000 clk = !clk;

  int failures = 0;

  task automatic check(input string what, input bit condition);
    if (!condition) begin
      $display("ramp_test: %s failed", what);
      failures++;
    end
  endtask

  // one period from a start pulse: its length in cycles, its peak and its largest step down
  task automatic period(output int cycles, output int peak, output int fall);
    int last;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start  = 1'b0;
    cycles = 0;
    peak   = 0;
    fall   = 0;
    last   = 0;
    while (busy && cycles < 100000) begin
      @(posedge clk);
      #100;
      cycles++;
      if (offset > peak || -offset > peak)
        peak = offset < 0 ? -offset : offset;
      if ((last - offset > fall && step > 0) || (offset - last > fall && step < 0))
        fall = step > 0 ? last - offset : offset - last;
      last = offset;
    end
  endtask

  int cycles;
  int peak;
  int fall;

  initial begin
    #10000 rst_n = 1'b1;

    // sawtooth: 100 steps up, back at 268 x 16 a cycle, landing on zero
    period(cycles, peak, fall);
    $display("ramp_test: sawtooth %0d cycles, peak %0d, largest fall %0d", cycles, peak, fall);
    check("sawtooth peak", peak == 100 * 859);
    check("sawtooth return slope", fall == 268 * 16);
    check("sawtooth period", cycles == 100 + (100 * 859 + 268 * 16 - 1) / (268 * 16));
    check("sawtooth back at zero", offset == 0 && phase == 2'd0);

    // triangle: down at the same slope, for a falling step too
    shape = 2'd2;
    step  = -16'sd1000;
    period(cycles, peak, fall);
    $display("ramp_test: triangle %0d cycles, peak %0d, largest rise %0d", cycles, peak, fall);
    check("triangle peak", peak == 100 * 1000);
    check("triangle slope back", fall == 1000);
    check("triangle period", cycles == 200);
    check("triangle back at zero", offset == 0);

    // no shape, no period
    shape = 2'd0;
    period(cycles, peak, fall);
    check("no period without a shape", cycles == 0 && offset == 0);

    // stop in the middle clears the offset at once
    shape = 2'd1;
    step  = 16'sd500;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (20) @(negedge clk);
    stop = 1'b1;
    @(negedge clk);
    stop = 1'b0;
    check("stop clears the ramp", offset == 0 && !busy);

    $display("failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "ramp_test failed");
    $finish;
  end

endmodule
