// Controller of the retention SRAM on VDDD: user port guard, replica trim search and standby.
// Every register changes at CLK fall, and an access launched at a fall runs in the high phase
// that follows, so a read's q_core is sampled at the next fall, where the next access is launched.
// After reset and after every wake we write and read row 15 over the trim codes (two SAR passes on
// each of 0xAAAA and 0x5555), settle on the middle of the passing window and check it, and refuse
// user requests (err) until cal_done. SLEEP is taken only at a fall that launches no access.
`ifdef COSIM_COARSE
// In ngspice the Icarus clock runs on 100 ns ticks, so that a SPICE time step that is cut back
// after the digital side has moved (up to one 50 ns step) stays within one tick
`timescale 1us/100ns
`else
`timescale 1ns/1ps
`endif

module sram_ctrl (
  input  logic        clk, rst_n, sleep,
  input  logic [3:0]  a,  input logic we, re,  input logic [15:0] d,
  input  logic [15:0] q_core,
  output logic [3:0]  core_a, output logic core_we, core_re,
  output logic [15:0] core_d, output logic [2:0] core_trim, output logic core_sleep,
  output logic        cal_done, cal_flag, err,
  output logic [2:0]  cal_lo, cal_hi);

  localparam logic [3:0]  CAL_ROW = 4'd15;
  localparam logic [15:0] PAT_A   = 16'hAAAA;
  localparam logic [15:0] PAT_5   = 16'h5555;

  typedef enum logic [1:0] {SEARCH, READY, STANDBY} mode_t;

  mode_t      mode;
  logic [3:0] step;            // search accesses launched so far
  logic [2:0] code_u, code_z;  // pass 1 and pass 2 registers
  logic [2:0] hi_keep;         // U of 0xAAAA, then U
  logic [3:0] lo_keep;         // L of 0xAAAA, then L (8 when zeros fail at every code)
  logic       flag_keep;

  // Result of the search read in flight
  logic [15:0] expect_q;
  logic        ones_fail, zeros_fail, pass1, pass2;
  logic [2:0]  u_next, z_next, hi_both;
  logic [3:0]  lo_read, lo_both, mid;

  // The first read of each pattern (in flight at steps 2 and 8) serves both passes
  assign expect_q = (step <= 4'd6 || step == 4'd15) ? PAT_A : PAT_5;
  assign pass1    = (step >= 4'd2 && step <= 4'd4) || (step >= 4'd8 && step <= 4'd10);
  assign pass2    = step == 4'd2 || step == 4'd5 || step == 4'd6
                 || step == 4'd8 || step == 4'd11 || step == 4'd12;

  // Written as if/else so that an unknown q_core bit counts as a failure in simulation
  always_comb begin
    if ((expect_q & ~q_core) == '0) ones_fail = 1'b0;
    else                            ones_fail = 1'b1;
    if ((~expect_q & q_core) == '0) zeros_fail = 1'b0;
    else                            zeros_fail = 1'b1;
  end

  always_comb begin
    u_next = code_u;
    z_next = code_z;
    if (pass1 && !ones_fail) u_next = core_trim;
    if (pass2 && zeros_fail) z_next = core_trim;
  end

  // L = 1 when no zero failed, as code 0 is never read
  assign lo_read = (z_next == 3'd0) ? 4'd1 : {1'b0, z_next} + 4'd1;
  assign hi_both = (u_next < hi_keep) ? u_next : hi_keep;
  assign lo_both = (lo_read > lo_keep) ? lo_read : lo_keep;
  assign mid     = ({1'b0, hi_both} + lo_both) >> 1;

  logic request, allowed;
  assign request = we | re;
  assign allowed = (a != CAL_ROW) && !(we && re);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode       <= SEARCH;
      step       <= '0;
      code_u     <= '0;
      code_z     <= '0;
      hi_keep    <= '0;
      lo_keep    <= '0;
      flag_keep  <= 1'b0;
      core_a     <= '0;
      core_we    <= 1'b0;
      core_re    <= 1'b0;
      core_d     <= '0;
      core_trim  <= 3'd4;
      core_sleep <= 1'b0;
      cal_done   <= 1'b0;
      cal_flag   <= 1'b0;
      err        <= 1'b0;
      cal_lo     <= '0;
      cal_hi     <= '0;
    end else begin
      core_we <= 1'b0;
      core_re <= 1'b0;
      err     <= 1'b0;

      case (mode)
        SEARCH: begin
          err    <= request;
          step   <= step + 4'd1;
          code_u <= u_next;
          code_z <= z_next;
          core_a <= CAL_ROW;

          case (step)
            4'd0: begin
              core_we <= 1'b1;
              core_d  <= PAT_A;
              code_u  <= '0;
              code_z  <= '0;
            end
            4'd1, 4'd7: begin
              core_re   <= 1'b1;
              core_trim <= 3'd4;
            end
            4'd2, 4'd8: begin
              core_re   <= 1'b1;
              core_trim <= u_next | 3'd2;
            end
            4'd3, 4'd9: begin
              core_re   <= 1'b1;
              core_trim <= u_next | 3'd1;
            end
            4'd4, 4'd10: begin
              core_re   <= 1'b1;
              core_trim <= z_next | 3'd2;
            end
            4'd5, 4'd11: begin
              core_re   <= 1'b1;
              core_trim <= z_next | 3'd1;
            end
            4'd6: begin
              hi_keep <= u_next;
              lo_keep <= lo_read;
              code_u  <= '0;
              code_z  <= '0;
              core_we <= 1'b1;
              core_d  <= PAT_5;
            end
            4'd12: begin
              hi_keep   <= hi_both;
              lo_keep   <= lo_both;
              flag_keep <= (lo_both > {1'b0, hi_both});
              core_re   <= 1'b1;
              core_trim <= mid[2:0];
            end
            4'd13: begin
              flag_keep <= flag_keep | ones_fail | zeros_fail;
              core_we   <= 1'b1;
              core_d    <= PAT_A;
            end
            4'd14: core_re <= 1'b1;
            4'd15: begin
              cal_done <= 1'b1;
              cal_flag <= flag_keep | ones_fail | zeros_fail;
              // L = 8 (zeros fail at every code) shows as 7; the flag is set then
              cal_lo   <= (lo_keep > 4'd7) ? 3'd7 : lo_keep[2:0];
              cal_hi   <= hi_keep;
              mode     <= READY;
              step     <= '0;
            end
            default: ;
          endcase
        end

        READY: begin
          if (request && allowed) begin
            core_a  <= a;
            core_we <= we;
            core_re <= re;
            if (we) core_d <= d;
          end else begin
            err <= request;
            if (sleep) begin
              core_sleep <= 1'b1;
              mode       <= STANDBY;
            end
          end
        end

        STANDBY: begin
          err <= request;
          // The core precharges in the cycle after wake, so the search launches at the next fall
          if (!sleep) begin
            core_sleep <= 1'b0;
            cal_done   <= 1'b0;
            mode       <= SEARCH;
            step       <= '0;
          end
        end

        default: mode <= SEARCH;
      endcase
    end
  end

endmodule
