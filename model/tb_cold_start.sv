`timescale 1ps/1fs

module tb_cold_start;
  import parameter_file::*;
  import hebilock_registers_pkg::*;

  localparam real LIMIT = 10e6;
  localparam real HOLD = 1e6;
  localparam int  AVERAGE_CYCLES = 25;

  logic        clk;
  logic        rst_n;
  logic        psel, penable, pwrite;
  logic [5:0]  paddr;
  logic [15:0] pwdata;
  logic [15:0] prdata;
  logic        pready, pslverr;
  logic        en, cal, pfd_en, force_lo, force_mid, force_hi;
  logic [4:0]  band;
  logic [3:0]  value;
  logic [2:0]  phase_step;
  logic [41:0] trims;
  logic        sign;
  logic [3:0]  icp;
  logic        locked, lock_lost;
  logic        clk_out, fdiv, fcnt, ilfd_locked;
  real         vctrl, f_osc;
  real         last_outside, worst_ppm;
  real         period;
  real         release_time;
  real         outcome_time;
  real         vctrl_sum;
  int          ratio_code;
  int          ratio_n;
  logic [15:0] status;
  logic [15:0] codes;
  logic [15:0] curvature;
  logic        error;
  bit          held;
  string       trace_name;
  int          trace_file;
  int          fraction;
  bit          fractional;
  real         target_ratio;
  real         fraction_outside;
  real         outside;
  real         long_us;
  real         settle_us;
  real         fit_start;
  real         fit_time;
  real         fit_count;
  real         sum_index, sum_time, sum_index_time, sum_index_index;
  bit          fitting;
  int          lock_lost_events;
  logic [41:0] trims_last;

  hebilock_ctrl xctrl (.clk(clk), .rst_n(rst_n), .fcnt(fcnt), .fdiv(fdiv), .sign(sign), .psel(psel),
                       .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata), .prdata(prdata),
                       .pready(pready), .pslverr(pslverr), .en(en), .cal(cal), .pfd_en(pfd_en),
                       .band(band), .value(value), .phase_step(phase_step), .trims(trims), .icp(icp),
                       .force_lo(force_lo), .force_mid(force_mid), .force_hi(force_hi), .locked(locked),
                       .lock_lost(lock_lost));

  core_model xcore (.reference(clk), .en(en), .cal(cal), .pfd_en(pfd_en), .band(band), .value(value),
                    .phase_step(phase_step), .trims(trims), .icp(icp), .force_lo(force_lo), .force_mid(force_mid),
                    .force_hi(force_hi), .clk_out(clk_out), .fdiv(fdiv), .sign(sign), .fcnt(fcnt), .vctrl(vctrl),
                    .f_osc(f_osc), .ilfd_locked(ilfd_locked));

  lock_monitor xmonitor (.clk_out(clk_out), .ratio_n(ratio_n), .last_outside(last_outside),
                         .worst_ppm_after(worst_ppm));
  frequency_monitor xfrequency (.clk_out(clk_out), .ratio(target_ratio), .last_outside(fraction_outside));

  // lost locks after the release
  always @(posedge lock_lost) if (rst_n) lock_lost_events++;

  // every change of the phase trims after the release, for the calibration's settling
  always @(trims) if (fractional && rst_n && trims !== trims_last) begin
    for (int a = 0; a < 6; a++)
      if (trims[7 * a +: 7] !== trims_last[7 * a +: 7])
        $display("trim %.1f %0d %0d", $realtime - release_time, a, trims[7 * a +: 7]);
    trims_last = trims;
  end

  // Least-squares line through the output edges of the long run. Times are taken from its first edge,
  // so that the sums keep their precision over 10^5 edges.
  always @(posedge clk_out) if (fitting) begin
    fit_time = $realtime - fit_start;
    sum_index += fit_count;
    sum_time += fit_time;
    sum_index_time += fit_count * fit_time;
    sum_index_index += fit_count * fit_count;
    fit_count += 1;
  end

  // reference
  initial begin
    load();
    need(f_ref_seen, "f_ref");
    period = 1e12 / f_ref;
    clk = 0;
    forever begin
      #(period / 2) clk = 1;
      #(period / 2) clk = 0;
    end
  end

  // trace at every reference edge, on request
  initial begin
    if ($value$plusargs("trace=%s", trace_name)) begin
      trace_file = $fopen(trace_name, "w");
      if (trace_file == 0)
        $fatal(1, "tb_cold_start: cannot open %s", trace_name);
      $fdisplay(trace_file, "time_us,vctrl_v,f_osc_hz,band,icp,locked");
      forever begin
        @(posedge clk);
        $fdisplay(trace_file, "%.6f,%.6f,%.6e,%0d,%0d,%0d", $realtime * 1e-6, vctrl, f_osc, band, icp, locked);
      end
    end
  end

  task automatic apb_write(input logic [5:0] address, input logic [15:0] data);
    @(negedge clk);
    psel = 1;
    pwrite = 1;
    paddr = address;
    pwdata = data;
    @(negedge clk);
    penable = 1;
    @(posedge clk);
    while (!pready) @(posedge clk);
    if (pslverr)
      $fatal(1, "tb_cold_start: write of %h to %h refused", data, address);
    @(negedge clk);
    psel = 0;
    penable = 0;
    pwrite = 0;
  endtask

  task automatic apb_read(input logic [5:0] address, output logic [15:0] data);
    @(negedge clk);
    psel = 1;
    pwrite = 0;
    paddr = address;
    @(negedge clk);
    penable = 1;
    @(posedge clk);
    while (!pready) @(posedge clk);
    data = prdata;
    if (pslverr)
      $fatal(1, "tb_cold_start: read of %h refused", address);
    @(negedge clk);
    psel = 0;
    penable = 0;
  endtask

  initial begin
    if (!$value$plusargs("ratio=%d", ratio_code) || ratio_code < 0 || ratio_code > 4)
      $fatal(1, "tb_cold_start: +ratio= must be 0 to 4");
    ratio_n = 2 * (8 + ratio_code);
    fractional = $value$plusargs("fraction=%d", fraction);
    if (fractional && (fraction < 0 || fraction > 65535 || (ratio_code == 4 && fraction != 0)))
      $fatal(1, "tb_cold_start: +fraction= must be 0 to 65535, and 0 with ratio code 4");
    if (!fractional)
      fraction = 0;
    target_ratio = 2 * (8 + ratio_code + fraction / 65536.0);
    if (!$value$plusargs("long_us=%f", long_us))
      long_us = 0;
    if (!$value$plusargs("settle_us=%f", settle_us))
      settle_us = 0;
    trims_last = {6{7'd64}};
    {psel, penable, pwrite} = 0;
    paddr = 0;
    pwdata = 0;
    rst_n = 0;
    load();
    for (int k = 0; k < PUMP_CODES; k++)
      need(pump_table_seen[k], $sformatf("pump_table %0d", k));

    // A divider outside its locking range at the steady detuning passes single edges at band steps
    // but never holds f_osc/2, so no band or trim can lock the ratio. It ends here with the limit
    // as its lock time, and +full_run runs the whole cold start instead.
    if (!ilfd_can_hold() && !$test$plusargs("full_run")) begin
      $warning("ilfd: steady detuning %.2f%% is outside %.1f%% to %.1f%%, so the ratio cannot lock",
               100 * ilfd_steady_detuning(), 100 * ilfd_lock_low, 100 * ilfd_lock_high);
      $display("ratio_code = %0d", ratio_code);
      $display("divider_unlockable = 1");
      $display("ilfd_detuning_pct = %.4f", 100 * ilfd_steady_detuning());
      $display("lock_time_us = %.4f", LIMIT * 1e-6);
      $display("limit_us = %.4f", LIMIT * 1e-6);
      $finish;
    end

    // reset release, then bring-up: pump table, ratio, start
    repeat (4) @(posedge clk);
    #(period / 4) rst_n = 1;
    release_time = $realtime;
    for (int k = 0; k < PUMP_CODES; k++)
      apb_write(PUMP_TABLE_ADDRESS + 6'(2 * k), 16'($rtoi(pump_table[k] * 4096.0 + 0.5)));
    if (fractional) begin
      apb_write(FRACTION_ADDRESS, 16'(fraction));
      apb_write(RATIO_ADDRESS, 16'(ratio_code) | (16'd1 << RATIO_MODE_LSB));
    end else begin
      apb_write(RATIO_ADDRESS, 16'(ratio_code));
    end
    apb_write(CONTROL_ADDRESS, 16'd1 << CONTROL_START_LSB);

    // until lock, a flag or the limit, polled as software would
    do begin
      repeat (16) @(posedge clk);
      apb_read(STATUS_ADDRESS, status);
    end while (!status[STATUS_LOCKED_LSB] && !status[STATUS_CALIBRATION_FAILED_LSB] &&
               !status[STATUS_LOCK_LOST_LSB] && $realtime - release_time < LIMIT);
    outcome_time = $realtime;

    // hold past the last edge outside the limit, then average the lock voltage
    #(HOLD);
    if (fractional) begin
      while (fraction_outside > $realtime - HOLD && $realtime - release_time < LIMIT + HOLD)
        #(fraction_outside + HOLD - $realtime + 1);
    end else begin
      while (last_outside > $realtime - HOLD && $realtime - release_time < LIMIT + HOLD)
        #(last_outside + HOLD - $realtime + 1);
    end
    vctrl_sum = 0;
    repeat (AVERAGE_CYCLES) begin
      @(posedge clk);
      vctrl_sum += vctrl;
    end
    apb_read(STATUS_ADDRESS, status);
    apb_read(CODES_ADDRESS, codes);
    apb_read(GAIN_CURVATURE_ADDRESS, curvature);
    outside = fractional ? fraction_outside : last_outside;
    held = status[STATUS_LOCKED_LSB] && outside <= $realtime - HOLD;

    $display("ratio_code = %0d", ratio_code);
    $display("divider_unlockable = 0");
    $display("locked = %0d", status[STATUS_LOCKED_LSB]);
    $display("lock_lost = %0d", status[STATUS_LOCK_LOST_LSB]);
    $display("calibration_failed = %0d", status[STATUS_CALIBRATION_FAILED_LSB]);
    $display("held = %0d", held);
    $display("lock_time_us = %.4f", (outside - release_time) * 1e-6);
    $display("logic_lock_us = %.4f", (outcome_time - release_time) * 1e-6);
    $display("band = %0d", codes[CODES_BAND_LSB +: CODES_BAND_WIDTH]);
    $display("icp = %0d", codes[CODES_ICP_LSB +: CODES_ICP_WIDTH]);
    $display("lock_vctrl_v = %.5f", vctrl_sum / AVERAGE_CYCLES);
    $display("f_osc_hz = %.6e", f_osc);
    $display("gain_curvature = %.6f", curvature[GAIN_CURVATURE_VALUE_LSB +: GAIN_CURVATURE_VALUE_WIDTH] / 256.0);
    $display("ilfd_locked = %0d", ilfd_locked);
    $display("limit_us = %.4f", LIMIT * 1e-6);
    if (fractional) begin
      #(settle_us * 1e6);
      @(posedge clk_out);
      fit_start = $realtime;
      fit_count = 0;
      sum_index = 0;
      sum_time = 0;
      sum_index_time = 0;
      sum_index_index = 0;
      fitting = 1;
      #(long_us * 1e6);
      fitting = 0;

      // The trims are taken from the core's inputs, since the registers read them through a
      // synchroniser and lag a change by a few cycles.
      for (int a = 0; a < 6; a++)
        $display("phase_trim%0d = %0d", a, trims[7 * a +: 7]);
      apb_read(STATUS_ADDRESS, status);
      $display("fraction = %0d", fraction);
      $display("target_ratio = %.9f", target_ratio);
      $display("long_edges = %.0f", fit_count);
      $display("long_period_ps = %.9f", (fit_count * sum_index_time - sum_index * sum_time) /
                                         (fit_count * sum_index_index - sum_index * sum_index));
      $display("lock_lost_events = %0d", lock_lost_events);
      $display("value_out_of_range = %0d", status[STATUS_VALUE_OUT_OF_RANGE_LSB]);
      $display("end_us = %.4f", ($realtime - release_time) * 1e-6);
    end
    $finish;
  end

endmodule
