// Bench driver against sram_ctrl and the behavioural core: ops.txt must match what ran
`timescale 1ns/1ps

// Run in an empty folder with the driver's plusargs (+seq=..., +period_ns=...) and +expect=macro,
// +expect=wake, +expect=lowv or +expect=error. With +no_cal_done the driver's cal_done input is
// held low.
module tb_drv;

  real period = 4000.0;

  logic [0:25] drive;
  logic [0:2]  status;

  logic        clk, rst_n, sleep, we, re, mark;
  logic [3:0]  a;
  logic [15:0] d, q_core;
  logic [3:0]  core_a;
  logic        core_we, core_re, core_sleep, cal_done, cal_flag, err;
  logic [15:0] core_d;
  logic [2:0]  core_trim, cal_lo, cal_hi;
  bit          hold_cal_done = 1'b0;

  drv_cosim drv (.din(status), .dout(drive));

  assign clk   = drive[0];
  assign rst_n = drive[1];
  assign sleep = drive[2];
  assign we    = drive[3];
  assign re    = drive[4];
  assign a     = {drive[8], drive[7], drive[6], drive[5]};
  assign mark  = drive[25];
  assign status = {cal_done & !hold_cal_done, err, cal_flag};

  for (genvar i = 0; i < 16; i++) begin : data_bits
    assign d[i] = drive[9 + i];
  end

  sram_ctrl dut (.*);

  core_model core (.clk, .sleep(core_sleep), .we(core_we), .re(core_re), .a(core_a), .d(core_d),
                   .trim(core_trim), .q(q_core));

  int passed = 0, failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      if (failed <= 30) $display("FAIL: %s", what);
    end
  endtask

  // What ran, cycle by cycle: the core's inputs at each CLK rise, Q at the fall after it
  localparam int MAX_CYCLES = 400;
  int          n_cycles = 0;
  realtime     rise_t [MAX_CYCLES];
  logic        c_we [MAX_CYCLES], c_re [MAX_CYCLES], c_err [MAX_CYCLES];
  logic        c_mark [MAX_CYCLES], c_sleep [MAX_CYCLES], c_asked [MAX_CYCLES];
  logic [3:0]  c_a [MAX_CYCLES];
  logic [15:0] c_d [MAX_CYCLES], c_q [MAX_CYCLES];
  realtime     cal_done_rises [$];
  int          mark_rises = 0;
  realtime     mark_rise_t = -1.0;

  always @(posedge clk)
    if (n_cycles < MAX_CYCLES) begin
      rise_t[n_cycles]  = $realtime;
      c_we[n_cycles]    = core_we;
      c_re[n_cycles]    = core_re;
      c_err[n_cycles]   = err;
      c_sleep[n_cycles] = core_sleep;
      c_a[n_cycles]     = core_a;
      c_d[n_cycles]     = core_d;
      n_cycles++;
    end

  // mark changes at CLK rise, so it is taken mid-cycle; c_asked is SLEEP as the fall samples it
  always @(negedge clk)
    if (n_cycles > 0) begin
      c_q[n_cycles - 1]     = q_core;
      c_mark[n_cycles - 1]  = mark;
      c_asked[n_cycles - 1] = sleep;
    end

  always @(posedge cal_done) cal_done_rises.push_back($realtime);

  always @(posedge mark) begin
    mark_rises++;
    mark_rise_t = $realtime;
  end

  function automatic int find_cycle(input realtime t);
    for (int i = 0; i < n_cycles; i++)
      if (rise_t[i] > t - 0.01 && rise_t[i] < t + 0.01) return i;
    return -1;
  endfunction

  // Read ops.txt back and hold every line against the cycles recorded
  task automatic check_ops(input string expect_seq);
    int          fd, n, addr, k;
    string       line, kind, extra;
    logic [15:0] value;
    real         t;
    int          writes = 0, reads = 0, refused = 0, dones = 0, ends = 0, errors = 0, lines = 0;
    real         mark_read_t = -1.0, t_end = -1.0, t_last = -1.0;

    fd = $fopen("ops.txt", "r");
    check(fd != 0, "ops.txt exists");
    if (fd == 0) return;
    while ($fgets(line, fd)) begin
      lines++;
      kind = "";
      n = $sscanf(line, "%s", kind);
      if (kind == "write" || kind == "read" || kind == "refused-expected") begin
        n = $sscanf(line, "%s %d %h %f", kind, addr, value, t);
        check(n == 4, {"four fields: ", line});
        check(ends == 0, {"access after end: ", line});
        k = find_cycle(t);
        check(k >= 0, {"t_rise is a CLK rise: ", line});
        if (k < 0) continue;
        t_last = t;
        if (kind == "write") begin
          writes++;
          check(c_we[k] && !c_re[k] && c_a[k] == addr && c_d[k] == value
                && !c_err[k], {"write ran as listed: ", line});
          if (expect_seq == "wake" && addr == 7)
            check(k > 0 && c_asked[k - 1] === 1'b1, "SLEEP asked with the write to 7");
        end else if (kind == "read") begin
          reads++;
          check(c_re[k] && !c_we[k] && c_a[k] == addr && c_q[k] == value
                && !c_err[k], {"read ran and returned the expected word: ", line});
          if (value == 16'hFFFF) mark_read_t = t;
        end else begin
          refused++;
          check(c_err[k] && !c_we[k] && !c_re[k] && c_sleep[k],
                {"request refused in standby: ", line});
        end
      end else if (kind == "cal_done") begin
        dones++;
        n = $sscanf(line, "%s %f", kind, t);
        check(n == 2 && dones <= cal_done_rises.size()
              && t > cal_done_rises[dones - 1] - 0.01 && t < cal_done_rises[dones - 1] + 0.01,
              {"cal_done time: ", line});
      end else if (kind == "end") begin
        ends++;
        n = $sscanf(line, "%s %f", kind, t);
        check(n == 2, {"end time: ", line});
        t_end = t;
      end else if (kind == "error") begin
        errors++;
        $write("driver reported: %s", line);
      end else begin
        check(1'b0, {"unknown line: ", line});
      end
    end
    $fclose(fd);

    if (expect_seq == "error") begin
      check(errors == 1 && ends == 0 && writes + reads + refused == 0,
            "a driver that gives up writes one error line, no access and no end");
      return;
    end

    check(errors == 0 && ends == 1, "one end line, no error");
    check(t_end > t_last + 2.9 * period && t_end < t_last + 3.1 * period,
          "end three cycles after the last access's rise (two idle cycles)");
    if (expect_seq == "macro" || expect_seq == "lowv") begin
      if (expect_seq == "macro")
        check(writes == 10 && reads == 11 && refused == 0 && dones == 1,
              $sformatf("macro counts: %0d writes, %0d reads, %0d refused, %0d cal_done",
                        writes, reads, refused, dones));
      else
        check(writes == 6 && reads == 6 && refused == 0 && dones == 1,
              $sformatf("lowv counts: %0d writes, %0d reads, %0d refused, %0d cal_done",
                        writes, reads, refused, dones));
      check(mark_rises == 1 && mark_rise_t > mark_read_t - 0.01 && mark_rise_t < mark_read_t + 0.01,
            "mark rises once, at the rise that runs the 0xFFFF read");
      k = find_cycle(mark_read_t);
      check(k > 0 && k + 1 < n_cycles && c_mark[k] && !c_mark[k - 1]
            && !c_mark[k + 1], "mark high for that one cycle");
    end else begin
      int asleep = 0;
      for (int i = 0; i < n_cycles; i++) asleep += c_sleep[i];
      check(writes == 2 && reads == 2 && refused == 1 && dones == 2,
            $sformatf("wake counts: %0d writes, %0d reads, %0d refused, %0d cal_done",
                      writes, reads, refused, dones));
      check(asleep == 4, $sformatf("standby lasts 4 cycles (%0d)", asleep));
      check(mark_rises == 0, "no mark in the wake sequence");
    end
    check(lines > 0, "ops.txt has lines");
  endtask

  initial begin
    string expect_seq;
    void'($value$plusargs("period_ns=%f", period));
    if (!$value$plusargs("expect=%s", expect_seq)) expect_seq = "";
    hold_cal_done = $test$plusargs("no_cal_done");
    check(expect_seq == "macro" || expect_seq == "wake" || expect_seq == "lowv"
          || expect_seq == "error",
          "+expect names a known outcome");
    for (int b = 0; b < 16; b++) begin
      core.lo[b] = 1;
      core.hi[b] = 6;
    end
    #(60 * period);
    check_ops(expect_seq);
    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0 || passed == 0);
  end

endmodule
