unit_lvlup: level shifter delay and supply current
.include $ROOT/cells/lvlup.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* drive inverter, as a read buffer's last stage
.subckt benchinv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
.ends benchinv

.csparam vddc={vdd}
.csparam vdddc={vddd}
VVDD vdd 0 {vdd}
VVDDD vddd 0 {vddd}

* IN rises at 1 us and falls at 4 us
VS s 0 PWL(0 {vdd} 1u {vdd} 1.01u 0 4u 0 4.01u {vdd})
VSB sb 0 PWL(0 0 1u 0 1.01u {vdd} 4u {vdd} 4.01u 0)
XI1 s in vdd 0 benchinv
XI2 sb inb vdd 0 benchinv
XDUT in inb out vdd vddd 0 lvlup
* next stage: one kit buffer on VDDD, and what it drives
XL out 0 0 vddd vddd q sky130_fd_sc_hd__buf_2
CL q 0 {cwire*0.2f*50}

.control
tran 1n 7u
let half = vddc/2
let halfd = vdddc/2
meas tran t_inr when v(in)=$&half rise=1
meas tran t_outr when v(out)=$&halfd rise=1
meas tran t_inf when v(in)=$&half fall=1
meas tran t_outf when v(out)=$&halfd fall=1
meas tran t_inbf when v(inb)=$&half fall=1
meas tran t_inbr when v(inb)=$&half rise=1
meas tran i_vddd_hi avg i(vvddd) from=3.5u to=3.95u
meas tran i_vddd_lo avg i(vvddd) from=6.3u to=6.95u
meas tran v_out_hi avg v(out) from=3.5u to=3.95u
meas tran v_out_lo avg v(out) from=6.3u to=6.95u
* from the first of IN and INB to cross
let rise_ns = (t_outr - min(t_inr, t_inbf))*1e9
let fall_ns = (t_outf - min(t_inf, t_inbr))*1e9
let vddd_na_hi = -i_vddd_hi*1e9
let vddd_na_lo = -i_vddd_lo*1e9
let out_hi_pct = v_out_hi/vdddc*100
let out_lo_pct = v_out_lo/vdddc*100
print rise_ns fall_ns vddd_na_hi vddd_na_lo out_hi_pct out_lo_pct
.endc
.end
