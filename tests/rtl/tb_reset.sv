// Reset test of sram_ctrl: from unknown and from random register starts, reset leaves no output
// unknown, whatever the inputs do afterwards. Prints reset_unknown = N, the output bits seen
// unknown after reset, summed over the starts; exits 2 if it ended early.
`timescale 1ns/1ps

module tb_reset;

  localparam real PERIOD = 40.0;
  localparam int  STARTS = 12;
  localparam int  CYCLES = 400;  // cycles of random inputs after each reset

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

  // Every register of the controller, in one assignment. rtl/rtl.mk compares the names below
  // with the registers that Yosys finds in rtl/sram_ctrl.sv before each run.
  task automatic set_registers(input logic [54:0] value);
    {dut.mode, dut.step, dut.code_u, dut.code_z, dut.hi_keep, dut.lo_keep, dut.flag_keep,
     dut.core_a, dut.core_we, dut.core_re, dut.core_d, dut.core_trim, dut.core_sleep,
     dut.cal_done, dut.cal_flag, dut.err, dut.cal_lo, dut.cal_hi} = value;
  endtask

  int          seed = 7;
  int          samples = 0, unknown = 0, standby_samples = 0, ready_samples = 0;
  logic [34:0] seen;  // output bits seen unknown since this start's reset

  task automatic sample(input string where);
    samples++;
    if (core_sleep === 1'b1) standby_samples++;
    if (cal_done === 1'b1 && core_sleep === 1'b0) ready_samples++;
    for (int b = 0; b < 35; b++)
      if ($isunknown(outputs[b]) && !seen[b]) begin
        seen[b] = 1'b1;
        unknown++;
        if (unknown <= 10)
          $display("unknown output bit %0d (%b) at %0.1f ns (%s)", b, outputs, $realtime, where);
      end
  endtask

  // Inputs change at random times inside each half period; sleep stays high for runs of cycles
  // so that standby and wake are reached too
  task automatic shake_inputs();
    {we, re} = $random(seed);
    a = $random(seed);
    d = $random(seed);
    q_core = $random(seed);
    if ($unsigned($random(seed)) % 8 == 0) sleep = ~sleep;
  endtask

  task automatic random_delay();
    #($unsigned($random(seed)) % 19 + 0.5);
  endtask

  // Start kinds: unknown registers and inputs, random registers, all ones
  task automatic start(input int n);
    case (n % 3)
      0: begin
        set_registers('x);
        {sleep, we, re, a, d, q_core} = 'x;
      end
      1: begin
        set_registers({$random(seed), $random(seed)});
        shake_inputs();
      end
      default: begin
        set_registers('1);
        shake_inputs();
      end
    endcase
  endtask

  initial begin
    for (int n = 0; n < STARTS; n++) begin
      // The first start is the simulator's own power-up state
      if (n > 0) start(n);
      seen = '0;
      random_delay();
      rst_n = 1'b0;
      #1;
      sample("reset asserted");
      shake_inputs();
      repeat (1 + n % 3) @(posedge clk);
      random_delay();
      sample("in reset, clock running");
      rst_n = 1'b1;

      for (int cycle = 0; cycle < CYCLES; cycle++) begin
        @(posedge clk);
        random_delay();
        sample("high phase");
        shake_inputs();
        @(negedge clk);
        random_delay();
        sample("low phase");
        shake_inputs();
        // A short reset now and then, at a random point of the cycle
        if (cycle == CYCLES / 2) begin
          rst_n = 1'b0;
          #3;
          sample("reset in operation");
          rst_n = 1'b1;
        end
      end
    end

    $display("samples %0d, in standby %0d, ready %0d", samples, standby_samples, ready_samples);
    // Standby and ready must both be reached, or the test proves little
    if (standby_samples == 0 || ready_samples == 0) begin
      $display("ended early: standby or ready never reached");
      $finish_and_return(2);
    end
    $display("reset_unknown = %0d", unknown);
    $display("%0d starts, %0d output bits unknown after reset", STARTS, unknown);
    $finish_and_return(unknown != 0);
  end

  // A hang ends the test early
  initial begin
    #(PERIOD * (CYCLES + 10) * STARTS);
    $display("ended early: timeout");
    $finish_and_return(2);
  end

endmodule
