// The model bench's runs of the real-number model (model/model_bench.py compiles and runs it).
//   +mode=access  the read slice's read: row 0 holds 1 in bit 0 and 0 in bit 1, read at trim
//                 code 4 after a read of the opposite word; prints CLK rise to each Q edge and
//                 the model's bitline swing at SENSE
//   +mode=figures the model's own access of each Q edge and its swing, with no read
//   +mode=window  15 words of fixed-seed random data, then their complements, each read at
//                 every trim code; prints the errors of ones and of zeros per code
// Inputs change at CLK fall and q is taken at the next fall, as the controller does.
`timescale 1ns/1ps

module tb_model_bench;
  localparam real HALF_NS = 2000.0;

  logic        clk = 0, sleep = 0, we = 0, re = 0;
  logic [3:0]  a = 0;
  logic [15:0] d = 0;
  logic [2:0]  trim = 3'd4;
  logic [15:0] q;

  sram_model dut (.*);

  realtime t_rise, t_q_rise, t_q_fall;

  always @(posedge q[0]) t_q_rise = $realtime;
  always @(negedge q[1]) t_q_fall = $realtime;

  // one access: inputs set at the fall, CLK high for half a period; returns q at the next fall
  task automatic access(input logic w, r, input logic [3:0] row, input logic [15:0] data,
                        input logic [2:0] code, output logic [15:0] q_fall);
    we = w; re = r; a = row; d = data; trim = code;
    #(HALF_NS);
    clk = 1;
    t_rise = $realtime;
    #(HALF_NS);
    q_fall = q;
    clk = 0;
  endtask

  string mode;
  int    seed;
  logic [15:0] words [15];
  logic [15:0] got;
  int errors_ones [8];
  int errors_zeros [8];

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "tb_model_bench: no +mode");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    #1;
    if (mode == "access") begin
      access(1, 0, 4'd1, 16'h0002, 3'd4, got);
      access(1, 0, 4'd0, 16'h0001, 3'd4, got);
      access(0, 1, 4'd1, 16'h0000, 3'd4, got);
      if (got !== 16'h0002)
        $fatal(1, "tb_model_bench: row 1 read %h, not 0002 (bitline %.3f V for a 1, %.3f V for a 0, trip %.3f V at code 4)",
               got, dut.v_one, dut.v_zero, dut.trip_at(dut.vgnd_at_sense(4, 15)));
      t_q_rise = -1;
      t_q_fall = -1;
      access(0, 1, 4'd0, 16'h0000, 3'd4, got);
      if (got !== 16'h0001) $fatal(1, "tb_model_bench: row 0 read %h, not 0001", got);
      if (t_q_rise < t_rise || t_q_fall < t_rise)
        $fatal(1, "tb_model_bench: q did not move after the read's CLK rise");
      $display("access_rise_ns = %.6g", t_q_rise - t_rise);
      $display("access_fall_ns = %.6g", t_q_fall - t_rise);
      $display("swing_pct = %.6g", 100.0 * (dut.v_zero - dut.v_one) / dut.vdd);
    end else if (mode == "figures") begin
      $display("access_rise_ns = %.6g", dut.t_rise_ns);
      $display("access_fall_ns = %.6g", dut.t_fall_ns);
      $display("swing_pct = %.6g", 100.0 * (dut.v_zero - dut.v_one) / dut.vdd);
    end else if (mode == "window") begin
      foreach (words[i]) words[i] = $random(seed);
      foreach (errors_ones[c]) begin errors_ones[c] = 0; errors_zeros[c] = 0; end
      for (int pass = 0; pass < 2; pass++) begin
        for (int row = 0; row < 15; row++)
          access(1, 0, row[3:0], pass ? ~words[row] : words[row], 3'd0, got);
        for (int code = 0; code < 8; code++)
          for (int row = 0; row < 15; row++) begin
            logic [15:0] want;
            want = pass ? ~words[row] : words[row];
            access(0, 1, row[3:0], 16'h0000, code[2:0], got);
            for (int b = 0; b < 16; b++)
              if (want[b] && got[b] !== 1'b1) errors_ones[code]++;
              else if (!want[b] && got[b] !== 1'b0) errors_zeros[code]++;
          end
      end
      for (int code = 0; code < 8; code++) begin
        $display("errors_ones_c%0d = %0d", code, errors_ones[code]);
        $display("errors_zeros_c%0d = %0d", code, errors_zeros[code]);
      end
    end else
      $fatal(1, "tb_model_bench: unknown mode '%s'", mode);
    $finish;
  end
endmodule
