unit_inlatch: input latch delay, hold and leakage
.include $ROOT/cells/inlatch.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* drive and load inverter on VDD
.subckt benchinv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends benchinv

.csparam vddc={vdd}
.csparam vdddc={vddd}
VVDD vdd 0 {vdd}
VDUT vdut 0 {vdd}
VVDDD vddd 0 {vddd}

* IN from a kit buffer on VDDD: up at 0.5 us, down at 1.2, up at 3.5 (latch closed)
VS s 0 PWL(0 0 0.5u 0 0.501u {vddd} 1.2u {vddd} 1.201u 0 3.5u 0 3.501u {vddd})
XB s 0 0 vddd vddd in sky130_fd_sc_hd__buf_2
* PRE_N: low (open) to 3 us, high, low at 5 us, high at 6.5 us
VP p 0 PWL(0 {vdd} 3u {vdd} 3.001u 0 5u 0 5.001u {vdd} 6.5u {vdd} 6.501u 0)
XP p pre_n vdd 0 benchinv
XDUT in pre_n out outb vdut 0 inlatch
* next stage: a decoder input and 20 um of wire on OUT, one gate on OUTB
XLO out lo vdd 0 benchinv
XLB outb lb vdd 0 benchinv
CLO out 0 {cwire*0.2f*20}

.control
tran 1n 8.5u
let half = vddc/2
let halfd = vdddc/2
meas tran t_inr when v(in)=$&halfd rise=1
meas tran t_outr when v(out)=$&half rise=1
meas tran t_inf when v(in)=$&halfd fall=1
meas tran t_outf when v(out)=$&half fall=1
meas tran t_open when v(pre_n)=$&half fall=1
meas tran t_outr2 when v(out)=$&half rise=2
meas tran vout_closed max v(out) from=3.6u to=4.9u
meas tran i_lo avg i(vdut) from=4u to=4.9u
meas tran i_hi avg i(vdut) from=7.5u to=8.4u
let rise_ns = (t_outr - t_inr)*1e9
let fall_ns = (t_outf - t_inf)*1e9
let open_ns = (t_outr2 - t_open)*1e9
let closed_pct = vout_closed/vddc*100
let vdd_na_lo = -i_lo*1e9
let vdd_na_hi = -i_hi*1e9
print rise_ns fall_ns open_ns closed_pct vdd_na_lo vdd_na_hi
.endc
.end
