`timescale 1ps/1fs

module pfd (
  input  logic reference,
  input  logic feedback,
  input  logic en,
  output logic up,
  output logic dn,
  output logic sign
);
  import parameter_file::*;

  real reset_pulse;
  real path_skew;
  real reference_delay;
  real feedback_delay;

  initial begin
    up = 0;
    dn = 0;
    sign = 0;
    load();
    need(pfd_seen, "pfd");
    reset_pulse = pfd_reset_pulse * 1e12;
    if (!(reset_pulse > 0))
      $fatal(1, "pfd: reset pulse %g s must be positive", pfd_reset_pulse);

    // A testbench may give the skew in ps by which the reference path lags the feedback path,
    // measured on the transistor detector. Without it both paths are equal.
    if (!$value$plusargs("pfd_skew=%f", path_skew))
      path_skew = 0;
    reference_delay = path_skew > 0 ? path_skew : 0;
    feedback_delay = path_skew < 0 ? -path_skew : 0;
  end

  // path delays
  always @(posedge reference) if (en) begin
    if (reference_delay > 0) #(reference_delay);
    if (en) up = 1;
  end
  always @(posedge feedback) if (en) begin
    if (feedback_delay > 0) #(feedback_delay);
    if (en) dn = 1;
  end
  always @(negedge en) begin up = 0; dn = 0; end

  // The sampling flip-flop takes up at the feedback edge, so that it reads 1 when the reference
  // edge came first. It settles after the edge, as a flip-flop's output does.
  always @(posedge feedback) sign <= en && up;

  // both outputs stay high for the reset pulse, so there is no dead zone
  always @(posedge up or posedge dn) begin
    if (up && dn) begin
      #(reset_pulse);
      up = 0;
      dn = 0;
    end
  end

endmodule
