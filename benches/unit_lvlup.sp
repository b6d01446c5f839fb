unit_lvlup: level shifter delay, energy per flip and static supply current
.include $ROOT/cells/lvlup.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* the read buffer's slave in its transparent phase (cells/readbuf.spice): QB (INB here) is its
* node, a clocked inverter of the master's m1 with ck high, and Q (IN) is QB inverted; the
* feedback inverter is off in this phase and left out
.subckt rbslave M1 INB IN VDD VSS
XSA1 INB VSS sa VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.063 ad=0.1218 ps=0.3 pd=1.42
XSA2 sa M1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.063 ps=1.42 pd=0.3
XSA3 INB VDD sb VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.063 ad=0.1218 ps=0.3 pd=1.42
XSA4 sb M1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.063 ps=1.42 pd=0.3
XSIN IN INB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSIP IN INB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends rbslave

.csparam vddc={vdd}
.csparam vdddc={vddd}
* the shifter on its own VDDD source, as in the macro, so its share is taken apart from the load's
VVDD vdd 0 {vdd}
VVDDQ vdddq 0 {vddd}
VVDDD vddd 0 {vddd}

* m1 rises at 1 us (INB falls, then IN rises) and falls at 4 us (INB rises, then IN falls),
* 10 ns edges
VS m1 0 PWL(0 0 1u 0 1.01u {vdd} 4u {vdd} 4.01u 0)
XSL m1 inb in vdd 0 rbslave
* Q and QB wiring from the read buffer, about 20 um each
Cin in 0 {cwire*0.2f*20}
Cinb inb 0 {cwire*0.2f*20}
XDUT in inb out vdd vdddq 0 lvlup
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
* settled states, 2.5 us after each edge
meas tran i_vddd_hi avg i(vvddq) from=3.5u to=3.95u
meas tran i_vddd_lo avg i(vvddq) from=6.3u to=6.95u
meas tran i_vdd_hi avg i(vvdd) from=3.5u to=3.95u
meas tran i_vdd_lo avg i(vvdd) from=6.3u to=6.95u
meas tran v_out_hi avg v(out) from=3.5u to=3.95u
meas tran v_out_lo avg v(out) from=6.3u to=6.95u
* charge of each flip, from 50 ns before the edge to 1 us after it
meas tran q_vddd_r integ i(vvddq) from=0.95u to=2u
meas tran q_vddd_f integ i(vvddq) from=3.95u to=5u
meas tran q_vdd_r integ i(vvdd) from=0.95u to=2u
meas tran q_vdd_f integ i(vvdd) from=3.95u to=5u
* from the first of IN and INB to cross
let rise_ns = (t_outr - min(t_inr, t_inbf))*1e9
let fall_ns = (t_outf - min(t_inf, t_inbr))*1e9
let vddd_na_hi = -i_vddd_hi*1e9
let vddd_na_lo = -i_vddd_lo*1e9
let vdd_na_hi = -i_vdd_hi*1e9
let vdd_na_lo = -i_vdd_lo*1e9
let out_hi_pct = v_out_hi/vdddc*100
let out_lo_pct = v_out_lo/vdddc*100
* energy a flip in fJ: the shifter's VDDD, and VDD (the read buffer's slave and the
* shifter's input gates)
let e_rise_fj = -q_vddd_r*vdddc*1e15
let e_fall_fj = -q_vddd_f*vdddc*1e15
let e_vdd_rise_fj = -q_vdd_r*vddc*1e15
let e_vdd_fall_fj = -q_vdd_f*vddc*1e15
print rise_ns fall_ns e_rise_fj e_fall_fj e_vdd_rise_fj e_vdd_fall_fj
print vddd_na_hi vddd_na_lo vdd_na_hi vdd_na_lo out_hi_pct out_lo_pct
.endc
.end
