module hebilock_modulator (
  input  logic               clock,
  input  logic               reset_n,
  input  logic               restart,
  input  logic               fractional,
  input  logic [3:0]         modulus,
  input  logic [15:0]        fraction,
  output logic [3:0]         value,
  output logic [2:0]         phase_step,
  output logic signed [18:0] error,
  output logic               out_of_range
);

  logic [18:0]        sixths;
  logic [2:0]         whole_sixths;
  logic [15:0]        step;
  logic [15:0]        start1;
  logic [15:0]        start2;
  logic [15:0]        start3;
  logic               start_carry2;
  logic               start_carry3;
  logic               start_carry3_old;
  logic [15:0]        start3_old;
  logic [16:0]        sum1;
  logic [16:0]        sum2;
  logic [16:0]        sum3;
  logic signed [3:0]  correction;
  logic signed [4:0]  offset;
  logic [3:0]         raw_value;
  logic [2:0]         raw_step;

  logic [15:0]        accumulator1;
  logic [15:0]        accumulator2;
  logic [15:0]        accumulator3;
  logic               carry2_old;
  logic               carry3_old;
  logic               carry3_older;
  logic [15:0]        accumulator3_old;

  // K = 6F split into whole sixths and the fraction of a sixth
  assign sixths       = 19'(fraction) * 19'd6;
  assign whole_sixths = sixths[18:16];
  assign step         = sixths[15:0];

  // A restart takes its first step from the seed at the same edge, so that the first divide value
  // after a restart is the first value of the reference sequence.
  assign start1           = restart ? 16'd1 : accumulator1;
  assign start2           = restart ? 16'd0 : accumulator2;
  assign start3           = restart ? 16'd0 : accumulator3;
  assign start_carry2     = restart ? 1'b0 : carry2_old;
  assign start_carry3     = restart ? 1'b0 : carry3_old;
  assign start_carry3_old = restart ? 1'b0 : carry3_older;
  assign start3_old       = restart ? 16'd0 : accumulator3_old;

  // three accumulators, each adding the new value of the one before
  assign sum1 = 17'(start1) + 17'(step);
  assign sum2 = 17'(start2) + 17'(sum1[15:0]);
  assign sum3 = 17'(start3) + 17'(sum2[15:0]);

  // c1 + (c2 - c2[k-1]) + (c3 - 2*c3[k-1] + c3[k-2]), from -3 to +4
  assign correction = $signed({3'd0, sum1[16]}) +
                      $signed({3'd0, sum2[16]}) - $signed({3'd0, start_carry2}) +
                      $signed({3'd0, sum3[16]}) - $signed({2'd0, start_carry3, 1'b0}) +
                      $signed({3'd0, start_carry3_old});

  // divide value 6M + I + c split into whole periods and sixths
  assign offset = $signed({2'd0, whole_sixths}) + 5'(correction);

  always_comb begin
    if (offset < 0) begin
      raw_value = modulus - 4'd1;
      raw_step  = 3'(offset + 5'sd6);
    end else if (offset >= 5'sd6) begin
      raw_value = modulus + 4'd1;
      raw_step  = 3'(offset - 5'sd6);
    end else begin
      raw_value = modulus;
      raw_step  = 3'(offset);
    end
  end

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      accumulator1       <= 16'd1;
      accumulator2       <= '0;
      accumulator3       <= '0;
      carry2_old         <= 1'b0;
      carry3_old         <= 1'b0;
      carry3_older       <= 1'b0;
      accumulator3_old   <= '0;
      value              <= 4'd12;
      phase_step         <= '0;
      error              <= '0;
      out_of_range       <= 1'b0;
    end else if (!fractional) begin
      accumulator1       <= 16'd1;
      accumulator2       <= '0;
      accumulator3       <= '0;
      carry2_old         <= 1'b0;
      carry3_old         <= 1'b0;
      carry3_older       <= 1'b0;
      accumulator3_old   <= '0;
      value              <= modulus;
      phase_step         <= '0;
      error              <= '0;
      out_of_range       <= 1'b0;
    end else begin
      accumulator1       <= sum1[15:0];
      accumulator2       <= sum2[15:0];
      accumulator3       <= sum3[15:0];
      carry2_old         <= sum2[16];
      carry3_old         <= sum3[16];
      carry3_older       <= start_carry3;
      accumulator3_old   <= start3;

      // The edge that this value ends is late by -(a3[k] - 2*a3[k-1] + a3[k-2]) sixths in units of
      // 2^-16, up to a constant that the loop takes up.
      error <= $signed({3'd0, sum3[15:0]}) - $signed({2'd0, start3, 1'b0}) + $signed({3'd0, start3_old});

      // clamp into the chain's 7 to 12 whole periods
      if (raw_value > 4'd12) begin
        value        <= 4'd12;
        phase_step   <= 3'd5;
        out_of_range <= 1'b1;
      end else if (raw_value < 4'd7) begin
        value        <= 4'd7;
        phase_step   <= 3'd0;
        out_of_range <= 1'b1;
      end else begin
        value        <= raw_value;
        phase_step   <= raw_step;
        out_of_range <= 1'b0;
      end
    end

endmodule
