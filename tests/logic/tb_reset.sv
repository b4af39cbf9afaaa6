`timescale 1ps/1fs
module tb_reset;
  import hebilock_registers_pkg::*;

  logic        clk = 1'b0;
  logic        clock_running = 1'b0;
  logic        rst_n = 1'b1;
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

  // one bit for each output port, set when that port is seen unknown
  logic [17:0] unknown = '0;
  string       names [18] = '{"prdata", "pready", "pslverr", "en", "cal", "pfd_en", "band", "value",
                              "phase_step", "trims", "icp", "force_lo", "force_mid", "force_hi", "locked",
                              "lock_lost", "prdata during reads", "pslverr during reads"};

  always #2000 if (clock_running) clk = ~clk;
  always #167 fcnt = ~fcnt;

  // fdiv runs with the reference, a quarter period behind it
  always @(clk) fdiv <= #1000 clk;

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
    .phase_step (phase_step),
    .trims     (trims),
    .icp       (icp),
    .force_lo  (force_lo),
    .force_mid (force_mid),
    .force_hi  (force_hi),
    .locked    (locked),
    .lock_lost (lock_lost)
  );

  task automatic check_outputs();
    if ($isunknown(prdata))    unknown[0] = 1'b1;
    if ($isunknown(pready))    unknown[1] = 1'b1;
    if ($isunknown(pslverr))   unknown[2] = 1'b1;
    if ($isunknown(en))        unknown[3] = 1'b1;
    if ($isunknown(cal))       unknown[4] = 1'b1;
    if ($isunknown(pfd_en))    unknown[5] = 1'b1;
    if ($isunknown(band))      unknown[6] = 1'b1;
    if ($isunknown(value))      unknown[7] = 1'b1;
    if ($isunknown(phase_step)) unknown[8] = 1'b1;
    if ($isunknown(trims))      unknown[9] = 1'b1;
    if ($isunknown(icp))        unknown[10] = 1'b1;
    if ($isunknown(force_lo))   unknown[11] = 1'b1;
    if ($isunknown(force_mid))  unknown[12] = 1'b1;
    if ($isunknown(force_hi))   unknown[13] = 1'b1;
    if ($isunknown(locked))     unknown[14] = 1'b1;
    if ($isunknown(lock_lost))  unknown[15] = 1'b1;
  endtask

  initial begin
    int count;

    // asserted with the clock stopped, so that only the asynchronous reset can set the outputs
    #10000 rst_n = 1'b0;
    #1000 check_outputs();

    // released on a running clock
    clock_running = 1'b1;
    repeat (4) @(posedge clk);
    #700 rst_n = 1'b1;
    repeat (10) @(posedge clk);
    check_outputs();

    // every address read once
    for (int address = 0; address < 64; address++) begin
      @(negedge clk);
      psel = 1'b1;
      paddr = 6'(address);
      @(negedge clk);
      penable = 1'b1;
      #1;
      if ($isunknown(prdata))  unknown[16] = 1'b1;
      if ($isunknown(pslverr)) unknown[17] = 1'b1;
      @(negedge clk);
      psel = 1'b0;
      penable = 1'b0;
    end
    repeat (2) @(posedge clk);
    check_outputs();

    count = 0;
    for (int i = 0; i < 18; i++)
      if (unknown[i]) begin
        count++;
        $display("unknown output %s", names[i]);
      end
    $display("reset_unknown_outputs %0d", count);
    $finish;
  end

endmodule
