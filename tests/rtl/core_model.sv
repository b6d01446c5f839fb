// Behavioural stand-in of the SRAM core for the controller's tests
`timescale 1ns/1ps

// 16 words of 16 bits. A read at trim code c returns a stored one only if c <= hi[bit] and a
// stored zero only if c >= lo[bit]; the test sets the windows. Q changes only on reads, at CLK
// rise, and the core does nothing while core_sleep is high.
module core_model (
  input  logic        clk, sleep, we, re,
  input  logic [3:0]  a,
  input  logic [15:0] d,
  input  logic [2:0]  trim,
  output logic [15:0] q
);

  logic [15:0] mem [16];
  int          lo [16];
  int          hi [16];

  initial begin
    q = '0;
    for (int i = 0; i < 16; i++) begin
      mem[i] = '0;
      lo[i]  = 0;
      hi[i]  = 7;
    end
  end

  function automatic logic [15:0] read_at(input logic [15:0] word, input int code);
    logic [15:0] value;
    for (int b = 0; b < 16; b++)
      if (word[b]) value[b] = (code <= hi[b]);
      else         value[b] = !(code >= lo[b]);
    return value;
  endfunction

  always @(posedge clk)
    if (!sleep) begin
      if (we) mem[a] <= d;
      if (re) q <= read_at(mem[a], trim);
    end

endmodule
