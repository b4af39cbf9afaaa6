`timescale 1ps/1fs

module pump (
  input  logic       up,
  input  logic       dn,
  input  logic [3:0] icp,
  output real        current
);
  import parameter_file::*;

  initial begin
    current = 0;
    load();
  end

  // current into cp
  always @(up or dn or icp) begin
    if ((up || dn) && $isunknown(icp))
      $fatal(1, "pump: trim code unknown at %t", $realtime);
    if (up || dn)
      need_pump(icp);
    current = (up ? pump_up[icp] : 0.0) - (dn ? pump_down[icp] : 0.0);
  end

endmodule
