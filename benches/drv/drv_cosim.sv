// Bench driver through ngspice d_cosim: CLK, reset and the user port as a user drives them
//
// ops.txt, written in the run folder, one line per event, fields separated by spaces, times in
// ns of the driver's own CLK, words as four hex digits:
//   write <addr> <data> <t_rise>             write asked; the core runs it from CLK rise t_rise
//   read <addr> <expected> <t_rise>          read asked; Q must equal expected at the next fall
//   refused-expected <addr> <d> <t_rise>     request that must be refused (ERR high across t_rise)
//   cal_done <t>                             cal_done seen rising
//   end <t>                                  sequence over, two idle cycles after the last access
//   error <message>                          the driver gave up; no end line follows
// mark is high from the CLK rise that runs the measured read to the next rise.
//
// Plusargs: +seq=macro, +seq=wake or +seq=lowv, +period_ns=4000, +reset_cycles=2. ngspice reads
// name=word inside a model's string as a parameter reference and stops, so a deck names the
// sequence with the bare flag +macro, +wake or +lowv instead; numbers pass intact. A deck that also simulates the
// controller uses bench_cosim, which holds both in one Icarus simulation.
`ifdef COSIM_COARSE
// In ngspice the Icarus clock runs on 100 ns ticks, so that a SPICE time step that is cut back
// after the digital side has moved (up to one 50 ns step) stays within one tick
`timescale 1us/100ns
`else
`timescale 1ns/1ps
`endif

module drv_cosim (
  input  logic [0:2]  din,   // cal_done err cal_flag
  output logic [0:25] dout   // clk rst_n sleep we re a[3:0] d[15:0] mark
);

  logic        clk = 1'b0, rst_n = 1'b0, sleep = 1'b0, we = 1'b0, re = 1'b0, mark = 1'b0;
  logic [3:0]  a = '0;
  logic [15:0] d = '0;

  always_comb begin
    dout[0] = clk;
    dout[1] = rst_n;
    dout[2] = sleep;
    dout[3] = we;
    dout[4] = re;
    for (int i = 0; i < 4; i++)  dout[5 + i] = a[i];
    for (int i = 0; i < 16; i++) dout[9 + i] = d[i];
    dout[25] = mark;
  end

  logic cal_done;
  assign cal_done = din[0];

`ifdef COSIM_COARSE
  localparam real NS = 0.001;   // one ns in time units
`else
  localparam real NS = 1.0;
`endif
  real     period = 4000.0;
  int      reset_cycles = 2;
  string   seq;
  int      ops;
  realtime t_rise;        // latest CLK rise, in ns
  bit      slot_free;     // the current slot has no request yet
  bit      mark_next;

  always @(posedge clk) t_rise = $realtime / NS;

  always @(posedge cal_done)
    if (ops != 0) $fwrite(ops, "cal_done %0.3f\n", $realtime / NS);

  // One request slot a cycle: a quarter period after CLK rise, well before the fall that samples it
  task automatic next_slot();
    @(posedge clk);
    mark = mark_next;
    mark_next = 1'b0;
    #(period * NS / 4.0);
    we = 1'b0;
    re = 1'b0;
    slot_free = 1'b0;
  endtask

  task automatic take_slot();
    if (!slot_free) next_slot();
    slot_free = 1'b0;
  endtask

  task automatic write_word(input logic [3:0] addr, input logic [15:0] data);
    take_slot();
    we = 1'b1;
    a  = addr;
    d  = data;
    $fwrite(ops, "write %0d %04h %0.3f\n", addr, data, t_rise + period);
  endtask

  // With mark_it, mark is high from the CLK rise that runs this read to the next rise
  task automatic read_word(input logic [3:0] addr, input logic [15:0] expected,
                           input bit mark_it = 1'b0);
    take_slot();
    re = 1'b1;
    a  = addr;
    mark_next = mark_it;
    $fwrite(ops, "read %0d %04h %0.3f\n", addr, expected, t_rise + period);
  endtask

  task automatic refused_read(input logic [3:0] addr);
    take_slot();
    re = 1'b1;
    a  = addr;
    $fwrite(ops, "refused-expected %0d %04h %0.3f\n", addr, d, t_rise + period);
  endtask

  task automatic give_up(input string why);
    $display("drv_cosim: %s at %0.3f ns, giving up", why, $realtime / NS);
    if (ops != 0) begin
      $fwrite(ops, "error %s at %0.3f ns\n", why, $realtime / NS);
      $fclose(ops);
      ops = 0;
    end
    forever next_slot();
  endtask

  // Returns at the first slot that sees cal_done high, leaving that slot free for a request
  task automatic wait_cal_done();
    int cycles = 0;
    do begin
      next_slot();
      cycles++;
      if (cycles > 24) give_up("no cal_done within 24 cycles");
    end while (cal_done !== 1'b1);
    slot_free = 1'b1;
  endtask

  task automatic end_sequence();
    repeat (3) next_slot();
    @(posedge clk);
    $fwrite(ops, "end %0.3f\n", $realtime / NS);
    $fflush(ops);
    $fclose(ops);
    ops = 0;
    $display("drv_cosim: %s sequence done at %0.3f ns", seq, $realtime / NS);
  endtask

  task automatic run_macro();
    write_word(0, 16'hAAAA);
    write_word(5, 16'h5555);
    write_word(10, 16'hAAAA);
    write_word(14, 16'h5555);
    read_word(0, 16'hAAAA);
    read_word(5, 16'h5555);
    read_word(10, 16'hAAAA);
    read_word(14, 16'h5555);
    write_word(0, 16'h5555);
    write_word(5, 16'hAAAA);
    write_word(10, 16'h5555);
    write_word(14, 16'hAAAA);
    read_word(0, 16'h5555);
    read_word(5, 16'hAAAA);
    read_word(10, 16'h5555);
    read_word(14, 16'hAAAA);
    write_word(0, 16'h0000);
    write_word(5, 16'hFFFF);
    read_word(0, 16'h0000);
    read_word(5, 16'hFFFF, 1'b1);
    read_word(0, 16'h0000);
  endtask

  // The low-voltage run's sequence: the checkerboard and its inverse on two words, then the
  // marked 0xFFFF read after 0x0000, about a third shorter than the macro's
  task automatic run_lowv();
    write_word(0, 16'hAAAA);
    write_word(5, 16'h5555);
    read_word(0, 16'hAAAA);
    read_word(5, 16'h5555);
    write_word(0, 16'h5555);
    write_word(5, 16'hAAAA);
    read_word(0, 16'h5555);
    read_word(5, 16'hAAAA);
    write_word(0, 16'h0000);
    write_word(5, 16'hFFFF);
    read_word(0, 16'h0000);
    read_word(5, 16'hFFFF, 1'b1);
  endtask

  // SLEEP is asked with the second write, which the controller still runs; the standby then
  // lasts four cycles, the second of which asks a read that must be refused.
  task automatic run_wake();
    write_word(3, 16'hAAAA);
    write_word(7, 16'h5555);
    sleep = 1'b1;
    repeat (2) next_slot();
    refused_read(3);
    next_slot();
    next_slot();
    sleep = 1'b0;
    wait_cal_done();
    read_word(3, 16'hAAAA);
    read_word(7, 16'h5555);
  endtask

  initial begin
    void'($value$plusargs("period_ns=%f", period));
    void'($value$plusargs("reset_cycles=%d", reset_cycles));
    if (!$value$plusargs("seq=%s", seq)) begin
      if ($test$plusargs("macro"))     seq = "macro";
      else if ($test$plusargs("wake")) seq = "wake";
      else if ($test$plusargs("lowv")) seq = "lowv";
      else                             seq = "";
    end

    ops = $fopen("ops.txt", "w");
    if (ops == 0) $display("drv_cosim: can't open ops.txt");

    fork
      forever begin
        #(period * NS / 2.0) clk = 1'b1;
        #(period * NS / 2.0) clk = 1'b0;
      end
    join_none

    if (seq != "macro" && seq != "wake" && seq != "lowv") give_up({"unknown sequence '", seq, "'"});

    repeat (reset_cycles + 1) next_slot();
    rst_n = 1'b1;
    wait_cal_done();

    if (seq == "macro")     run_macro();
    else if (seq == "lowv") run_lowv();
    else                    run_wake();
    end_sequence();
  end

endmodule
