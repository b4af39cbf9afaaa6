module hebilock_reset_sync (
  input  logic clock,
  input  logic reset_n_in,
  output logic reset_n
);

  logic stage;

  // asserted at once, released after two clock edges
  always_ff @(posedge clock or negedge reset_n_in)
    if (!reset_n_in) {reset_n, stage} <= 2'b00;
    else             {reset_n, stage} <= {stage, 1'b1};

endmodule
