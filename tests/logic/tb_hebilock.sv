`timescale 1ps/1fs
module tb_hebilock;
  import parameter_file::*;
  import hebilock_registers_pkg::*;

  localparam real REFERENCE_PERIOD = 4000.0;
  localparam real LOCK_LIMIT = 8e6;
  localparam real HOLD_TIME = 1e5;
  localparam real MEASURE_TIME = 2e5;
  localparam int  LOG_SIZE = 2048;
  localparam real SPACING_SIGMA_LIMIT = 1.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = '0;
  logic [15:0] pwdata = '0;
  logic [15:0] prdata;
  logic        pready;
  logic        pslverr;
  logic        en, cal, pfd_en, force_lo, force_mid, force_hi, locked, lock_lost;
  logic [4:0]  band;
  logic [3:0]  value;
  logic [2:0]  phase_step;
  logic [41:0] trims;
  logic [3:0]  icp;
  logic        clk_out, fdiv, fcnt, sign;
  real         vctrl;
  real         f_osc;
  logic        ilfd_locked;

  string       case_name;
  string       kind;
  string       problems;
  int          failures;
  real         start_time;
  real         lock_time;
  bit          ever_locked;
  int          fraction;
  bit          fractional;

  // divide values as the divider takes them, 6*value + phase_step, from a start or a fraction write
  int          divide_log [LOG_SIZE];
  int          log_count;
  bit          logging;
  int          highest_value;

  always #(REFERENCE_PERIOD / 2) clk = ~clk;

  hebilock_ctrl dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .fcnt      (fcnt),
    .fdiv      (fdiv),
    .sign      (sign),
    .psel      (psel),
    .penable   (penable),
    .pwrite    (pwrite),
    .paddr     (paddr),
    .pwdata    (pwdata),
    .prdata    (prdata),
    .pready    (pready),
    .pslverr   (pslverr),
    .en        (en),
    .cal       (cal),
    .pfd_en    (pfd_en),
    .band      (band),
    .value     (value),
    .phase_step(phase_step),
    .trims     (trims),
    .icp       (icp),
    .force_lo  (force_lo),
    .force_mid (force_mid),
    .force_hi  (force_hi),
    .locked    (locked),
    .lock_lost (lock_lost)
  );

  // the model of the core, or the bench's own small stand-in
`ifndef HEBILOCK_CORE
  `define HEBILOCK_CORE core_model
`endif
  `HEBILOCK_CORE core (
    .reference   (clk),
    .en          (en),
    .cal         (cal),
    .pfd_en      (pfd_en),
    .band        (band),
    .value       (value),
    .phase_step  (phase_step),
    .trims       (trims),
    .icp         (icp),
    .force_lo    (force_lo),
    .force_mid   (force_mid),
    .force_hi    (force_hi),
    .clk_out     (clk_out),
    .fdiv        (fdiv),
    .sign        (sign),
    .fcnt        (fcnt),
    .vctrl       (vctrl),
    .f_osc       (f_osc),
    .ilfd_locked (ilfd_locked)
  );

  always @(posedge locked) ever_locked = 1'b1;

  always @(posedge fdiv) begin
    if (logging && log_count < LOG_SIZE) begin
      divide_log[log_count] = 6 * value + phase_step;
      log_count++;
    end
    if (en && value > highest_value) highest_value = value;
  end

  task automatic log_restart();
    log_count = 0;
    logging = 1'b1;
  endtask

  // one line for the bench's comparison with the reference modulator
  task automatic print_divide_values(input int ratio_code);
    logging = 1'b0;
    $write("divide_values %s %0d %0d %0d", case_name, 8 + ratio_code, fraction, log_count);
    for (int k = 0; k < log_count; k++) $write(" %0d", divide_log[k]);
    $write("\n");
  endtask

  function automatic void fail(input string reason);
    failures++;
    problems = {problems, "; ", reason};
  endfunction

  function automatic int cycles(input real span);
    return $rtoi(span / REFERENCE_PERIOD + 0.5);
  endfunction

  // sequence timing, taken from the controls and the counter's gate
  real control_time, bias_time, gate_time;
  int  bias_cycles, search_windows, gain_windows, lock_windows, bad_windows, final_mid_cycles;
  int  first_search_settle;
  real final_mid_time;
  string window_log;

  always @(band, force_lo, force_mid, force_hi, pfd_en) control_time = $realtime;
  always @(dut.sequencer.state) if (dut.sequencer.state == STATE_BIAS) bias_time = $realtime;
  always @(posedge force_mid) if (bias_cycles < 0) bias_cycles = cycles($realtime - bias_time);
  always @(posedge force_mid) if (!force_lo && !force_hi && dut.sequencer.state == STATE_FINAL_MID)
    final_mid_time = $realtime;
  always @(posedge pfd_en) final_mid_cycles = cycles($realtime - final_mid_time);
  always @(posedge dut.counter.gate) gate_time = $realtime;
  always @(negedge dut.counter.gate) begin : window_check
    int length, settle;
    length = cycles($realtime - gate_time);
    settle = cycles(gate_time - control_time);

    // A window that a new start cut short or met belongs to the sequence before it. It closes in bias
    // start, where no window of the new sequence runs, and bias_time may not yet have moved at that edge.
    if (gate_time >= bias_time && dut.sequencer.state != STATE_BIAS) begin
      if (pfd_en) begin
        lock_windows++;
        if (length != LOCK_COUNT_CYCLES) bad_windows++;
      end else if (force_lo || force_hi) begin
        gain_windows++;
        if (length != GAIN_COUNT_CYCLES || settle != GAIN_SETTLE_CYCLES) bad_windows++;
      end else begin
        search_windows++;
        if (search_windows == 1) first_search_settle = settle;
        if (length != SEARCH_COUNT_CYCLES || settle < SEARCH_SETTLE_CYCLES ||
            (search_windows > 1 && settle != SEARCH_SETTLE_CYCLES)) bad_windows++;
      end
    end
  end

  task automatic reset_timing();
    bias_cycles = -1;
    search_windows = 0;
    gain_windows = 0;
    lock_windows = 0;
    bad_windows = 0;
    final_mid_cycles = -1;
    final_mid_time = 0.0;
  endtask

  // APB, one transfer with setup and access phases
  task automatic apb_write(input logic [5:0] address, input logic [15:0] data, output logic error);
    @(negedge clk);
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(negedge clk);
    penable = 1'b1;
    @(posedge clk);
    error = pslverr;
    @(negedge clk);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [5:0] address, output logic [15:0] data, output logic error);
    @(negedge clk);
    psel = 1'b1;
    pwrite = 1'b0;
    paddr = address;
    @(negedge clk);
    penable = 1'b1;
    @(posedge clk);
    data = prdata;
    error = pslverr;
    @(negedge clk);
    psel = 1'b0;
    penable = 1'b0;
  endtask

  task automatic write_checked(input logic [5:0] address, input logic [15:0] data);
    logic error;
    apb_write(address, data, error);
    if (error) fail($sformatf("write of 0x%04h to 0x%02h refused", data, address));
  endtask

  function automatic logic [15:0] table_entry(input int code);
    return 16'($rtoi(pump_table[code] * 4096.0 + 0.5));
  endfunction

  // bring-up as software does it: table, ratio and mode, fraction, start
  task automatic start_calibration(input int ratio_code);
    for (int k = 0; k < 16; k++)
      write_checked(PUMP_TABLE_ADDRESS + 6'(2 * k), table_entry(k));
    write_checked(RATIO_ADDRESS, 16'(ratio_code) << RATIO_CODE_LSB | 16'(fractional) << RATIO_MODE_LSB);
    write_checked(FRACTION_ADDRESS, 16'(fraction));
    reset_timing();
    log_restart();
    write_checked(CONTROL_ADDRESS, 16'd1 << CONTROL_START_LSB);
    start_time = $realtime;
    @(posedge clk);
    @(posedge clk);
    if (locked) fail("locked still high after start");
  endtask

  // until lock, a failure flag, lock_lost or the limit
  task automatic wait_outcome(input real limit);
    while ($realtime - start_time < limit && !locked && !lock_lost &&
           !(dut.sequencer.state == STATE_FAILED))
      @(posedge clk);
    lock_time = locked ? $realtime - start_time : -1.0;
  endtask

  task automatic read_register(input logic [5:0] address, output logic [15:0] data);
    logic error;
    apb_read(address, data, error);
    if (error) fail($sformatf("read of 0x%02h refused", address));
  endtask

  // The checks of a calibration that must lock. A fraction kept in place runs no calibration, so only
  // its pump code, lock and frequency are checked.
  task automatic check_lock(input int ratio_code, input bit calibrated = 1'b1);
    int          modulus;
    real         ratio_real;
    real         target;
    real         best_distance;
    real         distance;
    real         gain;
    real         best_error;
    real         expected;
    int          chosen_band;
    int          chosen_icp;
    int          count_edges;
    real         first_edge;
    real         last_edge;
    real         error_ppm;
    logic [15:0] codes;
    logic [15:0] status;
    logic [15:0] band_count;
    logic [15:0] low_count;
    logic [15:0] high_count;
    logic [15:0] constant;
    logic [15:0] curvature;
    logic [15:0] entry;

    modulus = 8 + ratio_code;
    ratio_real = modulus + fraction / 65536.0;
    target = 2.0 * ratio_real * f_ref;
    wait_outcome(LOCK_LIMIT);
    if (!locked) begin
      fail($sformatf("no lock %0.2f us after start (state %0d)", LOCK_LIMIT * 1e-6,
                     dut.sequencer.state));
      return;
    end
    read_register(STATUS_ADDRESS, status);
    read_register(CODES_ADDRESS, codes);
    read_register(BAND_COUNT_ADDRESS, band_count);
    read_register(GAIN_LOW_COUNT_ADDRESS, low_count);
    read_register(GAIN_HIGH_COUNT_ADDRESS, high_count);
    read_register(TRIM_CONSTANT_ADDRESS, constant);
    read_register(GAIN_CURVATURE_ADDRESS, curvature);
    chosen_band = codes[CODES_BAND_LSB +: CODES_BAND_WIDTH];
    chosen_icp = codes[CODES_ICP_LSB +: CODES_ICP_WIDTH];
    if (status[STATUS_CALIBRATION_FAILED_LSB] || status[STATUS_LOCK_LOST_LSB])
      fail($sformatf("status 0x%04h with lock", status));
    if (!fractional && (value != 4'(modulus) || phase_step != 3'd0))
      fail($sformatf("divider value %0d and phase step %0d in integer mode at M = %0d", value, phase_step, modulus));

    if (!calibrated) begin
      if (search_windows != 0 || gain_windows != 0)
        fail($sformatf("%0d search and %0d gain windows for a fraction kept in place", search_windows, gain_windows));
    end

    // band nearest the target at v_mid, within two counts of 16 cycles
    best_distance = 1e30;
    for (int k = 0; k < 32; k++) begin
      distance = band_mid[k] > target ? band_mid[k] - target : target - band_mid[k];
      if (distance < best_distance) best_distance = distance;
    end
    distance = band_mid[chosen_band] > target ? band_mid[chosen_band] - target
                                              : target - band_mid[chosen_band];
    if (calibrated && distance > best_distance + 4.0 * f_ref / SEARCH_COUNT_CYCLES)
      fail($sformatf("band %0d is %0.1f MHz from the target, the nearest band %0.1f MHz",
                     chosen_band, distance * 1e-6, best_distance * 1e-6));

    // counts against the band curves, to 2%
    expected = SEARCH_COUNT_CYCLES * band_frequency(chosen_band, ladder_mid) / (2.0 * f_ref);
    if (calibrated && (band_count < 0.98 * expected || band_count > 1.02 * expected))
      fail($sformatf("band count %0d, expected %0.1f", band_count, expected));
    expected = GAIN_COUNT_CYCLES * band_frequency(chosen_band, ladder_low) / f_ref;
    if (low_count < 0.98 * expected || low_count > 1.02 * expected)
      fail($sformatf("gain count at v_trim_lo %0d, expected %0.1f", low_count, expected));
    expected = GAIN_COUNT_CYCLES * band_frequency(chosen_band, ladder_high) / f_ref;
    if (high_count < 0.98 * expected || high_count > 1.02 * expected)
      fail($sformatf("gain count at v_trim_hi %0d, expected %0.1f", high_count, expected));

    // trim code nearest c*M/delta_lock in the table as written, the correction rounded to quarter counts
    gain = (constant / 256.0) * ratio_real /
           (high_count - low_count + $floor(curvature * (512.0 * ratio_real - low_count - high_count) / 64.0 + 0.5) / 4.0);
    best_error = 1e30;
    for (int k = 0; k < 16; k++) begin
      distance = table_entry(k) / 4096.0 - gain;
      if (distance < 0.0) distance = -distance;
      if (distance < best_error) best_error = distance;
    end
    distance = table_entry(chosen_icp) / 4096.0 - gain;
    if (distance < 0.0) distance = -distance;
    if (distance > best_error + 2.0 / 4096.0)
      fail($sformatf("pump code %0d for a relative current of %0.3f", chosen_icp, gain));

    // time fcnt against M times the reference while lock holds
    @(posedge fcnt);
    first_edge = $realtime;
    count_edges = 0;
    while ($realtime - first_edge < MEASURE_TIME) begin
      @(posedge fcnt);
      count_edges++;
    end
    last_edge = $realtime;
    if (!locked || lock_lost) fail("lock not held");

    // within the lock window's own tolerance of one count in 32*M
    error_ppm = (count_edges / ((last_edge - first_edge) * 1e-12) / (ratio_real * f_ref) - 1.0) * 1e6;
    if (error_ppm > 1e6 / (LOCK_COUNT_CYCLES * modulus) || error_ppm < -1e6 / (LOCK_COUNT_CYCLES * modulus))
      fail($sformatf("fcnt %0.1f ppm from M times the reference", error_ppm));

    // sequence timing
    if (calibrated) begin
      if (bias_cycles != BIAS_CYCLES) fail($sformatf("bias start took %0d cycles", bias_cycles));
      if (search_windows != 6 || gain_windows != 2 || bad_windows != 0)
        fail($sformatf("%0d search and %0d gain windows, %0d of wrong length or settling",
                       search_windows, gain_windows, bad_windows));
      if (final_mid_cycles < FORCE_MID_CYCLES)
        fail($sformatf("final v_mid held %0d cycles", final_mid_cycles));
    end
    $display("result %s ratio %0d fraction %0d band %0d icp %0d lock_us %0.3f ppm %0.1f bias %0d first_settle %0d final_mid %0d lock_windows %0d",
             case_name, ratio_code, fraction, chosen_band, chosen_icp, lock_time * 1e-6, error_ppm, bias_cycles,
             first_search_settle, final_mid_cycles, lock_windows);
  endtask

  // a calibration that must fail with the flag, claim no lock and stop
  task automatic check_failure(input int ratio_code);
    logic [15:0] status;
    wait_outcome(LOCK_LIMIT);
    read_register(STATUS_ADDRESS, status);
    #(HOLD_TIME);
    if (ever_locked) fail("lock claimed");
    if (!status[STATUS_CALIBRATION_FAILED_LSB]) fail($sformatf("no failure flag, status 0x%04h", status));
    if (status[STATUS_BUSY_LSB]) fail("still busy");
    if (!(status[STATUS_GAIN_IMPLAUSIBLE_LSB] || status[STATUS_OUT_OF_REACH_LSB]))
      fail("no cause of the failure");
    $display("calibration_failure_flag %0d locked %0d ratio %0d status 0x%04h",
             status[STATUS_CALIBRATION_FAILED_LSB], ever_locked, ratio_code, status);
  endtask

  // a divider that stops dividing by two must not be taken for lock
  task automatic check_no_lock(input int ratio_code);
    logic [15:0] status;
    wait_outcome(LOCK_LIMIT + HOLD_TIME);
    read_register(STATUS_ADDRESS, status);
    if (ever_locked) fail("lock claimed");
    if (!(status[STATUS_LOCK_LOST_LSB] || status[STATUS_CALIBRATION_FAILED_LSB]))
      fail($sformatf("neither lock_lost nor the failure flag, status 0x%04h", status));
    $display("result %s ratio %0d status 0x%04h after %0.3f us", case_name, ratio_code, status,
             ($realtime - start_time) * 1e-6);
  endtask

  // refused accesses and a table entry read back
  task automatic check_registers();
    logic        error;
    logic [15:0] data;

    apb_write(RATIO_ADDRESS, 16'd5, error);
    if (!error) fail("ratio code 5 accepted");
    apb_read(RATIO_ADDRESS, data, error);
    if (data != RATIO_RESET) fail($sformatf("ratio reads %0d after a refused write", data));
    apb_write(STATUS_ADDRESS, 16'hffff, error);
    if (!error) fail("status write accepted");
    apb_read(6'h01, data, error);
    if (!error || data != 0) fail("odd address read accepted");
    apb_read(6'h16, data, error);
    if (!error || data != 0) fail("reserved address read accepted");
    apb_write(PUMP_TABLE_ADDRESS + 6'd30, 16'h1234, error);
    apb_read(PUMP_TABLE_ADDRESS + 6'd30, data, error);
    if (error || data != 16'h1234) fail($sformatf("pump table entry 15 reads 0x%04h", data));
    apb_read(PUMP_TABLE_ADDRESS + 6'd28, data, error);
    if (error || data != PUMP_TABLE_RESET[14*16 +: 16]) fail($sformatf("pump table entry 14 reads 0x%04h", data));
  endtask

  // manual band and pump code, the band nearest the target and a code away from the trim's
  task automatic check_manual(input int ratio_code);
    int          manual_band;
    int          manual_icp;
    real         target;
    logic [15:0] codes;
    logic [15:0] band_count;

    target = 2.0 * (8 + ratio_code) * f_ref;
    manual_band = 0;
    for (int k = 1; k < 32; k++)
      if ((band_mid[k] - target) ** 2 < (band_mid[manual_band] - target) ** 2) manual_band = k;
    manual_icp = 12;
    write_checked(OVERRIDE_ADDRESS, 16'(1) << OVERRIDE_BAND_MANUAL_LSB | 16'(1) << OVERRIDE_ICP_MANUAL_LSB |
                  16'(manual_band) << OVERRIDE_BAND_LSB | 16'(manual_icp) << OVERRIDE_ICP_LSB);
    start_calibration(ratio_code);
    wait_outcome(LOCK_LIMIT);
    read_register(CODES_ADDRESS, codes);
    read_register(BAND_COUNT_ADDRESS, band_count);
    if (!locked) fail("no lock with manual codes");
    if (codes[CODES_BAND_LSB +: CODES_BAND_WIDTH] != manual_band || codes[CODES_ICP_LSB +: CODES_ICP_WIDTH] != manual_icp)
      fail($sformatf("codes 0x%04h, manual band %0d and pump code %0d", codes, manual_band, manual_icp));
    if (search_windows != 0 || gain_windows != 2 || band_count != 0)
      fail($sformatf("%0d search and %0d gain windows with a manual band", search_windows, gain_windows));
  endtask

  // A fraction written while locked is kept in place or calibrated again, as the case expects.
  task automatic change_fraction(input int ratio_code, input int second_fraction, input string expected);
    logic [15:0] status;
    logic [15:0] low_count;
    logic [15:0] high_count;
    bit          kept;
    bit          between_taps;

    // the case's fraction must sit on the side of the gain taps that it expects
    read_register(GAIN_LOW_COUNT_ADDRESS, low_count);
    read_register(GAIN_HIGH_COUNT_ADDRESS, high_count);
    between_taps = 256.0 * (8 + ratio_code + second_fraction / 65536.0) >= low_count &&
                   256.0 * (8 + ratio_code + second_fraction / 65536.0) <= high_count;
    if (between_taps != (expected == "kept"))
      fail($sformatf("F = %0d against gain counts %0d and %0d does not test a fraction %s", second_fraction,
                     low_count, high_count, expected));

    fraction = second_fraction;
    reset_timing();
    log_restart();
    write_checked(FRACTION_ADDRESS, 16'(second_fraction));
    start_time = $realtime;
    repeat (4) @(posedge clk);
    read_register(STATUS_ADDRESS, status);
    kept = status[STATUS_FRACTION_KEPT_LSB];
    if (expected == "kept" && !(kept && !status[STATUS_FRACTION_RECALIBRATED_LSB]))
      fail($sformatf("fraction not kept in place, status 0x%04h", status));
    if (expected == "recalibrated" && !(status[STATUS_FRACTION_RECALIBRATED_LSB] && !kept))
      fail($sformatf("no new calibration for the fraction, status 0x%04h", status));
    check_lock(ratio_code, expected != "kept");

    read_register(STATUS_ADDRESS, status);
    if (status[STATUS_LOCK_LOST_LSB]) fail("lock_lost after the fraction change");
    $display("result %s change %s status 0x%04h", case_name, expected, status);
  endtask

  // M = 12 with a fraction asks for more than 12 whole periods, which the logic clamps and flags
  task automatic check_out_of_range(input int ratio_code);
    logic [15:0] status;
    wait_outcome(LOCK_LIMIT);
    repeat (64) @(posedge clk);
    read_register(STATUS_ADDRESS, status);
    if (!status[STATUS_VALUE_OUT_OF_RANGE_LSB]) fail($sformatf("value_out_of_range not set, status 0x%04h", status));
    if (highest_value > 12) fail($sformatf("divider value %0d reached the chain", highest_value));
    $display("result %s ratio %0d fraction %0d status 0x%04h highest_value %0d", case_name, ratio_code, fraction,
             status, highest_value);
  endtask

  // trims read back after the background calibration, against the parameter file's spacing errors
  task automatic check_phase_trims(input real settle_time);
    real         spacing [6];
    real         residual [6];
    int          code [6];
    real         mean_before, mean_after, sigma_before, sigma_after;
    logic [15:0] pair;

    need(phase_spacing_seen, "phase_spacing");
    for (int a = 0; a < 6; a++) spacing[a] = 1e12 * phase_spacing[a];
    #(settle_time);
    if (!locked || lock_lost) fail("lock not held through the phase calibration");
    for (int k = 0; k < 3; k++) begin
      read_register(PHASE_TRIM_ADDRESS + 6'(2 * k), pair);
      code[2 * k] = pair[PHASE_TRIM_EVEN_LSB +: PHASE_TRIM_EVEN_WIDTH];
      code[2 * k + 1] = pair[PHASE_TRIM_ODD_LSB +: PHASE_TRIM_ODD_WIDTH];
    end
    mean_before = 0.0;
    mean_after = 0.0;
    for (int a = 0; a < 6; a++) begin
      if (code[a] != trims[7 * a +: 7]) fail($sformatf("phase %0d trim reads %0d, drives %0d", a, code[a], trims[7 * a +: 7]));
      residual[a] = spacing[a] + 0.5 * code[a];
      mean_before += spacing[a] / 6.0;
      mean_after += residual[a] / 6.0;
    end
    sigma_before = 0.0;
    sigma_after = 0.0;
    for (int a = 0; a < 6; a++) begin
      sigma_before += (spacing[a] - mean_before) ** 2 / 6.0;
      sigma_after += (residual[a] - mean_after) ** 2 / 6.0;
    end
    sigma_before = $sqrt(sigma_before);
    sigma_after = $sqrt(sigma_after);
    if (sigma_after > SPACING_SIGMA_LIMIT)
      fail($sformatf("spacing %0.2f ps rms after the phase calibration", sigma_after));
    $display("phase_trims %s %0d %0d %0d %0d %0d %0d before_ps %0.3f after_ps %0.3f", case_name, code[0], code[1],
             code[2], code[3], code[4], code[5], sigma_before, sigma_after);
  endtask

  initial begin
    int          ratio_code;
    int          second_ratio;
    int          second_fraction;
    string       change;
    real         settle_us;
    logic [15:0] status;
    logic [3:0]  value_before;

    // The fdiv domain has no clock in reset, so its flops reset only on a falling edge of rst_n.
    rst_n = 1'b0;
    failures = 0;
    problems = "";
    ever_locked = 1'b0;
    reset_timing();
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case");
    if (!$value$plusargs("kind=%s", kind)) $fatal(1, "no +kind");
    if (!$value$plusargs("ratio=%d", ratio_code)) $fatal(1, "no +ratio");
    if (!$value$plusargs("fraction=%d", fraction)) fraction = 0;
    fractional = fraction != 0;
    logging = 1'b0;
    highest_value = 0;
    load();
    need(vdd_seen, "vdd");
    need(f_ref_seen, "f_ref");
    need(ladder_seen, "ladder");
    for (int k = 0; k < 32; k++) need_band(k);
    for (int k = 0; k < 16; k++)
      if (!pump_table_seen[k]) $fatal(1, "%s: no pump_table %0d record", path, k);

    repeat (5) @(posedge clk);
    #1000 rst_n = 1'b1;
    repeat (5) @(posedge clk);
    check_registers();

    // Icarus compares strings wrongly in a case statement, so the kinds are told apart by if
    if (kind == "cold") begin
      start_calibration(ratio_code);
      check_lock(ratio_code);
      if (fractional) print_divide_values(ratio_code);
    end else if (kind == "fraction_change") begin
      if (!$value$plusargs("second_fraction=%d", second_fraction)) $fatal(1, "no +second_fraction");
      if (!$value$plusargs("change=%s", change)) $fatal(1, "no +change");
      start_calibration(ratio_code);
      check_lock(ratio_code);
      print_divide_values(ratio_code);
      change_fraction(ratio_code, second_fraction, change);
      print_divide_values(ratio_code);
    end else if (kind == "out_of_range") begin
      start_calibration(ratio_code);
      check_out_of_range(ratio_code);
    end else if (kind == "phase_trim") begin
      if (!$value$plusargs("settle_us=%f", settle_us)) $fatal(1, "no +settle_us");
      start_calibration(ratio_code);
      check_lock(ratio_code);
      print_divide_values(ratio_code);
      check_phase_trims(settle_us * 1e6);
    end else if (kind == "fail") begin
      start_calibration(ratio_code);
      check_failure(ratio_code);
    end else if (kind == "no_lock") begin
      start_calibration(ratio_code);
      check_no_lock(ratio_code);
    end else if (kind == "manual") begin
      check_manual(ratio_code);
    end else if (kind == "ratio_change") begin
      // a new ratio acts only at the next start, which recalibrates without reset
      if (!$value$plusargs("second_ratio=%d", second_ratio)) $fatal(1, "no +second_ratio");
      start_calibration(ratio_code);
      check_lock(ratio_code);
      value_before = value;
      write_checked(RATIO_ADDRESS, 16'(second_ratio));
      repeat (100) @(posedge clk);
      if (value != value_before || !locked) fail("ratio write acted before start");
      ever_locked = 1'b0;
      reset_timing();
      write_checked(CONTROL_ADDRESS, 16'd1 << CONTROL_START_LSB);
      start_time = $realtime;
      @(posedge clk);
      @(posedge clk);
      if (locked) fail("locked still high after the second start");
      check_lock(second_ratio);
      read_register(STATUS_ADDRESS, status);
      if (status[STATUS_LOCK_LOST_LSB]) fail("lock_lost after the ratio change");
    end else begin
      $fatal(1, "unknown kind %s", kind);
    end

    if (failures == 0) $display("PASS %s", case_name);
    else               $display("FAIL %s%s", case_name, problems);
    $finish;
  end

endmodule
