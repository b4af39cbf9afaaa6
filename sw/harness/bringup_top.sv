`timescale 1ps/1fs

module bringup_top (
  input  logic         rst_n,
  input  logic         psel,
  input  logic         penable,
  input  logic         pwrite,
  input  logic [5:0]   paddr,
  input  logic [15:0]  pwdata,
  input  logic         ilfd_push,
  output logic         clk,
  output logic [15:0]  prdata,
  output logic         pready,
  output logic         pslverr,
  output logic         en,
  output logic         pfd_en,
  output logic [3:0]   value,
  output logic [2:0]   phase_step,
  output logic [41:0]  trims,
  output logic [4:0]   band,
  output logic [3:0]   icp,
  output logic         locked,
  output logic         lock_lost,
  output logic [255:0] characterised_table
);
  import parameter_file::*;

  // the offset of model_params_ilfd_outside.txt, 11% above the divider's locking range
  localparam real PUSHED_ILFD_OFFSET = -0.10;

  logic cal, force_lo, force_mid, force_hi;
  logic clk_out, fdiv, sign, fcnt, ilfd_locked;
  real  vctrl, f_osc;
  real  period;

  hebilock_ctrl xctrl (.clk(clk), .rst_n(rst_n), .fcnt(fcnt), .fdiv(fdiv), .sign(sign), .psel(psel),
                       .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata), .prdata(prdata),
                       .pready(pready), .pslverr(pslverr), .en(en), .cal(cal), .pfd_en(pfd_en),
                       .band(band), .value(value), .phase_step(phase_step), .trims(trims), .icp(icp),
                       .force_lo(force_lo), .force_mid(force_mid), .force_hi(force_hi), .locked(locked),
                       .lock_lost(lock_lost));

  core_model xcore (.reference(clk), .en(en), .cal(cal), .pfd_en(pfd_en), .band(band), .value(value),
                    .phase_step(phase_step), .trims(trims), .icp(icp), .force_lo(force_lo),
                    .force_mid(force_mid), .force_hi(force_hi), .clk_out(clk_out), .fdiv(fdiv), .sign(sign),
                    .fcnt(fcnt), .vctrl(vctrl), .f_osc(f_osc), .ilfd_locked(ilfd_locked));

  // reference and the characterised pump table
  initial begin
    load();
    need(f_ref_seen, "f_ref");
    for (int k = 0; k < PUMP_CODES; k++) begin
      need(pump_table_seen[k], $sformatf("pump_table %0d", k));
      characterised_table[16*k +: 16] = 16'($rtoi(pump_table[k] * 4096.0 + 0.5));
    end
    period = 1e12 / f_ref;
    clk = 1'b0;
    forever begin
      #(period / 2) clk = 1'b1;
      #(period / 2) clk = 1'b0;
    end
  end

  // The loss-of-lock case moves the divider's free-running frequency while the loop runs. The level is
  // tested as well, because the build's initial edges also wake this block with ilfd_push low.
  always @(posedge ilfd_push) if (ilfd_push) ilfd_offset = PUSHED_ILFD_OFFSET;

endmodule
