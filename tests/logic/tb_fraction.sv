`timescale 1ps/1fs
module tb_fraction;
  import hebilock_registers_pkg::*;

  localparam real REFERENCE_PERIOD = 4000.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        fcnt = 1'b0;
  logic        fdiv = 1'b0;
  logic        sign = 1'b0;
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

  // the stand-in's ratio and loop
  real         ratio_now = 12.0;
  real         sixth;
  real         grid_time = 0.0;
  real         skew;
  real         last_skew = 0.0;
  longint      sixths = 0;
  longint      next_edge = 72;
  int          selected = 0;
  real         edge_delay;
  real         spacing [6] = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
  int          taken;
  int          lost_events = 0;
  int          range_values = 0;
  int          worst_window = 0;
  int          fdiv_edges = 0;
  string       case_name;

  always #(REFERENCE_PERIOD / 2) clk = ~clk;

  hebilock_ctrl dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .fcnt       (fcnt),
    .fdiv       (fdiv),
    .sign       (sign),
    .psel       (psel),
    .penable    (penable),
    .pwrite     (pwrite),
    .paddr      (paddr),
    .pwdata     (pwdata),
    .prdata     (prdata),
    .pready     (pready),
    .pslverr    (pslverr),
    .en         (en),
    .cal        (cal),
    .pfd_en     (pfd_en),
    .band       (band),
    .value      (value),
    .phase_step (phase_step),
    .trims      (trims),
    .icp        (icp),
    .force_lo   (force_lo),
    .force_mid  (force_mid),
    .force_hi   (force_hi),
    .locked     (locked),
    .lock_lost  (lock_lost)
  );

  // A stand-in core for the logic alone. The ILFD runs a grid of sixths at the programmed ratio, 4%
  // slower or faster under force_lo or force_hi. fcnt is the ILFD's own output, and the divider
  // takes value and phase_step at each fdiv edge and ends its cycle that many sixths later, on the
  // phase that the steps have selected, delayed by that phase's spacing error and trim. With the
  // detector on, a first-order loop moves the grid by a tenth of each edge's skew.
  always begin
    sixth = REFERENCE_PERIOD / (6.0 * ratio_now);
    if (force_lo) sixth = sixth / 0.96;
    if (force_hi) sixth = sixth / 1.04;
    grid_time = grid_time + sixth;
    // a large pull of the grid may land it in the past, and the grid then waits for nothing
    if (grid_time < $realtime) grid_time = $realtime;
    #(grid_time - $realtime);
    sixths++;
    if (sixths % 3 == 0) fcnt = ~fcnt;
    if (sixths == next_edge) begin
      edge_delay = 60.0 + spacing[selected] + 0.5 * (real'(trims[7 * selected +: 7]) - 64.0);
      fdiv <= #(edge_delay) 1'b1;
      fdiv <= #(edge_delay + REFERENCE_PERIOD / 2) 1'b0;
      fdiv_edges++;
      taken = 6 * value + phase_step;
      next_edge = next_edge + taken;
      selected = (selected + phase_step) % 6;

      // the reference rises half a period after time zero
      skew = $realtime + edge_delay - REFERENCE_PERIOD * ($floor($realtime / REFERENCE_PERIOD) + 0.5);
      if (pfd_en) grid_time = grid_time - 0.1 * skew;
      sign <= #(edge_delay + 50.0) skew > 0.0;
    end
  end

  always @(posedge lock_lost) lost_events++;

  // largest window error in sixths while locked, read from the lock detector
  always @(posedge clk)
    if (locked && dut.sequencer.window_ready && int'(dut.sequencer.lock_error) > worst_window)
      worst_window = int'(dut.sequencer.lock_error);
  always @(posedge fdiv) if (value == 4'd12 && phase_step == 3'd5) range_values++;

  task automatic write_register(input logic [5:0] address, input logic [15:0] data, output logic error);
    @(negedge clk);
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(negedge clk);
    penable = 1'b1;
    #1 error = pslverr;
    @(negedge clk);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic read_register(input logic [5:0] address, output logic [15:0] data);
    @(negedge clk);
    psel = 1'b1;
    paddr = address;
    @(negedge clk);
    penable = 1'b1;
    #1 data = prdata;
    @(negedge clk);
    psel = 1'b0;
    penable = 1'b0;
  endtask

  task automatic write_checked(input logic [5:0] address, input logic [15:0] data);
    logic error;
    write_register(address, data, error);
    if (error) $display("FATAL write of 0x%04h to 0x%02h refused", data, address);
  endtask

  task automatic start(input int code, input int fraction, input int mode);
    write_checked(FRACTION_ADDRESS, 16'(fraction));
    write_checked(RATIO_ADDRESS, 16'(code) << RATIO_CODE_LSB | 16'(mode) << RATIO_MODE_LSB);
    ratio_now = 8.0 + code + (mode == 1 ? fraction / 65536.0 : 0.0);
    write_checked(CONTROL_ADDRESS, 16'h0001);
  endtask

  task automatic wait_lock(input real limit_us);
    real begun = $realtime;
    while (!locked && !lock_lost && $realtime - begun < limit_us * 1e6) @(posedge clk);
  endtask

  task automatic report(input string label);
    logic [15:0] status, codes, lock_count;
    read_register(STATUS_ADDRESS, status);
    read_register(CODES_ADDRESS, codes);
    read_register(LOCK_COUNT_ADDRESS, lock_count);
    $display("%s locked %0d lock_lost %0d kept %0d recalibrated %0d range %0d state %0d icp %0d lock_count %0d lost_events %0d at %0.3f us",
             label, status[STATUS_LOCKED_LSB], status[STATUS_LOCK_LOST_LSB], status[STATUS_FRACTION_KEPT_LSB],
             status[STATUS_FRACTION_RECALIBRATED_LSB], status[STATUS_VALUE_OUT_OF_RANGE_LSB],
             status[STATUS_STATE_LSB +: STATUS_STATE_WIDTH], codes[CODES_ICP_LSB +: CODES_ICP_WIDTH], lock_count,
             lost_events, $realtime * 1e-6);
  endtask

  // spread of the six phases' delays about their mean
  function automatic real residual();
    real mean = 0.0, spread = 0.0, delay [6];
    for (int a = 0; a < 6; a++) begin
      delay[a] = spacing[a] + 0.5 * real'(trims[7 * a +: 7]);
      mean += delay[a] / 6.0;
    end
    for (int a = 0; a < 6; a++) spread += (delay[a] - mean) ** 2;
    return $sqrt(spread / 6.0);
  endfunction

  // mean divide value over a stretch of fdiv edges, against the programmed ratio
  task automatic mean_value(input int edges, input real ratio);
    longint sum = 0;
    for (int k = 0; k < edges; k++) begin
      @(posedge fdiv);
      #1 sum += 6 * value + phase_step;
    end
    $display("mean_sixths %0.6f expected %0.6f", real'(sum) / edges, 6.0 * ratio);
  endtask

  initial begin
    logic        error;
    logic [15:0] data;

    real         given;
    string       name;

    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "tb_fraction: needs +case");
    for (int a = 0; a < 6; a++) begin
      name = $sformatf("spacing%0d=%%f", a);
      if ($value$plusargs(name, given)) spacing[a] = given;
    end
    // released on a running reference
    repeat (4) @(posedge clk);
    #1000 rst_n = 1'b1;
    repeat (4) @(posedge clk);

      // integer mode: the divider sees M and no phase step
      if (case_name == "integer") begin
        start(1, 12345, 0);
        wait_lock(20.0);
        repeat (2000) begin
          @(posedge fdiv);
          if (value != 4'd9 || phase_step != 3'd0) $display("FATAL value %0d phase_step %0d in integer mode", value, phase_step);
        end
        report("integer");

      // fractional lock held over 200 windows
      end else if (case_name == "fractional") begin
        start(0, 12345, 1);
        wait_lock(20.0);
        report("fractional_lock");
        $display("residual_lock %0.3f", residual());
        mean_value(20000, 8.0 + 12345 / 65536.0);
        repeat (200 * 36) @(posedge clk);
        report("fractional_held");
        $display("worst_window_sixths %0d", worst_window);
        $display("residual_held %0.3f", residual());
        repeat (50000 - 20000 - 200 * 36) @(posedge fdiv);
        $display("residual_end %0.3f at %0.3f us trims 0x%011h", residual(), $realtime * 1e-6, trims);

      // a small change of F keeps the calibration, a large one calibrates again
      end else if (case_name == "fraction_change") begin
        start(2, 20000, 1);
        wait_lock(20.0);
        report("before");
        write_checked(FRACTION_ADDRESS, 16'd24000);
        ratio_now = 10.0 + 24000 / 65536.0;
        repeat (10) @(posedge clk);
        report("kept_at_once");
        wait_lock(20.0);
        repeat (50 * 36) @(posedge clk);
        report("kept");
        write_checked(FRACTION_ADDRESS, 16'd60000);
        ratio_now = 10.0 + 60000 / 65536.0;
        repeat (10) @(posedge clk);
        report("recalibrating");
        wait_lock(20.0);
        repeat (50 * 36) @(posedge clk);
        report("recalibrated");

      // M = 12 with F other than 0 leaves the chain's range now and then
      end else if (case_name == "range") begin
        start(4, 30000, 1);
        wait_lock(20.0);
        repeat (20000) @(posedge fdiv);
        report("range");
        $display("range_values %0d", range_values);

      // register checks: spread refused, trims stored and read back
      // 6F on a whole sixth leaves the trims where they are
      end else if (case_name == "tonal") begin
        start(1, 0, 1);
        wait_lock(20.0);
        repeat (20000) @(posedge fdiv);
        report("tonal");
        $display("trims 0x%011h", trims);

      end else if (case_name == "registers") begin
        write_register(RATIO_ADDRESS, 16'h0020, error);
        read_register(RATIO_ADDRESS, data);
        $display("mode_spread_refused %0d ratio 0x%04h", error, data);
        read_register(PHASE_TRIM_ADDRESS, data);
        $display("trim_reset 0x%04h", data);
        write_checked(PHASE_TRIM_ADDRESS + 6'd4, 16'h2a15);
        repeat (100) @(posedge clk);
        read_register(PHASE_TRIM_ADDRESS + 6'd4, data);
        $display("trim_written 0x%04h trims_port 0x%011h", data, trims);
      end else begin
        $fatal(1, "tb_fraction: unknown case %s", case_name);
      end
    $display("fdiv_edges %0d", fdiv_edges);
    $finish;
  end

endmodule
