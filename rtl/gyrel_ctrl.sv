// Start-up, calibration and lock control of the Gyrel PLL, clocked by the reference.
// After reset it holds the loop at the middle preset, picks the ring band whose fdiv count is closest
// to 32, counts fdiv at the low preset, the high preset and ladder code 51, and sets the pump code
// from the difference between the high and low counts. From the low count and the count at code 51
// it predicts the ladder code of the lock point, holds the loop there and then releases hold and
// watches fdiv in 32-cycle windows for lock and loss of lock. fdiv is counted by a Gray counter in
// its own domain, the only logic that fdiv clocks.

module gyrel_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fdiv,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       write,
    output logic [7:0] rdata,
    output logic [2:0] band,
    output logic [6:0] icp,
    output logic [2:0] divsel,
    output logic       hold,
    output logic [1:0] presel,
    output logic [5:0] pre,
    output logic       en,
    output logic       cp_en,
    output logic       locked,
    output logic       cal_fail
);

  // K of the trim rule: code = round(K N / dcount)
  localparam logic [11:0] TRIM_CONSTANT = 12'd280;

  localparam logic [2:0] RATIO_RESET = 3'd4;  // N = 16
  localparam logic [2:0] RATIO_MAX = 3'd4;
  localparam logic [6:0] CODE_MAX = 7'd127;

  localparam logic [1:0] PRESET_LOW = 2'd0;
  localparam logic [1:0] PRESET_MIDDLE = 2'd1;
  localparam logic [1:0] PRESET_HIGH = 2'd2;
  localparam logic [1:0] PRESET_LADDER = 2'd3;

  // The acquisition preset in 64ths of a code is 478 at the low count and 2722 more at the count
  // on ladder code 51, plus 32 to round. With the rounding folded into the numerator it takes one
  // division: code = floor((510 span + 2722 (20 N - count_low)) / (64 span)), saturated at 0 and 63,
  // where span is the ladder count less the low count.
  localparam logic [5:0] PRESET_NO_GAIN = 6'd21;
  localparam logic [5:0] GAIN_LADDER_CODE = 6'd51;

  localparam logic [7:0] POWER_UP_CYCLES = 8'd64;
  localparam logic [7:0] SETTLE_CYCLES = 8'd32;
  // hold rises two cycles after the loop is opened, so a wait that starts there is two cycles longer
  localparam logic [7:0] HELD_SETTLE_CYCLES = SETTLE_CYCLES + 8'd2;
  localparam logic [7:0] BAND_CYCLES = 8'd32;
  localparam logic [7:0] GAIN_CYCLES = 8'd160;
  localparam logic [7:0] WINDOW_CYCLES = 8'd32;
  localparam logic [7:0] DIVIDER_STEPS = 8'd18;
  localparam logic [7:0] PRESET_STEPS = 8'd6;
  // numerator, clamp, preset steps, then the trim's own setup, steps and result
  localparam logic [7:0] TRIM_START = DIVIDER_STEPS + PRESET_STEPS + 8'd3;
  localparam logic [5:0] ACQUIRE_WINDOWS = 6'd32;
  localparam logic [2:0] LOCK_WINDOWS = 3'd4;
  localparam logic [10:0] COUNT_TARGET = 11'd32;

  typedef enum logic [3:0] {
    POWER_UP    = 4'd0,
    BAND_SETTLE = 4'd1,
    BAND_COUNT  = 4'd2,
    GAIN_SETTLE = 4'd3,
    GAIN_COUNT  = 4'd4,
    TRIM        = 4'd5,
    PRESET      = 4'd6,
    ACQUIRE     = 4'd7,
    LOCKED      = 4'd8,
    FAILED      = 4'd9
  } state_t;

  function automatic logic [3:0] gray_to_binary(input logic [3:0] gray_code);
    logic [3:0] binary;
    binary[3] = gray_code[3];
    for (int i = 2; i >= 0; i--) binary[i] = binary[i+1] ^ gray_code[i];
    return binary;
  endfunction

  function automatic logic [3:0] binary_to_gray(input logic [3:0] binary);
    return binary ^ (binary >> 1);
  endfunction

  // Reference-domain reset: asserted at once, released on the second clk edge.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // fdiv domain
  // The counter's reset is released by two fdiv edges, so it stays cleared while the ring is off
  // and never leaves reset part-way through an fdiv period.
  logic [1:0] fdiv_reset_sync;
  logic       fdiv_reset_n;
  logic [3:0] fdiv_gray;

  always_ff @(posedge fdiv or negedge rst_n)
    if (!rst_n) fdiv_reset_sync <= 2'b00;
    else fdiv_reset_sync <= {fdiv_reset_sync[0], 1'b1};

  assign fdiv_reset_n = fdiv_reset_sync[1];

  always_ff @(posedge fdiv or negedge fdiv_reset_n)
    if (!fdiv_reset_n) fdiv_gray <= 4'd0;
    else fdiv_gray <= binary_to_gray(gray_to_binary(fdiv_gray) + 4'd1);

  // fdiv edges per reference cycle
  // The Gray value changes one bit an edge, so a sample taken mid-change reads the old or the new
  // count. Up to 15 edges a cycle difference correctly, against about 3 at the fastest fdiv.
  logic [3:0] gray_meta, gray_sync;
  logic [3:0] fdiv_count, fdiv_previous, edges;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      gray_meta     <= 4'd0;
      gray_sync     <= 4'd0;
      fdiv_previous <= 4'd0;
    end else begin
      gray_meta     <= fdiv_gray;
      gray_sync     <= gray_meta;
      fdiv_previous <= fdiv_count;
    end

  assign fdiv_count = gray_to_binary(gray_sync);
  assign edges = fdiv_count - fdiv_previous;

  // Registers
  logic [2:0]  ratio;
  logic        band_override;
  logic [2:0]  band_forced;
  logic        trim_override;
  logic [6:0]  code_forced;
  logic [11:0] trim_constant;
  logic        lost_lock;
  logic        restart;
  logic        loss;
  logic [9:0]  gain_count;
  state_t      state;

  assign restart = write && (addr == 3'd0 || (addr == 3'd5 && wdata[0]));

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      ratio         <= RATIO_RESET;
      band_override <= 1'b0;
      band_forced   <= 3'd0;
      trim_override <= 1'b0;
      code_forced   <= 7'd0;
      trim_constant <= TRIM_CONSTANT;
      lost_lock     <= 1'b0;
    end else begin
      if (write)
        case (addr)
          3'd0: ratio <= (wdata[2:0] > RATIO_MAX) ? RATIO_MAX : wdata[2:0];
          3'd1: {band_override, band_forced} <= {wdata[7], wdata[2:0]};
          3'd2: {trim_override, code_forced} <= wdata;
          3'd3: trim_constant[7:0] <= wdata;
          3'd4: trim_constant[11:8] <= wdata[3:0];
          default: ;
        endcase

      if (loss) lost_lock <= 1'b1;
      else if (write && addr == 3'd6 && wdata[5]) lost_lock <= 1'b0;
    end

  // Band and trim read back the value in use, which is the calibrated one while not overridden
  logic [7:0] register_file[8];

  assign register_file[0] = {5'd0, ratio};
  assign register_file[1] = {band_override, 4'd0, band};
  assign register_file[2] = {trim_override, icp};
  assign register_file[3] = trim_constant[7:0];
  assign register_file[4] = {4'd0, trim_constant[11:8]};
  assign register_file[5] = {2'd0, pre};
  assign register_file[6] = {1'b0, cal_fail, lost_lock, locked, state};
  assign register_file[7] = (gain_count > 10'd255) ? 8'd255 : gain_count[7:0];
  assign rdata = register_file[addr];

  // Sequencer state
  logic [7:0]  timer;
  logic [10:0] count;
  logic [10:0] count_low;
  logic signed [11:0] dcount;
  logic signed [11:0] ladder_span;

  logic [2:0]  trial;
  logic [2:0]  sar;
  logic [2:0]  sar_bit;
  logic        neighbour;
  logic [7:0]  measured;
  logic [2:0]  best_band;
  logic [10:0] best_error;
  logic [1:0]  gain_preset;

  logic [17:0] quotient;
  logic [11:0] remainder;
  logic [11:0] divisor;
  logic [6:0]  code;

  logic [5:0]  windows;
  logic [2:0]  good_windows;
  logic signed [5:0] difference;
  logic        slipped;
  logic        second_loss;
  logic        research;

  // Where a calibration starts and where the search hands over, skipping overridden steps
  state_t calibrate_state;
  state_t after_search_state;

  always_comb begin
    if (!band_override) calibrate_state = BAND_SETTLE;
    else if (!trim_override) calibrate_state = GAIN_SETTLE;
    else calibrate_state = PRESET;

    if (!trim_override) after_search_state = GAIN_SETTLE;
    else after_search_state = PRESET;
  end

  // Window count, saturated so that a runaway ring cannot wrap it
  logic [11:0] count_sum;
  logic [10:0] count_next;

  assign count_sum = {1'b0, count} + {8'd0, edges};
  assign count_next = count_sum[11] ? 11'h7ff : count_sum[10:0];

  // Band search step
  logic        below;
  logic [10:0] error;
  logic        better;
  logic [7:0]  measured_next;
  logic [2:0]  sar_next;

  always_comb begin
    below = count_next <= COUNT_TARGET;
    error = below ? COUNT_TARGET - count_next : count_next - COUNT_TARGET;
    better = measured == 8'd0 || error < best_error || (error == best_error && trial < best_band);
    measured_next = measured | (8'd1 << trial);
    sar_next = below ? sar | sar_bit : sar;
  end

  // Trim division: code = floor((2 K N + dcount) / (2 dcount)), which is K N / dcount rounded half up
  logic [4:0]  ratio_n;
  logic [16:0] product;
  logic [17:0] numerator;
  logic [12:0] partial;

  assign ratio_n = {{1'b0, ratio} + 4'd4, 1'b0};
  assign product = 17'(trim_constant) * 17'(ratio_n);
  assign numerator = {product, 1'b0} + {7'd0, dcount[10:0]};
  assign partial = {remainder, quotient[17]};

  // Preset numerator, and its limit 64 span once the ladder span is in the divisor
  logic [8:0]  preset_target;
  logic signed [12:0] preset_offset;
  logic signed [23:0] offset_wide;
  logic signed [23:0] span_wide;
  logic signed [23:0] preset_sum;
  logic [17:0] preset_scaled;
  logic [17:0] preset_limit;

  assign preset_target = 9'(ratio_n) * 9'd20;
  assign preset_offset = signed'({4'd0, preset_target}) - signed'({2'd0, count_low});
  assign offset_wide = 24'(preset_offset);
  assign span_wide = signed'({13'd0, ladder_span[10:0]});

  // 2722 = 2048 + 512 + 128 + 32 + 2 and 510 = 512 - 2, which synthesise smaller than the products
  assign preset_sum = (offset_wide <<< 11) + (offset_wide <<< 9) + (offset_wide <<< 7) + (offset_wide <<< 5)
                    + (offset_wide <<< 1) + (span_wide <<< 9) - (span_wide <<< 1);
  assign preset_scaled = 18'(preset_sum >>> 6);
  assign preset_limit = {divisor, 6'd0};

  // Lock windows
  logic signed [6:0] difference_sum;
  logic signed [5:0] difference_next;
  logic        slip;
  logic        window_end;
  logic        window_good;

  assign difference_sum = 7'(difference) + 7'(signed'({1'b0, edges})) - 7'sd1;
  assign difference_next = (difference_sum > 7'sd3) ? 6'sd3
                         : (difference_sum < -7'sd3) ? -6'sd3 : difference_sum[5:0];
  assign slip = difference_next >= 6'sd2 || difference_next <= -6'sd2;
  assign window_end = timer == 8'd0;
  assign window_good = count_next >= COUNT_TARGET - 11'd1 && count_next <= COUNT_TARGET + 11'd1;

  assign loss = (state == LOCKED && (slip || (window_end && !window_good)))
        || (state == ACQUIRE && window_end && windows == ACQUIRE_WINDOWS - 6'd1
            && !(window_good && !slipped && !slip && good_windows == LOCK_WINDOWS - 3'd1));

  // The power-up wait already runs in the first band the search measures
  logic release_loop;
  logic searching;

  assign release_loop = state == ACQUIRE || state == LOCKED;
  assign searching = state == POWER_UP || state == BAND_SETTLE || state == BAND_COUNT;

  // Sequencer
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state        <= POWER_UP;
      timer        <= POWER_UP_CYCLES - 8'd1;
      count        <= 11'd0;
      count_low    <= 11'd0;
      dcount       <= 12'sd0;
      ladder_span  <= 12'sd0;
      gain_count   <= 10'd0;
      trial        <= 3'd4;
      sar          <= 3'd0;
      sar_bit      <= 3'b100;
      neighbour    <= 1'b0;
      measured     <= 8'd0;
      best_band    <= 3'd0;
      best_error   <= 11'd0;
      gain_preset  <= PRESET_LOW;
      quotient     <= 18'd0;
      remainder    <= 12'd0;
      divisor      <= 12'd0;
      code         <= 7'd0;
      pre          <= PRESET_NO_GAIN;
      windows      <= 6'd0;
      good_windows <= 3'd0;
      difference   <= 6'sd0;
      slipped      <= 1'b0;
      second_loss  <= 1'b0;
      research     <= 1'b0;
      locked       <= 1'b0;
      cal_fail     <= 1'b0;
    end else if (restart && state != POWER_UP) begin
      // A new ratio or a restart request calibrates again
      timer        <= release_loop ? HELD_SETTLE_CYCLES - 8'd1 : SETTLE_CYCLES - 8'd1;
      count        <= 11'd0;
      trial        <= 3'd4;
      sar          <= 3'd0;
      sar_bit      <= 3'b100;
      neighbour    <= 1'b0;
      measured     <= 8'd0;
      gain_preset  <= PRESET_LOW;
      second_loss  <= 1'b0;
      research     <= 1'b0;
      locked       <= 1'b0;
      cal_fail     <= 1'b0;
      pre          <= PRESET_NO_GAIN;
      state        <= calibrate_state;
    end else begin
      timer <= timer - 8'd1;

      case (state)
        POWER_UP:
          if (timer == 8'd0) begin
            timer <= SETTLE_CYCLES - 8'd1;
            pre   <= PRESET_NO_GAIN;
            state <= calibrate_state;
          end

        BAND_SETTLE:
          if (timer == 8'd0) begin
            state <= BAND_COUNT;
            timer <= BAND_CYCLES - 8'd1;
            count <= 11'd0;
          end

        GAIN_SETTLE:
          if (timer == 8'd0) begin
            state <= GAIN_COUNT;
            timer <= GAIN_CYCLES - 8'd1;
            count <= 11'd0;
          end

        BAND_COUNT:
          if (timer != 8'd0) count <= count_next;
          else begin
            measured   <= measured_next;
            if (better) begin
              best_band  <= trial;
              best_error <= error;
            end

            // Three steps of successive approximation, then the neighbour that decides
            state <= BAND_SETTLE;
            timer <= SETTLE_CYCLES - 8'd1;
            if (neighbour) begin
              state <= after_search_state;
            end else if (sar_bit != 3'b001) begin
              sar     <= sar_next;
              sar_bit <= sar_bit >> 1;
              trial   <= sar_next | (sar_bit >> 1);
            end else begin
              neighbour <= 1'b1;
              if (sar_next != 3'd7 && !measured_next[sar_next+3'd1]) trial <= sar_next + 3'd1;
              else if (!measured_next[sar_next]) trial <= sar_next;
              else state <= after_search_state;
            end
          end

        // Low preset, high preset, then ladder code 51, which lies next to the high preset
        GAIN_COUNT:
          if (timer != 8'd0) count <= count_next;
          else begin
            timer <= SETTLE_CYCLES - 8'd1;
            state <= GAIN_SETTLE;
            case (gain_preset)
              PRESET_LOW: begin
                count_low   <= count_next;
                gain_preset <= PRESET_HIGH;
              end
              PRESET_HIGH: begin
                dcount      <= signed'({1'b0, count_next}) - signed'({1'b0, count_low});
                gain_preset <= PRESET_LADDER;
                pre         <= GAIN_LADDER_CODE;
              end
              default: begin
                ladder_span <= signed'({1'b0, count_next}) - signed'({1'b0, count_low});
                gain_preset <= PRESET_LOW;
                state       <= TRIM;
                timer       <= TRIM_START;
              end
            endcase
          end

        // With no gain on the ladder the preset's steps are skipped and code 21 is loaded in their place
        TRIM:
          if (timer == TRIM_START) begin
            gain_count <= (dcount <= 12'sd0) ? 10'd0 : (dcount > 12'sd1023) ? 10'd1023 : dcount[9:0];
            if (ladder_span <= 12'sd0) begin
              quotient <= 18'(PRESET_NO_GAIN);
              timer    <= DIVIDER_STEPS + 8'd1;
            end else begin
              quotient <= preset_scaled;
              divisor  <= {1'b0, ladder_span[10:0]};
            end

          // Clamp the numerator to 0 .. 64 span - 1, so that six steps give the saturated code
          end else if (timer == TRIM_START - 8'd1) begin
            if (quotient[17]) begin
              remainder <= 12'd0;
              quotient  <= 18'd0;
            end else if (quotient >= preset_limit) begin
              remainder <= divisor - 12'd1;
              quotient  <= {6'h3f, 12'd0};
            end else begin
              remainder <= quotient[17:6];
              quotient  <= {quotient[5:0], 12'd0};
            end

          end else if (timer == DIVIDER_STEPS + 8'd1) begin
            pre <= quotient[5:0];
            if (dcount <= 12'sd0) begin
              code  <= CODE_MAX;
              state <= PRESET;
              timer <= SETTLE_CYCLES - 8'd1;
            end else begin
              quotient  <= numerator;
              remainder <= 12'd0;
              divisor   <= {dcount[10:0], 1'b0};
            end

          end else if (timer != 8'd0) begin
            if (partial >= {1'b0, divisor}) begin
              remainder <= 12'(partial - {1'b0, divisor});
              quotient  <= {quotient[16:0], 1'b1};
            end else begin
              remainder <= partial[11:0];
              quotient  <= {quotient[16:0], 1'b0};
            end

          end else begin
            code  <= (quotient > 18'(CODE_MAX)) ? CODE_MAX : quotient[6:0];
            state <= PRESET;
            timer <= SETTLE_CYCLES - 8'd1;
          end

        PRESET: begin
          if (timer == 8'd0) begin
            state        <= ACQUIRE;
            timer        <= WINDOW_CYCLES - 8'd1;
            count        <= 11'd0;
            windows      <= 6'd0;
            good_windows <= 3'd0;
            difference   <= 6'sd0;
            slipped      <= 1'b0;
          end
        end

        ACQUIRE, LOCKED: begin
          count      <= count_next;
          difference <= difference_next;
          if (slip) slipped <= 1'b1;
          if (window_end) begin
            timer <= WINDOW_CYCLES - 8'd1;
            count <= 11'd0;
          end

          if (state == ACQUIRE && window_end) begin
            windows <= windows + 6'd1;
            if (window_good && !slipped && !slip) begin
              good_windows <= good_windows + 3'd1;
              if (good_windows == LOCK_WINDOWS - 3'd1) begin
                state    <= LOCKED;
                locked   <= 1'b1;
                research <= 1'b0;
              end
            end else begin
              good_windows <= 3'd0;
              difference   <= 6'sd0;
              slipped      <= 1'b0;
            end
          end

          // First loss: preset and acquire again. Second: search again, or give up if this
          // band came from a search after two losses and has never locked.
          if (loss) begin
            locked <= 1'b0;
            timer  <= HELD_SETTLE_CYCLES - 8'd1;
            count  <= 11'd0;
            if (!second_loss) begin
              second_loss <= 1'b1;
              state       <= PRESET;
            end else if (research) begin
              cal_fail <= 1'b1;
              state    <= FAILED;
            end else begin
              second_loss <= 1'b0;
              research    <= 1'b1;
              pre         <= PRESET_NO_GAIN;
              trial       <= 3'd4;
              sar         <= 3'd0;
              sar_bit     <= 3'b100;
              neighbour   <= 1'b0;
              measured    <= 8'd0;
              state       <= calibrate_state;
            end
          end
        end

        default: timer <= 8'd0;
      endcase
    end

  // Outputs
  // hold rises only after cp_en has fallen, and cp_en rises only after hold has fallen, so the
  // pump never runs against the preset.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      en     <= 1'b0;
      hold   <= 1'b1;
      cp_en  <= 1'b0;
      presel <= PRESET_MIDDLE;
      divsel <= RATIO_RESET;
      band   <= 3'd4;
      icp    <= 7'd0;
    end else begin
      en     <= 1'b1;
      hold   <= !release_loop && !cp_en;
      cp_en  <= release_loop && !hold;
      // The ladder stays selected while the loop runs, so presel never moves on a hold edge
      if (state == GAIN_SETTLE || state == GAIN_COUNT) presel <= gain_preset;
      else if (state == PRESET || release_loop) presel <= PRESET_LADDER;
      else presel <= PRESET_MIDDLE;
      divsel <= (state == GAIN_SETTLE || state == GAIN_COUNT) ? 3'd0 : ratio;
      band   <= band_override ? band_forced : (searching ? trial : best_band);
      icp    <= trim_override ? code_forced : code;
    end

endmodule
