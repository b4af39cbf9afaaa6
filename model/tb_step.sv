`timescale 1ps/1fs

module tb_step;
  import parameter_file::*;

  logic       reference;
  logic [4:0] band;
  logic [2:0] ratio;
  logic [3:0] value;
  logic       sign;
  logic [3:0] icp;
  logic       clk_out, fdiv, fcnt, ilfd_locked;
  real        vctrl, f_osc;
  real        first_edge;
  real        step;
  real        period;
  int         code;
  int         edges;

  core_model xcore (.reference(reference), .en(1'b1), .cal(1'b0), .pfd_en(1'b1), .band(band),
                    .value(value), .phase_step(3'd0), .trims({6{7'd64}}), .icp(icp), .force_lo(1'b0),
                    .force_mid(1'b0), .force_hi(1'b0),
                    .clk_out(clk_out), .fdiv(fdiv), .sign(sign), .fcnt(fcnt), .vctrl(vctrl), .f_osc(f_osc),
                    .ilfd_locked(ilfd_locked));

  initial begin
    if (!$value$plusargs("band=%d", code)) $fatal(1, "tb_step: +band= missing");
    band = code[4:0];
    if (!$value$plusargs("icp=%d", code)) $fatal(1, "tb_step: +icp= missing");
    icp = code[3:0];
    if (!$value$plusargs("ratio=%d", code)) $fatal(1, "tb_step: +ratio= missing");
    ratio = code[2:0];
    value = 4'd8 + 4'(ratio);
    if (!$value$plusargs("reference_first_edge=%f", first_edge)) $fatal(1, "tb_step: +reference_first_edge= missing");
    if (!$value$plusargs("step=%f", step)) $fatal(1, "tb_step: +step= missing");
    if (!$value$plusargs("edges=%d", edges)) $fatal(1, "tb_step: +edges= missing");
    load();
    need(f_ref_seen, "f_ref");
    period = 1e12 / f_ref;

    // edge 0 is the last before the step, every later edge is delayed by the step
    reference = 0;
    #(first_edge);
    reference = 1;
    $display("reference %.3f", $realtime);
    #(period / 2) reference = 0;
    #(period / 2 + step);
    repeat (edges) begin
      reference = 1;
      $display("reference %.3f", $realtime);
      #(period / 2) reference = 0;
      #(period / 2);
    end
    $display("vctrl %.6f", vctrl);
    $finish;
  end

  always @(posedge fdiv) $display("feedback %.3f", $realtime);

endmodule
