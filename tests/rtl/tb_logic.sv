// Self-checking bench of sram_ctrl around the real-number model of the core. The model's module
// comes in as LOGIC_CORE (iverilog -D), with its parameter file as a plusarg, both from
// rtl/rtl.mk. Prints failures = N at its end, and exits 0 with no failure, 1 with failures and 2
// when it ended early (no figure then).
`timescale 1ns/1ps

module tb_logic;

  localparam logic [15:0] PAT_A   = 16'hAAAA;
  localparam logic [15:0] PAT_5   = 16'h5555;
  localparam logic [3:0]  CAL_ROW = 4'd15;
  localparam int          PHASES  = 8;

  // The model's read access must end within the high phase; +period_ns=N sets the clock
  real period = 4000.0;

  logic        clk = 1'b0, rst_n = 1'b1, sleep = 1'b0, we = 1'b0, re = 1'b0;
  logic [3:0]  a = '0;
  logic [15:0] d = '0;
  logic [15:0] q_core;
  logic [3:0]  core_a;
  logic        core_we, core_re, core_sleep, cal_done, cal_flag, err;
  logic [15:0] core_d;
  logic [2:0]  core_trim, cal_lo, cal_hi;

  sram_ctrl dut (.*);

  // Core port: the controller's, or the bench's while it reads the calibration row at each code
  // (only while the controller is ready and idle)
  logic        own = 1'b0, own_we = 1'b0, own_re = 1'b0;
  logic [3:0]  own_a = '0;
  logic [15:0] own_d = '0;
  logic [2:0]  own_trim = '0;
  logic        m_we, m_re, m_sleep;
  logic [3:0]  m_a;
  logic [15:0] m_d;
  logic [2:0]  m_trim;
  assign m_we    = own ? own_we : core_we;
  assign m_re    = own ? own_re : core_re;
  assign m_a     = own ? own_a : core_a;
  assign m_d     = own ? own_d : core_d;
  assign m_trim  = own ? own_trim : core_trim;
  assign m_sleep = own ? 1'b0 : core_sleep;

  `LOGIC_CORE core (.clk, .sleep(m_sleep), .we(m_we), .re(m_re), .a(m_a), .d(m_d), .trim(m_trim),
                    .q(q_core));

  initial begin
    void'($value$plusargs("period_ns=%f", period));
    forever #(period / 2.0) clk = ~clk;
  end

  // Checks
  int passed = 0, failed = 0, phases = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      if (failed <= 30) $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // Q moves only in the high phase, so the controller's sample at the fall sees a settled word
  realtime t_rise = 0.0, t_wake = -1.0e9, longest_access = 0.0;
  always @(posedge clk) t_rise = $realtime;
  always @(negedge m_sleep) t_wake = $realtime;

  bit running = 1'b0;  // from the first reset's release

  always @(q_core)
    if (running && rst_n === 1'b1 && m_sleep !== 1'b1 && $realtime - t_wake > period) begin
      check(clk === 1'b1, $sformatf("q_core moved %0.1f ns after CLK rise, past the fall",
                                    $realtime - t_rise));
      if (clk === 1'b1 && $realtime - t_rise > longest_access) longest_access = $realtime - t_rise;
    end

  // Monitors, sampled just after every CLK fall
  realtime t_fall = -1.0;
  always @(negedge clk) t_fall = $realtime;

  always @(core_a or core_d or core_trim)
    if (rst_n === 1'b1)
      check($realtime == t_fall, "core_a, core_d or core_trim changed away from a CLK fall");

  int          fall_count = 0, search_first = 0, search_start_expected = 0, searches = 0;
  string       search_kinds = "";
  logic [15:0] search_data [$];
  logic        last_sleep = 1'b0, last_done = 1'b0;
  logic [2:0]  held_trim;

  always @(negedge clk) begin
    #1;
    if (rst_n === 1'b1) begin
      fall_count++;
      check(!(core_we && core_re), "core_we and core_re both high");
      if (core_sleep) check(!core_we && !core_re, "access launched with core_sleep high");
      if (last_sleep && !core_sleep) begin
        check(!core_we && !core_re, "access launched at the wake fall");
        search_start_expected = fall_count + 1;
      end
      if (!cal_done) begin
        if (core_we || core_re) begin
          check(core_a == CAL_ROW, "access to a user row before cal_done");
          if (search_kinds == "") begin
            search_first = fall_count;
            check(search_first == search_start_expected,
                  $sformatf("search started at fall %0d, expected %0d", search_first,
                            search_start_expected));
          end
          search_kinds = {search_kinds, core_we ? "W" : "R"};
          if (core_we) search_data.push_back(core_d);
        end
      end else if (!last_done) begin
        searches++;
        check(search_kinds == "WRRRRRWRRRRRRWR", $sformatf("search accesses %s", search_kinds));
        check(fall_count - search_first == 15,
              $sformatf("cal_done %0d cycles after the first search access",
                        fall_count - search_first));
        check(search_data.size() == 3 && search_data[0] == PAT_A && search_data[1] == PAT_5
              && search_data[2] == PAT_A, "search write data");
        search_kinds = "";
        search_data.delete();
        held_trim = core_trim;
      end else begin
        check(core_trim == held_trim, "core_trim moved after cal_done");
        if (core_we || core_re) check(core_a != CAL_ROW, "user access to row 15");
      end
      last_sleep = core_sleep;
      last_done  = cal_done;
    end
  end

  `include "user_port.svh"

  // Data
  logic [15:0] stored [15];
  int          seed = 20261223;

  task automatic write_word(input logic [3:0] addr, input logic [15:0] data, input string what);
    request(1, 0, addr, data);
    check(core_we && !core_re && core_a == addr && core_d == data && !err,
          $sformatf("%s: write of word %0d launched", what, addr));
    stored[addr] = data;
  endtask

  // The word is on q_core after the fall that follows the read's launch
  task automatic read_word(input logic [3:0] addr, input string what);
    request(0, 1, addr);
    check(core_re && !core_we && core_a == addr && !err,
          $sformatf("%s: read of word %0d launched", what, addr));
    idle();
    check(q_core === stored[addr], $sformatf("%s: word %0d read %h, expected %h", what, addr,
                                             q_core, stored[addr]));
  endtask

  task automatic read_all(input string what);
    for (int w = 0; w < 15; w++) read_word(w[3:0], what);
  endtask

  // Refused requests, one each cycle while the search runs: err follows, nothing reaches a user
  // row (the monitor), and no write lands (the words are read back afterwards)
  task automatic wait_cal_done(input string what, input int limit = 40);
    int cycles = 0;
    while (cal_done !== 1'b1 && cycles < limit) begin
      at_slot();
      if (cal_done === 1'b1) break;
      case (cycles % 3)
        0: request_now(1, 0, 4'(cycles % 15), ~stored[cycles % 15]);
        1: request_now(0, 1, 4'(cycles % 15));
        default: request_now(1, 1, 4'((cycles + 7) % 15), 16'h0000);
      endcase
      check(err === 1'b1, $sformatf("%s: request %0d of the search refused", what, cycles));
      cycles++;
    end
    request_now(0, 0);
    check(cal_done === 1'b1, {"cal_done within 40 cycles: ", what});
  endtask

  // The calibration row read at each code by the bench: ones and zeros right, per pattern
  logic ones_ok [2][8];
  logic zeros_ok [2][8];

  task automatic read_each_code();
    for (int p = 0; p < 2; p++) begin
      logic [15:0] pattern;
      pattern = (p == 0) ? PAT_A : PAT_5;
      @(negedge clk);
      #1;
      own    = 1'b1;
      own_a  = CAL_ROW;
      own_we = 1'b1;
      own_re = 1'b0;
      own_d  = pattern;
      for (int c = 0; c <= 8; c++) begin
        @(negedge clk);
        #1;
        if (c > 0) ones_zeros(pattern, p, c - 1);
        own_we   = 1'b0;
        own_re   = (c < 8);
        own_trim = c[2:0];
      end
    end
    own    = 1'b0;
    own_re = 1'b0;
  endtask

  task automatic ones_zeros(input logic [15:0] pattern, input int p, input int c);
    ones_ok[p][c]  = ((pattern & ~q_core) === 16'h0000);
    zeros_ok[p][c] = ((~pattern & q_core) === 16'h0000);
  endtask

  // The search's result from those reads: U the strongest code up to which every one reads
  // right, L the weakest read code from which every zero does (8 if none), the middle, and the
  // flag if the window is empty or the middle misreads
  task automatic check_search(input string what);
    int  u = 0, l = 8, code;
    bit  flag, monotone = 1'b1;
    read_each_code();
    for (int c = 1; c <= 7; c++) begin
      if (ones_ok[0][c] && ones_ok[1][c]) u = c;
      else break;
    end
    for (int c = 7; c >= 1; c--) begin
      if (zeros_ok[0][c] && zeros_ok[1][c]) l = c;
      else break;
    end
    for (int p = 0; p < 2; p++)
      for (int c = 2; c <= 7; c++) begin
        if (ones_ok[p][c] && !ones_ok[p][c - 1]) monotone = 1'b0;
        if (zeros_ok[p][c - 1] && !zeros_ok[p][c]) monotone = 1'b0;
      end
    check(monotone, {what, ": reads of each code are monotone, as the search assumes"});
    code = (u + l) / 2;
    flag = (l > u) || !(ones_ok[0][code] && zeros_ok[0][code] && ones_ok[1][code]
                        && zeros_ok[1][code]);
    $display("%s: reads of each code give U %0d, L %0d; found hi %0d, lo %0d, code %0d, flag %0d",
             what, u, l, cal_hi, cal_lo, core_trim, cal_flag);
    check(cal_done === 1'b1 && cal_hi === 3'(u) && cal_lo === 3'(l > 7 ? 7 : l)
          && core_trim === 3'(code) && cal_flag === flag,
          $sformatf("%s: found lo %0d hi %0d code %0d flag %0d, expected %0d %0d %0d %0d",
                    what, cal_lo, cal_hi, core_trim, cal_flag, l, u, code, flag));
  endtask

  task automatic do_reset();
    rst_n = 1'b0;
    we    = 1'b0;
    re    = 1'b0;
    sleep = 1'b0;
    #1;
    check(core_trim == 3'd4 && !core_sleep && !cal_done && !err && !core_we && !core_re,
          "values right after reset");
    search_kinds = "";
    search_data.delete();
    last_sleep = 1'b0;
    last_done  = 1'b0;
    at_slot();
    rst_n = 1'b1;
    running = 1'b1;
    search_start_expected = fall_count + 1;
  endtask

  task automatic go_to_sleep(input string what);
    at_slot();
    sleep = 1'b1;
    request_now(0, 0);
    check(core_sleep === 1'b1, {what, ": standby at the first free fall"});
  endtask

  task automatic wake(input string what);
    at_slot();
    sleep = 1'b0;
    request_now(0, 0);
    check(!core_sleep && !cal_done && !core_we && !core_re,
          {what, ": core_sleep and cal_done low, nothing launched at wake"});
    wait_cal_done(what);
  endtask

  // Scenarios
  task automatic search_after_reset();
    do_reset();
    wait_cal_done("search after reset");
    check_search("search after reset");
  endtask

  task automatic every_word();
    for (int w = 0; w < 15; w++) write_word(w[3:0], 16'($random(seed)), "seeded data");
    read_all("seeded data");
    for (int w = 0; w < 15; w++) write_word(w[3:0], ~stored[w], "complement");
    read_all("complement");
  endtask

  task automatic refused_when_ready();
    request(1, 0, CAL_ROW, 16'h0F0F);
    check(err && !core_we && !core_re, "write to address 15 refused");
    idle();
    check(!err, "err lasts one cycle");
    request(0, 1, CAL_ROW);
    check(err && !core_re, "read of address 15 refused");
    request(1, 1, 4'd4, ~stored[4]);
    check(err && !core_we && !core_re, "write and read together refused");
    idle();
    read_word(4'd4, "after refused requests");
  endtask

  task automatic standby_and_wake();
    go_to_sleep("SLEEP when idle");
    for (int k = 0; k < 6; k++) begin
      at_slot();
      if (k % 2 == 0) request_now(1, 0, 4'(k), ~stored[k]);
      else            request_now(0, 1, 4'(k));
      check(err === 1'b1 && core_sleep && !core_we && !core_re,
            $sformatf("request %0d in standby refused", k));
    end
    idle(3);
    check(core_sleep === 1'b1 && !err, "standby holds without requests");
    wake("search after wake");
    check_search("search after wake");
    read_all("after standby and wake");
  endtask

  // SLEEP asked with a write: the write goes first, standby at the next free fall
  task automatic sleep_with_write();
    at_slot();
    sleep = 1'b1;
    request_now(1, 0, 4'd7, ~stored[7]);
    check(core_we && core_a == 4'd7 && !core_sleep && !err, "write launched with SLEEP asked");
    stored[7] = ~stored[7];
    request_now(0, 0);
    check(core_sleep === 1'b1, "standby after the write");
    idle(2);
    wake("wake after a write with SLEEP");
    check_search("search after the second wake");
    read_all("after a write with SLEEP");
  endtask

  task automatic reset_in_operation();
    search_after_reset();
    read_all("after a second reset");
  endtask

  initial begin
    #1;
    search_after_reset();                 phases++;
    every_word();                         phases++;
    refused_when_ready();                 phases++;
    standby_and_wake();                   phases++;
    every_word();                         phases++;
    sleep_with_write();                   phases++;
    reset_in_operation();                 phases++;
    check(searches == 4, $sformatf("%0d searches ended, 4 expected", searches));
    phases++;
    if (passed == 0 || phases != PHASES) failed++;
    $display("longest read access of the model: %0.1f ns against a %0.1f ns high phase",
             longest_access, period / 2.0);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  end

  // A hang ends the bench early, with no figure
  initial begin
    #1;
    #(period * 2000.0);
    $display("ended early: timeout after %0d phases", phases);
    $finish_and_return(2);
  end

endmodule
