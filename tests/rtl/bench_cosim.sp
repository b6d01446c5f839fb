bench_cosim in ngspice: the driver and the controller in one d_cosim instance
* Runs in an empty folder under build/rtl (make test-rtl), prints bench_errors = N and leaves the
* driver's ops.txt there. The core is an echo of core_d, so every search read passes.

abench [c_clk c_rst_n c_sleep c_we c_re c_a0 c_a1 c_a2 c_a3 c_d0 c_d1 c_d2 c_d3 c_d4 c_d5 c_d6
+ c_d7 c_d8 c_d9 c_d10 c_d11 c_d12 c_d13 c_d14 c_d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13
+ q14 q15 u_cal_done u_err u_cal_flag]
+ [core_a0 core_a1 core_a2 core_a3 core_we core_re core_d0 core_d1 core_d2 core_d3 core_d4 core_d5
+ core_d6 core_d7 core_d8 core_d9 core_d10 core_d11 core_d12 core_d13 core_d14 core_d15 trim0
+ trim1 trim2 core_sleep cal_done cal_flag err lo0 lo1 lo2 hi0 hi1 hi2 clk rst_n sleep we re a0 a1
+ a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 mark] bench
.model bench d_cosim simulation="ivlng"
+ sim_args=["../bench_cosim.vvp" "+period_ns=1000" "+macro"]

* Driver to controller, controller to driver, and the core as an echo of core_d
.model wire d_buffer rise_delay=5n fall_delay=5n
abuf_clk clk c_clk wire
abuf_rst_n rst_n c_rst_n wire
abuf_sleep sleep c_sleep wire
abuf_we we c_we wire
abuf_re re c_re wire
abuf_a0 a0 c_a0 wire
abuf_a1 a1 c_a1 wire
abuf_a2 a2 c_a2 wire
abuf_a3 a3 c_a3 wire
abuf_d0 d0 c_d0 wire
abuf_d1 d1 c_d1 wire
abuf_d2 d2 c_d2 wire
abuf_d3 d3 c_d3 wire
abuf_d4 d4 c_d4 wire
abuf_d5 d5 c_d5 wire
abuf_d6 d6 c_d6 wire
abuf_d7 d7 c_d7 wire
abuf_d8 d8 c_d8 wire
abuf_d9 d9 c_d9 wire
abuf_d10 d10 c_d10 wire
abuf_d11 d11 c_d11 wire
abuf_d12 d12 c_d12 wire
abuf_d13 d13 c_d13 wire
abuf_d14 d14 c_d14 wire
abuf_d15 d15 c_d15 wire
abuf_cal_done cal_done u_cal_done wire
abuf_err err u_err wire
abuf_cal_flag cal_flag u_cal_flag wire
aecho0 core_d0 q0 wire
aecho1 core_d1 q1 wire
aecho2 core_d2 q2 wire
aecho3 core_d3 q3 wire
aecho4 core_d4 q4 wire
aecho5 core_d5 q5 wire
aecho6 core_d6 q6 wire
aecho7 core_d7 q7 wire
aecho8 core_d8 q8 wire
aecho9 core_d9 q9 wire
aecho10 core_d10 q10 wire
aecho11 core_d11 q11 wire
aecho12 core_d12 q12 wire
aecho13 core_d13 q13 wire
aecho14 core_d14 q14 wire
aecho15 core_d15 q15 wire

abridge [core_a0 core_a1 core_a2 core_a3 core_we core_re core_d0 core_d1 core_d2 core_d3 core_d4
+ core_d5 core_d6 core_d7 core_d8 core_d9 core_d10 core_d11 core_d12 core_d13 core_d14 core_d15
+ cal_done a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 mark]
+ [xcore_a0 xcore_a1 xcore_a2 xcore_a3 xcore_we xcore_re xcore_d0 xcore_d1 xcore_d2 xcore_d3
+ xcore_d4 xcore_d5 xcore_d6 xcore_d7 xcore_d8 xcore_d9 xcore_d10 xcore_d11 xcore_d12 xcore_d13
+ xcore_d14 xcore_d15 xcal_done xa0 xa1 xa2 xa3 xd0 xd1 xd2 xd3 xd4 xd5 xd6 xd7 xd8 xd9 xd10 xd11
+ xd12 xd13 xd14 xd15 xmark] tovolts
.model tovolts dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1e-12 t_fall=1e-12

bf_a f_a 0 v = v(xcore_a0) + 2*v(xcore_a1) + 4*v(xcore_a2) + 8*v(xcore_a3)
bf_cmd f_cmd 0 v = v(xcore_we) + 2*v(xcore_re)
bf_d f_d 0 v = v(xcore_d0) + 2*v(xcore_d1) + 4*v(xcore_d2) + 8*v(xcore_d3) + 16*v(xcore_d4) +
+ 32*v(xcore_d5) + 64*v(xcore_d6) + 128*v(xcore_d7) + 256*v(xcore_d8) + 512*v(xcore_d9) +
+ 1024*v(xcore_d10) + 2048*v(xcore_d11) + 4096*v(xcore_d12) + 8192*v(xcore_d13) +
+ 16384*v(xcore_d14) + 32768*v(xcore_d15)
bf_ua f_ua 0 v = v(xa0) + 2*v(xa1) + 4*v(xa2) + 8*v(xa3)
bf_ud f_ud 0 v = v(xd0) + 2*v(xd1) + 4*v(xd2) + 8*v(xd3) + 16*v(xd4) + 32*v(xd5) + 64*v(xd6) +
+ 128*v(xd7) + 256*v(xd8) + 512*v(xd9) + 1024*v(xd10) + 2048*v(xd11) + 4096*v(xd12) + 8192*v(xd13)
+ + 16384*v(xd14) + 32768*v(xd15)
bf_flag f_flag 0 v = v(xcal_done) + 2*v(xmark)

.control
tran 10n 44u
linearize v(f_a) v(f_cmd) v(f_d) v(f_ua) v(f_ud) v(f_flag)

* The top runs on 100 ns ticks (built with COSIM_COARSE), so each check sits 300 ns after the
* CLK fall (700 ns for the last) that moves the signals it reads.
* One row a check: time (ns), core_a, cmd = we + 2 re, core_d, the driver's a and d,
* flag = cal_done + 2 mark. 0xAAAA = 43690, 0x5555 = 21845, 0xFFFF = 65535
* last search read
compose ck01 values 17900    15     2 43690     0     0     0
* search done
compose ck02 values 18300    15     0 43690     0     0     1
* write 0xAAAA to 0
compose ck03 values 19300     0     1 43690     0 43690     1
* write 0x5555 to 5
compose ck04 values 20300     5     1 21845     5 21845     1
* read 0
compose ck05 values 23300     0     2 21845     0 21845     1
* write 0xFFFF to 5
compose ck06 values 36300     5     1 65535     5 65535     1
* mark low before the measured read
compose ck07 values 38400     5     2 65535     5 65535     1
* mark high during it
compose ck08 values 39000     5     2 65535     0 65535     3
* mark low after it
compose ck09 values 39700     0     2 65535     0 65535     1

* A check counts as passed only when every comparison ran and matched
let bench_errors = 0
let checks_passed = 0
foreach check ck01 ck02 ck03 ck04 ck05 ck06 ck07 ck08 ck09
  let row = $check
  let k = row[0] / 10
  let ok1 = 0
  let ok1 = (abs(f_a[k] - row[1]) lt 0.01) and (abs(f_cmd[k] - row[2]) lt 0.01)
  let ok2 = 0
  let ok2 = (abs(f_d[k] - row[3]) lt 0.01) and (abs(f_ua[k] - row[4]) lt 0.01)
  let ok3 = 0
  let ok3 = (abs(f_ud[k] - row[5]) lt 0.01) and (abs(f_flag[k] - row[6]) lt 0.01)
  if ok1 and ok2 and ok3
    let checks_passed = checks_passed + 1
  else
    let bench_errors = bench_errors + 1
    let got = vector(7)
    let got[0] = row[0]
    let got[1] = f_a[k]
    let got[2] = f_cmd[k]
    let got[3] = f_d[k]
    let got[4] = f_ua[k]
    let got[5] = f_ud[k]
    let got[6] = f_flag[k]
    echo "mismatch: got $&got"
    echo "expected      $&row"
  end
end
echo "checks_passed = $&checks_passed"
echo "bench_errors = $&bench_errors"
.endc
.end
