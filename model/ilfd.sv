`timescale 1ps/1fs

module ilfd (
  input  logic       in,
  input  real        input_frequency,
  input  logic [4:0] band,
  input  real        vctrl,
  input  real        ring_scale,
  output logic       out,
  output logic       locked
);
  import parameter_file::*;

  localparam real STILL_FREQUENCY = 1e6;
  localparam real POLL = 200.0;

  real natural_input;
  real detuning;
  real own;
  bit  now_locked;
  bit  reported;

  function automatic real free_running();
    if ($isunknown(band))
      return 0.0;
    return ring_scale * band_frequency(band, vctrl) / 2 * (1 + ilfd_offset);
  endfunction

  initial begin
    out = $test$plusargs("ilfd_start_high");
    locked = $test$plusargs("ilfd_start_locked");
    load();
    need(ilfd_seen, "ilfd");
  end

  // The lock test at each input edge takes the oscillator's present frequency, not the last period,
  // because a band step moves both rings at once and must not read as an unlocked edge.
  always @(posedge in) begin
    natural_input = 2 * free_running();
    detuning = natural_input > 0 ? input_frequency / natural_input - 1 : 1e9;
    now_locked = detuning >= ilfd_lock_low && detuning <= ilfd_lock_high;

    // once an excursion at full bias, also for a divider that never locked
    if (!now_locked && !reported && ring_scale > 0.99) begin
      $warning("ilfd: input %.4g Hz is %.2f%% from its natural input, outside %.1f%% to %.1f%%, at %t",
               input_frequency, 100 * detuning, 100 * ilfd_lock_low, 100 * ilfd_lock_high, $realtime);
      reported = 1;
    end
    if (now_locked)
      reported = 0;
    locked = now_locked;
    if (locked)
      out = ~out;
  end

  // free running outside the window
  initial forever begin
    own = free_running();
    if (locked || own < STILL_FREQUENCY) begin
      #(POLL);
    end else begin
      #(0.5e12 / own);
      if (!locked)
        out = ~out;
    end
  end

endmodule
