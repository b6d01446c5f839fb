macro: the whole macro with its controller, calibration then checkerboards, 0x0000 and 0xFFFF
* The controller (rtl/sram_ctrl.sv) and the user-port driver (benches/drv/drv_cosim.sv) run in
* one Icarus simulation through d_cosim. Every digital signal becomes a voltage at a dac_bridge
* with 2 ns edges and reaches the core, or the controller, through a kit buffer on VDDD. The
* user's Q port is the kit buffer on each level shifter; it drives one kit inverter (the user's
* input) and the controller's sampling bridge. Figures come from benches/macro_post.py, which
* reads the driver's ops.txt and the waveforms written here.
.include $ROOT/cells/bitcell.spice
.include $ROOT/cells/readbuf.spice
.include $ROOT/cells/offcells.spice
.include $ROOT/cells/replica.spice
.include $ROOT/cells/rowdec.spice
.include $ROOT/cells/wldrv.spice
.include $ROOT/cells/dummyrow.spice
.include $ROOT/cells/wdrv.spice
.include $ROOT/cells/inlatch.spice
.include $ROOT/cells/timing.spice
.include $ROOT/cells/rvdd.spice
.include $ROOT/cells/lvlup.spice
.include $ROOT/cells/column.spice
.include $ROOT/cells/core.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.csparam vddc={vdd}
.csparam vdddc={vddd}
* supplies ramp up over 2 us; the core's VDDD pin (level shifters) has its own source so that
* its share of the read energy can be taken apart from the controller's port
VVDD vdd 0 PWL(0 0 2u {vdd})
VVDDQ vdddq 0 PWL(0 0 2u {vddd})
VVDDD vddd 0 PWL(0 0 2u {vddd})

* controller and driver; node order as benches/drv/bench_cosim.sv
abench [c_clk c_rst_n c_sleep c_we c_re c_a0 c_a1 c_a2 c_a3 c_d0
+ c_d1 c_d2 c_d3 c_d4 c_d5 c_d6 c_d7 c_d8 c_d9 c_d10 c_d11 c_d12
+ c_d13 c_d14 c_d15 q_core0 q_core1 q_core2 q_core3 q_core4 q_core5 q_core6 q_core7 q_core8
+ q_core9 q_core10 q_core11 q_core12 q_core13 q_core14 q_core15 u_cal_done u_err u_cal_flag]
+ [core_a0 core_a1 core_a2 core_a3 core_we core_re core_d0 core_d1 core_d2 core_d3
+ core_d4 core_d5 core_d6 core_d7 core_d8 core_d9 core_d10 core_d11 core_d12 core_d13 core_d14 core_d15
+ core_trim0 core_trim1 core_trim2 core_sleep cal_done cal_flag err cal_lo0 cal_lo1 cal_lo2 cal_hi0 cal_hi1
+ cal_hi2 u_clk u_rst_n u_sleep u_we u_re u_a0 u_a1 u_a2 u_a3 u_d0 u_d1
+ u_d2 u_d3 u_d4 u_d5 u_d6 u_d7 u_d8 u_d9 u_d10 u_d11 u_d12 u_d13
+ u_d14 u_d15 mark] bench
.model bench d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bench_cosim.vvp" "+period_ns=4000" "+macro"]

* digital to VDDD level, 2 ns edges
.model todd dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=2n t_fall=2n
.model fromdd adc_bridge in_low={vddd/2} in_high={vddd/2}
adac [core_a0 core_a1 core_a2 core_a3 core_we core_re core_d0 core_d1 core_d2 core_d3
+ core_d4 core_d5 core_d6 core_d7 core_d8 core_d9 core_d10 core_d11 core_d12 core_d13 core_d14 core_d15
+ core_trim0 core_trim1 core_trim2 core_sleep cal_done cal_flag err cal_lo0 cal_lo1 cal_lo2 cal_hi0 cal_hi1
+ cal_hi2 u_clk u_rst_n u_sleep u_we u_re u_a0 u_a1 u_a2 u_a3 u_d0 u_d1
+ u_d2 u_d3 u_d4 u_d5 u_d6 u_d7 u_d8 u_d9 u_d10 u_d11 u_d12 u_d13
+ u_d14 u_d15 mark]
+ [vcore_a0 vcore_a1 vcore_a2 vcore_a3 vcore_we vcore_re vcore_d0 vcore_d1 vcore_d2 vcore_d3
+ vcore_d4 vcore_d5 vcore_d6 vcore_d7 vcore_d8 vcore_d9 vcore_d10 vcore_d11 vcore_d12 vcore_d13 vcore_d14 vcore_d15
+ vcore_trim0 vcore_trim1 vcore_trim2 vcore_sleep vcal_done vcal_flag verr vcal_lo0 vcal_lo1 vcal_lo2 vcal_hi0 vcal_hi1
+ vcal_hi2 vu_clk vu_rst_n vu_sleep vu_we vu_re vu_a0 vu_a1 vu_a2 vu_a3 vu_d0 vu_d1
+ vu_d2 vu_d3 vu_d4 vu_d5 vu_d6 vu_d7 vu_d8 vu_d9 vu_d10 vu_d11 vu_d12 vu_d13
+ vu_d14 vu_d15 vmark] todd

* the user's port through kit buffers: clk and the requests to the controller, clk to the core
XBU_clk vu_clk 0 0 vddd vddd p_clk sky130_fd_sc_hd__buf_2
XBU_rst_n vu_rst_n 0 0 vddd vddd p_rst_n sky130_fd_sc_hd__buf_2
XBU_sleep vu_sleep 0 0 vddd vddd p_sleep sky130_fd_sc_hd__buf_2
XBU_we vu_we 0 0 vddd vddd p_we sky130_fd_sc_hd__buf_2
XBU_re vu_re 0 0 vddd vddd p_re sky130_fd_sc_hd__buf_2
XBU_a0 vu_a0 0 0 vddd vddd p_a0 sky130_fd_sc_hd__buf_2
XBU_a1 vu_a1 0 0 vddd vddd p_a1 sky130_fd_sc_hd__buf_2
XBU_a2 vu_a2 0 0 vddd vddd p_a2 sky130_fd_sc_hd__buf_2
XBU_a3 vu_a3 0 0 vddd vddd p_a3 sky130_fd_sc_hd__buf_2
XBU_d0 vu_d0 0 0 vddd vddd p_d0 sky130_fd_sc_hd__buf_2
XBU_d1 vu_d1 0 0 vddd vddd p_d1 sky130_fd_sc_hd__buf_2
XBU_d2 vu_d2 0 0 vddd vddd p_d2 sky130_fd_sc_hd__buf_2
XBU_d3 vu_d3 0 0 vddd vddd p_d3 sky130_fd_sc_hd__buf_2
XBU_d4 vu_d4 0 0 vddd vddd p_d4 sky130_fd_sc_hd__buf_2
XBU_d5 vu_d5 0 0 vddd vddd p_d5 sky130_fd_sc_hd__buf_2
XBU_d6 vu_d6 0 0 vddd vddd p_d6 sky130_fd_sc_hd__buf_2
XBU_d7 vu_d7 0 0 vddd vddd p_d7 sky130_fd_sc_hd__buf_2
XBU_d8 vu_d8 0 0 vddd vddd p_d8 sky130_fd_sc_hd__buf_2
XBU_d9 vu_d9 0 0 vddd vddd p_d9 sky130_fd_sc_hd__buf_2
XBU_d10 vu_d10 0 0 vddd vddd p_d10 sky130_fd_sc_hd__buf_2
XBU_d11 vu_d11 0 0 vddd vddd p_d11 sky130_fd_sc_hd__buf_2
XBU_d12 vu_d12 0 0 vddd vddd p_d12 sky130_fd_sc_hd__buf_2
XBU_d13 vu_d13 0 0 vddd vddd p_d13 sky130_fd_sc_hd__buf_2
XBU_d14 vu_d14 0 0 vddd vddd p_d14 sky130_fd_sc_hd__buf_2
XBU_d15 vu_d15 0 0 vddd vddd p_d15 sky130_fd_sc_hd__buf_2
* controller outputs to the core through kit buffers
XBC_core_a0 vcore_a0 0 0 vddd vddd k_core_a0 sky130_fd_sc_hd__buf_2
XBC_core_a1 vcore_a1 0 0 vddd vddd k_core_a1 sky130_fd_sc_hd__buf_2
XBC_core_a2 vcore_a2 0 0 vddd vddd k_core_a2 sky130_fd_sc_hd__buf_2
XBC_core_a3 vcore_a3 0 0 vddd vddd k_core_a3 sky130_fd_sc_hd__buf_2
XBC_core_we vcore_we 0 0 vddd vddd k_core_we sky130_fd_sc_hd__buf_2
XBC_core_re vcore_re 0 0 vddd vddd k_core_re sky130_fd_sc_hd__buf_2
XBC_core_d0 vcore_d0 0 0 vddd vddd k_core_d0 sky130_fd_sc_hd__buf_2
XBC_core_d1 vcore_d1 0 0 vddd vddd k_core_d1 sky130_fd_sc_hd__buf_2
XBC_core_d2 vcore_d2 0 0 vddd vddd k_core_d2 sky130_fd_sc_hd__buf_2
XBC_core_d3 vcore_d3 0 0 vddd vddd k_core_d3 sky130_fd_sc_hd__buf_2
XBC_core_d4 vcore_d4 0 0 vddd vddd k_core_d4 sky130_fd_sc_hd__buf_2
XBC_core_d5 vcore_d5 0 0 vddd vddd k_core_d5 sky130_fd_sc_hd__buf_2
XBC_core_d6 vcore_d6 0 0 vddd vddd k_core_d6 sky130_fd_sc_hd__buf_2
XBC_core_d7 vcore_d7 0 0 vddd vddd k_core_d7 sky130_fd_sc_hd__buf_2
XBC_core_d8 vcore_d8 0 0 vddd vddd k_core_d8 sky130_fd_sc_hd__buf_2
XBC_core_d9 vcore_d9 0 0 vddd vddd k_core_d9 sky130_fd_sc_hd__buf_2
XBC_core_d10 vcore_d10 0 0 vddd vddd k_core_d10 sky130_fd_sc_hd__buf_2
XBC_core_d11 vcore_d11 0 0 vddd vddd k_core_d11 sky130_fd_sc_hd__buf_2
XBC_core_d12 vcore_d12 0 0 vddd vddd k_core_d12 sky130_fd_sc_hd__buf_2
XBC_core_d13 vcore_d13 0 0 vddd vddd k_core_d13 sky130_fd_sc_hd__buf_2
XBC_core_d14 vcore_d14 0 0 vddd vddd k_core_d14 sky130_fd_sc_hd__buf_2
XBC_core_d15 vcore_d15 0 0 vddd vddd k_core_d15 sky130_fd_sc_hd__buf_2
XBC_core_trim0 vcore_trim0 0 0 vddd vddd k_core_trim0 sky130_fd_sc_hd__buf_2
XBC_core_trim1 vcore_trim1 0 0 vddd vddd k_core_trim1 sky130_fd_sc_hd__buf_2
XBC_core_trim2 vcore_trim2 0 0 vddd vddd k_core_trim2 sky130_fd_sc_hd__buf_2
XBC_core_sleep vcore_sleep 0 0 vddd vddd k_core_sleep sky130_fd_sc_hd__buf_2
* status to the user's port
XBS_cal_done vcal_done 0 0 vddd vddd s_cal_done sky130_fd_sc_hd__buf_2
XBS_cal_flag vcal_flag 0 0 vddd vddd s_cal_flag sky130_fd_sc_hd__buf_2
XBS_err verr 0 0 vddd vddd s_err sky130_fd_sc_hd__buf_2

* the macro
XCORE p_clk k_core_sleep k_core_a0 k_core_a1 k_core_a2 k_core_a3 k_core_we k_core_re
+ k_core_d0 k_core_d1 k_core_d2 k_core_d3 k_core_d4 k_core_d5 k_core_d6 k_core_d7 k_core_d8 k_core_d9 k_core_d10 k_core_d11 k_core_d12 k_core_d13 k_core_d14 k_core_d15
+ k_core_trim0 k_core_trim1 k_core_trim2
+ ql0 ql1 ql2 ql3 ql4 ql5 ql6 ql7 ql8 ql9 ql10 ql11 ql12 ql13 ql14 ql15 vdd vdddq 0 core
* user Q port: a kit buffer on each level shifter, loaded by a kit inverter
XBQ0 ql0 0 0 vddd vddd uq0 sky130_fd_sc_hd__buf_2
XLQ0 uq0 0 0 vddd vddd nq0 sky130_fd_sc_hd__inv_1
XBQ1 ql1 0 0 vddd vddd uq1 sky130_fd_sc_hd__buf_2
XLQ1 uq1 0 0 vddd vddd nq1 sky130_fd_sc_hd__inv_1
XBQ2 ql2 0 0 vddd vddd uq2 sky130_fd_sc_hd__buf_2
XLQ2 uq2 0 0 vddd vddd nq2 sky130_fd_sc_hd__inv_1
XBQ3 ql3 0 0 vddd vddd uq3 sky130_fd_sc_hd__buf_2
XLQ3 uq3 0 0 vddd vddd nq3 sky130_fd_sc_hd__inv_1
XBQ4 ql4 0 0 vddd vddd uq4 sky130_fd_sc_hd__buf_2
XLQ4 uq4 0 0 vddd vddd nq4 sky130_fd_sc_hd__inv_1
XBQ5 ql5 0 0 vddd vddd uq5 sky130_fd_sc_hd__buf_2
XLQ5 uq5 0 0 vddd vddd nq5 sky130_fd_sc_hd__inv_1
XBQ6 ql6 0 0 vddd vddd uq6 sky130_fd_sc_hd__buf_2
XLQ6 uq6 0 0 vddd vddd nq6 sky130_fd_sc_hd__inv_1
XBQ7 ql7 0 0 vddd vddd uq7 sky130_fd_sc_hd__buf_2
XLQ7 uq7 0 0 vddd vddd nq7 sky130_fd_sc_hd__inv_1
XBQ8 ql8 0 0 vddd vddd uq8 sky130_fd_sc_hd__buf_2
XLQ8 uq8 0 0 vddd vddd nq8 sky130_fd_sc_hd__inv_1
XBQ9 ql9 0 0 vddd vddd uq9 sky130_fd_sc_hd__buf_2
XLQ9 uq9 0 0 vddd vddd nq9 sky130_fd_sc_hd__inv_1
XBQ10 ql10 0 0 vddd vddd uq10 sky130_fd_sc_hd__buf_2
XLQ10 uq10 0 0 vddd vddd nq10 sky130_fd_sc_hd__inv_1
XBQ11 ql11 0 0 vddd vddd uq11 sky130_fd_sc_hd__buf_2
XLQ11 uq11 0 0 vddd vddd nq11 sky130_fd_sc_hd__inv_1
XBQ12 ql12 0 0 vddd vddd uq12 sky130_fd_sc_hd__buf_2
XLQ12 uq12 0 0 vddd vddd nq12 sky130_fd_sc_hd__inv_1
XBQ13 ql13 0 0 vddd vddd uq13 sky130_fd_sc_hd__buf_2
XLQ13 uq13 0 0 vddd vddd nq13 sky130_fd_sc_hd__inv_1
XBQ14 ql14 0 0 vddd vddd uq14 sky130_fd_sc_hd__buf_2
XLQ14 uq14 0 0 vddd vddd nq14 sky130_fd_sc_hd__inv_1
XBQ15 ql15 0 0 vddd vddd uq15 sky130_fd_sc_hd__buf_2
XLQ15 uq15 0 0 vddd vddd nq15 sky130_fd_sc_hd__inv_1

* back to the controller's digital inputs
aadc [p_clk p_rst_n p_sleep p_we p_re p_a0 p_a1 p_a2 p_a3 p_d0
+ p_d1 p_d2 p_d3 p_d4 p_d5 p_d6 p_d7 p_d8 p_d9 p_d10 p_d11 p_d12
+ p_d13 p_d14 p_d15 uq0 uq1 uq2 uq3 uq4 uq5 uq6 uq7 uq8
+ uq9 uq10 uq11 uq12 uq13 uq14 uq15 s_cal_done s_err s_cal_flag]
+ [c_clk c_rst_n c_sleep c_we c_re c_a0 c_a1 c_a2 c_a3 c_d0
+ c_d1 c_d2 c_d3 c_d4 c_d5 c_d6 c_d7 c_d8 c_d9 c_d10 c_d11 c_d12
+ c_d13 c_d14 c_d15 q_core0 q_core1 q_core2 q_core3 q_core4 q_core5 q_core6 q_core7 q_core8
+ q_core9 q_core10 q_core11 q_core12 q_core13 q_core14 q_core15 u_cal_done u_err u_cal_flag] fromdd

.control
save p_clk p_rst_n vmark s_cal_done s_cal_flag s_err k_core_trim0 k_core_trim1 k_core_trim2
+ vcal_lo0 vcal_lo1 vcal_lo2 vcal_hi0 vcal_hi1 vcal_hi2 k_core_sleep
+ uq0 uq1 uq2 uq3 uq4 uq5 uq6 uq7 uq8 uq9 uq10 uq11 uq12 uq13 uq14 uq15
+ vvdd#branch vvddq#branch xcore.vgnd xcore.sense xcore.pre_n xcore.rwld xcore.rbl0 xcore.rbl1
tran 2n 172u
* energy of the marked read (0xFFFF after 0x0000), CLK rise to CLK rise: VDD, and VDDD of the
* level shifters
let halfd = vdddc/2
meas tran t_mark_on when v(vmark)=$&halfd rise=1
meas tran t_mark_off when v(vmark)=$&halfd fall=1
meas tran q_vdd integ vvdd#branch from=t_mark_on to=t_mark_off
meas tran q_vddq integ vvddq#branch from=t_mark_on to=t_mark_off
let e_vdd_pj = -q_vdd*vddc*1e12
let e_lvlup_pj = -q_vddq*vdddc*1e12
let read_energy_pj = e_vdd_pj + e_lvlup_pj
print e_vdd_pj e_lvlup_pj read_energy_pj
linearize
set wr_singlescale
set wr_vecnames
wrdata macro_waves.txt p_clk p_rst_n vmark s_cal_done s_cal_flag s_err k_core_trim0 k_core_trim1
+ k_core_trim2 vcal_lo0 vcal_lo1 vcal_lo2 vcal_hi0 vcal_hi1 vcal_hi2 k_core_sleep
+ uq0 uq1 uq2 uq3 uq4 uq5 uq6 uq7 uq8 uq9 uq10 uq11 uq12 uq13 uq14 uq15
echo vddd_level = $&vdddc
.endc
.end
