`timescale 1ps/1fs
module core_standin (
  input  logic       reference,
  input  logic       en,
  input  logic       cal,
  input  logic       pfd_en,
  input  logic [4:0] band,
  input  logic [3:0] value,
  input  logic [2:0] phase_step,
  input  logic [41:0] trims,
  input  logic [3:0] icp,
  input  logic       force_lo,
  input  logic       force_mid,
  input  logic       force_hi,
  output logic       clk_out,
  output logic       fdiv,
  output logic       sign,
  output logic       fcnt,
  output real        vctrl,
  output real        f_osc,
  output logic       ilfd_locked
);
  import parameter_file::*;

  real c1_voltage;
  real kick;
  real kick_until;
  real en_time;
  real ilfd_cycles;
  real ilfd_step;
  real detuning;
  real period;
  real frequency;
  real overshoot;
  real up_time;
  real down_time;
  real pulse_start;
  real reference_period;
  real force_tau;
  int  detector;
  real spacing_error [6];
  real cycle_length;
  real edge_delay;
  int  selected;
  bit  value_reported;

  // clk_out stays low, because the logic never sees it
  initial begin
    clk_out     = 1'b0;
    ilfd_locked = 1'b0;
    f_osc       = 0.0;
    fdiv        = 1'b0;
    sign        = 1'b0;
    cycle_length = 0.0;
    selected    = 0;
    value_reported = 1'b0;
    fcnt        = 1'b0;
    detector    = 0;
    kick        = 0.0;
    kick_until  = 0.0;
    en_time     = 0.0;
    ilfd_cycles = 0.0;
    up_time     = 0.0;
    down_time   = 0.0;
    pulse_start = 0.0;
    load();
    need(vdd_seen, "vdd");
    need(f_ref_seen, "f_ref");
    need(filter_seen, "filter");
    need(ladder_seen, "ladder");
    need(ilfd_seen, "ilfd");
    need(bias_seen, "bias");
    for (int k = 0; k < 32; k++) need_band(k);
    for (int k = 0; k < 16; k++) need_pump(k);
    for (int a = 0; a < 6; a++) spacing_error[a] = phase_spacing_seen ? 1e12 * phase_spacing[a] : 0.0;
    c1_voltage = 0.0;
    vctrl      = 0.0;
  end

  always @(posedge en) en_time = $realtime;

  // Phase a of the ILFD lags its ideal place by its spacing error from the parameter file, if it has
  // one, and trim_a * 0.5 ps. The fixed 40 ps keeps every delay positive at trim code 0 with an error
  // of up to -40 ps.
  function automatic real phase_delay(input int a);
    return 40.0 + spacing_error[a] + 0.5 * trims[7 * a +: 7];
  endfunction

  // The chain takes value and phase_step at its output edge, and the selector then moves phase_step
  // sixths, so the cycle lasts value + phase_step/6 ILFD periods and ends on the new phase.
  task automatic take_divide_value();
    if (en && (value < 4'd7 || value > 4'd12) && !value_reported) begin
      $display("ERROR: core_standin: divider value %0d outside the chain's 7 to 12 at %t", value, $realtime);
      value_reported = 1'b1;
    end
    cycle_length = value + phase_step / 6.0;
    selected = (selected + phase_step) % 6;
  endtask

  // first cycle, before any output edge
  always @(posedge en) cycle_length = value + phase_step / 6.0;

  function automatic real limited(input real value, input real low, input real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  function automatic real bias_level();
    real since;
    since = ($realtime - en_time) * 1e-12 - bias_delay;
    if (since <= 0.0) return 0.0;
    return 1.0 - $exp(-since / bias_tau);
  endfunction

  // oscillator, one fcnt edge each oscillator period
  always begin
    f_osc = frequency;
    frequency = en ? band_frequency(band, limited(vctrl + (($realtime < kick_until) ? kick : 0.0),
                                              0.05 * vdd, 0.95 * vdd)) * bias_level() : 0.0;
    if (frequency < 1e8) begin
      #100;
    end else begin
      period = 1e12 / frequency;
      #(period);
      fcnt = ~fcnt;

      // The ILFD follows f_osc/2 while its input lies inside the locking range about twice its own
      // free-running frequency, and free-runs otherwise. Its edge is
      // placed one oscillator period late, which keeps the fraction of a period exact.
      detuning = 1.0 / (1.0 + ilfd_offset) - 1.0;
      ilfd_locked = detuning >= ilfd_lock_low && detuning <= ilfd_lock_high;
      ilfd_step = ilfd_locked ? 0.5 : 0.5 * (1.0 + ilfd_offset);
      ilfd_cycles = ilfd_cycles + ilfd_step;
      if (cycle_length > 0.0 && ilfd_cycles >= cycle_length) begin
        ilfd_cycles = ilfd_cycles - cycle_length;
        overshoot = ilfd_cycles / ilfd_step;
        edge_delay = period * (1.0 - overshoot) + phase_delay(selected);
        fdiv <= #(edge_delay) 1'b1;
        fdiv <= #(edge_delay + 0.5 * period * cycle_length / ilfd_step) 1'b0;
      end
    end
  end

  // detector and pump, the charge of each pulse taken at its end
  always @(posedge reference) begin
    reference_period = 1.0 / f_ref;
    if (pfd_en) begin
      if (detector < 0) begin
        down_time = ($realtime - pulse_start) * 1e-12;
        pump_charge(-pump_down[icp] * down_time);
        detector = 0;
      end else if (detector == 0) begin
        detector = 1;
        pulse_start = $realtime;
      end
    end else begin
      detector = 0;
    end

    // forcing through the tap, with R1 shorted
    force_tau = 1e3 * filter_c1;
    if (cal && (force_lo || force_mid || force_hi)) begin
      c1_voltage = (force_lo ? ladder_low : (force_hi ? ladder_high : ladder_mid)) +
                   (c1_voltage - (force_lo ? ladder_low : (force_hi ? ladder_high : ladder_mid))) *
                   $exp(-reference_period / force_tau);
      kick = 0.0;
      vctrl = c1_voltage;
    end
  end

  always @(posedge fdiv) take_divide_value();

  // sign, up active when the feedback edge arrives
  always @(posedge fdiv) begin
    sign <= #1 (pfd_en && detector > 0);
    if (pfd_en) begin
      if (detector > 0) begin
        up_time = ($realtime - pulse_start) * 1e-12;
        pump_charge(pump_up[icp] * up_time);
        detector = 0;
      end else if (detector == 0) begin
        detector = -1;
        pulse_start = $realtime;
      end
    end
  end

  // The proportional path is spread over one reference period, which gives the same phase step.
  task automatic pump_charge(input real charge);
    c1_voltage = limited(c1_voltage + charge / filter_c1, 0.05 * vdd, 0.95 * vdd);
    kick = charge * filter_r1 * f_ref;
    kick_until = $realtime + 1e12 / f_ref;
    vctrl = c1_voltage;
  endtask

endmodule
