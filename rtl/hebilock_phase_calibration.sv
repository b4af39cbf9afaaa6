module hebilock_phase_calibration
  import hebilock_registers_pkg::*;
(
  input  logic               clock,
  input  logic               reset_n,
  input  logic               enable,
  input  logic               load,
  input  logic [41:0]        load_trims,
  input  logic [2:0]         phase_step,
  input  logic signed [18:0] error,
  input  logic               sign,
  output logic [41:0]        trims
);

  localparam logic signed [18:0] BIN = 19'(PHASE_BIN);
  localparam logic signed [4:0]  VOTES = 5'(PHASE_VOTES);

  logic [2:0]         active_step;
  logic signed [18:0] active_error;
  logic [2:0]         edge_position;
  logic signed [18:0] edge_error;
  logic signed [21:0] followed;
  logic signed [19:0] unfollowed;
  logic [3:0]         position_sum;
  logic               in_bin;
  logic signed [4:0]  votes [6];
  logic signed [4:0]  next_votes;
  logic [6:0]         trim [6];
  logic               all_above;
  logic               all_below;

  // The value set at edge k governs the cycle that ends at edge k+2, so the position and the known
  // error of an edge are those of the value two edges before it.
  assign position_sum = 4'(edge_position) + 4'(active_step);

  // The loop follows the slow part of the known error, so the bin is taken on what a first-order
  // model of the loop at about its bandwidth leaves over.
  assign unfollowed = 20'(edge_error) - 20'(followed >>> 3);

  // a compared edge whose remaining error lies within the bin
  assign in_bin     = (unfollowed < 20'(BIN)) && (unfollowed > -20'(BIN));
  assign next_votes = votes[edge_position] + (sign ? -5'sd1 : 5'sd1);

  always_comb begin
    all_above = 1'b1;
    all_below = 1'b1;
    for (int a = 0; a < 6; a++) begin
      all_above &= trim[a] > 7'd64;
      all_below &= trim[a] < 7'd64;
      trims[7*a +: 7] = trim[a];
    end
  end

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      active_step   <= '0;
      active_error  <= '0;
      edge_position <= '0;
      edge_error    <= '0;
      followed      <= '0;
      for (int a = 0; a < 6; a++) begin
        votes[a] <= '0;
        trim[a]  <= 7'd64;
      end
    end else begin

      // pipeline from the divide value to its edge
      active_step   <= phase_step;
      active_error  <= error;
      edge_position <= (position_sum >= 4'd6) ? 3'(position_sum - 4'd6) : 3'(position_sum);
      edge_error    <= active_error;
      followed      <= followed + (22'(unfollowed) <<< 3 >>> PHASE_FOLLOW_SHIFT);

      // The sign sampled at this edge is that of the edge held in edge_position and edge_error. A late
      // edge votes for less delay on its phase, and a phase steps one code after VOTES net votes.
      if (load) begin
        for (int a = 0; a < 6; a++) begin
          votes[a] <= '0;
          trim[a]  <= load_trims[7*a +: 7];
        end
      end else if (enable && in_bin) begin
        if (next_votes == VOTES) begin
          votes[edge_position] <= '0;
          if (trim[edge_position] != 7'd127) trim[edge_position] <= trim[edge_position] + 7'd1;
        end else if (next_votes == -VOTES) begin
          votes[edge_position] <= '0;
          if (trim[edge_position] != 7'd0) trim[edge_position] <= trim[edge_position] - 7'd1;
        end else begin
          votes[edge_position] <= next_votes;
        end

      // The loop takes up a common delay of all six phases, so the trims are moved together towards
      // mid range whenever all lie on one side of it.
      end else if (enable && all_above) begin
        for (int a = 0; a < 6; a++) trim[a] <= trim[a] - 7'd1;
      end else if (enable && all_below) begin
        for (int a = 0; a < 6; a++) trim[a] <= trim[a] + 7'd1;
      end
    end

endmodule
