`timescale 1ps/1fs

module loop_filter #(
  parameter real TAP_RESISTANCE = 1.0e3,
  parameter real CP_SWITCH_RESISTANCE = 1.6e3,
  parameter real C1_SWITCH_RESISTANCE = 0.2e3
) (
  input  real  current,
  input  logic force_lo,
  input  logic force_mid,
  input  logic force_hi,
  input  real  v_lo,
  input  real  v_mid,
  input  real  v_hi,
  input  logic taps_on,
  output real  cp,
  output real  c1,
  output real  vctrl
);
  import parameter_file::*;

  // Runge-Kutta steps of at most 50 ps while forcing, against a time constant near 0.4 ns through
  // the switches, and 250 ps otherwise, where the fastest time constant is about 1 ns
  localparam real STEP_FORCED = 50.0;
  localparam real STEP_FREE = 250.0;

  real r1, c1_value, c2, r3, c3;
  real last_time;
  real start_time;
  real held_current;
  real held_tap;
  bit  held_forcing;
  real tap;
  bit  forcing;
  real preset;

  // node equations of c1, cp and vctrl
  task automatic slope(input real v1, input real vp, input real vc,
                       output real d1, output real dp, output real dc);
    real node;
    real into_c1;
    real into_cp;
    real pumped;
    into_c1 = 0;
    into_cp = 0;

    // Cut the pump current at the rail it drives towards, because the pump's output devices leave
    // saturation there and an ideal source would carry vctrl past the supply.
    pumped = held_current;
    if ((vp >= vdd && pumped > 0) || (vp <= 0 && pumped < 0))
      pumped = 0;

    if (held_forcing) begin
      node = (held_tap / TAP_RESISTANCE + v1 / C1_SWITCH_RESISTANCE + vp / CP_SWITCH_RESISTANCE)
             / (1 / TAP_RESISTANCE + 1 / C1_SWITCH_RESISTANCE + 1 / CP_SWITCH_RESISTANCE);
      into_c1 = (node - v1) / C1_SWITCH_RESISTANCE;
      into_cp = (node - vp) / CP_SWITCH_RESISTANCE;
    end
    d1 = ((vp - v1) / r1 + into_c1) / c1_value;
    dp = (pumped - (vp - v1) / r1 - (vp - vc) / r3 + into_cp) / c2;
    dc = (vp - vc) / (r3 * c3);
  endtask

  task automatic advance();
    real span, h;
    real a1, ap, ac, b1, bp, bc, e1, ep, ec, f1, fp, fc;
    int  steps;
    span = ($realtime - last_time) * 1e-12;
    if (span <= 0) return;
    steps = int'(span / ((held_forcing ? STEP_FORCED : STEP_FREE) * 1e-12) + 0.999999);
    h = span / steps;
    repeat (steps) begin
      slope(c1, cp, vctrl, a1, ap, ac);
      slope(c1 + h / 2 * a1, cp + h / 2 * ap, vctrl + h / 2 * ac, b1, bp, bc);
      slope(c1 + h / 2 * b1, cp + h / 2 * bp, vctrl + h / 2 * bc, e1, ep, ec);
      slope(c1 + h * e1, cp + h * ep, vctrl + h * ec, f1, fp, fc);
      c1 = c1 + h / 6 * (a1 + 2 * b1 + 2 * e1 + f1);
      cp = cp + h / 6 * (ap + 2 * bp + 2 * ep + fp);
      vctrl = vctrl + h / 6 * (ac + 2 * bc + 2 * ec + fc);
    end
    last_time = $realtime;
  endtask

  initial begin
    load();
    need(filter_seen, "filter");
    need(vdd_seen, "vdd");
    r1 = filter_r1;
    c1_value = filter_c1;
    c2 = filter_c2;
    r3 = filter_r3;
    c3 = filter_c3;
    if (!(r1 > 0 && c1_value > 0 && c2 > 0 && r3 > 0 && c3 > 0))
      $fatal(1, "loop_filter: every filter value must be positive");

    // preset of a bench that starts in lock
    if (!$value$plusargs("filter_start=%f", preset)) preset = 0;
    c1 = preset;
    cp = preset;
    vctrl = preset;
    if ($value$plusargs("c1_start=%f", preset)) c1 = preset;
    if ($value$plusargs("cp_start=%f", preset)) cp = preset;
    if ($value$plusargs("vctrl_start=%f", preset)) vctrl = preset;
    if (!$value$plusargs("filter_start_time=%f", start_time)) start_time = 0;
    held_current = 0;
    held_forcing = 0;
    held_tap = 0;
    last_time = start_time;
  end

  // forcing inputs
  always @(force_lo or force_mid or force_hi or v_lo or v_mid or v_hi or taps_on) begin
    if (force_lo + force_mid + force_hi > 1)
      $fatal(1, "loop_filter: two forcing inputs high at %t", $realtime);
    forcing = force_lo || force_mid || force_hi;
    if (forcing && !taps_on)
      $warning("loop_filter: forcing with the ladder off at %t", $realtime);
    forcing = forcing && taps_on;
    tap = force_lo ? v_lo : force_hi ? v_hi : v_mid;
  end

  // inputs change
  always @(current or forcing or tap) begin
    if ($realtime >= start_time) advance();
    held_current = current;
    held_forcing = forcing;
    held_tap = tap;
  end

  // fixed step
  initial begin
    #(start_time);
    forever begin
      #(forcing ? STEP_FORCED : STEP_FREE);
      advance();
    end
  end

endmodule
