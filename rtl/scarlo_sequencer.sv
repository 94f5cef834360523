// Start-up and calibration sequencer. After the bias fast start and the wait for vreg_ok it releases
// the divider, checks that div_clk runs, finds the band by a binary search on 256-cycle frequency
// counts at tuning code 512, closes the loop with the integrator preset from the final count, and
// trims the loop gain from the integrator's move between two channels 1/32 apart. It then tracks the
// channel with the trimmed gain until loss of lock or a new channel starts the search again. With
// calibration bypass it closes the loop at once on the registers' band, preset, gain and channel.

module scarlo_sequencer #(
    parameter logic [4:0]  BAND_RESET = 5'd16,
    parameter logic        FAST_START_SKIP_RESET = 1'b0,
    parameter logic [4:0]  N_INT_RESET = 5'd29,
    parameter logic [23:0] N_FRAC_RESET = 24'h666666
) (
    input  logic               clk,
    input  logic               rst_n,

    input  logic               loop_enable,
    input  logic               fast_start_skip,
    input  logic               calibration_bypass,
    input  logic               polarity,
    input  logic               vreg_ok,
    input  logic [28:0]        channel,
    input  logic               channel_apply,
    input  logic signed [15:0] chirp_step,
    input  logic [15:0]        chirp_length,
    input  logic [1:0]         chirp_shape,

    input  logic               products_ready,
    input  logic signed [3:0]  phase_error,
    input  logic               lost,
    input  logic [25:0]        integrator,

    output logic               count_window,
    output logic               count_request,
    input  logic               count_acknowledge,
    input  logic [9:0]         count,

    output logic [3:0]         state,
    output logic               tracking,
    output logic               bias_rst,
    output logic               div_hold,
    output logic               pfd_rst,
    output logic               filter_run,
    output logic [4:0]         band,
    output logic [28:0]        word_hold,
    output logic               apply_toggle,
    output logic [15:0]        preset,
    output logic               preset_load,
    output logic signed [27:0] integrator_add,
    output logic               use_trimmed_gain,
    output logic [15:0]        trimmed_gain,
    output logic [15:0]        oscillator_gain,
    output logic [9:0]         search_count,
    output logic               cal_fail
);

  typedef enum logic [3:0] {
    BIAS_RESET  = 4'd0,
    HOLD        = 4'd1,
    BAND_SEARCH = 4'd2,
    ACQUIRE     = 4'd3,
    GAIN_TRIM   = 4'd4,
    TRACK       = 4'd5,
    FAILED      = 4'd6,
    WAIT_SUPPLY = 4'd7,
    WAIT_CLOCK  = 4'd8
  } state_t;

  // waits in reference cycles
  localparam logic [11:0] BIAS_CYCLES     = 12'd63;
  localparam logic [11:0] VREG_TIMEOUT    = 12'd2047;
  localparam logic [11:0] CLOCK_TIMEOUT   = 12'd255;
  localparam logic [11:0] COUNT_TIMEOUT   = 12'd63;
  localparam logic [11:0] SEARCH_SETTLE   = 12'd31;
  localparam logic [11:0] WINDOW_CYCLES   = 12'd255;
  localparam logic [11:0] HOLD_CYCLES     = 12'd3;
  localparam logic [11:0] SETTLE_CYCLES   = 12'd562;
  localparam logic [11:0] SETTLE_TIMEOUT  = 12'd2047;
  localparam logic [11:0] AVERAGE_CYCLES  = 12'd255;
  localparam logic [11:0] FEED_DELAY      = 12'd2;

  // The count is compared as x = 256 N - count N_int, in N units with 24 fractional bits. One
  // count is 14.2 MHz, and a band is kept only within 72 units (35 MHz) of its mid-code frequency.
  localparam logic signed [39:0] REACH = 40'sd72 <<< 24;

  // trim: step 1/32 of N, its nominal move of 39.0625 codes in 1/65536 LSB, and the range centre
  localparam logic [28:0]        TRIM_STEP = 29'd1 << 19;
  localparam logic signed [27:0] TRIM_FEED = 28'sd2560000;
  localparam logic [28:0]        RANGE_CENTRE = 29'h1D5C28F6;
  localparam logic [9:0]         MID_CODE = 10'd512;
  localparam logic [9:0]         STRADDLE_GUARD = 10'd78;

  // accepted oscillator gain, 0.45 to 2.2 of nominal, as K_nominal / K_measured x 1024
  localparam logic [15:0] OSCILLATOR_GAIN_LOW = 16'd465;
  localparam logic [15:0] OSCILLATOR_GAIN_HIGH = 16'd2275;

  state_t current;
  logic [3:0]  step;
  logic [11:0] timer;
  logic [11:0] settle;
  logic        retried;
  logic        loop_closed;
  logic [1:0]  closed_age;
  logic        pfd_hold_low;
  logic        saturated;
  logic [1:0]  saturated_before;
  logic        settle_restart;
  logic        bypass_before;
  logic        bypass_switched_on;

  logic [28:0]        calibration_channel;
  logic [28:0]        point_one;
  logic [28:0]        point_two;
  logic               toward_higher;
  logic               step_up;
  logic [4:0]         band_result;
  logic [2:0]         bit_index;
  logic               extra_count;
  logic signed [39:0] x_now;
  logic signed [39:0] x_last;
  logic signed [39:0] x_magnitude;
  logic signed [39:0] x_last_magnitude;
  logic signed [39:0] x_acquire;
  logic [4:0]         band_last;
  logic               keep;
  logic [4:0]         band_next;
  logic [31:0]        x_magnitude_acquire;
  logic signed [20:0] preset_offset;
  logic signed [20:0] preset_code;
  logic [9:0]         preset_clamped;
  logic [9:0]         preset_acquire;
  logic [33:0]        sum;
  logic [33:0]        sum_first;
  logic signed [35:0] sum_difference;
  logic [9:0]         code_first;
  logic               code_up;
  logic               straddle;
  logic [15:0]        step_magnitude;
  logic [29:0]        move_magnitude;
  logic [23:0]        feed_gain;
  logic signed [29:0] channel_move;
  logic signed [27:0] track_feed;

  logic               multiply_start;
  logic [31:0]        multiply_a;
  logic [23:0]        multiply_b;
  logic [55:0]        product;
  logic               multiply_done;

  scarlo_multiplier #(
      .A_WIDTH(32),
      .B_WIDTH(24)
  ) multiplier (
      .clk    (clk),
      .rst_n  (rst_n),
      .start  (multiply_start),
      .a      (multiply_a),
      .b      (multiply_b),
      .product(product),
      .done   (multiply_done)
  );

  assign step_magnitude = chirp_step < 0 ? 16'(-chirp_step) : chirp_step;
  assign move_magnitude = channel_move < 0 ? 30'(-channel_move) : 30'(channel_move);
  assign saturated      = phase_error == 4'sd7 || phase_error == -4'sd7;

  // The bypass switched on over a running or failed calibration goes back through HOLD, so that
  // the loop closes on the channel register's word and not on a search or trim word.
  assign bypass_switched_on = calibration_bypass && !bypass_before;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      bypass_before <= 1'b0;
    else
      bypass_before <= calibration_bypass;

  // The settle waits restart on the fourth saturated code in a row and on every one after it. Lone
  // codes of 0 or 7 are normal in a settled loop (one in 20 cycles for stretches at N = 28.8), and
  // restarting on each of them can run the wait into its time-out.
  assign settle_restart = (saturated && saturated_before == 2'd3) || !filter_run;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      saturated_before <= 2'd0;
    else if (!saturated)
      saturated_before <= 2'd0;
    else if (saturated_before != 2'd3)
      saturated_before <= saturated_before + 2'd1;

  // search decision on the latest count
  assign x_now = 40'(signed'({3'd0, calibration_channel, 8'd0}))
               - 40'(signed'({1'b0, 15'(count * calibration_channel[28:24]), 24'd0}));
  assign x_magnitude      = x_now < 0 ? -x_now : x_now;
  assign x_last_magnitude = x_last < 0 ? -x_last : x_last;
  assign keep             = x_now >= 0;
  assign band_next        = keep ? band : band_result;

  // integrator preset from the count: 625/128 codes per unit of x at 100 kHz per code, the product
  // taken from the shared multiplier
  assign x_magnitude_acquire = 32'(x_acquire < 0 ? -x_acquire : x_acquire);
  assign preset_offset  = x_acquire < 0 ? -21'(product >> 31) : 21'(product >> 31);
  assign preset_code    = polarity ? 21'sd512 - preset_offset : 21'sd512 + preset_offset;
  assign preset_clamped = preset_code < 0 ? 10'd0 : preset_code > 21'sd1023 ? 10'd1023 : preset_code[9:0];

  // trim direction: toward the range centre, unless the move would cross the tuning DAC's mid-scale
  // step, taking up to twice the nominal move for an oscillator at half its nominal gain
  assign code_first = 10'(sum_first >> 24);
  assign code_up    = toward_higher ^ polarity;
  assign straddle   = code_up ? code_first < MID_CODE && code_first + STRADDLE_GUARD >= MID_CODE
                              : code_first >= MID_CODE && code_first - STRADDLE_GUARD < MID_CODE;
  assign sum_difference = 36'(sum) - 36'(sum_first);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      current             <= FAST_START_SKIP_RESET ? HOLD : BIAS_RESET;
      step                <= 4'd0;
      timer               <= 12'd0;
      settle              <= 12'd0;
      retried             <= 1'b0;
      bias_rst            <= !FAST_START_SKIP_RESET;
      div_hold            <= 1'b1;
      loop_closed         <= 1'b0;
      band                <= BAND_RESET;
      word_hold           <= {N_INT_RESET, N_FRAC_RESET};
      apply_toggle        <= 1'b0;
      preset              <= {10'd512, 6'd0};
      preset_load         <= 1'b0;
      integrator_add      <= 28'sd0;
      use_trimmed_gain    <= 1'b0;
      trimmed_gain        <= 16'd1024;
      oscillator_gain     <= 16'd1024;
      search_count        <= 10'd0;
      cal_fail            <= 1'b0;
      count_window        <= 1'b0;
      count_request       <= 1'b0;
      calibration_channel <= {N_INT_RESET, N_FRAC_RESET};
      point_one           <= {N_INT_RESET, N_FRAC_RESET};
      point_two           <= {N_INT_RESET, N_FRAC_RESET};
      toward_higher       <= 1'b0;
      step_up             <= 1'b0;
      band_result         <= 5'd0;
      bit_index           <= 3'd4;
      extra_count         <= 1'b0;
      x_last              <= 40'sd0;
      x_acquire           <= 40'sd0;
      preset_acquire      <= 10'd512;
      band_last           <= 5'd0;
      sum                 <= 34'd0;
      sum_first           <= 34'd0;
      feed_gain           <= 24'd0;
      channel_move        <= 30'sd0;
      track_feed          <= 28'sd0;
      multiply_start      <= 1'b0;
      multiply_a          <= 32'd0;
      multiply_b          <= 24'd0;
    end else begin
      timer          <= timer + 12'd1;
      preset_load    <= 1'b0;
      integrator_add <= 28'sd0;
      multiply_start <= 1'b0;

      if (!loop_enable && current != BIAS_RESET && !(channel_apply && calibration_bypass)) begin
        // loop disabled: divider and PFD held, filter frozen
        current      <= HOLD;
        step         <= 4'd0;
        div_hold     <= 1'b1;
        loop_closed  <= 1'b0;
        count_window <= 1'b0;

      end else if (channel_apply && calibration_bypass) begin
        // the register's word goes straight to the divider, whatever the state
        word_hold    <= channel;
        apply_toggle <= !apply_toggle;

      end else if (bypass_switched_on && current != BIAS_RESET && current != HOLD && current != WAIT_SUPPLY) begin
        // divider held for HOLD_CYCLES before the bypass closes the loop
        current          <= HOLD;
        step             <= 4'd1;
        timer            <= 12'd0;
        div_hold         <= 1'b1;
        loop_closed      <= 1'b0;
        count_window     <= 1'b0;
        use_trimmed_gain <= 1'b0;

      end else if (channel_apply && current != BIAS_RESET && current != HOLD && current != WAIT_SUPPLY) begin
        // a new channel is searched for from the start
        current          <= WAIT_CLOCK;
        step             <= 4'd0;
        div_hold         <= 1'b0;
        loop_closed      <= 1'b0;
        count_window     <= 1'b0;
        cal_fail         <= 1'b0;
        use_trimmed_gain <= 1'b0;

      end else
        case (current)
          BIAS_RESET:
            if (timer == BIAS_CYCLES || fast_start_skip) begin
              current  <= HOLD;
              bias_rst <= 1'b0;
            end

          HOLD, WAIT_SUPPLY:
            if (current == HOLD && !vreg_ok) begin
              current <= WAIT_SUPPLY;
              timer   <= 12'd0;
            end else if (!vreg_ok) begin
              if (timer == VREG_TIMEOUT) begin
                current  <= FAILED;
                cal_fail <= 1'b1;
              end
            end else if (calibration_bypass) begin
              if (products_ready && (step == 4'd0 || timer >= HOLD_CYCLES)) begin
                current      <= TRACK;
                step         <= 4'd1;
                div_hold     <= 1'b0;
                loop_closed  <= 1'b1;
                word_hold    <= channel;
                apply_toggle <= !apply_toggle;
              end
            end else begin
              current          <= WAIT_CLOCK;
              step             <= 4'd0;
              div_hold         <= 1'b0;
              cal_fail         <= 1'b0;
              use_trimmed_gain <= 1'b0;
            end

          WAIT_CLOCK:
            case (step)
              4'd0: begin
                // chirp centre, N + step x length / 2
                multiply_a     <= 32'(step_magnitude);
                multiply_b     <= 24'(chirp_length);
                multiply_start <= 1'b1;
                retried        <= 1'b0;
                step           <= 4'd1;
              end
              4'd1:
                if (multiply_done && !multiply_start) begin
                  if (chirp_shape == 2'd1 || chirp_shape == 2'd2)
                    calibration_channel <= chirp_step < 0 ? channel - 29'(product >> 1)
                                                          : channel + 29'(product >> 1);
                  else
                    calibration_channel <= channel;
                  step <= 4'd2;
                end
              4'd2: begin
                word_hold     <= {calibration_channel[28:24], 24'd0};
                apply_toggle  <= !apply_toggle;
                preset        <= {MID_CODE, 6'd0};
                preset_load   <= 1'b1;
                count_request <= !count_request;
                timer         <= 12'd0;
                step          <= 4'd3;
              end
              default:
                if (count_acknowledge == count_request) begin
                  current     <= BAND_SEARCH;
                  step        <= 4'd0;
                  timer       <= 12'd0;
                  band        <= 5'd16;
                  band_result <= 5'd0;
                  bit_index   <= 3'd4;
                  extra_count <= 1'b0;
                end else if (timer == CLOCK_TIMEOUT) begin
                  current  <= FAILED;
                  div_hold <= 1'b1;
                  cal_fail <= 1'b1;
                end
            endcase

          BAND_SEARCH:
            case (step)
              4'd0:
                if (timer == SEARCH_SETTLE) begin
                  count_window <= 1'b1;
                  timer        <= 12'd0;
                  step         <= 4'd1;
                end
              4'd1:
                if (timer == WINDOW_CYCLES) begin
                  count_window  <= 1'b0;
                  count_request <= !count_request;
                  timer         <= 12'd0;
                  step          <= 4'd2;
                end
              4'd2:
                if (count_acknowledge == count_request) begin
                  search_count <= count;
                  step         <= 4'd3;
                end else if (timer == COUNT_TIMEOUT) begin
                  current  <= FAILED;
                  div_hold <= 1'b1;
                  cal_fail <= 1'b1;
                end
              default: begin
                timer <= 12'd0;
                step  <= 4'd0;
                if (extra_count) begin
                  // the nearer of the last two bands
                  if (x_magnitude > x_last_magnitude) begin
                    band      <= band_last;
                    x_acquire <= x_last;
                  end else begin
                    x_acquire <= x_now;
                  end
                  current <= ACQUIRE;
                end else begin
                  band_result <= band_next;
                  band_last   <= band;
                  x_last      <= x_now;
                  if (bit_index != 3'd0) begin
                    band      <= band_next | (5'd1 << (bit_index - 3'd1));
                    bit_index <= bit_index - 3'd1;
                  end else if (keep && band == 5'd31) begin
                    x_acquire <= x_now;
                    current   <= ACQUIRE;
                  end else begin
                    band        <= keep ? band + 5'd1 : band - 5'd1;
                    extra_count <= 1'b1;
                  end
                end
              end
            endcase

          ACQUIRE:
            case (step)
              4'd0:
                if (x_acquire > REACH || x_acquire < -REACH) begin
                  current  <= FAILED;
                  div_hold <= 1'b1;
                  cal_fail <= 1'b1;
                end else begin
                  // first point half a trim step from the channel, away from the range centre
                  toward_higher <= calibration_channel < RANGE_CENTRE;
                  point_one     <= calibration_channel < RANGE_CENTRE ? calibration_channel - (TRIM_STEP >> 1)
                                                                      : calibration_channel + (TRIM_STEP >> 1);
                  x_acquire     <= calibration_channel < RANGE_CENTRE ? x_acquire - (40'sd1 <<< 26)
                                                                      : x_acquire + (40'sd1 <<< 26);
                  step          <= 4'd1;
                end
              4'd1: begin
                multiply_a     <= x_magnitude_acquire;
                multiply_b     <= 24'd625;
                multiply_start <= 1'b1;
                step           <= 4'd2;
              end
              4'd2:
                if (multiply_done && !multiply_start) begin
                  preset_acquire <= preset_clamped;
                  step           <= 4'd3;
                end
              4'd3: begin
                div_hold    <= 1'b1;
                loop_closed <= 1'b0;
                step        <= 4'd4;
              end
              4'd4: begin
                word_hold    <= point_one;
                apply_toggle <= !apply_toggle;
                preset       <= {preset_acquire, 6'd0};
                preset_load  <= 1'b1;
                timer        <= 12'd0;
                step         <= 4'd5;
              end
              4'd5:
                if (timer == HOLD_CYCLES) begin
                  div_hold    <= 1'b0;
                  loop_closed <= 1'b1;
                  timer       <= 12'd0;
                  settle      <= 12'd0;
                  step        <= 4'd6;
                end
              4'd6:
                if (settle == SETTLE_CYCLES) begin
                  sum   <= 34'd0;
                  timer <= 12'd0;
                  step  <= 4'd7;
                end else if (timer == SETTLE_TIMEOUT) begin
                  // two failed acquisitions end the calibration
                  if (retried) begin
                    current     <= FAILED;
                    div_hold    <= 1'b1;
                    loop_closed <= 1'b0;
                    cal_fail    <= 1'b1;
                  end else begin
                    retried <= 1'b1;
                    step    <= 4'd3;
                  end
                end else begin
                  settle <= settle_restart ? 12'd0 : settle + 12'd1;
                end
              default: begin
                sum <= sum + 34'(integrator);
                if (timer == AVERAGE_CYCLES) begin
                  sum_first <= sum + 34'(integrator);
                  current   <= GAIN_TRIM;
                  step      <= 4'd0;
                end
              end
            endcase

          GAIN_TRIM:
            case (step)
              4'd0: begin
                step_up   <= toward_higher ^ straddle;
                point_two <= toward_higher ^ straddle ? point_one + TRIM_STEP : point_one - TRIM_STEP;
                step      <= 4'd1;
              end
              4'd1: begin
                word_hold    <= point_two;
                apply_toggle <= !apply_toggle;
                timer        <= 12'd0;
                step         <= 4'd2;
              end
              4'd2:
                // the nominal code change, when the divider takes the new word
                if (timer == FEED_DELAY) begin
                  integrator_add <= step_up ^ polarity ? TRIM_FEED : -TRIM_FEED;
                  timer          <= 12'd0;
                  settle         <= 12'd0;
                  step           <= 4'd3;
                end
              4'd3:
                if (settle == SETTLE_CYCLES) begin
                  sum   <= 34'd0;
                  timer <= 12'd0;
                  step  <= 4'd4;
                end else if (timer == SETTLE_TIMEOUT) begin
                  if (retried) begin
                    current     <= FAILED;
                    div_hold    <= 1'b1;
                    loop_closed <= 1'b0;
                    cal_fail    <= 1'b1;
                  end else begin
                    retried <= 1'b1;
                    current <= ACQUIRE;
                    step    <= 4'd3;
                  end
                end else begin
                  settle <= settle_restart ? 12'd0 : settle + 12'd1;
                end
              4'd4: begin
                sum <= sum + 34'(integrator);
                if (timer == AVERAGE_CYCLES)
                  step <= 4'd5;
              end
              4'd5: begin
                // integrator move in 1/65536 LSB, oriented so that a working loop gives a positive one
                if ((step_up ^ polarity ? sum_difference : -sum_difference) <= 36'sd0) begin
                  current     <= FAILED;
                  div_hold    <= 1'b1;
                  loop_closed <= 1'b0;
                  cal_fail    <= 1'b1;
                end else begin
                  multiply_a     <= 32'((step_up ^ polarity ? sum_difference : -sum_difference) >>> 8);
                  multiply_b     <= 24'd26844;
                  multiply_start <= 1'b1;
                  step           <= 4'd6;
                end
              end
              4'd6:
                // K_nominal / K_measured x 1024: the move over 39.0625 codes
                if (multiply_done && !multiply_start) begin
                  oscillator_gain <= product[55:42] != 14'd0 ? 16'hFFFF : product[41:26];
                  step            <= 4'd7;
                end
              4'd7:
                if (oscillator_gain < OSCILLATOR_GAIN_LOW || oscillator_gain > OSCILLATOR_GAIN_HIGH) begin
                  current     <= FAILED;
                  div_hold    <= 1'b1;
                  loop_closed <= 1'b0;
                  cal_fail    <= 1'b1;
                end else begin
                  multiply_a     <= 32'(oscillator_gain);
                  multiply_b     <= 24'd1250;
                  multiply_start <= 1'b1;
                  step           <= 4'd8;
                end
              4'd8:
                if (multiply_done && !multiply_start) begin
                  // 1250 x g: feed-forward per unit of N in 2^-24, shifted down by 18
                  feed_gain      <= product[23:0];
                  multiply_a     <= 32'(channel);
                  multiply_b     <= 24'd35666;
                  multiply_start <= 1'b1;
                  step           <= 4'd9;
                end
              4'd9:
                if (multiply_done && !multiply_start) begin
                  // N / 29.4 x 2^15
                  multiply_a     <= 32'(oscillator_gain);
                  multiply_b     <= 24'(product[44:29]);
                  multiply_start <= 1'b1;
                  channel_move   <= 30'(signed'({1'b0, channel})) - 30'(signed'({1'b0, point_two}));
                  step           <= 4'd10;
                end
              4'd10:
                if (multiply_done && !multiply_start) begin
                  trimmed_gain   <= product[46:31] != 16'd0 ? 16'hFFFF : product[30:15];
                  multiply_a     <= 32'(move_magnitude);
                  multiply_b     <= feed_gain;
                  multiply_start <= 1'b1;
                  step           <= 4'd11;
                end
              default:
                if (multiply_done && !multiply_start) begin
                  track_feed       <= (channel_move < 0) ^ polarity ? -28'(product >> 18) : 28'(product >> 18);
                  word_hold        <= channel;
                  apply_toggle     <= !apply_toggle;
                  use_trimmed_gain <= 1'b1;
                  current          <= TRACK;
                  step             <= 4'd0;
                  timer            <= 12'd0;
                end
            endcase

          TRACK:
            if (step == 4'd0) begin
              if (timer == FEED_DELAY) begin
                integrator_add <= track_feed;
                step           <= 4'd1;
              end
            end else if (lost && !calibration_bypass) begin
              current      <= WAIT_CLOCK;
              step         <= 4'd0;
              loop_closed  <= 1'b0;
              use_trimmed_gain <= 1'b0;
            end

          default: ;  // FAILED until the loop is disabled or a channel is applied
        endcase
    end

  // The PFD leaves reset on the falling edge after the loop closes, so it starts measuring halfway
  // between reference edges. It enters reset together with the divider.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      pfd_hold_low <= 1'b1;
    else
      pfd_hold_low <= !loop_closed;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      closed_age <= 2'd0;
    else if (!loop_closed)
      closed_age <= 2'd0;
    else if (closed_age != 2'd3)
      closed_age <= closed_age + 2'd1;

  assign pfd_rst    = !loop_closed || pfd_hold_low;
  assign filter_run = loop_closed && closed_age >= 2'd2;
  assign state      = current;
  assign tracking   = current == TRACK && step != 4'd0;

endmodule
