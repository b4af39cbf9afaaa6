`timescale 1ps/1fs
module tb_modulator;

  logic               clock = 1'b0;
  logic               reset_n = 1'b0;
  logic               restart = 1'b0;
  logic               fractional = 1'b0;
  logic [3:0]         modulus = 4'd12;
  logic [15:0]        fraction = '0;
  logic [3:0]         value;
  logic [2:0]         phase_step;
  logic signed [18:0] error;
  logic               out_of_range;
  int                 ratio, fraction_value, cycles;

  always #2000 clock = ~clock;

  hebilock_modulator dut (
    .clock        (clock),
    .reset_n      (reset_n),
    .restart      (restart),
    .fractional   (fractional),
    .modulus      (modulus),
    .fraction     (fraction),
    .value        (value),
    .phase_step   (phase_step),
    .error        (error),
    .out_of_range (out_of_range)
  );

  initial begin
    if (!$value$plusargs("modulus=%d", ratio) || !$value$plusargs("fraction=%d", fraction_value) ||
        !$value$plusargs("cycles=%d", cycles))
      $fatal(1, "tb_modulator: needs +modulus, +fraction and +cycles");

    // integer mode first, then another fraction, so that the restart has a state to clear
    repeat (2) @(negedge clock);
    reset_n  = 1'b1;
    modulus  = 4'(ratio);
    repeat (3) @(negedge clock);
    $display("integer %0d %0d", value, phase_step);
    fractional = 1'b1;
    fraction   = 16'(fraction_value) ^ 16'h5a5a;
    repeat (37) @(negedge clock);

    // the restart's own edge gives the first value of the sequence
    fraction = 16'(fraction_value);
    restart  = 1'b1;
    @(negedge clock);
    restart = 1'b0;
    for (int k = 0; k < cycles; k++) begin
      $display("step %0d %0d %0d %0d", value, phase_step, error, out_of_range);
      @(negedge clock);
    end
    $finish;
  end

endmodule
