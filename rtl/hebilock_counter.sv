module hebilock_counter
  import hebilock_registers_pkg::*;
(
  input  logic        clock,
  input  logic        reset_n,
  input  logic        fcnt,
  input  logic        start,
  input  logic        abort,
  input  logic [7:0]  length,
  output logic        gate,
  output logic        done,
  output logic [14:0] rising,
  output logic [14:0] both
);

  typedef enum logic [1:0] {IDLE, OPEN, CLOSED, CLEAR} phase_t;

  phase_t      phase;
  logic [7:0]  timer;
  logic        clear;
  logic        pending;
  logic [14:0] rising_fast;
  logic [14:0] falling_fast;

  // fcnt domain, one counter on each edge
  hebilock_edge_counter rising_counter (
    .clock   (fcnt),
    .reset_n (reset_n),
    .clear   (clear),
    .gate    (gate),
    .count   (rising_fast)
  );

  hebilock_edge_counter falling_counter (
    .clock   (~fcnt),
    .reset_n (reset_n),
    .clear   (clear),
    .gate    (gate),
    .count   (falling_fast)
  );

  // The fcnt counts are sampled only after the gate has been closed for two cycles, when they no
  // longer move, and clear is raised one cycle after that sample.
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      phase   <= IDLE;
      timer   <= '0;
      clear   <= 1'b1;
      gate    <= 1'b0;
      pending <= 1'b0;
      done    <= 1'b0;
      rising  <= '0;
      both    <= '0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        phase   <= CLEAR;
        gate    <= 1'b0;
        pending <= 1'b0;
      end else begin
        case (phase)
          IDLE:
            if (start || pending) begin
              clear   <= 1'b0;
              gate    <= 1'b1;
              timer   <= length - 8'd1;
              pending <= 1'b0;
              phase   <= OPEN;
            end
          OPEN:
            if (timer == 0) begin
              gate  <= 1'b0;
              timer <= 8'(COUNT_READ_CYCLES - 1);
              phase <= CLOSED;
            end else begin
              timer <= timer - 8'd1;
            end
          CLOSED:
            if (timer == 0) begin
              rising <= rising_fast;
              both   <= rising_fast + falling_fast;
              done   <= 1'b1;
              phase  <= CLEAR;
            end else begin
              timer <= timer - 8'd1;
            end
          CLEAR: begin
            clear   <= 1'b1;
            pending <= pending || start;
            phase   <= IDLE;
          end
          default: phase <= IDLE;
        endcase
      end
    end

endmodule
