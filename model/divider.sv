`timescale 1ps/1fs

module divider (
  input  logic       in,
  input  logic [2:0] ratio,
  output logic       out
);
  import parameter_file::*;

  real last_edge;
  bit  too_fast;
  int  count;
  int  modulus;

  function automatic int take_modulus();
    if ($isunknown(ratio) || ratio > 3'd4)
      $fatal(1, "divider: ratio code %b at %t, only 0 to 4 are allowed", ratio, $realtime);
    return 8 + ratio;
  endfunction

  initial begin
    out = 0;
    last_edge = -1;
    too_fast = 0;
    count = 0;
    modulus = 0;
    load();
  end

  // The cells count falling input edges. The modulus is taken at the output edge, where every
  // cell has finished its cycle, so a new ratio never cuts a cycle short.
  always @(negedge in) begin
    need(divider_seen, "divider");
    if (last_edge >= 0 && 1e12 / ($realtime - last_edge) > divider_f_max) begin
      if (!too_fast)
        $warning("divider: input above %.3g Hz at %t, output stopped", divider_f_max, $realtime);
      too_fast = 1;
    end else begin
      too_fast = 0;
      if (modulus == 0) begin
        modulus = take_modulus();
        count = $test$plusargs("divider_preset") ? modulus - 1 : 0;
      end
      out = 0;
      count++;
      if (count == modulus) begin
        out = 1;
        count = 0;
        modulus = take_modulus();
      end
    end
    last_edge = $realtime;
  end

endmodule
