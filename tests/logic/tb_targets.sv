`timescale 1ps/1fs
module tb_targets;
  import hebilock_registers_pkg::*;

  logic          clock = 1'b0;
  logic          reset_n = 1'b0;
  logic          start = 1'b0;
  logic          count_start, count_abort, count_done = 1'b0;
  logic [7:0]    count_length;
  logic [14:0]   count_rising = '0;
  logic [14:0]   count_both = '0;
  logic          trim_start;
  logic [3:0]    modulus;
  logic [15:0]   fraction;
  logic          fractional, modulator_restart, status_clear;
  logic          en, cal, pfd_en, force_lo, force_mid, force_hi;
  logic [4:0]    band;
  logic [3:0]    icp;
  status_state_t state;
  logic          busy, locked, lock_lost, calibration_failed, gain_implausible, out_of_reach;
  logic          fraction_kept, fraction_recalibrated;
  logic [14:0]   band_count, gain_low_count, gain_high_count, lock_count;
  int            ratio_code, fraction_value, search_count, low, high, trials = 0;

  always #2000 clock = ~clock;

  hebilock_sequencer dut (
    .clock                 (clock),
    .reset_n               (reset_n),
    .start                 (start),
    .ratio_request         (3'(ratio_code)),
    .fraction_request      (16'(fraction_value)),
    .fractional_request    (1'b1),
    .fraction_write        (1'b0),
    .band_manual           (1'b0),
    .band_override         (5'd0),
    .icp_manual            (1'b0),
    .icp_override          (4'd0),
    .count_start           (count_start),
    .count_abort           (count_abort),
    .count_length          (count_length),
    .count_done            (count_done),
    .count_rising          (count_rising),
    .count_both            (count_both),
    .trim_start            (trim_start),
    .modulus               (modulus),
    .trim_done             (1'b0),
    .trim_code             (4'd0),
    .window_sum            (16'd0),
    .window_sum_ready      (1'b0),
    .en                    (en),
    .cal                   (cal),
    .pfd_en                (pfd_en),
    .band                  (band),
    .fraction              (fraction),
    .fractional            (fractional),
    .modulator_restart     (modulator_restart),
    .status_clear          (status_clear),
    .icp                   (icp),
    .force_lo              (force_lo),
    .force_mid             (force_mid),
    .force_hi              (force_hi),
    .state                 (state),
    .busy                  (busy),
    .locked                (locked),
    .lock_lost             (lock_lost),
    .calibration_failed    (calibration_failed),
    .gain_implausible      (gain_implausible),
    .out_of_reach          (out_of_reach),
    .fraction_kept         (fraction_kept),
    .fraction_recalibrated (fraction_recalibrated),
    .band_count            (band_count),
    .gain_low_count        (gain_low_count),
    .gain_high_count       (gain_high_count),
    .lock_count            (lock_count)
  );

  // Every count window answers a few cycles after it starts: the search trials with the given count,
  // the neighbour one count further off, and the gain windows with the given low and high counts.
  always @(posedge clock)
    if (count_start) begin
      repeat (3) @(posedge clock);
      count_rising <= 15'(state == STATE_NEIGHBOUR_COUNT ? search_count + 1 : search_count);
      count_both   <= 15'(state == STATE_GAIN_LOW_COUNT ? low : high);
      if (state == STATE_SEARCH_COUNT) trials++;
      count_done   <= 1'b1;
      @(posedge clock);
      count_done   <= 1'b0;
    end

  initial begin
    if (!$value$plusargs("ratio=%d", ratio_code) || !$value$plusargs("fraction=%d", fraction_value) ||
        !$value$plusargs("search=%d", search_count) || !$value$plusargs("low=%d", low) ||
        !$value$plusargs("high=%d", high))
      $fatal(1, "tb_targets: needs +ratio, +fraction, +search, +low and +high");
    repeat (2) @(negedge clock);
    reset_n = 1'b1;
    @(negedge clock);
    start = 1'b1;
    @(negedge clock);
    start = 1'b0;
    while (state != STATE_FINAL_MID && state != STATE_FAILED) @(negedge clock);
    $display("band %0d trials %0d out_of_reach %0d failed %0d", band, trials, out_of_reach, calibration_failed);
    $finish;
  end

endmodule
