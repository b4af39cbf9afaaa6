module hebilock_sequencer
  import hebilock_registers_pkg::*;
(
  input  logic          clock,
  input  logic          reset_n,

  input  logic          start,
  input  logic [2:0]    ratio_request,
  input  logic [15:0]   fraction_request,
  input  logic          fractional_request,
  input  logic          fraction_write,
  input  logic          band_manual,
  input  logic [4:0]    band_override,
  input  logic          icp_manual,
  input  logic [3:0]    icp_override,

  output logic          count_start,
  output logic          count_abort,
  output logic [7:0]    count_length,
  input  logic          count_done,
  input  logic [14:0]   count_rising,
  input  logic [14:0]   count_both,

  output logic          trim_start,
  output logic [3:0]    modulus,
  input  logic          trim_done,
  input  logic [3:0]    trim_code,

  input  logic [15:0]   window_sum,
  input  logic          window_sum_ready,

  output logic          en,
  output logic          cal,
  output logic          pfd_en,
  output logic [4:0]    band,
  output logic [15:0]   fraction,
  output logic          fractional,
  output logic          modulator_restart,
  output logic          status_clear,
  output logic [3:0]    icp,
  output logic          force_lo,
  output logic          force_mid,
  output logic          force_hi,

  output status_state_t state,
  output logic          busy,
  output logic          locked,
  output logic          lock_lost,
  output logic          calibration_failed,
  output logic          gain_implausible,
  output logic          out_of_reach,
  output logic          fraction_kept,
  output logic          fraction_recalibrated,
  output logic [14:0]   band_count,
  output logic [14:0]   gain_low_count,
  output logic [14:0]   gain_high_count,
  output logic [14:0]   lock_count
);

  localparam logic signed [15:0] DELTA_MIN = 16'(GAIN_COUNT_MIN);
  localparam logic signed [15:0] DELTA_MAX = 16'(GAIN_COUNT_MAX);

  logic [2:0]  ratio;
  logic [7:0]  timer;
  logic [2:0]  bit_index;
  logic [4:0]  code;
  logic [4:0]  trial_band;
  logic [14:0] trial_count;
  logic [3:0]  trim_result;
  logic        trim_ready;
  logic        window_good;
  logic [5:0]  windows;
  logic        retrim_pending;
  logic        count_restart;
  logic        sum_awaited;
  logic        sum_fresh;
  logic [4:0]  sum_timer;
  logic [15:0] held_sum;

  logic [4:0]  trial;
  logic [4:0]  next_code;
  logic [4:0]  pair_low;
  logic [4:0]  neighbour;
  logic [19:0] ratio_fixed;
  logic [19:0] new_ratio_fixed;
  logic [26:0] count_scaled;
  logic [26:0] trial_scaled;
  logic [27:0] trial_distance;
  logic [27:0] count_distance;
  logic signed [26:0] gain_target;
  logic signed [19:0] reach_low;
  logic signed [19:0] reach_high;
  logic signed [15:0] delta;
  logic        lock_point_inside;
  logic        window_ready;
  logic        window_missing;
  logic [14:0] window_count;
  logic [17:0] window_sixths;
  logic [17:0] expected_sixths;
  logic [17:0] lock_error;

  // The ratio M + F/65536 is held with 16 fractional bits. The band search compares counts with
  // 16 times it, so its target with 12 fractional bits is the ratio's own bit pattern.
  assign modulus         = 4'd8 + 4'(ratio);
  assign ratio_fixed     = {modulus, fraction};
  assign new_ratio_fixed = {modulus, fraction_request};
  assign count_scaled    = {count_rising, 12'd0};
  assign trial_scaled    = {trial_count, 12'd0};

  // band search arithmetic
  assign trial     = code | (5'd1 << bit_index);
  assign next_code = (count_scaled >= 27'(ratio_fixed)) ? trial : code;
  assign pair_low  = (next_code == 5'd31) ? 5'd30 : next_code;
  assign neighbour = (trial == pair_low) ? pair_low + 5'd1 : pair_low;
  assign trial_distance = (trial_scaled > 27'(ratio_fixed)) ? 28'(trial_scaled - 27'(ratio_fixed))
                                                            : 28'(27'(ratio_fixed) - trial_scaled);
  assign count_distance = (count_scaled > 27'(ratio_fixed)) ? 28'(count_scaled - 27'(ratio_fixed))
                                                            : 28'(27'(ratio_fixed) - count_scaled);

  // gain plausibility and reach, at four times the count so that 0.75*delta stays whole
  assign delta      = 16'(count_both) - 16'(gain_low_count);
  assign reach_low  = (20'(gain_low_count) << 2) - 20'(delta) * 20'sd3;
  assign reach_high = (20'(count_both) << 2) + 20'(delta) * 20'sd3;

  // the gain target 1024*(M + F/65536) quarter counts, with 6 fractional bits
  assign gain_target = $signed(27'(ratio_fixed));

  // a new fraction keeps the calibration while 256*(M + F/65536) lies between the two gain counts
  assign lock_point_inside = (23'(new_ratio_fixed) >= {gain_low_count, 8'd0}) &&
                             (23'(new_ratio_fixed) <= {gain_high_count, 8'd0});

  // Lock windows compare six times the count with the expected sixths, 192*M in integer mode and the
  // window's sum of divide values in fractional mode, which comes a few cycles after the count.
  assign window_ready    = fractional ? sum_awaited && (sum_fresh || sum_timer == 5'(WINDOW_WAIT_CYCLES))
                                      : count_done;
  assign window_missing  = fractional && !sum_fresh;
  assign window_count    = fractional ? lock_count : count_rising;
  assign window_sixths   = 18'(window_count) * 18'd6;
  assign expected_sixths = fractional ? 18'(held_sum) : 18'(modulus) * 18'd192;
  assign lock_error      = window_missing ? '1 :
                           (window_sixths > expected_sixths) ? window_sixths - expected_sixths
                                                             : expected_sixths - window_sixths;

  assign busy = (state != STATE_IDLE) && (state != STATE_LOCKED) && (state != STATE_LOST) &&
                (state != STATE_FAILED);

  // Every analog control is set from a register in the transition that enters its state, so that the
  // settling counts start at the edge that changes the control.
  task automatic enter(input status_state_t next, input logic [7:0] cycles);
    state     <= next;
    timer     <= cycles;
    cal       <= (next != STATE_ACQUIRE) && (next != STATE_LOCKED) && (next != STATE_LOST);
    pfd_en    <= (next == STATE_ACQUIRE) || (next == STATE_LOCKED) || (next == STATE_LOST);
    force_lo  <= (next == STATE_GAIN_LOW_SETTLE) || (next == STATE_GAIN_LOW_COUNT);
    force_hi  <= (next == STATE_GAIN_HIGH_SETTLE) || (next == STATE_GAIN_HIGH_COUNT);
    force_mid <= (next == STATE_FORCE_MID) || (next == STATE_SEARCH_SETTLE) ||
                 (next == STATE_SEARCH_COUNT) || (next == STATE_NEIGHBOUR_SETTLE) ||
                 (next == STATE_NEIGHBOUR_COUNT) || (next == STATE_FINAL_MID) ||
                 (next == STATE_FAILED);
  endtask

  // in fractional mode a closed window waits for its sum
  task automatic wait_for_sum();
    lock_count  <= count_rising;
    sum_awaited <= 1'b1;
    sum_fresh   <= window_sum_ready;
    sum_timer   <= '0;
  endtask

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      state              <= STATE_IDLE;
      timer              <= '0;
      en                 <= 1'b0;
      cal                <= 1'b0;
      pfd_en             <= 1'b0;
      force_lo           <= 1'b0;
      force_mid          <= 1'b0;
      force_hi           <= 1'b0;
      band               <= '0;
      ratio              <= 3'(RATIO_RESET);
      fraction           <= '0;
      fractional         <= 1'b0;
      modulator_restart  <= 1'b0;
      status_clear       <= 1'b0;
      fraction_kept      <= 1'b0;
      fraction_recalibrated <= 1'b0;
      retrim_pending     <= 1'b0;
      count_restart      <= 1'b0;
      sum_awaited        <= 1'b0;
      sum_fresh          <= 1'b0;
      sum_timer          <= '0;
      held_sum           <= '0;
      icp                <= '0;
      bit_index          <= '0;
      code               <= '0;
      trial_band         <= '0;
      trial_count        <= '0;
      trim_result        <= '0;
      trim_ready         <= 1'b0;
      window_good        <= 1'b0;
      windows            <= '0;
      locked             <= 1'b0;
      lock_lost          <= 1'b0;
      calibration_failed <= 1'b0;
      gain_implausible   <= 1'b0;
      out_of_reach       <= 1'b0;
      band_count         <= '0;
      gain_low_count     <= '0;
      gain_high_count    <= '0;
      lock_count         <= '0;
      count_start        <= 1'b0;
      count_abort        <= 1'b0;
      count_length       <= '0;
      trim_start         <= 1'b0;
    end else begin
      count_start       <= count_restart;
      count_restart     <= 1'b0;
      count_abort       <= 1'b0;
      trim_start        <= 1'b0;
      modulator_restart <= 1'b0;
      status_clear      <= 1'b0;
      if (trim_done) begin
        trim_result <= trim_code;
        trim_ready  <= 1'b1;
      end

      // a pump code recomputed for a kept fraction goes out as soon as it is ready
      if (trim_done && retrim_pending) begin
        icp            <= icp_manual ? icp_override : trim_code;
        retrim_pending <= 1'b0;
      end

      // window sum of the fdiv domain
      if (window_sum_ready) begin
        held_sum  <= window_sum;
        sum_fresh <= 1'b1;
      end
      if (sum_awaited && sum_timer != 5'(WINDOW_WAIT_CYCLES)) sum_timer <= sum_timer + 5'd1;

      if (start || (fraction_write && state == STATE_LOCKED && fractional && !lock_point_inside)) begin
        // A start latches the ratio, the fraction and the mode and runs the whole sequence, also from
        // lock, so that the divider modulus never changes under a running loop. A fraction whose lock
        // point leaves the gain taps runs the same sequence on the ratio and mode already latched.
        en                 <= 1'b1;
        if (start) begin
          ratio                 <= ratio_request;
          fractional            <= fractional_request;
          fraction              <= fractional_request ? fraction_request : 16'd0;
          status_clear          <= 1'b1;
          fraction_kept         <= 1'b0;
          fraction_recalibrated <= 1'b0;
        end else begin
          fraction              <= fraction_request;
          fraction_kept         <= 1'b0;
          fraction_recalibrated <= 1'b1;
        end
        modulator_restart  <= 1'b1;
        retrim_pending     <= 1'b0;
        sum_awaited        <= 1'b0;
        band               <= band_manual ? band_override : 5'd16;
        code               <= '0;
        bit_index          <= 3'd4;
        locked             <= 1'b0;
        lock_lost          <= 1'b0;
        calibration_failed <= 1'b0;
        gain_implausible   <= 1'b0;
        out_of_reach       <= 1'b0;
        band_count         <= '0;
        gain_low_count     <= '0;
        gain_high_count    <= '0;
        lock_count         <= '0;
        trim_ready         <= 1'b0;
        count_abort        <= 1'b1;
        count_restart      <= 1'b0;
        enter(STATE_BIAS, 8'(BIAS_CYCLES - 1));

      // A fraction whose lock point stays between the gain taps is taken at once. The pump code is
      // recomputed and lock is acquired again, with the windows restarted after the abort.
      end else if (fraction_write && state == STATE_LOCKED && fractional) begin
        fraction              <= fraction_request;
        fraction_kept         <= 1'b1;
        fraction_recalibrated <= 1'b0;
        modulator_restart <= 1'b1;
        trim_start        <= 1'b1;
        retrim_pending    <= 1'b1;
        locked            <= 1'b0;
        windows           <= '0;
        window_good       <= 1'b0;
        sum_awaited       <= 1'b0;
        count_abort       <= 1'b1;
        count_restart     <= 1'b1;
        enter(STATE_ACQUIRE, '0);
      end else begin
        case (state)
          STATE_BIAS:
            if (timer == 0) enter(STATE_FORCE_MID, 8'(FORCE_MID_CYCLES - 1));
            else timer <= timer - 8'd1;

          STATE_FORCE_MID:
            if (timer != 0) begin
              timer <= timer - 8'd1;
            end else if (band_manual) begin
              enter(STATE_GAIN_LOW_SETTLE, 8'(GAIN_SETTLE_CYCLES - 2));
            end else begin
              band <= trial;
              enter(STATE_SEARCH_SETTLE, 8'(SEARCH_SETTLE_CYCLES - 2));
            end

          // binary search for the slowest band at or above the target
          STATE_SEARCH_SETTLE:
            if (timer == 0) begin
              count_start  <= 1'b1;
              count_length <= 8'(SEARCH_COUNT_CYCLES);
              state        <= STATE_SEARCH_COUNT;
            end else begin
              timer <= timer - 8'd1;
            end

          // after the fifth trial the other band of the adjacent pair is counted
          STATE_SEARCH_COUNT:
            if (count_done) begin
              trial_band  <= trial;
              trial_count <= count_rising;
              code        <= next_code;
              if (bit_index == 0) begin
                band <= neighbour;
                enter(STATE_NEIGHBOUR_SETTLE, 8'(SEARCH_SETTLE_CYCLES - 2));
              end else begin
                bit_index <= bit_index - 3'd1;
                band      <= next_code | (5'd1 << (bit_index - 3'd1));
                enter(STATE_SEARCH_SETTLE, 8'(SEARCH_SETTLE_CYCLES - 2));
              end
            end

          STATE_NEIGHBOUR_SETTLE:
            if (timer == 0) begin
              count_start  <= 1'b1;
              count_length <= 8'(SEARCH_COUNT_CYCLES);
              state        <= STATE_NEIGHBOUR_COUNT;
            end else begin
              timer <= timer - 8'd1;
            end

          // the nearer of the pair is kept
          STATE_NEIGHBOUR_COUNT:
            if (count_done) begin
              if (count_distance < trial_distance) begin
                band_count <= count_rising;
              end else begin
                band       <= trial_band;
                band_count <= trial_count;
              end
              enter(STATE_GAIN_LOW_SETTLE, 8'(GAIN_SETTLE_CYCLES - 2));
            end

          STATE_GAIN_LOW_SETTLE:
            if (timer == 0) begin
              count_start  <= 1'b1;
              count_length <= 8'(GAIN_COUNT_CYCLES);
              state        <= STATE_GAIN_LOW_COUNT;
            end else begin
              timer <= timer - 8'd1;
            end

          STATE_GAIN_LOW_COUNT:
            if (count_done) begin
              gain_low_count <= count_both;
              enter(STATE_GAIN_HIGH_SETTLE, 8'(GAIN_SETTLE_CYCLES - 2));
            end

          STATE_GAIN_HIGH_SETTLE:
            if (timer == 0) begin
              count_start  <= 1'b1;
              count_length <= 8'(GAIN_COUNT_CYCLES);
              state        <= STATE_GAIN_HIGH_COUNT;
            end else begin
              timer <= timer - 8'd1;
            end

          // Failure is decided here and only here, from the gain counts of the chosen band.
          STATE_GAIN_HIGH_COUNT:
            if (count_done) begin
              gain_high_count <= count_both;
              if (delta < DELTA_MIN || delta > DELTA_MAX) begin
                gain_implausible   <= 1'b1;
                calibration_failed <= 1'b1;
                enter(STATE_FAILED, '0);
              end else if (gain_target < (27'(reach_low) <<< 6) || gain_target > (27'(reach_high) <<< 6)) begin
                out_of_reach       <= 1'b1;
                calibration_failed <= 1'b1;
                enter(STATE_FAILED, '0);
              end else begin
                trim_start <= 1'b1;
                enter(STATE_FINAL_MID, 8'(FORCE_MID_CYCLES - 1));
              end
            end

          STATE_FINAL_MID:
            if (timer != 0) begin
              timer <= timer - 8'd1;
            end else if (trim_ready || icp_manual) begin
              icp          <= icp_manual ? icp_override : trim_result;
              windows      <= '0;
              window_good  <= 1'b0;
              count_start  <= 1'b1;
              count_length <= 8'(LOCK_COUNT_CYCLES);
              enter(STATE_ACQUIRE, '0);
            end

          // two windows in a row within one count declare lock
          STATE_ACQUIRE:
            if (window_ready) begin
              lock_count  <= window_count;
              sum_awaited <= 1'b0;
              window_good <= lock_error <= 18'd6;
              windows     <= windows + 6'd1;
              if (lock_error <= 18'd6 && window_good) begin
                locked       <= 1'b1;
                count_start  <= 1'b1;
                enter(STATE_LOCKED, '0);
              end else if (windows == 6'(ACQUIRE_WINDOWS - 1)) begin
                lock_lost <= 1'b1;
                enter(STATE_LOST, '0);
              end else begin
                count_start <= 1'b1;
              end
            end else if (count_done) begin
              wait_for_sum();
            end

          STATE_LOCKED:
            if (window_ready) begin
              lock_count  <= window_count;
              sum_awaited <= 1'b0;
              if (lock_error > 18'd12) begin
                locked    <= 1'b0;
                lock_lost <= 1'b1;
                enter(STATE_LOST, '0);
              end else begin
                count_start <= 1'b1;
              end
            end else if (count_done) begin
              wait_for_sum();
            end

          default: ;
        endcase
      end
    end

endmodule
