// Lock detector: the exact cycles on which lock is set and lost, the window edges, both signs

`timescale 1ps / 1ps

module lock_detect_test;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              run = 1'b0;
  logic              arm = 1'b0;
  logic signed [3:0] phase_error = 4'sd1;
  logic              lock;
  logic              lost;

  scarlo_lock_detect detector (.*);

  always #4000 clk = !clk;

  int failures = 0;
  int cycle;
  int lock_cycle;
  int lost_pulses;
  int values[$];

  task automatic check(input string what, input bit condition);
    if (!condition) begin
      $display("lock_detect_test: %s failed", what);
      failures++;
    end
  endtask

  // one value a cycle from a falling edge on; lock_cycle is the first rising edge (from 1) after
  // which lock is high
  task automatic feed();
    foreach (values[i]) begin
      phase_error = 4'(values[i]);
      @(posedge clk);
      #100;
      cycle++;
      if (lock && lock_cycle < 0)
        lock_cycle = cycle;
      if (lost)
        lost_pulses++;
      @(negedge clk);
    end
  endtask

  task automatic restart();
    @(negedge clk);
    run = 1'b0;
    @(negedge clk);
    run         = 1'b1;
    arm         = 1'b1;
    cycle       = 0;
    lock_cycle  = -1;
    lost_pulses = 0;
  endtask

  // a 64-cycle window with the given sum: ones of both signs, balanced and then offset
  function automatic void window(input int total);
    int ones;
    ones = (64 + total) / 2;
    for (int i = 0; i < 64; i++)
      values.push_back(i < ones ? 1 : -1);
  endfunction

  function automatic void repeat_value(input int value, input int count);
    for (int i = 0; i < count; i++)
      values.push_back(value);
  endfunction

  int totals [6] = '{0, 62, -62, 64, -64, -66};
  int signs [2] = '{7, -7};

  initial begin
    #10000 rst_n = 1'b1;

    // lock is set at the end of the first window whose sum is inside -63 to +63
    foreach (totals[i]) begin
      restart();
      values = {};
      window(totals[i]);
      repeat_value(1, 8);
      feed();
      if (totals[i] > -64 && totals[i] < 64)
        check($sformatf("lock on the 64th cycle of a window summing to %0d (seen at %0d)", totals[i],
                        lock_cycle), lock_cycle == 64);
      else
        check($sformatf("no lock for a window summing to %0d (seen at %0d)", totals[i], lock_cycle),
              lock_cycle < 0);
    end

    // lock falls on exactly the 16th saturated cycle in a row, of either sign
    foreach (signs[i]) begin
      restart();
      values = {};
      window(0);
      repeat_value(signs[i], 15);
      repeat_value(1, 1);
      feed();
      check($sformatf("lock held after 15 cycles at %0d", signs[i]), lock == 1'b1);
      for (int k = 1; k <= 16; k++) begin
        values = {};
        repeat_value(signs[i], 1);
        feed();
        if (k < 16)
          check($sformatf("lock held after %0d cycles at %0d", k, signs[i]), lock == 1'b1 && !lost);
        else
          check($sformatf("lock lost on the 16th cycle at %0d", signs[i]), lock == 1'b0 && lost);
      end
      check($sformatf("one loss-of-lock pulse at %0d", signs[i]), lost_pulses == 1);

      // mixed signs count as one saturated run
      restart();
      values = {};
      window(0);
      for (int k = 0; k < 16; k++)
        values.push_back(k % 2 == 0 ? signs[i] : -signs[i]);
      feed();
      check($sformatf("lock lost after 16 saturated cycles of both signs from %0d", signs[i]), lock == 1'b0);
    end

    // disarmed: neither lock nor its loss
    restart();
    arm    = 1'b0;
    values = {};
    window(0);
    repeat_value(7, 40);
    feed();
    check("no lock while disarmed", lock_cycle < 0 && lost_pulses == 0);

    $display("failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "lock_detect_test failed");
    $finish;
  end

endmodule
