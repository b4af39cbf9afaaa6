`timescale 1ps/1fs

module divider (
  input  logic        in,
  input  logic [3:0]  value,
  input  logic [2:0]  phase_step,
  input  logic [41:0] trims,
  output logic        out
);
  import parameter_file::*;

  localparam int PHASES = 6;
  localparam real TRIM_STEP = 0.5;
  localparam int TRIM_MID = 64;

  real last_edge;
  real period;
  real edge_delay;
  bit  too_fast;
  bit  high;
  int  count;
  int  periods;
  int  selected;
  int  whole;
  int  step;

  function automatic void take_value();
    if ($isunknown(value) || $isunknown(phase_step) || value < 4'd7 || value > 4'd12 || phase_step > 3'd5)
      $fatal(1, "divider: value %0d and phase step %0d at %t, only 7 to 12 and 0 to 5 are allowed",
             value, phase_step, $realtime);
    whole = value;
    step = phase_step;
  endfunction

  // Phase a lags phase 0 by a sixth of the period, its spacing error and its trim, each taken
  // against phase 0's own, since a delay common to all six only moves the loop's static phase.
  function automatic real phase_delay(int phase);
    int trim;
    int trim_zero;
    if (phase == 0)
      return 0.0;
    need(phase_spacing_seen, "phase_spacing");
    if ($isunknown(trims))
      $fatal(1, "divider: trims unknown at %t", $realtime);
    trim = trims[7 * phase +: 7];
    trim_zero = trims[6:0];
    return phase * period / PHASES + 1e12 * (phase_spacing[phase] - phase_spacing[0]) +
           TRIM_STEP * (trim - trim_zero);
  endfunction

  initial begin
    out = 0;
    last_edge = -1;
    period = 0;
    too_fast = 0;
    high = 0;
    count = 0;
    periods = 0;
    selected = 0;
    edge_delay = 0;
    load();
  end

  // The chain counts falling edges of phase 0 and ends its cycle on the selected phase. The selector
  // moves one sixth at a time, at most once an ILFD period, so a step of p sixths over a cycle of at
  // least seven periods only decides which phase ends it, and a wrap past phase 5 adds a period.
  // New inputs are taken at the output edge, so that values set after fdiv edge k govern the cycle
  // from edge k+1 to edge k+2.
  always @(negedge in) begin
    need(divider_seen, "divider");
    if (last_edge >= 0 && 1e12 / ($realtime - last_edge) > divider_f_max) begin
      if (!too_fast)
        $warning("divider: input above %.3g Hz at %t, output stopped", divider_f_max, $realtime);
      too_fast = 1;
    end else begin
      too_fast = 0;
      if (last_edge >= 0)
        period = $realtime - last_edge;
      if (periods == 0) begin
        take_value();
        periods = whole;
        count = $test$plusargs("divider_preset") ? periods - 1 : 0;
      end
      if (high) begin
        if (edge_delay > 0) out <= #(edge_delay) 1'b0;
        else out = 0;
        high = 0;
      end
      count++;
      if (count == periods) begin
        selected = (selected + step) % PHASES;
        edge_delay = phase_delay(selected);
        if (edge_delay < 0)
          $fatal(1, "divider: phase %0d would lead phase 0 by %.2f ps", selected, -edge_delay);
        if (edge_delay > 0) out <= #(edge_delay) 1'b1;
        else out = 1;
        high = 1;
        count = 0;
        take_value();
        periods = whole + (selected + step >= PHASES);
      end
    end
    last_edge = $realtime;
  end

endmodule
