// Self-checking bench of sram_ctrl around the behavioural core
`timescale 1ns/1ps

module tb_sram_ctrl;

  localparam real period = 40.0;
  localparam logic [15:0] PAT_A = 16'hAAAA;
  localparam logic [15:0] PAT_5 = 16'h5555;

  logic        clk = 1'b0, rst_n = 1'b1, sleep = 1'b0, we = 1'b0, re = 1'b0;
  logic [3:0]  a = '0;
  logic [15:0] d = '0;
  logic [15:0] q_core;
  logic [3:0]  core_a;
  logic        core_we, core_re, core_sleep, cal_done, cal_flag, err;
  logic [15:0] core_d;
  logic [2:0]  core_trim, cal_lo, cal_hi;

  sram_ctrl dut (.*);

  core_model core (.clk, .sleep(core_sleep), .we(core_we), .re(core_re), .a(core_a), .d(core_d),
                   .trim(core_trim), .q(q_core));

  always #(period / 2.0) clk = ~clk;

  // Checks
  int passed = 0, failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      if (failed <= 30) $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // Monitors, sampled just after every CLK fall
  realtime t_fall = -1.0;
  always @(negedge clk) t_fall = $realtime;

  always @(core_a or core_d or core_trim)
    if (rst_n === 1'b1)
      check($realtime == t_fall, "core_a, core_d or core_trim changed away from a CLK fall");

  int          fall_count = 0;
  int          search_first, search_start_expected;
  string       search_kinds = "";
  logic [15:0] search_data [$];
  logic        last_sleep = 1'b0, last_done = 1'b0;
  logic [2:0]  held_trim;

  always @(negedge clk) begin
    #1;
    if (rst_n === 1'b1) begin
      fall_count++;
      check(!(core_we && core_re), "core_we and core_re both high");
      if (core_sleep)
        check(!core_we && !core_re, "access launched with core_sleep high");
      if (last_sleep && !core_sleep) begin
        check(!core_we && !core_re, "access launched at the wake fall");
        search_start_expected = fall_count + 1;
      end

      if (!cal_done) begin
        if (core_we || core_re) begin
          check(core_a == 4'd15, "access to a user row before cal_done");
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
        check(search_kinds == "WRRRRRWRRRRRRWR",
              $sformatf("search accesses %s", search_kinds));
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
        if (core_we || core_re) check(core_a != 4'd15, "user access to row 15");
      end
      last_sleep = core_sleep;
      last_done  = cal_done;
    end
  end

  `include "user_port.svh"

  task automatic do_reset();
    rst_n = 1'b0;
    we = 1'b0;
    re = 1'b0;
    sleep = 1'b0;
    #1;
    check(core_trim == 3'd4 && !core_sleep && !cal_done && !err && !core_we && !core_re,
          "values right after reset");
    search_kinds = "";
    search_data.delete();
    last_sleep = 1'b0;
    last_done = 1'b0;
    @(posedge clk);
    at_slot();
    rst_n = 1'b1;
    search_start_expected = fall_count + 1;
  endtask

  // Requests in these waits are refused, so they count the cycles with we = re = 0
  task automatic wait_cal_done(input string what, input int limit = 40);
    int cycles = 0;
    while (!cal_done && cycles < limit) begin
      idle();
      cycles++;
    end
    check(cal_done === 1'b1, {"cal_done within the limit: ", what});
  endtask

  // Windows
  task automatic set_windows(input int lo, input int hi);
    for (int b = 0; b < 16; b++) begin
      core.lo[b] = lo;
      core.hi[b] = hi;
    end
  endtask

  task automatic set_column_windows(input logic [15:0] columns, input int lo, input int hi);
    for (int b = 0; b < 16; b++)
      if (columns[b]) begin
        core.lo[b] = lo;
        core.hi[b] = hi;
      end
  endtask

  // Expected search result from the windows, without the SAR: U is the strongest code at which no
  // one fails, L the weakest read code at which no zero fails (codes 1 to 7 read, 8 if none).
  task automatic expected(output int u, output int l, output int code, output bit flag);
    int min_hi = 7, max_lo = 0;
    bit ok5 = 1'b1, ok_a = 1'b1;
    for (int b = 0; b < 16; b++) begin
      if (core.hi[b] < min_hi) min_hi = core.hi[b];
      if (core.lo[b] > max_lo) max_lo = core.lo[b];
    end
    u = (min_hi < 0) ? 0 : min_hi;
    l = (max_lo <= 1) ? 1 : (max_lo > 8 ? 8 : max_lo);
    code = (u + l) / 2;
    for (int b = 0; b < 16; b++) begin
      if (b % 2 == 0) begin
        ok5  &= (code <= core.hi[b]);
        ok_a &= (code >= core.lo[b]);
      end else begin
        ok5  &= (code >= core.lo[b]);
        ok_a &= (code <= core.hi[b]);
      end
    end
    flag = (l > u) || !ok5 || !ok_a;
  endtask

  task automatic check_result(input string what);
    int u, l, code;
    bit flag;
    expected(u, l, code, flag);
    check(cal_done === 1'b1 && cal_hi == u && cal_lo == (l > 7 ? 7 : l) && core_trim == code
          && cal_flag == flag,
          $sformatf("%s: got lo %0d hi %0d code %0d flag %0d, expected %0d %0d %0d %0d",
                    what, cal_lo, cal_hi, core_trim, cal_flag, l, u, code, flag));
  endtask

  task automatic search_from_reset(input string what);
    do_reset();
    wait_cal_done(what);
    check_result(what);
  endtask

  // Put the macro to sleep from an idle state, then wake it
  task automatic go_to_sleep();
    at_slot();
    sleep = 1'b1;
    request_now(0, 0);
    check(core_sleep === 1'b1, "standby after SLEEP with no request");
  endtask

  task automatic wake(input string what);
    at_slot();
    sleep = 1'b0;
    request_now(0, 0);
    check(!core_sleep && !cal_done && !core_we && !core_re,
          {"core_sleep and cal_done low, nothing launched at wake: ", what});
    idle();
    check(core_we && core_a == 4'd15 && core_d == PAT_A, {"search one cycle after wake: ", what});
    wait_cal_done(what);
    check_result(what);
  endtask

  // Scenarios
  task automatic uniform_windows();
    for (int lo = 0; lo <= 8; lo++)
      for (int hi = -1; hi <= 7; hi++) begin
        set_windows(lo, hi);
        search_from_reset($sformatf("window %0d..%0d", lo, hi));
      end
  endtask

  task automatic column_windows();
    // 0x5555 holds its ones in the even columns
    set_windows(1, 7);
    set_column_windows(16'h5555, 3, 5);
    search_from_reset("even columns 3..5, odd 1..7");

    set_windows(0, 7);
    set_column_windows(16'h5555, 2, 3);
    search_from_reset("even columns 2..3, odd 0..7");

    set_windows(1, 7);
    set_column_windows(16'h5555, 6, 6);
    search_from_reset("even columns 6..6, odd 1..7");

    set_windows(1, 7);
    set_column_windows(16'hAAAA, 5, 6);
    search_from_reset("odd columns 5..6, even 1..7");

    set_windows(1, 7);
    set_column_windows(16'h0200, 4, 4);
    search_from_reset("column 9 at 4..4, others 1..7");

    set_windows(1, 5);
    set_column_windows(16'h0001, 6, 7);
    search_from_reset("column 0 at 6..7, others 1..5");

    set_windows(2, 6);
    set_column_windows(16'h8000, 2, 2);
    set_column_windows(16'h0001, 6, 6);
    search_from_reset("column 15 at 2..2, column 0 at 6..6");
  endtask

  task automatic random_windows();
    int seed = 20261221;
    for (int n = 0; n < 200; n++) begin
      for (int b = 0; b < 16; b++) begin
        core.lo[b] = $unsigned($random(seed)) % 5;
        core.hi[b] = core.lo[b] + 1 + $unsigned($random(seed)) % 7;
        if (core.hi[b] > 7) core.hi[b] = 7;
      end
      search_from_reset($sformatf("random windows %0d", n));
    end
  endtask

  task automatic refused_requests();
    int u, l, code;
    bit flag;
    set_windows(2, 6);

    // At every fall of the search (F0 launches its first access, F15 raises cal_done): refused,
    // and the search goes on unchanged
    for (int k = 0; k <= 15; k++) begin
      do_reset();
      repeat (k) at_slot();
      request_now(1, 0, 4'd3, 16'h1234);
      check(err && !(core_we && core_a == 4'd3),
            $sformatf("write refused at fall %0d of the search", k));
      request(0, 1, 4'd3);
      if (k < 15) check(err && !(core_re && core_a == 4'd3),
                        $sformatf("read refused at fall %0d of the search", k + 1));
      else        check(!err && core_re && core_a == 4'd3, "read launched after cal_done");
      wait_cal_done("search with refused requests");
      check_result($sformatf("search with requests from fall %0d", k));
      check(core.mem[3] != 16'h1234, "refused write reached the core");
    end

    // Accepted requests, then address 15 and we with re, all refused with err for one cycle
    request(1, 0, 4'd3, 16'hC3A5);
    check(core_we && !core_re && core_a == 4'd3 && core_d == 16'hC3A5 && !err, "write launched");
    request(0, 1, 4'd3);
    check(core_re && !core_we && core_a == 4'd3 && !err, "read launched");
    idle();
    check(q_core == 16'hC3A5 && !err, "read data");

    request(1, 0, 4'd15, 16'h0F0F);
    check(err && !core_we && !core_re && core_a == 4'd3 && core_d == 16'hC3A5,
          "write to address 15 refused, core inputs unchanged");
    idle();
    check(!err, "err lasts one cycle");
    request(0, 1, 4'd15);
    check(err && !core_re, "read of address 15 refused");
    request(1, 1, 4'd4, 16'h7777);
    check(err && !core_we && !core_re, "we and re together refused");
    idle();
    check(core.mem[4] != 16'h7777 && core.mem[15] != 16'h0F0F, "refused writes changed nothing");

    // Standby: every request refused
    go_to_sleep();
    request(1, 0, 4'd4, 16'h7777);
    check(err && !core_we && core_sleep, "write in standby refused");
    request(0, 1, 4'd3);
    check(err && !core_re && core_sleep, "read in standby refused");
    idle();
    check(!err && core_sleep, "standby holds without requests");
    wake("wake after refused requests in standby");
    check(core.mem[4] != 16'h7777, "write in standby changed nothing");
    request(0, 1, 4'd3);
    idle();
    check(q_core == 16'hC3A5, "data kept over standby and wake");
  endtask

  // SLEEP raised k cycles after reset release and held: taken at the first free fall after cal_done
  task automatic sleep_during_search();
    set_windows(1, 6);
    for (int k = 0; k <= 12; k++) begin
      int cycles = 0;
      bit done_before = 1'b0;
      do_reset();
      repeat (k) at_slot();
      sleep = 1'b1;
      while (!core_sleep && cycles < 40) begin
        done_before = cal_done;
        after_fall();
        cycles++;
        if (!core_sleep && done_before)
          check(core_we || core_re, "SLEEP not taken at a free fall after cal_done");
      end
      check(core_sleep === 1'b1 && done_before,
            $sformatf("SLEEP asked %0d cycles after reset taken after cal_done", k));
      check_result($sformatf("search with SLEEP asked after %0d cycles", k));
      idle(2);
      check(core_sleep === 1'b1, "standby holds");
      wake($sformatf("wake, SLEEP asked %0d cycles after reset", k));
    end
  endtask

  // SLEEP raised from two cycles before to two cycles after a write's cycle, held
  task automatic sleep_around_writes();
    set_windows(1, 6);
    for (int offset = -2; offset <= 2; offset++) begin
      logic [15:0] value;
      bit          launched = 1'b0, refused = 1'b0;
      value = 16'h1002 + offset;
      search_from_reset("before SLEEP around a write");
      request(1, 0, 4'd6, 16'h0BAD);
      idle();
      check(core.mem[6] == 16'h0BAD, "word 6 written before SLEEP");
      for (int slot = -2; slot <= 2; slot++) begin
        at_slot();
        if (slot == offset) sleep = 1'b1;
        request_now(slot == 0, 0, 4'd6, value);
        if (slot == 0) begin
          launched = core_we;
          refused  = err;
        end
      end
      idle();
      check(core_sleep === 1'b1, $sformatf("standby, SLEEP at offset %0d", offset));
      check(launched != refused,
            $sformatf("write launched or refused, SLEEP at offset %0d", offset));
      check(launched == (offset >= 0),
            $sformatf("write launched unless SLEEP was taken first (offset %0d)", offset));
      wake($sformatf("wake, SLEEP at offset %0d", offset));
      request(0, 1, 4'd6);
      idle();
      check(q_core == (launched ? value : 16'h0BAD),
            $sformatf("word after wake, SLEEP at offset %0d", offset));
    end
  endtask

  // Windows narrowed during one verify read only: the code found before must be flagged
  task automatic drift_in_verify();
    for (int which = 0; which < 2; which++) begin
      set_windows(1, 6);
      do_reset();
      repeat (which == 0 ? 12 : 14) at_slot();
      after_fall();
      set_windows(5, 6);
      after_fall();
      set_windows(1, 6);
      wait_cal_done("drift in a verify read");
      check(cal_flag === 1'b1 && cal_lo == 3'd1 && cal_hi == 3'd6 && core_trim == 3'd3,
            $sformatf("verify read of %s failing alone raises the flag",
                      which == 0 ? "0x5555" : "0xAAAA"));
    end
  endtask

  // Windows move in standby: the search after wake finds the new ones
  task automatic wake_new_search();
    set_windows(1, 4);
    search_from_reset("windows 1..4 before standby");
    go_to_sleep();
    idle(3);
    check(core_trim == 3'd2 && core_sleep, "core_trim held in standby");
    set_windows(4, 7);
    wake("windows 4..7 after wake");
    go_to_sleep();
    set_windows(3, 2);
    wake("empty window after wake");
    check(cal_flag === 1'b1, "flag on an empty window");
  endtask

  initial begin
    #1;
    uniform_windows();
    column_windows();
    random_windows();
    refused_requests();
    sleep_during_search();
    sleep_around_writes();
    drift_in_verify();
    wake_new_search();
    if (passed == 0) failed++;
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    $finish_and_return(failed != 0);
  end

  // A hang fails
  initial begin
    #(period * 200000);
    $display("timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish_and_return(1);
  end

endmodule
