`timescale 1ps/1fs

module frequency_monitor #(
  parameter real LIMIT_PPM = 100.0,
  parameter int  WINDOW = 1024
) (
  input  logic clk_out,
  input  real  ratio,
  output real  last_outside
);
  import parameter_file::*;

  real edges [WINDOW];
  int  seen;
  int  newest;
  real expected;
  real error_ppm;

  initial begin
    seen = 0;
    newest = 0;
    last_outside = 0;
    load();
    need(f_ref_seen, "f_ref");
  end

  // A fractional output carries the modulator's quantisation from cycle to cycle, so its frequency
  // is taken over WINDOW output periods, about 200 ns, in place of one reference period.
  always @(posedge clk_out) begin
    newest = (newest + 1) % WINDOW;
    edges[newest] = $realtime;
    seen++;
    if (!(ratio >= 14 && ratio <= 24))
      $fatal(1, "frequency_monitor: ratio %g outside 14 to 24", ratio);
    if (seen > WINDOW) begin
      expected = (WINDOW - 1) * 1e12 / (ratio * f_ref);
      error_ppm = 1e6 * ($realtime - edges[(newest + 1) % WINDOW] - expected) / expected;
      if (error_ppm >= LIMIT_PPM || error_ppm <= -LIMIT_PPM)
        last_outside = $realtime;
    end
  end

endmodule
