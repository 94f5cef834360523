// Reset test: every output of scarlo_core must be known from the reset onwards

`timescale 1ps / 1ps

module reset_test;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        vreg_ok = 1'b0;
  logic [6:0]  code = 7'b0001111;
  logic [3:0]  reg_addr = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we = 1'b0;

  logic [15:0] reg_rdata;
  logic [4:0]  band;
  logic [9:0]  tune;
  logic [3:0]  p;
  logic        div_hold;
  logic        pfd_rst;
  logic        bias_rst;
  logic        lock;
  logic        cal_fail;

  scarlo_core dut (.*);

  // a core whose reset values close the loop at a preset with no register write
  logic [15:0] preset_rdata;
  logic [4:0]  preset_band;
  logic [9:0]  preset_tune;
  logic [3:0]  preset_p;
  logic        preset_div_hold;
  logic        preset_pfd_rst;
  logic        preset_bias_rst;
  logic        preset_lock;
  logic        preset_cal_fail;

  scarlo_core #(
      .BAND_RESET    (5'd20),
      .PRESET_RESET  ({10'd300, 6'd0}),
      .GAIN_RESET    (16'd1100),
      .CONTROL_RESET (5'b11001),
      .N_INT_RESET   (5'd28),
      .N_FRAC_RESET  (24'hCCCCCD)
  ) preset_dut (
      .ref_clk  (ref_clk),
      .div_clk  (div_clk),
      .rst_n    (rst_n),
      .vreg_ok  (1'b1),
      .code     (code),
      .reg_addr (4'd0),
      .reg_wdata(16'd0),
      .reg_we   (1'b0),
      .reg_rdata(preset_rdata),
      .band     (preset_band),
      .tune     (preset_tune),
      .p        (preset_p),
      .div_hold (preset_div_hold),
      .pfd_rst  (preset_pfd_rst),
      .bias_rst (preset_bias_rst),
      .lock     (preset_lock),
      .cal_fail (preset_cal_fail)
  );

  // clocks, div_clk unrelated to ref_clk
  always #4000 ref_clk = !ref_clk;

  initial begin
    #1300;
    forever #3870 div_clk = !div_clk;
  end

  // unknown outputs
  logic [79:0] outputs;
  logic [79:0] unknown_bits = 80'd0;
  logic        checking = 1'b0;
  logic [15:0] p_seen = 16'd0;
  int          unknowns;
  int          problems = 0;

  assign outputs = {reg_rdata, band, tune, p, div_hold, pfd_rst, bias_rst, lock, cal_fail,
                    preset_rdata, preset_band, preset_tune, preset_p, preset_div_hold, preset_pfd_rst,
                    preset_bias_rst, preset_lock, preset_cal_fail};

  task automatic scan();
    for (int i = 0; i < 80; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        unknown_bits[i] = 1'b1;
  endtask

  always @(ref_clk or div_clk)
    if (checking) begin
      #1;
      scan();
    end

  always @(posedge div_clk)
    if (checking && !div_hold && p !== 4'bx)
      p_seen[p] = 1'b1;

  // PFD release half a cycle after the divider
  realtime hold_fall = 0.0;
  realtime pfd_fall = 0.0;

  always @(negedge div_hold)
    hold_fall = $realtime;

  always @(negedge pfd_rst)
    pfd_fall = $realtime;

  // reference edges after rst_n rises, counted from 1, and the preset core's release
  int  edge_count = 0;
  real preset_hold_fall = -1.0;
  real preset_pfd_fall = -1.0;

  always @(posedge ref_clk)
    if (rst_n && checking)
      edge_count++;

  always @(negedge preset_div_hold)
    if (preset_hold_fall < 0.0)
      preset_hold_fall = real'(edge_count);

  always @(negedge preset_pfd_rst)
    if (preset_pfd_fall < 0.0)
      preset_pfd_fall = real'(edge_count) + (ref_clk ? 0.0 : 0.5);

  int preset_tune_move = -1;

  always @(preset_tune)
    if (checking && rst_n && preset_tune_move < 0 && preset_tune !== 10'd300)
      preset_tune_move = edge_count;

  // register port
  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge ref_clk);
    reg_we    = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    @(negedge ref_clk);
    data = reg_rdata;
  endtask

  task automatic expect_value(input string what, input int actual, input int wanted);
    if (actual != wanted) begin
      $display("reset_test: %s is %0d, expected %0d", what, actual, wanted);
      problems++;
    end
  endtask

  logic [15:0] status;
  int          tune_start;

  initial begin
    // reset from an unknown state
    #1000 rst_n = 1'b0;
    #1000 checking = 1'b1;
    scan();
    #100000 rst_n = 1'b1;

    // The preset core releases the divider on the second rising edge and the PFD half a cycle
    // later. The PFD's first edge is then edge 3, and with the code one unit high tune first moves
    // on edge 5.
    repeat (6) @(posedge ref_clk);
    expect_value("preset core: rising edge of the divider release", int'(preset_hold_fall), 2);
    expect_value("preset core: PFD release in half cycles", int'(2.0 * preset_pfd_fall), 5);
    expect_value("preset core: band", int'(preset_band), 20);
    expect_value("preset core: rising edge of the first tune move", preset_tune_move, 5);
    expect_value("preset core: tune after its first move", int'(preset_tune), 301);
    expect_value("preset core: bias fast start skipped", int'(preset_bias_rst), 0);

    // bias fast start
    repeat (40) @(posedge ref_clk);
    expect_value("bias_rst during fast start", int'(bias_rst), 1);
    repeat (40) @(posedge ref_clk);
    expect_value("bias_rst after fast start", int'(bias_rst), 0);
    expect_value("div_hold before loop_enable", int'(div_hold), 1);
    expect_value("pfd_rst before loop_enable", int'(pfd_rst), 1);

    // presets and channel 28.8 with the calibration bypassed, then close the loop
    write_register(4'd0, 16'h0010);
    write_register(4'd5, {10'd300, 6'd0});
    write_register(4'd1, {8'hCC, 3'd0, 5'd28});
    write_register(4'd2, 16'hCCCD);
    write_register(4'd0, 16'h0100);
    repeat (4) @(posedge ref_clk);
    tune_start = int'(tune);
    expect_value("tune at preset", tune_start, 300);
    write_register(4'd0, 16'h0011);

    // the divider stays held until the regulator is in regulation
    repeat (10) @(posedge ref_clk);
    expect_value("div_hold with vreg_ok low", int'(div_hold), 1);
    vreg_ok = 1'b1;
    repeat (4) @(posedge ref_clk);
    expect_value("div_hold with vreg_ok high", int'(div_hold), 0);
    expect_value("pfd_rst delay after div_hold in ps", int'(pfd_fall - hold_fall), 4000);

    // code one unit above mid-scale, then alternating about it, then saturated
    repeat (200) @(posedge ref_clk);
    expect_value("lock with a mean error of one unit", int'(lock), 0);
    repeat (200) @(negedge ref_clk)
      code = code == 7'b0001111 ? 7'b0000111 : 7'b0001111;
    expect_value("lock with a mean error of zero", int'(lock), 1);
    read_register(4'd12, status);
    code = 7'b1111111;
    repeat (20) @(posedge ref_clk);
    expect_value("lock with the TDC saturated", int'(lock), 0);
    code = 7'b0001111;

    expect_value("state", int'(status[3:0]), 5);
    expect_value("lock in status", int'(status[9]), 1);
    if (int'(tune) == tune_start) begin
      $display("reset_test: tune never moved from %0d", tune_start);
      problems++;
    end
    if ($countones(p_seen) < 2 || p_seen[10:0] != 11'd0) begin
      $display("reset_test: divider program values seen %b", p_seen);
      problems++;
    end

    // N = 30.8 is refused and flagged until STATUS is read, and the channel stays
    p_seen = 16'd0;
    write_register(4'd1, {8'hCC, 3'd0, 5'd30});
    write_register(4'd0, 16'h0100);
    read_register(4'd12, status);
    expect_value("refused after N = 30.8", int'(status[12]), 1);
    read_register(4'd12, status);
    expect_value("refused cleared by reading STATUS", int'(status[12]), 0);
    write_register(4'd1, {8'hEC, 3'd0, 5'd29});
    write_register(4'd0, 16'h0100);
    read_register(4'd12, status);
    expect_value("refused after N = 29.92 + 2^-8", int'(status[12]), 1);
    write_register(4'd1, {8'hCC, 3'd0, 5'd28});
    write_register(4'd0, 16'h0100);
    read_register(4'd12, status);
    expect_value("refused cleared by an accepted word", int'(status[12]), 0);
    read_register(4'd0, status);
    expect_value("CONTROL kept by the apply", int'(status), 16'h0011);
    expect_value("div_hold after the apply", int'(div_hold), 0);
    repeat (10) @(posedge div_clk);
    if (p_seen[15] || p_seen[0] || p_seen[10:0] != 11'd0 || $countones(p_seen) < 2) begin
      $display("reset_test: a refused word reached the divider, program values %b", p_seen);
      problems++;
    end

    // Chirp span, 859 x 6250 = 0.32 of N. Step and length are taken while the shape is off.
    write_register(4'd8, 16'd859);
    write_register(4'd9, 16'd6250);
    write_register(4'd10, 16'h10C1);
    read_register(4'd12, status);
    expect_value("refused after a chirp from 28.8 up", int'(status[12]), 0);
    write_register(4'd1, {8'hE6, 3'd0, 5'd29});
    write_register(4'd2, 16'h6666);
    write_register(4'd0, 16'h0100);
    read_register(4'd12, status);
    expect_value("refused after applying 29.9 under the chirp", int'(status[12]), 1);
    expect_value("channel kept under the chirp", int'(dut.channel), 29'h1CCCCCCD);
    write_register(4'd1, {8'h80, 3'd0, 5'd29});
    write_register(4'd2, 16'h0000);
    write_register(4'd0, 16'h0100);
    read_register(4'd12, status);
    expect_value("refused after applying 29.5 under the chirp", int'(status[12]), 0);
    write_register(4'd8, -16'sd859);
    read_register(4'd12, status);
    expect_value("refused after a downward step from 29.5", int'(status[12]), 0);
    write_register(4'd1, {8'hE6, 3'd0, 5'd28});
    write_register(4'd2, 16'h6666);
    write_register(4'd0, 16'h0100);
    read_register(4'd12, status);
    expect_value("refused after applying 28.9 under the downward chirp", int'(status[12]), 1);
    write_register(4'd8, -16'sd5000);
    read_register(4'd12, status);
    expect_value("refused after a step to below 28.8", int'(status[12]), 1);
    read_register(4'd8, status);
    expect_value("CHIRP_STEP kept", int'(signed'(status)), -859);
    write_register(4'd10, 16'h10C0);
    write_register(4'd8, 16'd2000);
    write_register(4'd10, 16'h10C2);
    read_register(4'd12, status);
    expect_value("refused after a triangle from 29.5 to 30.25", int'(status[12]), 1);
    read_register(4'd10, status);
    expect_value("CHIRP_MODE kept", int'(status), 16'h10C0);
    expect_value("channel after the chirp writes", int'(dut.channel), 29'h1D800000);

    // open the loop again
    write_register(4'd0, 16'h0010);
    repeat (4) @(posedge ref_clk);
    expect_value("div_hold after loop_enable cleared", int'(div_hold), 1);
    repeat (20) @(posedge ref_clk);

    unknowns = $countones(unknown_bits);
    $display("reset_unknowns = %0d", unknowns);
    if (unknowns > 0)
      $display("reset_test: unknown output bits %b", unknown_bits);
    if (unknowns > 0 || problems > 0)
      $fatal(1, "reset_test failed with %0d unknown outputs and %0d other problems", unknowns, problems);
    $finish;
  end

endmodule
