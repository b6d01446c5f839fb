// User side of the controller's benches: requests change a quarter period after CLK rise, and
// outputs are read after the fall. The including module declares clk, we, re, a, d and a real
// period in ns.
task automatic at_slot();
  @(posedge clk);
  #(period / 4.0);
endtask

task automatic after_fall();
  @(negedge clk);
  #1;
endtask

task automatic request_now(input bit w, input bit r, input logic [3:0] addr = '0,
                           input logic [15:0] data = '0);
  we = w;
  re = r;
  a  = addr;
  d  = data;
  after_fall();
endtask

task automatic request(input bit w, input bit r, input logic [3:0] addr = '0,
                       input logic [15:0] data = '0);
  at_slot();
  request_now(w, r, addr, data);
endtask

task automatic idle(input int cycles = 1);
  repeat (cycles) request(0, 0);
endtask
