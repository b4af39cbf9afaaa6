`timescale 1ps/1fs

module vco (
  input  logic [4:0] band,
  input  real        vctrl,
  input  real        ring_scale,
  input  logic       loop_closed,
  output logic       clk,
  output real        frequency
);
  import parameter_file::*;

  localparam real STILL_FREQUENCY = 1e6;
  localparam real STILL_POLL = 100.0;
  localparam real SETTLING_STEP = 100.0;

  real first_edge;
  bit  stop_outside;
  bit  outside;
  real fraction;
  real half_period;
  real phase;

  initial begin
    clk = 0;
    frequency = 0;
    outside = 0;
    load();
    need(vdd_seen, "vdd");
    stop_outside = $test$plusargs("stop_outside_range");

    // a bench that starts in lock places the first rising edge
    if ($value$plusargs("vco_first_edge=%f", first_edge)) begin
      #(first_edge);
      clk = 1;
    end

    forever begin
      if (ring_scale > 0 && $isunknown(band))
        $fatal(1, "vco: band code unknown at %t", $realtime);
      frequency = ring_scale * band_frequency(band, vctrl);
      if (frequency < STILL_FREQUENCY) begin
        phase = 0;
        #(STILL_POLL);
      end else begin
        half_period = 0.5e12 / frequency;

        // While the bias settles, a long half period is taken in short steps of phase, because a half
        // period fixed at the first slow instant held the oscillator back past the band search.
        if (ring_scale < 1.0 && half_period > SETTLING_STEP) begin
          phase = phase + SETTLING_STEP / half_period;
          #(SETTLING_STEP);
          if (phase >= 1.0) begin
            phase = 0;
            clk = ~clk;
          end
        end else begin
          phase = 0;
          #(half_period) clk = ~clk;
        end
      end
    end
  end

  // control range while the loop is closed
  always @(posedge clk) begin
    fraction = vctrl / vdd;
    if (loop_closed && ring_scale > 0.99 && (fraction < 0.30 || fraction > 0.70)) begin
      if (!outside)
        $warning("vco: vctrl %.4f V is %.3f of vdd, outside 0.30 to 0.70, at %t", vctrl, fraction,
                 $realtime);
      outside = 1;
      if (stop_outside)
        $fatal(1, "vco: stopped outside the control range");
    end else begin
      outside = 0;
    end
  end

endmodule
