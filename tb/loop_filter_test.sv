// Loop filter against the filter equations in real arithmetic

`timescale 1ps / 1ps

module loop_filter_test;

  localparam real KP = 7.05;
  localparam real KI = 7.05 * 2.0 * 3.141592653589793 * 0.15e6 * 8.0e-9;
  localparam real LAMBDA = 3.0 / 16.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [6:0]  code = 7'b0001111;
  logic        run = 1'b0;
  logic        polarity = 1'b0;
  logic [15:0] gain = 16'd1024;
  logic [1:0]  bandwidth = 2'd0;
  logic [15:0] preset = {10'd512, 6'd0};
  logic        preset_load = 1'b0;
  logic        tune_override_enable = 1'b0;
  logic [9:0]  tune_override = 10'd0;

  logic signed [3:0] phase_error;
  logic [9:0]        tune;
  logic              ready;
  logic [9:0]        tune_fast;
  logic              ready_fast;
  logic              checking_fast = 1'b0;

  scarlo_loop_filter filter (
      .clk                 (clk),
      .rst_n               (rst_n),
      .code                (code),
      .run                 (run),
      .polarity            (polarity),
      .gain                (gain),
      .bandwidth           (bandwidth),
      .preset              (preset),
      .preset_load         (preset_load),
      .ramp_step           (28'sd0),
      .jump                (28'sd0),
      .tune_override_enable(tune_override_enable),
      .tune_override       (tune_override),
      .phase_error         (phase_error),
      /* verilator lint_off PINCONNECTEMPTY */
      .integrator          (),
      /* verilator lint_on PINCONNECTEMPTY */
      .ready               (ready),
      .tune                (tune)
  );

  // a second filter whose reset values are a preset, g = 1.5 and bandwidth x0.5
  scarlo_loop_filter #(
      .PRESET_RESET   ({10'd400, 6'd0}),
      .GAIN_RESET     (16'd1536),
      .BANDWIDTH_RESET(2'd1)
  ) filter_fast (
      .clk                 (clk),
      .rst_n               (rst_n),
      .code                (code),
      .run                 (run),
      .polarity            (1'b0),
      .gain                (16'd1536),
      .bandwidth           (2'd1),
      .preset              ({10'd400, 6'd0}),
      .preset_load         (1'b0),
      .ramp_step           (28'sd0),
      .jump                (28'sd0),
      .tune_override_enable(1'b0),
      .tune_override       (10'd0),
      /* verilator lint_off PINCONNECTEMPTY */
      .phase_error         (),
      .integrator          (),
      /* verilator lint_on PINCONNECTEMPTY */
      .ready               (ready_fast),
      .tune                (tune_fast)
  );

  always #4000 clk = !clk;

  int  failures = 0;
  int  worst_error = 0;
  real integrator;
  real iir;
  int  random_state = 12345;

  function automatic logic [6:0] thermometer(input int error);
    int ones;
    ones = (error + 7) / 2;
    return 7'((1 << ones) - 1);
  endfunction

  function automatic real bandwidth_scale(input logic [1:0] setting);
    case (setting)
      2'd1:    return 0.5;
      2'd2:    return 0.75;
      2'd3:    return 1.5;
      default: return 1.0;
    endcase
  endfunction

  function automatic int clamp_tune(input real value);
    int whole;
    whole = int'($floor(value + 0.5));
    if (whole < 0)
      return 0;
    if (whole > 1023)
      return 1023;
    return whole;
  endfunction

  function automatic int next_random();
    random_state = (random_state * 1103515245 + 12345) & 32'h7fffffff;
    return random_state >>> 16;
  endfunction

  task automatic check(input string what, input bit condition);
    if (!condition) begin
      $display("loop_filter_test: %s failed", what);
      failures++;
    end
  endtask

  // load a preset and settle the gain products
  task automatic start(input int code_value, input logic [15:0] gain_value,
                       input logic [1:0] bandwidth_value, input logic polarity_value);
    @(negedge clk);
    run         = 1'b0;
    gain        = gain_value;
    bandwidth   = bandwidth_value;
    polarity    = polarity_value;
    preset      = {10'(code_value), 6'd0};
    preset_load = 1'b1;
    @(negedge clk);
    preset_load = 1'b0;
    repeat (24) @(negedge clk);
    integrator = real'(code_value);
    iir        = real'(code_value);
  endtask

  // Drive one code per cycle on the falling edge, as the comparators do, and compare tune two
  // rising edges later with the model advanced by the same error.
  task automatic run_sequence(input string name, input int cycles, input int mode, input int value);
    int  error;
    int  oriented;
    int  expected;
    int  difference;
    int  pending;
    int  model_tune;
    real scale;
    real normalised;
    real sum;

    scale = bandwidth_scale(bandwidth);
    // The first rising edge with run high applies the step of the code sampled on the edge before,
    // so the model takes it first.
    oriented   = polarity ? 7 - 2 * $countones(code) : 2 * $countones(code) - 7;
    normalised = real'(oriented) * real'(gain) / 1024.0;
    integrator = integrator + KI * scale * normalised;
    iir        = iir + LAMBDA * (integrator + KP * scale * normalised - iir);
    @(negedge clk);
    run = 1'b1;
    for (int n = 0; n < cycles + 2; n++) begin
      if (n < cycles) begin
        case (mode)
          0:       error = value;
          default: error = 2 * (next_random() % 8) - 7;
        endcase
        code = thermometer(error);

        oriented   = polarity ? -error : error;
        normalised = real'(oriented) * real'(gain) / 1024.0;
        // the IIR takes the integrator sum before it is clamped
        integrator = integrator + KI * scale * normalised;
        sum        = integrator + KP * scale * normalised;
        iir        = iir + LAMBDA * (sum - iir);
        if (integrator < -0.5)
          integrator = -0.5;
        if (integrator > 1023.5)
          integrator = 1023.5;
        model_tune = clamp_tune(iir);
      end
      @(posedge clk);
      #100;
      if (n >= 1 && n - 1 < cycles) begin
        expected   = pending;
        difference = int'(checking_fast ? tune_fast : tune) - expected;
        if (difference < 0)
          difference = -difference;
        if (difference > worst_error)
          worst_error = difference;
        if (difference > 1) begin
          $display("loop_filter_test: %s cycle %0d tune %0d expected %0d", name, n - 1,
                   checking_fast ? tune_fast : tune, expected);
          failures++;
        end
      end
      pending = model_tune;
      @(negedge clk);
    end
    run  = 1'b0;
    code = 7'b0001111;
  endtask

  int         tune_before;
  logic [5:0] preset_fractions [3] = '{6'b100000, 6'b011111, 6'b110000};

  initial begin
    #10000 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    check("reset tune", tune == 10'd512);

    // step of +1 from 400, both polarities
    start(400, 16'd1024, 2'd0, 1'b0);
    tune_before = int'(tune);
    check("tune at preset", tune_before == 400);
    run_sequence("step +1", 200, 0, 1);
    check("positive error raises tune", int'(tune) > tune_before + 10);

    start(400, 16'd1024, 2'd0, 1'b1);
    run_sequence("step +1 inverted", 200, 0, 1);
    check("inverted polarity lowers tune", int'(tune) < 390);

    // long step, where the integral path dominates
    start(300, 16'd1024, 2'd0, 1'b0);
    run_sequence("step +3", 400, 0, 3);

    // gain and bandwidth settings
    start(700, 16'd1536, 2'd1, 1'b0);
    run_sequence("step -3 at g 1.5 and bandwidth x0.5", 200, 0, -3);
    start(500, 16'd900, 2'd3, 1'b0);
    run_sequence("step +5 at g 0.88 and bandwidth x1.5", 100, 0, 5);
    start(512, 16'd1024, 2'd2, 1'b0);
    run_sequence("random codes at bandwidth x0.75", 500, 1, 0);

    // saturation at both ends
    start(1000, 16'd4096, 2'd0, 1'b0);
    run_sequence("saturation high", 100, 0, 7);
    check("tune held at 1023", tune == 10'd1023);
    start(20, 16'd4096, 2'd0, 1'b0);
    run_sequence("saturation low", 100, 0, -7);
    check("tune held at 0", tune == 10'd0);

    // frozen filter and override
    start(333, 16'd1024, 2'd0, 1'b0);
    code = thermometer(7);
    repeat (10) @(negedge clk);
    check("frozen filter holds the preset", tune == 10'd333);
    tune_override         = 10'd77;
    tune_override_enable  = 1'b1;
    run                   = 1'b1;
    repeat (10) @(negedge clk);
    check("override forces tune", tune == 10'd77);
    tune_override_enable = 1'b0;
    run                  = 1'b0;
    repeat (2) @(negedge clk);
    check("override leaves the filter state alone", tune == 10'd333);

    // preset fractions either side of the code
    foreach (preset_fractions[i]) begin
      @(negedge clk);
      preset      = {10'd0, preset_fractions[i]};
      preset_load = 1'b1;
      @(negedge clk);
      preset_load = 1'b0;
      @(negedge clk);
      check($sformatf("preset code 0 fraction %0d", $signed(preset_fractions[i])), tune == 10'd0);
      preset      = {10'd700, preset_fractions[i]};
      preset_load = 1'b1;
      @(negedge clk);
      preset_load = 1'b0;
      @(negedge clk);
      check($sformatf("preset code 700 fraction %0d", $signed(preset_fractions[i])), tune == 10'd700);
    end

    // ready falls with a new g and rises again within four cycles
    code = 7'b0001111;
    start(500, 16'd1024, 2'd0, 1'b0);
    check("ready with settled products", ready == 1'b1);
    @(negedge clk);
    gain = 16'd2000;
    #1;
    check("ready cleared by a new g", ready == 1'b0);
    repeat (4) @(posedge clk);
    #100;
    check("ready within four cycles of a new g", ready == 1'b1);
    @(negedge clk);
    bandwidth = 2'd3;
    #1;
    check("ready cleared by a new bandwidth", ready == 1'b0);
    repeat (4) @(posedge clk);
    #100;
    check("ready within four cycles of a new bandwidth", ready == 1'b1);
    run_sequence("step +3 at g 1.95 and bandwidth x1.5 straight after the products", 60, 0, 3);

    // loop closed on the first edge after reset, on the reset values alone
    @(negedge clk);
    rst_n     = 1'b0;
    gain      = 16'd1536;
    bandwidth = 2'd1;
    polarity  = 1'b0;
    #1000 rst_n = 1'b1;
    check("ready straight after reset", ready_fast == 1'b1);
    check("tune at the reset preset", tune_fast == 10'd400);
    integrator    = 400.0;
    iir           = 400.0;
    checking_fast = 1'b1;
    run_sequence("step +5 closed straight after reset", 150, 0, 5);
    checking_fast = 1'b0;

    $display("loop_filter_test: largest tune error %0d LSB", worst_error);
    $display("failures = %0d", failures);
    if (failures > 0)
      $fatal(1, "loop_filter_test failed");
    $finish;
  end

endmodule
