`timescale 1ps/1fs
module tb_trim;
  import hebilock_registers_pkg::*;

  logic         clock = 1'b0;
  logic         reset_n = 1'b0;
  logic         start = 1'b0;
  logic [14:0]  count_low;
  logic [14:0]  count_high;
  logic [3:0]   modulus;
  logic [15:0]  fraction;
  logic [7:0]   gain_curvature;
  logic [15:0]  trim_constant;
  logic [255:0] pump_table = PUMP_TABLE_RESET;
  logic         done;
  logic [3:0]   code;
  int           low, high, ratio, curvature, constant, fraction_value = 0;
  int           cycles;

  always #2000 clock = ~clock;

  hebilock_trim dut (
    .clock          (clock),
    .reset_n        (reset_n),
    .start          (start),
    .count_low      (count_low),
    .count_high     (count_high),
    .modulus        (modulus),
    .fraction       (fraction),
    .trim_constant  (trim_constant),
    .gain_curvature (gain_curvature),
    .pump_table     (pump_table),
    .done           (done),
    .code           (code)
  );

  initial begin
    if (!$value$plusargs("low=%d", low) || !$value$plusargs("high=%d", high) ||
        !$value$plusargs("modulus=%d", ratio) || !$value$plusargs("curvature=%d", curvature) ||
        !$value$plusargs("constant=%d", constant))
      $fatal(1, "tb_trim: needs +low, +high, +modulus, +curvature and +constant");
    trim_constant  = 16'(constant);
    count_low      = 15'(low);
    count_high     = 15'(high);
    modulus        = 4'(ratio);
    void'($value$plusargs("fraction=%d", fraction_value));
    fraction       = 16'(fraction_value);
    gain_curvature = 8'(curvature);

    repeat (2) @(negedge clock);
    reset_n = 1'b1;

    // the product c*N takes 21 cycles from reset, long before any start of the sequence
    repeat (24) @(negedge clock);
    start = 1'b1;
    @(negedge clock);
    start = 1'b0;

    // one cycle is already past at the first edge waited for
    cycles = 1;
    while (!done && cycles < 100) begin
      @(posedge clock);
      cycles++;
    end
    if (!done) $fatal(1, "tb_trim: no result within 100 cycles");
    $display("divisor = %0d", dut.divisor);
    $display("code = %0d", code);
    $display("cycles = %0d", cycles);
    $finish;
  end

endmodule
