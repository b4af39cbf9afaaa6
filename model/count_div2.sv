`timescale 1ps/1fs

module count_div2 (
  input  logic in,
  output logic out
);
  import parameter_file::*;

  real last_edge;
  bit  too_fast;

  initial begin
    out = 0;
    last_edge = -1;
    too_fast = 0;
    load();
  end

  always @(posedge in) begin
    need(count_div2_seen, "count_div2");
    if (last_edge >= 0 && 1e12 / ($realtime - last_edge) > count_div2_f_max) begin
      if (!too_fast)
        $warning("count_div2: input above %.3g Hz at %t, output stopped", count_div2_f_max, $realtime);
      too_fast = 1;
    end else begin
      too_fast = 0;
      out = ~out;
    end
    last_edge = $realtime;
  end

endmodule
