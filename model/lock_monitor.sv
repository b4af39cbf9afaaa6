`timescale 1ps/1fs

module lock_monitor #(
  parameter real LIMIT_PPM = 100.0
) (
  input  logic clk_out,
  input  int   ratio_n,
  output real  last_outside,
  output real  worst_ppm_after
);
  import parameter_file::*;

  localparam int DEPTH = 32;

  real edges [DEPTH];
  int  seen;
  int  newest;
  real span;
  real error_ppm;
  real reference_period;

  initial begin
    seen = 0;
    newest = 0;
    last_outside = 0;
    worst_ppm_after = 0;
    load();
    need(f_ref_seen, "f_ref");
    reference_period = 1e12 / f_ref;
  end

  // ratio_n output periods against one reference period, at every output edge
  always @(posedge clk_out) begin
    newest = (newest + 1) % DEPTH;
    edges[newest] = $realtime;
    seen++;
    if (ratio_n < 16 || ratio_n > 24)
      $fatal(1, "lock_monitor: ratio %0d outside 16 to 24", ratio_n);
    if (seen > ratio_n) begin
      span = $realtime - edges[(newest - ratio_n + DEPTH) % DEPTH];
      error_ppm = 1e6 * (span - reference_period) / reference_period;
      if (error_ppm < 0) error_ppm = -error_ppm;
      if (error_ppm >= LIMIT_PPM) begin
        last_outside = $realtime;
        worst_ppm_after = 0;
      end else if (error_ppm > worst_ppm_after) begin
        worst_ppm_after = error_ppm;
      end
    end
  end

endmodule
