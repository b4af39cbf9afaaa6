module hebilock_fraction
  import hebilock_registers_pkg::*;
(
  input  logic        clock,
  input  logic        reset_n,
  input  logic        fdiv,
  input  logic        sign,

  input  logic        fractional,
  input  logic [3:0]  modulus,
  input  logic [15:0] fraction,
  input  logic        restart,
  input  logic        clear,
  input  logic        calibration_enable,
  input  logic        locked,
  input  logic        trims_write,
  input  logic [41:0] trims_start,
  input  logic        window_open,

  output logic [3:0]  value,
  output logic [2:0]  phase_step,
  output logic [41:0] trims,
  output logic [41:0] trims_read,
  output logic        value_out_of_range,
  output logic [15:0] window_sum,
  output logic        window_sum_ready
);

  logic               fdiv_reset_n;

  logic               config_fractional;
  logic [3:0]         config_modulus;
  logic [15:0]        config_fraction;
  logic               config_calibration;
  logic               config_restart;
  logic               config_clear;
  logic               config_load_trims;
  logic [41:0]        config_trims;
  logic               request;
  logic [1:0]         acknowledge_sync;
  logic               pending;
  logic               pending_restart;
  logic               pending_clear;
  logic               pending_trims;

  logic [2:0]         request_sync;
  logic               acknowledge;
  logic               load;
  logic               run_fractional;
  logic [3:0]         run_modulus;
  logic [15:0]        run_fraction;
  logic               run_calibration;
  logic               run_restart;
  logic [1:0]         locked_sync;
  logic [10:0]        holdoff;
  logic               modulator_range;
  logic               sticky_range;
  logic signed [18:0] error;
  logic               calibration_on;
  logic [15:0]        sixth_fraction;
  logic               tonal;

  logic               window_falling;
  logic [2:0]         window_sync;
  logic [6:0]         active_sixths;
  logic [15:0]        position;
  logic [15:0]        position_old;
  logic [15:0]        position_older;
  logic [15:0]        open_mark;
  logic [15:0]        sum_fast;
  logic               sum_toggle;
  logic [2:0]         sum_sync;

  logic [3:0]         snapshot_timer;
  logic [41:0]        snapshot;
  logic               snapshot_toggle;
  logic [2:0]         snapshot_sync;
  logic [1:0]         range_sync;

  // The fdiv domain's reset follows the reference domain's, which is asserted at once with rst_n and
  // also at the first reference edge when rst_n starts low.
  hebilock_reset_sync fdiv_reset_sync (
    .clock      (fdiv),
    .reset_n_in (reset_n),
    .reset_n    (fdiv_reset_n)
  );

  // Reference side of the settings crossing. The settings are held still from the toggle of the
  // request until the fdiv domain acknowledges it, and changes in between wait as pending.
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      config_fractional  <= 1'b0;
      config_modulus     <= 4'd12;
      config_fraction    <= '0;
      config_calibration <= !RATIO_RESET[RATIO_HOLD_TRIMS_LSB];
      config_restart     <= 1'b0;
      config_clear       <= 1'b0;
      config_load_trims  <= 1'b0;
      config_trims       <= '0;
      request            <= 1'b0;
      acknowledge_sync   <= '0;
      pending            <= 1'b0;
      pending_restart    <= 1'b0;
      pending_clear      <= 1'b0;
      pending_trims      <= 1'b0;
    end else begin
      acknowledge_sync <= {acknowledge_sync[0], acknowledge};
      if ((pending || restart || clear || trims_write) && request == acknowledge_sync[1]) begin
        config_fractional  <= fractional;
        config_modulus     <= modulus;
        config_fraction    <= fraction;
        config_calibration <= calibration_enable;
        config_restart     <= pending_restart || restart;
        config_clear       <= pending_clear || clear;
        config_load_trims  <= pending_trims || trims_write;
        if (pending_trims || trims_write) config_trims <= trims_start;
        request            <= ~request;
        pending            <= 1'b0;
        pending_restart    <= 1'b0;
        pending_clear      <= 1'b0;
        pending_trims      <= 1'b0;
      end else begin
        pending         <= pending || restart || clear || trims_write ||
                           (calibration_enable != config_calibration);
        pending_restart <= pending_restart || restart;
        pending_clear   <= pending_clear || clear;
        pending_trims   <= pending_trims || trims_write;
      end
    end

  // fdiv side of the settings crossing
  assign load = request_sync[1] != request_sync[2];

  always_ff @(posedge fdiv or negedge fdiv_reset_n)
    if (!fdiv_reset_n) begin
      request_sync    <= '0;
      acknowledge     <= 1'b0;
      run_fractional  <= 1'b0;
      run_modulus     <= 4'd12;
      run_fraction    <= '0;
      run_calibration <= !RATIO_RESET[RATIO_HOLD_TRIMS_LSB];
      run_restart     <= 1'b0;
      locked_sync     <= '0;
      holdoff         <= '0;
      sticky_range    <= 1'b0;
    end else begin
      request_sync <= {request_sync[1:0], request};
      locked_sync  <= {locked_sync[0], locked};
      run_restart  <= load && config_restart;
      if (load) begin
        acknowledge     <= request_sync[1];
        run_fractional  <= config_fractional;
        run_modulus     <= config_modulus;
        run_fraction    <= config_fraction;
        run_calibration <= config_calibration;
      end

      // the calibration waits for the loop to settle after lock and after a restart
      if (!(run_calibration && run_fractional && locked_sync[1]) || tonal || run_restart)
        holdoff <= '0;
      else if (holdoff != 11'(PHASE_HOLDOFF_CYCLES))
        holdoff <= holdoff + 11'd1;

      if (load && config_clear) sticky_range <= 1'b0;
      else if (modulator_range) sticky_range <= 1'b1;
    end

  assign calibration_on = holdoff == 11'(PHASE_HOLDOFF_CYCLES);

  // When 6F lies within PHASE_TONAL_MARGIN of a whole sixth, the modulator's error repeats in long
  // patterns that visit the phases unevenly, and the trims are held rather than pulled off.
  assign sixth_fraction = 16'(run_fraction * 16'd6);
  assign tonal          = (sixth_fraction < 16'(PHASE_TONAL_MARGIN)) ||
                          (sixth_fraction > 16'(65536 - PHASE_TONAL_MARGIN));

  hebilock_modulator modulator (
    .clock        (fdiv),
    .reset_n      (fdiv_reset_n),
    .restart      (run_restart),
    .fractional   (run_fractional),
    .modulus      (run_modulus),
    .fraction     (run_fraction),
    .value        (value),
    .phase_step   (phase_step),
    .error        (error),
    .out_of_range (modulator_range)
  );

  hebilock_phase_calibration phase_calibration (
    .clock       (fdiv),
    .reset_n     (fdiv_reset_n),
    .enable      (calibration_on),
    .load        (load && config_load_trims),
    .load_trims  (config_trims),
    .phase_step  (phase_step),
    .error       (error),
    .sign        (sign),
    .trims       (trims)
  );

  // The window gate is launched again on the falling reference edge, half a period from the fdiv
  // edges of a locked loop, so that the fdiv domain sees it after a fixed two edges.
  always_ff @(negedge clock or negedge reset_n)
    if (!reset_n) window_falling <= 1'b0;
    else          window_falling <= window_open;

  // Running sum of the divide values in sixths. After edge k, position holds the phase of edge k
  // and the two older copies those of edges k-1 and k-2, so that the synchroniser's delay is taken
  // back out at both ends of the window.
  always_ff @(posedge fdiv or negedge fdiv_reset_n)
    if (!fdiv_reset_n) begin
      window_sync    <= '0;
      active_sixths  <= '0;
      position       <= '0;
      position_old   <= '0;
      position_older <= '0;
      open_mark      <= '0;
      sum_fast       <= '0;
      sum_toggle     <= 1'b0;
    end else begin
      window_sync    <= {window_sync[1:0], window_falling};
      active_sixths  <= 7'(value) * 7'd6 + 7'(phase_step);
      position       <= position + 16'(active_sixths);
      position_old   <= position;
      position_older <= position_old;
      if (window_sync[1] && !window_sync[2]) open_mark <= position_older;
      if (!window_sync[1] && window_sync[2]) begin
        sum_fast   <= position_older - open_mark;
        sum_toggle <= ~sum_toggle;
      end
    end

  // trims copied for reading every TRIM_SNAPSHOT_CYCLES fdiv cycles
  always_ff @(posedge fdiv or negedge fdiv_reset_n)
    if (!fdiv_reset_n) begin
      snapshot_timer  <= '0;
      snapshot        <= {6{7'd64}};
      snapshot_toggle <= 1'b0;
    end else begin
      snapshot_timer <= snapshot_timer + 4'd1;
      if (snapshot_timer == 4'(TRIM_SNAPSHOT_CYCLES - 1)) begin
        snapshot        <= trims;
        snapshot_toggle <= ~snapshot_toggle;
      end
    end

  // reference side of the sums, the trims and the range flag
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      sum_sync         <= '0;
      window_sum       <= '0;
      window_sum_ready <= 1'b0;
      snapshot_sync <= '0;
      trims_read    <= {6{7'd64}};
      range_sync    <= '0;
    end else begin
      sum_sync      <= {sum_sync[1:0], sum_toggle};
      snapshot_sync <= {snapshot_sync[1:0], snapshot_toggle};
      range_sync    <= {range_sync[0], sticky_range};
      window_sum_ready <= sum_sync[1] != sum_sync[2];
      if (sum_sync[1] != sum_sync[2]) window_sum <= sum_fast;
      if (snapshot_sync[1] != snapshot_sync[2]) trims_read <= snapshot;
    end

  assign value_out_of_range = range_sync[1];

endmodule
