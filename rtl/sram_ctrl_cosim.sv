// ngspice d_cosim wrapper of sram_ctrl (Icarus, simulation="ivlng")
`ifdef COSIM_COARSE
// In ngspice the Icarus clock runs on 100 ns ticks, so that a SPICE time step that is cut back
// after the digital side has moved (up to one 50 ns step) stays within one tick
`timescale 1us/100ns
`else
`timescale 1ns/1ps
`endif

// The instance lists 41 input nodes and 35 output nodes, the first of each being bit 0 of din and
// dout below. Icarus' shim hands each port over in 32-bit words, so a wider port loses its upper
// bits: we split each vector into two ports of at most 25 bits, declared in ascending order
// because the shim gives a port's first node to its left-hand bit.
module sram_ctrl_cosim (
  input  logic [0:24]  din_port,    // clk rst_n sleep we re a[3:0] d[15:0]
  input  logic [25:40] din_core,    // q_core[15:0]
  output logic [0:21]  dout_core,   // core_a[3:0] core_we core_re core_d[15:0]
  output logic [22:34] dout_status  // core_trim[2:0] core_sleep cal_done cal_flag err cal_lo cal_hi
);

  logic [40:0] din;
  logic [34:0] dout;

  always_comb begin
    for (int i = 0; i <= 24; i++) din[i] = din_port[i];
    for (int i = 25; i <= 40; i++) din[i] = din_core[i];
    for (int i = 0; i <= 21; i++) dout_core[i] = dout[i];
    for (int i = 22; i <= 34; i++) dout_status[i] = dout[i];
  end

  sram_ctrl ctrl (
    .clk        (din[0]),
    .rst_n      (din[1]),
    .sleep      (din[2]),
    .we         (din[3]),
    .re         (din[4]),
    .a          (din[8:5]),
    .d          (din[24:9]),
    .q_core     (din[40:25]),
    .core_a     (dout[3:0]),
    .core_we    (dout[4]),
    .core_re    (dout[5]),
    .core_d     (dout[21:6]),
    .core_trim  (dout[24:22]),
    .core_sleep (dout[25]),
    .cal_done   (dout[26]),
    .cal_flag   (dout[27]),
    .err        (dout[28]),
    .cal_lo     (dout[31:29]),
    .cal_hi     (dout[34:32])
  );

endmodule
