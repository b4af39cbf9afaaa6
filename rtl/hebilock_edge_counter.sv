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
  logic             upper_clock;
  logic [WIDTH-3:0] upper;

  // gate synchroniser
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) gate_sync <= '0;
    else          gate_sync <= {gate_sync[0], gate};

  // The prescaler at the full fcnt rate counts in Gray code, so that each bit's next state is the
  // other bit or its inverse, with no carry between them.
  always_ff @(posedge clock or posedge clear)
    if (clear)             prescale <= '0;
    else if (gate_sync[1]) prescale <= {prescale[0], ~prescale[1]};

  // The upper count's clock is the inverse of the prescaler's top bit, held in a flop of its own so
  // that the upper count's clock pins do not load the prescaler's own loop. It takes its next state
  // from the prescaler and never from itself, so that it drives clock pins only, and being the
  // inverse it is not merged with prescale[1].
  always_ff @(posedge clock or posedge clear)
    if (clear) upper_clock <= 1'b1;
    else       upper_clock <= ~(gate_sync[1] ? prescale[0] : prescale[1]);

  // The upper count runs at a quarter of fcnt, stepping when the prescaler wraps. Its clear is
  // released only while the gate is closed, when that clock cannot move.
  always_ff @(posedge upper_clock or posedge clear)
    if (clear) upper <= '0;
    else       upper <= upper + 1'b1;

  // Gray 00, 01, 11, 10 read as binary 0 to 3
  assign count = {upper, prescale[1], prescale[1] ^ prescale[0]};

endmodule
