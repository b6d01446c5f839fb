// d_cosim top for the macro benches: the bench driver and the controller in one Icarus simulation
`ifdef COSIM_COARSE
// In ngspice the Icarus clock runs on 100 ns ticks, so that a SPICE time step that is cut back
// after the digital side has moved (up to one 50 ns step) stays within one tick
`timescale 1us/100ns
`else
`timescale 1ns/1ps
`endif

// libvvp runs a single simulation in a process, so a deck can't hold drv_cosim and
// sram_ctrl_cosim as two d_cosim instances. This top holds both, and the deck closes the loops
// through its bridges and kit cells. Node order: the first node of each list is bit 0.
//   inputs  0-40  as sram_ctrl_cosim (clk rst_n sleep we re a[3:0] d[15:0] q_core[15:0])
//          41-43  as drv_cosim (cal_done err cal_flag)
//   outputs 0-34  as sram_ctrl_cosim
//          35-60  as drv_cosim (clk rst_n sleep we re a[3:0] d[15:0] mark)
module bench_cosim (
  input  logic [0:24]  din_port,
  input  logic [25:40] din_core,
  input  logic [41:43] din_user,
  output logic [0:21]  dout_core,
  output logic [22:34] dout_status,
  output logic [35:60] dout_user
);

  logic [0:2]  user_in;
  logic [0:25] user_out;

  always_comb begin
    for (int i = 0; i < 3; i++)  user_in[i] = din_user[41 + i];
    for (int i = 0; i < 26; i++) dout_user[35 + i] = user_out[i];
  end

  sram_ctrl_cosim ctrl (
    .din_port    (din_port),
    .din_core    (din_core),
    .dout_core   (dout_core),
    .dout_status (dout_status)
  );

  drv_cosim drv (
    .din  (user_in),
    .dout (user_out)
  );

endmodule
