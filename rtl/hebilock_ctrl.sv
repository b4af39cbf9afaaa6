module hebilock_ctrl
  import hebilock_registers_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        fcnt,
  input  logic        fdiv,
  input  logic        sign,

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic        en,
  output logic        cal,
  output logic        pfd_en,
  output logic [4:0]  band,
  output logic [3:0]  value,
  output logic [2:0]  phase_step,
  output logic [41:0] trims,
  output logic [3:0]  icp,
  output logic        force_lo,
  output logic        force_mid,
  output logic        force_hi,

  output logic        locked,
  output logic        lock_lost
);

  logic          reset_n;
  logic          start;
  logic [2:0]    ratio_request;
  logic [15:0]   fraction_request;
  logic          fraction_write;
  logic [1:0]    mode_request;
  logic          hold_trims;
  logic [41:0]   trims_start;
  logic          trims_write;
  logic [41:0]   trims_read;
  logic [15:0]   fraction;
  logic          fractional;
  logic          modulator_restart;
  logic          status_clear;
  logic          value_out_of_range;
  logic          fraction_kept;
  logic          fraction_recalibrated;
  logic          window_open;
  logic [15:0]   window_sum;
  logic          window_sum_ready;
  logic [15:0]   trim_constant;
  logic [7:0]    gain_curvature;
  logic          band_manual;
  logic [4:0]    band_override;
  logic          icp_manual;
  logic [3:0]    icp_override;
  logic [255:0]  pump_table;

  logic          count_start;
  logic          count_abort;
  logic [7:0]    count_length;
  logic          count_done;
  logic [14:0]   count_rising;
  logic [14:0]   count_both;

  logic          trim_start;
  logic [3:0]    modulus;
  logic          trim_done;
  logic [3:0]    trim_code;

  status_state_t state;
  logic          busy;
  logic          calibration_failed;
  logic          gain_implausible;
  logic          out_of_reach;
  logic [14:0]   band_count;
  logic [14:0]   gain_low_count;
  logic [14:0]   gain_high_count;
  logic [14:0]   lock_count;

  hebilock_reset_sync reset_sync (
    .clock      (clk),
    .reset_n_in (rst_n),
    .reset_n    (reset_n)
  );

  hebilock_registers registers (
    .clock              (clk),
    .reset_n            (reset_n),
    .psel               (psel),
    .penable            (penable),
    .pwrite             (pwrite),
    .paddr              (paddr),
    .pwdata             (pwdata),
    .prdata             (prdata),
    .pready             (pready),
    .pslverr            (pslverr),
    .start              (start),
    .ratio_request      (ratio_request),
    .fraction_request   (fraction_request),
    .fraction_write     (fraction_write),
    .mode_request       (mode_request),
    .hold_trims         (hold_trims),
    .trims_start        (trims_start),
    .trims_write        (trims_write),
    .trim_constant      (trim_constant),
    .gain_curvature     (gain_curvature),
    .band_manual        (band_manual),
    .band_override      (band_override),
    .icp_manual         (icp_manual),
    .icp_override       (icp_override),
    .pump_table         (pump_table),
    .state              (state),
    .busy               (busy),
    .locked             (locked),
    .lock_lost          (lock_lost),
    .calibration_failed (calibration_failed),
    .gain_implausible   (gain_implausible),
    .out_of_reach       (out_of_reach),
    .value_out_of_range (value_out_of_range),
    .fraction_kept      (fraction_kept),
    .fraction_recalibrated (fraction_recalibrated),
    .trims              (trims_read),
    .band               (band),
    .icp                (icp),
    .band_count         (band_count),
    .gain_low_count     (gain_low_count),
    .gain_high_count    (gain_high_count),
    .lock_count         (lock_count)
  );

  hebilock_sequencer sequencer (
    .clock              (clk),
    .reset_n            (reset_n),
    .start              (start),
    .ratio_request      (ratio_request),
    .fraction_request   (fraction_request),
    .fractional_request (mode_request == 2'd1),
    .fraction_write     (fraction_write),
    .band_manual        (band_manual),
    .band_override      (band_override),
    .icp_manual         (icp_manual),
    .icp_override       (icp_override),
    .count_start        (count_start),
    .count_abort        (count_abort),
    .count_length       (count_length),
    .count_done         (count_done),
    .count_rising       (count_rising),
    .count_both         (count_both),
    .trim_start         (trim_start),
    .modulus            (modulus),
    .trim_done          (trim_done),
    .trim_code          (trim_code),
    .window_sum         (window_sum),
    .window_sum_ready   (window_sum_ready),
    .en                 (en),
    .cal                (cal),
    .pfd_en             (pfd_en),
    .band               (band),
    .fraction           (fraction),
    .fractional         (fractional),
    .modulator_restart  (modulator_restart),
    .status_clear       (status_clear),
    .icp                (icp),
    .force_lo           (force_lo),
    .force_mid          (force_mid),
    .force_hi           (force_hi),
    .state              (state),
    .busy               (busy),
    .locked             (locked),
    .lock_lost          (lock_lost),
    .calibration_failed (calibration_failed),
    .gain_implausible   (gain_implausible),
    .out_of_reach       (out_of_reach),
    .fraction_kept      (fraction_kept),
    .fraction_recalibrated (fraction_recalibrated),
    .band_count         (band_count),
    .gain_low_count     (gain_low_count),
    .gain_high_count    (gain_high_count),
    .lock_count         (lock_count)
  );

  hebilock_counter counter (
    .clock   (clk),
    .reset_n (reset_n),
    .fcnt    (fcnt),
    .start   (count_start),
    .abort   (count_abort),
    .length  (count_length),
    .gate    (window_open),
    .done    (count_done),
    .rising  (count_rising),
    .both    (count_both)
  );

  hebilock_trim trim (
    .clock          (clk),
    .reset_n        (reset_n),
    .start          (trim_start),
    .count_low      (gain_low_count),
    .count_high     (gain_high_count),
    .modulus        (modulus),
    .fraction       (fraction),
    .trim_constant  (trim_constant),
    .gain_curvature (gain_curvature),
    .pump_table     (pump_table),
    .done           (trim_done),
    .code           (trim_code)
  );

  hebilock_fraction fraction_domain (
    .clock              (clk),
    .reset_n            (reset_n),
    .fdiv               (fdiv),
    .sign               (sign),
    .fractional         (fractional),
    .modulus            (modulus),
    .fraction           (fraction),
    .restart            (modulator_restart),
    .clear              (status_clear),
    .calibration_enable (!hold_trims),
    .locked             (locked),
    .trims_write        (trims_write),
    .trims_start        (trims_start),
    .window_open        (window_open),
    .value              (value),
    .phase_step         (phase_step),
    .trims              (trims),
    .trims_read         (trims_read),
    .value_out_of_range (value_out_of_range),
    .window_sum         (window_sum),
    .window_sum_ready   (window_sum_ready)
  );

endmodule
