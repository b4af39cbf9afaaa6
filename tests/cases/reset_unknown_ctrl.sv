module hebilock_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        fcnt,
  input  logic        fdiv,
  input  logic        sign,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        en,
  output logic        cal,
  output logic        pfd_en,
  output logic [4:0]  band,
  output logic [3:0]  value,
  output logic [2:0]  phase_step,
  output logic [41:0] trims,
  output logic [3:0]  icp,
  output logic        force_lo,
  output logic        force_mid,
  output logic        force_hi,
  output logic        locked,
  output logic        lock_lost
);

  logic held;

  // a flop without reset
  always_ff @(posedge clk) held <= held;

  assign prdata    = '0;
  assign pready    = 1'b1;
  assign pslverr   = 1'b0;
  assign {en, cal, pfd_en, force_lo, force_mid, force_hi, lock_lost} = '0;
  assign band      = '0;
  assign value     = 4'd12;
  assign phase_step = '0;
  assign trims     = {6{7'd64}};
  assign icp       = 'z;  // never driven
  assign locked    = held;

endmodule
