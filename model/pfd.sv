`timescale 1ps/1fs

module pfd (
  input  logic reference,
  input  logic feedback,
  input  logic en,
  output logic up,
  output logic dn
);
  import parameter_file::*;

  real reset_pulse;

  initial begin
    up = 0;
    dn = 0;
    load();
    need(pfd_seen, "pfd");
    reset_pulse = pfd_reset_pulse * 1e12;
    if (!(reset_pulse > 0))
      $fatal(1, "pfd: reset pulse %g s must be positive", pfd_reset_pulse);
  end

  always @(posedge reference) if (en) up = 1;
  always @(posedge feedback) if (en) dn = 1;
  always @(negedge en) begin up = 0; dn = 0; end

  // both outputs stay high for the reset pulse, so there is no dead zone
  always @(posedge up or posedge dn) begin
    if (up && dn) begin
      #(reset_pulse);
      up = 0;
      dn = 0;
    end
  end

endmodule
