`timescale 1ps/1fs
module tb_phase_calibration;
  import hebilock_registers_pkg::*;

  logic               clock = 1'b0;
  logic               reset_n = 1'b0;
  logic               restart = 1'b0;
  logic               enable = 1'b0;
  logic [3:0]         modulus;
  logic [15:0]        fraction;
  logic [3:0]         value;
  logic [2:0]         phase_step;
  logic signed [18:0] error;
  logic               out_of_range;
  logic               sign = 1'b0;
  logic [41:0]        trims;

  int    ratio, fraction_value, cycles, seed, check_every, enabled = 1;
  real   sixth, noise, gain, spacing [6];
  real   position, ideal, phase, skew, mean, spread, residual;
  int    history [2];
  int    selected;

  always #2000 clock = ~clock;

  hebilock_modulator modulator (
    .clock        (clock),
    .reset_n      (reset_n),
    .restart      (restart),
    .fractional   (1'b1),
    .modulus      (modulus),
    .fraction     (fraction),
    .value        (value),
    .phase_step   (phase_step),
    .error        (error),
    .out_of_range (out_of_range)
  );

  hebilock_phase_calibration dut (
    .clock      (clock),
    .reset_n    (reset_n),
    .enable     (enable),
    .load       (1'b0),
    .load_trims ('0),
    .phase_step (phase_step),
    .error      (error),
    .sign       (sign),
    .trims      (trims)
  );

  function automatic real delay(int a);
    return spacing[a] + 0.5 * real'(trims[7*a +: 7]);
  endfunction

  initial begin
    string name;
    real   given;
    if (!$value$plusargs("modulus=%d", ratio) || !$value$plusargs("fraction=%d", fraction_value) ||
        !$value$plusargs("cycles=%d", cycles) || !$value$plusargs("seed=%d", seed) ||
        !$value$plusargs("sixth=%f", sixth) || !$value$plusargs("noise=%f", noise) ||
        !$value$plusargs("gain=%f", gain) || !$value$plusargs("every=%d", check_every))
      $fatal(1, "tb_phase_calibration: needs +modulus, +fraction, +cycles, +seed, +sixth, +noise, +gain and +every");
    for (int a = 0; a < 6; a++) begin
      name = $sformatf("spacing%0d=%%f", a);
      if (!$value$plusargs(name, given)) $fatal(1, "tb_phase_calibration: needs +spacing0 to +spacing5");
      spacing[a] = given;
    end
    void'($value$plusargs("enable=%d", enabled));
    modulus  = 4'(ratio);
    fraction = 16'(fraction_value);

    repeat (2) @(negedge clock);
    reset_n = 1'b1;
    restart = 1'b1;
    @(negedge clock);
    restart = 1'b0;
    // the value of the restart's edge and the reset value before it
    history  = '{6 * value + phase_step, 72};
    position = 0.0;
    ideal    = 0.0;
    phase    = 0.0;
    enable   = enabled != 0;

    // Each rising edge is one fdiv edge. Its place in sixths is the running sum of the values set
    // two edges before, and its skew at the detector the place against the ideal ramp, the delay of
    // its phase, the loop's own phase and noise. The loop is a first-order tracker of the mean skew.
    for (int n = 0; n < cycles; n++) begin
      @(posedge clock);
      position = position + real'(history[1]);
      ideal    = ideal + 6.0 * (real'(ratio) + real'(fraction_value) / 65536.0);
      selected = int'(position) % 6;
      skew     = (position - ideal) * sixth + delay(selected) + phase +
                 noise * real'($dist_normal(seed, 0, 1000)) / 1000.0;
      phase    = phase - gain * skew;
      history[1] = history[0];
      #1 history[0] = 6 * value + phase_step;
      #10 sign = skew > 0.0;

      if ((n + 1) % check_every == 0) begin
        mean = 0.0;
        for (int a = 0; a < 6; a++) mean += delay(a) / 6.0;
        spread = 0.0;
        for (int a = 0; a < 6; a++) spread += (delay(a) - mean) ** 2;
        residual = $sqrt(spread / 6.0);
        $display("check %0d %.4f %0d %0d %0d %0d %0d %0d", n + 1, residual, trims[6:0], trims[13:7],
                 trims[20:14], trims[27:21], trims[34:28], trims[41:35]);
      end
    end
    $finish;
  end

endmodule
