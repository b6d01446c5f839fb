// Reset test of sram_ctrl: no output is ever unknown after reset, whatever the inputs do
`timescale 1ns/1ps

module tb_reset;

  localparam real PERIOD = 40.0;

  logic        clk = 1'b0, rst_n = 1'b1, sleep = 1'b0, we = 1'b0, re = 1'b0;
  logic [3:0]  a = '0;
  logic [15:0] d = '0, q_core = '0;
  logic [3:0]  core_a;
  logic        core_we, core_re, core_sleep, cal_done, cal_flag, err;
  logic [15:0] core_d;
  logic [2:0]  core_trim, cal_lo, cal_hi;

  sram_ctrl dut (.*);

  always #(PERIOD / 2.0) clk = ~clk;

  logic [34:0] outputs;
  assign outputs = {core_a, core_we, core_re, core_d, core_trim, core_sleep, cal_done, cal_flag,
                    err, cal_lo, cal_hi};

  int samples = 0, unknown = 0;

  int standby_samples = 0, ready_samples = 0;

  task automatic sample(input string where);
    samples++;
    if (core_sleep === 1'b1) standby_samples++;
    if (cal_done === 1'b1 && core_sleep === 1'b0) ready_samples++;
    if ($isunknown(outputs)) begin
      unknown++;
      if (unknown <= 10) $display("unknown output %b at %0.1f ns (%s)", outputs, $realtime, where);
    end
  endtask

  // Inputs change at random times inside each half period; sleep stays high for runs of cycles
  // so that standby and wake are reached too
  int seed = 7;

  task automatic shake_inputs();
    {we, re} = $random(seed);
    a = $random(seed);
    d = $random(seed);
    q_core = $random(seed);
    if ($unsigned($random(seed)) % 8 == 0) sleep = ~sleep;
  endtask

  initial begin
    #1;
    rst_n = 1'b0;
    #1;
    sample("reset asserted, no clock yet");
    repeat (3) @(posedge clk);
    #(PERIOD / 4.0);
    rst_n = 1'b1;

    for (int cycle = 0; cycle < 4000; cycle++) begin
      @(posedge clk);
      #($unsigned($random(seed)) % 19 + 0.5);
      sample("high phase");
      shake_inputs();
      @(negedge clk);
      #($unsigned($random(seed)) % 19 + 0.5);
      sample("low phase");
      shake_inputs();
      // A reset now and then, at a random point of the cycle
      if (cycle % 997 == 500) begin
        rst_n = 1'b0;
        #3;
        sample("reset in operation");
        rst_n = 1'b1;
      end
    end

    $display("samples %0d, in standby %0d, ready %0d", samples, standby_samples, ready_samples);
    $display("reset_unknown = %0d", unknown);
    $display("%0d passed, %0d failed", samples - unknown, unknown);
    $finish_and_return(unknown != 0 || samples == 0);
  end

endmodule
