`timescale 1ps/1fs

module core_model (
  input  logic        reference,
  input  logic        en,
  input  logic        cal,
  input  logic        pfd_en,
  input  logic [4:0]  band,
  input  logic [3:0]  value,
  input  logic [2:0]  phase_step,
  input  logic [41:0] trims,
  input  logic [3:0]  icp,
  input  logic        force_lo,
  input  logic        force_mid,
  input  logic        force_hi,
  output logic        clk_out,
  output logic        fdiv,
  output logic        sign,
  output logic        fcnt,
  output real         vctrl,
  output real         f_osc,
  output logic        ilfd_locked
);

  logic tap;
  logic half;
  logic up;
  logic dn;
  logic taps_on;
  logic loop_closed;
  real  ring_scale;
  real  v_lo;
  real  v_mid;
  real  v_hi;
  real  current;
  real  cp;
  real  c1;

  assign loop_closed = pfd_en && !force_lo && !force_mid && !force_hi;

  // bias and references
  bias xbias (.en(en), .cal(cal), .ring_scale(ring_scale), .v_lo(v_lo), .v_mid(v_mid), .v_hi(v_hi),
              .taps_on(taps_on));

  // detector, pump and filter
  pfd xpfd (.reference(reference), .feedback(fdiv), .en(pfd_en), .up(up), .dn(dn), .sign(sign));
  pump xpump (.up(up), .dn(dn), .icp(icp), .current(current));
  loop_filter xfilter (.current(current), .force_lo(force_lo), .force_mid(force_mid),
                       .force_hi(force_hi), .v_lo(v_lo), .v_mid(v_mid), .v_hi(v_hi),
                       .taps_on(taps_on), .cp(cp), .c1(c1), .vctrl(vctrl));

  // oscillator and tracking divider
  vco xvco (.band(band), .vctrl(vctrl), .ring_scale(ring_scale), .loop_closed(loop_closed),
            .clk(tap), .frequency(f_osc));
  ilfd xilfd (.in(tap), .input_frequency(f_osc), .band(band), .vctrl(vctrl), .ring_scale(ring_scale), .out(half),
              .locked(ilfd_locked));

  // counter clock, feedback divider and output
  count_div2 xcount (.in(tap), .out(fcnt));
  divider xdivider (.in(half), .value(value), .phase_step(phase_step), .trims(trims), .out(fdiv));
  assign clk_out = tap;

endmodule
