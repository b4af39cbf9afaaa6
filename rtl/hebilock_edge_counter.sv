module hebilock_edge_counter #(
  parameter int WIDTH = 15
) (
  input  logic             clock,
  input  logic             reset_n,
  input  logic             clear,
  input  logic             gate,
  output logic [WIDTH-1:0] count
);

  logic [1:0]       gate_sync;
  logic [1:0]       prescale;
  logic [WIDTH-3:0] upper;

  // gate synchroniser
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) gate_sync <= '0;
    else          gate_sync <= {gate_sync[0], gate};

  // prescaler at the full fcnt rate
  always_ff @(posedge clock or posedge clear)
    if (clear)             prescale <= '0;
    else if (gate_sync[1]) prescale <= prescale + 2'd1;

  // The upper count is clocked by the prescaler's top bit, so that it runs at a quarter of fcnt.
  // Its clear is released only while the gate is closed, when that clock cannot move.
  always_ff @(negedge prescale[1] or posedge clear)
    if (clear) upper <= '0;
    else       upper <= upper + 1'b1;

  assign count = {upper, prescale};

endmodule
