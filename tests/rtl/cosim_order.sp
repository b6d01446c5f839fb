sram_ctrl_cosim node order: the first node of each list is bit 0
* Runs in an empty folder under build/rtl (make test-rtl) and prints order_errors = N.

* CLK: rises at 0, 100, 200 ns ..., falls at 50, 150 ns ...
vctl ctl 0 0
aclk ctl clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[10meg 10meg] duty_cycle=0.5 init_phase=180
+ rise_delay=1e-12 fall_delay=1e-12

* Everything else, from the table: rst_n sleep we re a[3:0] d[15:0] q_core[15:0], bit 0 first
astim [rst_n sleep we re a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1
+ q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15] stimulus
.model stimulus d_source input_file="cosim_order.vec"

adut [clk rst_n sleep we re a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15]
+ [core_a0 core_a1 core_a2 core_a3 core_we core_re core_d0 core_d1 core_d2 core_d3 core_d4 core_d5
+ core_d6 core_d7 core_d8 core_d9 core_d10 core_d11 core_d12 core_d13 core_d14 core_d15 trim0
+ trim1 trim2 core_sleep cal_done cal_flag err lo0 lo1 lo2 hi0 hi1 hi2] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["../sram_ctrl_cosim.vvp"]

* Outputs as 0/1 V, an unknown at 0.5 V so that it can't match
abridge [core_a0 core_a1 core_a2 core_a3 core_we core_re core_d0 core_d1 core_d2 core_d3 core_d4
+ core_d5 core_d6 core_d7 core_d8 core_d9 core_d10 core_d11 core_d12 core_d13 core_d14 core_d15
+ trim0 trim1 trim2 core_sleep cal_done cal_flag err lo0 lo1 lo2 hi0 hi1 hi2]
+ [xcore_a0 xcore_a1 xcore_a2 xcore_a3 xcore_we xcore_re xcore_d0 xcore_d1 xcore_d2 xcore_d3
+ xcore_d4 xcore_d5 xcore_d6 xcore_d7 xcore_d8 xcore_d9 xcore_d10 xcore_d11 xcore_d12 xcore_d13
+ xcore_d14 xcore_d15 xtrim0 xtrim1 xtrim2 xcore_sleep xcal_done xcal_flag xerr xlo0 xlo1 xlo2
+ xhi0 xhi1 xhi2] tovolts
.model tovolts dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1e-12 t_fall=1e-12

* Output fields
bf_a f_a 0 v = v(xcore_a0) + 2*v(xcore_a1) + 4*v(xcore_a2) + 8*v(xcore_a3)
bf_cmd f_cmd 0 v = v(xcore_we) + 2*v(xcore_re)
bf_d f_d 0 v = v(xcore_d0) + 2*v(xcore_d1) + 4*v(xcore_d2) + 8*v(xcore_d3) + 16*v(xcore_d4) +
+ 32*v(xcore_d5) + 64*v(xcore_d6) + 128*v(xcore_d7) + 256*v(xcore_d8) + 512*v(xcore_d9) +
+ 1024*v(xcore_d10) + 2048*v(xcore_d11) + 4096*v(xcore_d12) + 8192*v(xcore_d13) +
+ 16384*v(xcore_d14) + 32768*v(xcore_d15)
bf_trim f_trim 0 v = v(xtrim0) + 2*v(xtrim1) + 4*v(xtrim2)
bf_state f_state 0 v = v(xcore_sleep) + 2*v(xcal_done) + 4*v(xcal_flag) + 8*v(xerr)
bf_lo f_lo 0 v = v(xlo0) + 2*v(xlo1) + 4*v(xlo2)
bf_hi f_hi 0 v = v(xhi0) + 2*v(xhi1) + 4*v(xhi2)

.control
tran 1n 4000n
linearize v(f_a) v(f_cmd) v(f_d) v(f_trim) v(f_state) v(f_lo) v(f_hi)

* One row a check: time (ns), core_a, cmd = we + 2 re, core_d, core_trim,
* state = core_sleep + 2 cal_done + 4 cal_flag + 8 err, cal_lo, cal_hi.
* 0xAAAA = 43690, 0x5555 = 21845, 0x1357 = 4951, 0xECA8 = 60584
* reset
compose ck01 values    90     0     0     0     4     0     0     0
* search write of 0xAAAA
compose ck02 values   190    15     1 43690     4     0     0     0
* search read at code 7
compose ck03 values   490    15     2 43690     7     0     0     0
* search read at code 2
compose ck04 values   590    15     2 43690     2     0     0     0
* search read at code 3
compose ck05 values   690    15     2 43690     3     0     0     0
* search write of 0x5555
compose ck06 values   790    15     1 21845     3     0     0     0
* first search done: L 3, U 6, code 4
compose ck07 values  1690    15     0 43690     4     2     3     6
* write 0x1357 to 3
compose ck08 values  1790     3     1  4951     4     2     3     6
* read 13
compose ck09 values  1890    13     2  4951     4     2     3     6
* write to 15 refused
compose ck10 values  1990    13     0  4951     4    10     3     6
* write 0xECA8 to 12
compose ck11 values  2090    12     1 60584     4     2     3     6
* standby
compose ck12 values  2190    12     0 60584     4     3     3     6
* read in standby refused
compose ck13 values  2290    12     0 60584     4    11     3     6
* wake
compose ck14 values  2390    12     0 60584     4     0     3     6
* second search starts
compose ck15 values  2490    15     1 43690     4     0     3     6
* second search done: L 4, U 3, flagged, code 3
compose ck16 values  3990    15     0 43690     3     6     4     3

* A check counts as passed only when every comparison ran and matched, so an error in this
* script fails it
let order_errors = 0
let checks_passed = 0
foreach check ck01 ck02 ck03 ck04 ck05 ck06 ck07 ck08
+ ck09 ck10 ck11 ck12 ck13 ck14 ck15 ck16
  let row = $check
  let k = row[0]
  let ok1 = 0
  let ok1 = (abs(f_a[k] - row[1]) lt 0.01) and (abs(f_cmd[k] - row[2]) lt 0.01)
  let ok2 = 0
  let ok2 = (abs(f_d[k] - row[3]) lt 0.01) and (abs(f_trim[k] - row[4]) lt 0.01)
  let ok3 = 0
  let ok3 = (abs(f_state[k] - row[5]) lt 0.01) and (abs(f_lo[k] - row[6]) lt 0.01)
  let ok4 = 0
  let ok4 = abs(f_hi[k] - row[7]) lt 0.01
  if ok1 and ok2 and ok3 and ok4
    let checks_passed = checks_passed + 1
  else
    let order_errors = order_errors + 1
    let got = vector(8)
    let got[0] = k
    let got[1] = f_a[k]
    let got[2] = f_cmd[k]
    let got[3] = f_d[k]
    let got[4] = f_trim[k]
    let got[5] = f_state[k]
    let got[6] = f_lo[k]
    let got[7] = f_hi[k]
    echo "mismatch: got $&got"
    echo "expected      $&row"
  end
end
echo "checks_passed = $&checks_passed"
echo "order_errors = $&order_errors"
.endc
.end
