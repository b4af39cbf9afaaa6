module hebilock_trim (
  input  logic         clock,
  input  logic         reset_n,
  input  logic         start,
  input  logic [14:0]  count_low,
  input  logic [14:0]  count_high,
  input  logic [3:0]   modulus,
  input  logic [15:0]  fraction,
  input  logic [15:0]  trim_constant,
  input  logic [7:0]   gain_curvature,
  input  logic [255:0] pump_table,
  output logic         done,
  output logic [3:0]   code
);

  typedef enum logic [1:0] {IDLE, DIVIDE, SEARCH} phase_t;

  phase_t             phase;
  logic [14:0]        delta;
  logic [19:0]        ratio_fixed;
  logic signed [24:0] offset;
  logic signed [33:0] curved;
  logic signed [26:0] correction;
  logic signed [26:0] lock_quarters;
  logic [25:0]        product;
  logic [15:0]        product_constant;
  logic [19:0]        product_ratio;
  logic               product_fresh;
  logic [35:0]        multiply_sum;
  logic [15:0]        multiply_constant;
  logic [19:0]        multiply_ratio;
  logic [4:0]         multiply_step;
  logic               start_pending;
  logic               begin_division;
  logic [16:0]        divisor;
  logic [4:0]         step;
  logic [25:0]        dividend;
  logic [25:0]        quotient;
  logic [16:0]        remainder;
  logic [17:0]        shifted;
  logic [3:0]         index;
  logic [25:0]        best_error;
  logic [25:0]        entry;
  logic [25:0]        error;

  // Gain count at the lock point, delta*(1 + curvature*x), where x = (512*N - low - high)/delta is the
  // lock point's place between the taps in half tap steps, linear in the counts, and N = M + F/65536.
  // The offset 512*N - low - high has 7 fractional bits, in which 512*N is the ratio's own bit
  // pattern. The gain count is kept in quarter counts, so that rounding the curvature's product adds
  // at most an eighth of a count.
  assign ratio_fixed   = {modulus, fraction};
  assign delta         = count_high - count_low;
  assign offset        = $signed(25'(ratio_fixed)) - ($signed(25'(count_low)) <<< 7) - ($signed(25'(count_high)) <<< 7);
  assign curved        = offset * $signed({1'b0, gain_curvature}) + 34'sd4096;
  assign correction    = 27'(curved >>> 13);
  assign lock_quarters = $signed(27'(delta)) * 27'sd4 + correction;

  // The constant has 8 fractional bits, the ratio 16, the divisor 2 and the table 12. Dropping the
  // product's lowest 10 bits before the division gives the same quotient as dividing the whole
  // product, since both are truncated.

  // The product c*N is formed one bit of N a cycle and again whenever it is done, so that a 16 by
  // 20 bit multiplier is not needed. A start waits for a product of the present operands.
  assign product_fresh  = (product_constant == trim_constant) && (product_ratio == ratio_fixed);
  assign begin_division = (start || start_pending) && product_fresh;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      multiply_sum      <= '0;
      multiply_constant <= '0;
      multiply_ratio    <= '0;
      multiply_step     <= '0;
      product           <= '0;
      product_constant  <= '0;
      product_ratio     <= '0;
    end else if (multiply_step == 5'd0) begin
      multiply_sum      <= '0;
      multiply_constant <= trim_constant;
      multiply_ratio    <= ratio_fixed;
      multiply_step     <= 5'd20;
    end else begin
      if (multiply_ratio[multiply_step - 5'd1])
        multiply_sum <= (multiply_sum << 1) + 36'(multiply_constant);
      else
        multiply_sum <= multiply_sum << 1;
      multiply_step <= multiply_step - 5'd1;
      if (multiply_step == 5'd1) begin
        product          <= 26'((multiply_ratio[0] ? (multiply_sum << 1) + 36'(multiply_constant)
                                                   : multiply_sum << 1) >> 10);
        product_constant <= multiply_constant;
        product_ratio    <= multiply_ratio;
      end
    end
  assign shifted = {remainder, dividend[25]};
  assign entry   = 26'(pump_table[index*16 +: 16]);
  assign error   = (entry > quotient) ? entry - quotient : quotient - entry;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) begin
      phase      <= IDLE;
      step       <= '0;
      dividend   <= '0;
      divisor    <= '0;
      quotient   <= '0;
      remainder  <= '0;
      index      <= '0;
      best_error <= '1;
      code       <= '0;
      done       <= 1'b0;
      start_pending <= 1'b0;
    end else begin
      done <= 1'b0;
      start_pending <= (start || start_pending) && !begin_division;
      if (begin_division) begin
        dividend  <= product;
        if (lock_quarters < 27'sd1)
          divisor <= 17'd1;
        else if (lock_quarters > 27'sd131071)
          divisor <= 17'h1ffff;
        else
          divisor <= 17'(lock_quarters);
        quotient  <= '0;
        remainder <= '0;
        step      <= 5'd25;
        phase     <= DIVIDE;
      end else case (phase)
        // restoring division, one quotient bit a cycle
        DIVIDE: begin
          if (shifted >= 18'(divisor)) begin
            remainder <= 17'(shifted - 18'(divisor));
            quotient  <= {quotient[24:0], 1'b1};
          end else begin
            remainder <= shifted[16:0];
            quotient  <= {quotient[24:0], 1'b0};
          end
          dividend <= dividend << 1;
          step     <= step - 5'd1;
          if (step == 0) begin
            index      <= '0;
            best_error <= '1;
            phase      <= SEARCH;
          end
        end

        // nearest table entry, one a cycle, the lower code on a tie
        SEARCH: begin
          if (error < best_error) begin
            best_error <= error;
            code       <= index;
          end
          index <= index + 4'd1;
          if (index == 4'd15) begin
            done  <= 1'b1;
            phase <= IDLE;
          end
        end

        default: ;
      endcase
    end

endmodule
