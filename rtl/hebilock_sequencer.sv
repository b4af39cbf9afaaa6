module hebilock_sequencer
  import hebilock_registers_pkg::*;
(
  input  logic          clock,
  input  logic          reset_n,

  input  logic          start,
  input  logic [2:0]    ratio_request,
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

  output logic          en,
  output logic          cal,
  output logic          pfd_en,
  output logic [4:0]    band,
  output logic [2:0]    ratio,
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
  output logic [14:0]   band_count,
  output logic [14:0]   gain_low_count,
  output logic [14:0]   gain_high_count,
  output logic [14:0]   lock_count
);

  localparam logic signed [15:0] DELTA_MIN = 16'(GAIN_COUNT_MIN);
  localparam logic signed [15:0] DELTA_MAX = 16'(GAIN_COUNT_MAX);

  logic [7:0]  timer;
  logic [2:0]  bit_index;
  logic [4:0]  code;
  logic [4:0]  trial_band;
  logic [14:0] trial_count;
  logic [3:0]  trim_result;
  logic        trim_ready;
  logic        window_good;
  logic [5:0]  windows;

  logic [4:0]  trial;
  logic [4:0]  next_code;
  logic [4:0]  pair_low;
  logic [4:0]  neighbour;
  logic [14:0] search_target;
  logic [14:0] lock_target;
  logic [15:0] trial_distance;
  logic [15:0] count_distance;
  logic signed [19:0] gain_target;
  logic signed [19:0] reach_low;
  logic signed [19:0] reach_high;
  logic signed [15:0] delta;
  logic [15:0] lock_error;

  // targets of the three count windows
  assign modulus       = 4'd8 + 4'(ratio);
  assign search_target = 15'(modulus) << 4;
  assign lock_target   = 15'(modulus) << 5;
  assign gain_target   = 20'(modulus) << 10;

  // band search arithmetic
  assign trial     = code | (5'd1 << bit_index);
  assign next_code = (count_rising >= search_target) ? trial : code;
  assign pair_low  = (next_code == 5'd31) ? 5'd30 : next_code;
  assign neighbour = (trial == pair_low) ? pair_low + 5'd1 : pair_low;
  assign trial_distance = (trial_count > search_target) ? 16'(trial_count - search_target)
                                                        : 16'(search_target - trial_count);
  assign count_distance = (count_rising > search_target) ? 16'(count_rising - search_target)
                                                         : 16'(search_target - count_rising);

  // gain plausibility and reach, at four times the count so that 0.75*delta stays whole
  assign delta      = 16'(count_both) - 16'(gain_low_count);
  assign reach_low  = (20'(gain_low_count) << 2) - 20'(delta) * 20'sd3;
  assign reach_high = (20'(count_both) << 2) + 20'(delta) * 20'sd3;

  assign lock_error = (count_rising > lock_target) ? 16'(count_rising - lock_target)
                                                   : 16'(lock_target - count_rising);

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
      count_start <= 1'b0;
      count_abort <= 1'b0;
      trim_start  <= 1'b0;
      if (trim_done) begin
        trim_result <= trim_code;
        trim_ready  <= 1'b1;
      end

      if (start) begin
        // A start latches the ratio and runs the whole sequence, also from lock, so that the divider
        // modulus never changes under a running loop.
        en                 <= 1'b1;
        ratio              <= ratio_request;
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
        enter(STATE_BIAS, 8'(BIAS_CYCLES - 1));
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
              end else if (gain_target < reach_low || gain_target > reach_high) begin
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
            if (count_done) begin
              lock_count  <= count_rising;
              window_good <= lock_error < 16'd2;
              windows     <= windows + 6'd1;
              if (lock_error < 16'd2 && window_good) begin
                locked       <= 1'b1;
                count_start  <= 1'b1;
                enter(STATE_LOCKED, '0);
              end else if (windows == 6'(ACQUIRE_WINDOWS - 1)) begin
                lock_lost <= 1'b1;
                enter(STATE_LOST, '0);
              end else begin
                count_start <= 1'b1;
              end
            end

          STATE_LOCKED:
            if (count_done) begin
              lock_count <= count_rising;
              if (lock_error > 16'd2) begin
                locked    <= 1'b0;
                lock_lost <= 1'b1;
                enter(STATE_LOST, '0);
              end else begin
                count_start <= 1'b1;
              end
            end

          default: ;
        endcase
      end
    end

endmodule
