`timescale 1ps/1fs

module tb_divider;
  import parameter_file::*;

  logic        in;
  logic [3:0]  value;
  logic [2:0]  phase_step;
  logic [41:0] trims;
  logic        out;
  real         period;
  string       values_name;
  string       trims_text;
  int          values_file;
  int          divide;
  int          code;
  int          cycles;

  divider xdivider (.in(in), .value(value), .phase_step(phase_step), .trims(trims), .out(out));

  initial begin
    if (!$value$plusargs("period=%f", period) || !(period > 0))
      $fatal(1, "tb_divider: +period= in ps is missing");
    if (!$value$plusargs("values=%s", values_name))
      $fatal(1, "tb_divider: +values= is missing");
    values_file = $fopen(values_name, "r");
    if (values_file == 0)
      $fatal(1, "tb_divider: cannot open %s", values_name);
    trims = {6{7'd64}};
    for (int a = 0; a < 6; a++)
      if ($value$plusargs($sformatf("trim%0d=%%d", a), code))
        trims[7 * a +: 7] = 7'(code);
    value = 8;
    phase_step = 0;
    in = 1;
    forever begin
      #(period / 2) in = 0;
      #(period / 2) in = 1;
    end
  end

  // The first value goes in before the first edge, and each later one just after an output edge, as
  // the logic sets them.
  task automatic next_value();
    if ($fscanf(values_file, "%d", divide) != 1) begin
      $display("cycles = %0d", cycles);
      $finish;
    end
    value = 4'(divide / 6);
    phase_step = 3'(divide % 6);
  endtask

  initial begin
    #1;
    next_value();
    forever begin
      @(posedge out);
      $display("edge %.4f", $realtime);
      cycles++;
      #(period / 8) next_value();
    end
  end

endmodule
