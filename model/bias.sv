`timescale 1ps/1fs

module bias (
  input  logic en,
  input  logic cal,
  output real  ring_scale,
  output real  v_lo,
  output real  v_mid,
  output real  v_hi,
  output logic taps_on
);
  import parameter_file::*;

  localparam real STEP = 10.0;

  real tau;
  real delay;
  real started;
  real elapsed;
  bit  settled_start;

  initial begin
    ring_scale = 0;
    load();
    settled_start = $test$plusargs("bias_settled");
    if (!settled_start) begin
      need(bias_seen, "bias");
      tau = bias_tau * 1e12;
      delay = bias_delay * 1e12;
      if (!(tau > 0 && delay >= 0))
        $fatal(1, "bias: time constant %g s and dead time %g s must be positive", bias_tau, bias_delay);
    end
  end

  // ladder taps
  always @(en or cal) begin
    taps_on = en && cal;
    if (taps_on)
      need(ladder_seen, "ladder");
    v_lo = taps_on ? ladder_low : 0.0;
    v_mid = taps_on ? ladder_mid : 0.0;
    v_hi = taps_on ? ladder_high : 0.0;
  end

  // ring current after en
  initial forever begin
    wait (en);
    started = $realtime;
    while (en) begin
      elapsed = $realtime - started - delay;
      if (settled_start)
        ring_scale = 1.0;
      else if (elapsed <= 0)
        ring_scale = 0.0;
      else
        ring_scale = 1.0 - $exp(-elapsed / tau);
      if (ring_scale > 1.0 - 1e-9) begin
        ring_scale = 1.0;
        wait (!en);
      end else begin
        #(STEP);
      end
    end
    ring_scale = 0.0;
  end

endmodule
