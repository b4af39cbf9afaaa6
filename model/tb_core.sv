`timescale 1ps/1fs

module tb_core;
  import parameter_file::*;

  logic       reference;
  logic       en, cal, pfd_en, force_lo, force_mid, force_hi;
  logic [4:0] band;
  logic [2:0] ratio;
  logic [3:0] value;
  logic       sign;
  logic [3:0] icp;
  logic       clk_out, fdiv, fcnt, ilfd_locked;
  real        vctrl, f_osc;
  real        last_outside, worst_ppm;
  real        period;
  real        stop_time;
  real        release_time;
  int         code;
  int         ratio_n;
  longint     fcnt_edges;
  longint     clk_edges;

  core_model xcore (.reference(reference), .en(en), .cal(cal), .pfd_en(pfd_en), .band(band),
                    .value(value), .phase_step(3'd0), .trims({6{7'd64}}), .icp(icp), .force_lo(force_lo),
                    .force_mid(force_mid), .force_hi(force_hi), .clk_out(clk_out), .fdiv(fdiv), .sign(sign),
                    .fcnt(fcnt), .vctrl(vctrl), .f_osc(f_osc), .ilfd_locked(ilfd_locked));
  lock_monitor xmonitor (.clk_out(clk_out), .ratio_n(ratio_n), .last_outside(last_outside),
                         .worst_ppm_after(worst_ppm));

  initial begin
    load();
    period = 1e12 / f_ref;
    reference = 0;
    forever begin
      #(period / 2) reference = 1;
      #(period / 2) reference = 0;
    end
  end

  always @(posedge fcnt) fcnt_edges++;
  always @(posedge clk_out) clk_edges++;

  initial begin
    if (!$value$plusargs("band=%d", code)) $fatal(1, "tb_core: +band= missing");
    band = code[4:0];
    if (!$value$plusargs("icp=%d", code)) $fatal(1, "tb_core: +icp= missing");
    icp = code[3:0];
    if (!$value$plusargs("ratio=%d", code)) $fatal(1, "tb_core: +ratio= missing");
    ratio = code[2:0];
    value = 4'd8 + 4'(ratio);
    if (!$value$plusargs("stop_us=%f", stop_time)) stop_time = 3.0;
    ratio_n = 2 * (8 + ratio);
    fcnt_edges = 0;
    clk_edges = 0;
    {en, cal, pfd_en, force_lo, force_mid, force_hi} = 0;

    // bias start, then v_mid forced
    @(negedge reference) en = 1; cal = 1;
    repeat (25) @(negedge reference);
    force_mid = 1;
    repeat (24) @(negedge reference);

    // release and acquire
    force_mid = 0;
    cal = 0;
    pfd_en = 1;
    release_time = $realtime;
    #(stop_time * 1e6 - $realtime);
    $display("release_us = %.4f", release_time * 1e-6);
    $display("last_outside_us = %.4f", last_outside * 1e-6);
    $display("worst_ppm_after = %.3f", worst_ppm);
    $display("vctrl_v = %.5f", vctrl);
    $display("f_osc_hz = %.6e", f_osc);
    $display("ilfd_locked = %0d", ilfd_locked);
    $display("clk_edges = %0d fcnt_edges = %0d", clk_edges, fcnt_edges);
    $finish;
  end

endmodule
