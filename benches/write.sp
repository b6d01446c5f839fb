write: far cell of a full row written through the row driver, the dummy row and the write driver
.include $ROOT/cells/bitcell.spice
.include $ROOT/cells/wldrv.spice
.include $ROOT/cells/dummyrow.spice
.include $ROOT/cells/replica.spice
.include $ROOT/cells/wdrv.spice
.include $ROOT/cells/rvdd.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* drivers of our own on VDD, as the timing block's and the input latches' last stages
.subckt benchinv A Y VDD VSS wp=0.42 wn=0.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
.ends benchinv

.param bg=0
.csparam vddc={vdd}
.csparam vdddc={vddd}
VVDD vdd 0 {vdd}
VVDDD vddd 0 {vddd}

* RVDD awake: RVDD_N low from a kit buffer on VDDD
XBRN 0 0 0 vddd vddd rvdd_n sky130_fd_sc_hd__buf_2
XRV rvdd_n rvdd vdd 0 rvdd

* CLK-like sequence, one access every 4 us from 0.5 us: PRE_N rises at the access, WLENW 80 ns
* later for 2 us, PRE_N falls 0.5 us after WLENW, D moves in the precharge phase.
* Access 0 writes 0 (initial state), access 1 writes 1 over 0, access 2 writes 0 over 1.
* Each source drives an inverter, so the PWL levels are the complements.
VPRE s_pre 0 PWL(0 {vdd} 0.5u {vdd} 0.501u 0 3.08u 0 3.081u {vdd} 4.5u {vdd} 4.501u 0 7.08u 0 7.081u {vdd} 8.5u {vdd} 8.501u 0 11.08u 0 11.081u {vdd})
VWL s_wl 0 PWL(0 {vdd} 0.58u {vdd} 0.581u 0 2.58u 0 2.581u {vdd} 4.58u {vdd} 4.581u 0 6.58u 0 6.581u {vdd} 8.58u {vdd} 8.581u 0 10.58u 0 10.581u {vdd})
VD s_d 0 PWL(0 {vdd} 3.5u {vdd} 3.501u 0 7.5u 0 7.501u {vdd})
VWE s_we 0 0
VSEL s_sel 0 0
XIPRE s_pre pre_n vdd 0 benchinv wp=2 wn=2
* WLENW carries 17 row drivers and 16 write drivers' stacks
XIWL s_wl wlenw vdd 0 benchinv wp=4 wn=4
XID s_d d vdd 0 benchinv wp=1 wn=1
XIWE s_we we vdd 0 benchinv wp=1 wn=1
XISEL s_sel sel vdd 0 benchinv

* the selected row and the 15 idle row drivers on WLENW; read wordlines held off
XWL sel 0 wlenw rwl wwlb rvdd vdd vddd 0 wldrv
XWI0 0 0 wlenw rwli0 wwlbi0 rvdd vdd vddd 0 wldrv
XWI1 0 0 wlenw rwli1 wwlbi1 rvdd vdd vddd 0 wldrv
XWI2 0 0 wlenw rwli2 wwlbi2 rvdd vdd vddd 0 wldrv
XWI3 0 0 wlenw rwli3 wwlbi3 rvdd vdd vddd 0 wldrv
XWI4 0 0 wlenw rwli4 wwlbi4 rvdd vdd vddd 0 wldrv
XWI5 0 0 wlenw rwli5 wwlbi5 rvdd vdd vddd 0 wldrv
XWI6 0 0 wlenw rwli6 wwlbi6 rvdd vdd vddd 0 wldrv
XWI7 0 0 wlenw rwli7 wwlbi7 rvdd vdd vddd 0 wldrv
XWI8 0 0 wlenw rwli8 wwlbi8 rvdd vdd vddd 0 wldrv
XWI9 0 0 wlenw rwli9 wwlbi9 rvdd vdd vddd 0 wldrv
XWI10 0 0 wlenw rwli10 wwlbi10 rvdd vdd vddd 0 wldrv
XWI11 0 0 wlenw rwli11 wwlbi11 rvdd vdd vddd 0 wldrv
XWI12 0 0 wlenw rwli12 wwlbi12 rvdd vdd vddd 0 wldrv
XWI13 0 0 wlenw rwli13 wwlbi13 rvdd vdd vddd 0 wldrv
XWI14 0 0 wlenw rwli14 wwlbi14 rvdd vdd vddd 0 wldrv

* dummy row, the trim replica on its read wordline and the timing replicas on RWLD beside the
* write drivers' hold devices
XDR 0 wlenw rwld drwl rvdd vdd vddd 0 dummyrow
XRPT drwl pre_n 0 vdd 0 0 rvdd vgnd vdd 0 replica scale=2
XRPS0 rwld pre_n 0 0 vdd 0 rvdd tbl vdd 0 replica scale=1 pitches=84
XRPS1 rwld pre_n 0 0 vdd 0 rvdd tbl vdd 0 replica scale=1 pitches=84
XRPS2 rwld pre_n 0 0 vdd 0 rvdd tbl vdd 0 replica scale=1 pitches=84
XRPS3 rwld pre_n 0 0 vdd 0 rvdd tbl vdd 0 replica scale=1 pitches=84
XCVG vgnd 0 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5

* Wire on the drawn column (Extracted wiring, layout notes, read stack 2/0.8): 2.3 fF of RWL and
* 2.2 fF of WWLB a column on each row, 12.5 and 9.9 fF on a column's WBL and WBLB.
CwR rwl 0 {cwire*2.3f*16}
CwW wwlb 0 {cwire*2.2f*16}
CwRI0 rwli0 0 {cwire*2.3f*16}
CwWI0 wwlbi0 0 {cwire*2.2f*16}
CwRI1 rwli1 0 {cwire*2.3f*16}
CwWI1 wwlbi1 0 {cwire*2.2f*16}
CwRI2 rwli2 0 {cwire*2.3f*16}
CwWI2 wwlbi2 0 {cwire*2.2f*16}
CwRI3 rwli3 0 {cwire*2.3f*16}
CwWI3 wwlbi3 0 {cwire*2.2f*16}
CwRI4 rwli4 0 {cwire*2.3f*16}
CwWI4 wwlbi4 0 {cwire*2.2f*16}
CwRI5 rwli5 0 {cwire*2.3f*16}
CwWI5 wwlbi5 0 {cwire*2.2f*16}
CwRI6 rwli6 0 {cwire*2.3f*16}
CwWI6 wwlbi6 0 {cwire*2.2f*16}
CwRI7 rwli7 0 {cwire*2.3f*16}
CwWI7 wwlbi7 0 {cwire*2.2f*16}
CwRI8 rwli8 0 {cwire*2.3f*16}
CwWI8 wwlbi8 0 {cwire*2.2f*16}
CwRI9 rwli9 0 {cwire*2.3f*16}
CwWI9 wwlbi9 0 {cwire*2.2f*16}
CwRI10 rwli10 0 {cwire*2.3f*16}
CwWI10 wwlbi10 0 {cwire*2.2f*16}
CwRI11 rwli11 0 {cwire*2.3f*16}
CwWI11 wwlbi11 0 {cwire*2.2f*16}
CwRI12 rwli12 0 {cwire*2.3f*16}
CwWI12 wwlbi12 0 {cwire*2.2f*16}
CwRI13 rwli13 0 {cwire*2.3f*16}
CwWI13 wwlbi13 0 {cwire*2.2f*16}
CwRI14 rwli14 0 {cwire*2.3f*16}
CwWI14 wwlbi14 0 {cwire*2.2f*16}

* column under test: write driver, the cell at the far end of the row and of the write bitlines,
* and the column's other 15 cells on the idle rows, holding the opposite data
XWD d we wlenw rwld pre_n wbl wblb vdd 0 wdrv
CwW0 wbl 0 {cwire*12.5f}
CwWB0 wblb 0 {cwire*9.9f}
XDUT wwlb rwl wbl wblb rvdd rvdd vdd 0 bitcell
XK0 wwlbi0 rwli0 wbl wblb rvdd rvdd vdd 0 bitcell
XK1 wwlbi1 rwli1 wbl wblb rvdd rvdd vdd 0 bitcell
XK2 wwlbi2 rwli2 wbl wblb rvdd rvdd vdd 0 bitcell
XK3 wwlbi3 rwli3 wbl wblb rvdd rvdd vdd 0 bitcell
XK4 wwlbi4 rwli4 wbl wblb rvdd rvdd vdd 0 bitcell
XK5 wwlbi5 rwli5 wbl wblb rvdd rvdd vdd 0 bitcell
XK6 wwlbi6 rwli6 wbl wblb rvdd rvdd vdd 0 bitcell
XK7 wwlbi7 rwli7 wbl wblb rvdd rvdd vdd 0 bitcell
XK8 wwlbi8 rwli8 wbl wblb rvdd rvdd vdd 0 bitcell
XK9 wwlbi9 rwli9 wbl wblb rvdd rvdd vdd 0 bitcell
XK10 wwlbi10 rwli10 wbl wblb rvdd rvdd vdd 0 bitcell
XK11 wwlbi11 rwli11 wbl wblb rvdd rvdd vdd 0 bitcell
XK12 wwlbi12 rwli12 wbl wblb rvdd rvdd vdd 0 bitcell
XK13 wwlbi13 rwli13 wbl wblb rvdd rvdd vdd 0 bitcell
XK14 wwlbi14 rwli14 wbl wblb rvdd rvdd vdd 0 bitcell

* the row's other 15 columns, each with its write driver and bitline wire
XWD0 d we wlenw rwld pre_n wbl0 wblb0 vdd 0 wdrv
Cw0 wbl0 0 {cwire*12.5f}
CwB0 wblb0 0 {cwire*9.9f}
XR0 wwlb rwl wbl0 wblb0 rvdd rvdd vdd 0 bitcell
XWD1 d we wlenw rwld pre_n wbl1 wblb1 vdd 0 wdrv
Cw1 wbl1 0 {cwire*12.5f}
CwB1 wblb1 0 {cwire*9.9f}
XR1 wwlb rwl wbl1 wblb1 rvdd rvdd vdd 0 bitcell
XWD2 d we wlenw rwld pre_n wbl2 wblb2 vdd 0 wdrv
Cw2 wbl2 0 {cwire*12.5f}
CwB2 wblb2 0 {cwire*9.9f}
XR2 wwlb rwl wbl2 wblb2 rvdd rvdd vdd 0 bitcell
XWD3 d we wlenw rwld pre_n wbl3 wblb3 vdd 0 wdrv
Cw3 wbl3 0 {cwire*12.5f}
CwB3 wblb3 0 {cwire*9.9f}
XR3 wwlb rwl wbl3 wblb3 rvdd rvdd vdd 0 bitcell
XWD4 d we wlenw rwld pre_n wbl4 wblb4 vdd 0 wdrv
Cw4 wbl4 0 {cwire*12.5f}
CwB4 wblb4 0 {cwire*9.9f}
XR4 wwlb rwl wbl4 wblb4 rvdd rvdd vdd 0 bitcell
XWD5 d we wlenw rwld pre_n wbl5 wblb5 vdd 0 wdrv
Cw5 wbl5 0 {cwire*12.5f}
CwB5 wblb5 0 {cwire*9.9f}
XR5 wwlb rwl wbl5 wblb5 rvdd rvdd vdd 0 bitcell
XWD6 d we wlenw rwld pre_n wbl6 wblb6 vdd 0 wdrv
Cw6 wbl6 0 {cwire*12.5f}
CwB6 wblb6 0 {cwire*9.9f}
XR6 wwlb rwl wbl6 wblb6 rvdd rvdd vdd 0 bitcell
XWD7 d we wlenw rwld pre_n wbl7 wblb7 vdd 0 wdrv
Cw7 wbl7 0 {cwire*12.5f}
CwB7 wblb7 0 {cwire*9.9f}
XR7 wwlb rwl wbl7 wblb7 rvdd rvdd vdd 0 bitcell
XWD8 d we wlenw rwld pre_n wbl8 wblb8 vdd 0 wdrv
Cw8 wbl8 0 {cwire*12.5f}
CwB8 wblb8 0 {cwire*9.9f}
XR8 wwlb rwl wbl8 wblb8 rvdd rvdd vdd 0 bitcell
XWD9 d we wlenw rwld pre_n wbl9 wblb9 vdd 0 wdrv
Cw9 wbl9 0 {cwire*12.5f}
CwB9 wblb9 0 {cwire*9.9f}
XR9 wwlb rwl wbl9 wblb9 rvdd rvdd vdd 0 bitcell
XWD10 d we wlenw rwld pre_n wbl10 wblb10 vdd 0 wdrv
Cw10 wbl10 0 {cwire*12.5f}
CwB10 wblb10 0 {cwire*9.9f}
XR10 wwlb rwl wbl10 wblb10 rvdd rvdd vdd 0 bitcell
XWD11 d we wlenw rwld pre_n wbl11 wblb11 vdd 0 wdrv
Cw11 wbl11 0 {cwire*12.5f}
CwB11 wblb11 0 {cwire*9.9f}
XR11 wwlb rwl wbl11 wblb11 rvdd rvdd vdd 0 bitcell
XWD12 d we wlenw rwld pre_n wbl12 wblb12 vdd 0 wdrv
Cw12 wbl12 0 {cwire*12.5f}
CwB12 wblb12 0 {cwire*9.9f}
XR12 wwlb rwl wbl12 wblb12 rvdd rvdd vdd 0 bitcell
XWD13 d we wlenw rwld pre_n wbl13 wblb13 vdd 0 wdrv
Cw13 wbl13 0 {cwire*12.5f}
CwB13 wblb13 0 {cwire*9.9f}
XR13 wwlb rwl wbl13 wblb13 rvdd rvdd vdd 0 bitcell
XWD14 d we wlenw rwld pre_n wbl14 wblb14 vdd 0 wdrv
Cw14 wbl14 0 {cwire*12.5f}
CwB14 wblb14 0 {cwire*9.9f}
XR14 wwlb rwl wbl14 wblb14 rvdd rvdd vdd 0 bitcell

* start: the cell under test and its row at 0, the column's others at bg
.ic v(xdut.q)=0 v(xdut.qb)={vdd}
.ic v(xr0.q)=0 v(xr0.qb)={vdd}
.ic v(xr1.q)=0 v(xr1.qb)={vdd}
.ic v(xr2.q)=0 v(xr2.qb)={vdd}
.ic v(xr3.q)=0 v(xr3.qb)={vdd}
.ic v(xr4.q)=0 v(xr4.qb)={vdd}
.ic v(xr5.q)=0 v(xr5.qb)={vdd}
.ic v(xr6.q)=0 v(xr6.qb)={vdd}
.ic v(xr7.q)=0 v(xr7.qb)={vdd}
.ic v(xr8.q)=0 v(xr8.qb)={vdd}
.ic v(xr9.q)=0 v(xr9.qb)={vdd}
.ic v(xr10.q)=0 v(xr10.qb)={vdd}
.ic v(xr11.q)=0 v(xr11.qb)={vdd}
.ic v(xr12.q)=0 v(xr12.qb)={vdd}
.ic v(xr13.q)=0 v(xr13.qb)={vdd}
.ic v(xr14.q)=0 v(xr14.qb)={vdd}
.ic v(xk0.q)={bg*vdd} v(xk0.qb)={(1-bg)*vdd}
.ic v(xk1.q)={bg*vdd} v(xk1.qb)={(1-bg)*vdd}
.ic v(xk2.q)={bg*vdd} v(xk2.qb)={(1-bg)*vdd}
.ic v(xk3.q)={bg*vdd} v(xk3.qb)={(1-bg)*vdd}
.ic v(xk4.q)={bg*vdd} v(xk4.qb)={(1-bg)*vdd}
.ic v(xk5.q)={bg*vdd} v(xk5.qb)={(1-bg)*vdd}
.ic v(xk6.q)={bg*vdd} v(xk6.qb)={(1-bg)*vdd}
.ic v(xk7.q)={bg*vdd} v(xk7.qb)={(1-bg)*vdd}
.ic v(xk8.q)={bg*vdd} v(xk8.qb)={(1-bg)*vdd}
.ic v(xk9.q)={bg*vdd} v(xk9.qb)={(1-bg)*vdd}
.ic v(xk10.q)={bg*vdd} v(xk10.qb)={(1-bg)*vdd}
.ic v(xk11.q)={bg*vdd} v(xk11.qb)={(1-bg)*vdd}
.ic v(xk12.q)={bg*vdd} v(xk12.qb)={(1-bg)*vdd}
.ic v(xk13.q)={bg*vdd} v(xk13.qb)={(1-bg)*vdd}
.ic v(xk14.q)={bg*vdd} v(xk14.qb)={(1-bg)*vdd}
.save v(wlenw) v(wwlb) v(xdut.q) v(xdut.qb) v(rwld) v(wbl) v(wblb) v(pre_n)

.control
let lo = 0.1*vddc
let hi = 0.9*vddc
let half = 0.5*vddc
let halfd = 0.5*vdddc
* bg = 0: the others hold 0, opposite to the 1 written over 0
tran 1n 11.5u
let dq = v(xdut.q) - v(xdut.qb)
meas tran a_wlen1 when v(wlenw)=$&half rise=1 td=4.5u
meas tran a_wwl1 when v(wwlb)=$&halfd fall=1 td=4.5u
meas tran a_wwlr1 when v(wwlb)=$&halfd rise=1 td=4.5u
meas tran a_flip1 when dq=0 rise=1 td=4.5u
meas tran a_q1 when v(xdut.q)=$&hi rise=1 td=4.5u
meas tran a_qb1 when v(xdut.qb)=$&lo fall=1 td=4.5u
meas tran a_s1 min v(wbl) from=$&a_wwl1 to=$&a_wwlr1
meas tran a_wlen0 when v(wlenw)=$&half rise=1 td=8.5u
meas tran a_wwl0 when v(wwlb)=$&halfd fall=1 td=8.5u
meas tran a_wwlr0 when v(wwlb)=$&halfd rise=1 td=8.5u
meas tran a_flip0 when dq=0 fall=1 td=8.5u
meas tran a_q0 when v(xdut.q)=$&lo fall=1 td=8.5u
meas tran a_qb0 when v(xdut.qb)=$&hi rise=1 td=8.5u
meas tran a_s0 min v(wblb) from=$&a_wwl0 to=$&a_wwlr0
* bg = 1, in the second plot: the others hold 1, opposite to the 0 written over 1
alterparam bg=1
reset
tran 1n 11.5u
let dq = v(xdut.q) - v(xdut.qb)
meas tran b_wlen1 when v(wlenw)=$&half rise=1 td=4.5u
meas tran b_wwl1 when v(wwlb)=$&halfd fall=1 td=4.5u
meas tran b_wwlr1 when v(wwlb)=$&halfd rise=1 td=4.5u
meas tran b_flip1 when dq=0 rise=1 td=4.5u
meas tran b_q1 when v(xdut.q)=$&hi rise=1 td=4.5u
meas tran b_qb1 when v(xdut.qb)=$&lo fall=1 td=4.5u
meas tran b_s1 min v(wbl) from=$&b_wwl1 to=$&b_wwlr1
meas tran b_wlen0 when v(wlenw)=$&half rise=1 td=8.5u
meas tran b_wwl0 when v(wwlb)=$&halfd fall=1 td=8.5u
meas tran b_wwlr0 when v(wwlb)=$&halfd rise=1 td=8.5u
meas tran b_flip0 when dq=0 fall=1 td=8.5u
meas tran b_q0 when v(xdut.q)=$&lo fall=1 td=8.5u
meas tran b_qb0 when v(xdut.qb)=$&hi rise=1 td=8.5u
meas tran b_s0 min v(wblb) from=$&b_wwl0 to=$&b_wwlr0
* the later of the flip and both nodes settled; ngspice's max() takes one vector, so
* max(x, y) is written (x + y + abs(x - y))/2
let a1t = (tran1.a_flip1 + tran1.a_q1 + abs(tran1.a_flip1 - tran1.a_q1))/2
let a1 = ((a1t + tran1.a_qb1 + abs(a1t - tran1.a_qb1))/2 - tran1.a_wwl1)*1e9
let a0t = (tran1.a_flip0 + tran1.a_q0 + abs(tran1.a_flip0 - tran1.a_q0))/2
let a0 = ((a0t + tran1.a_qb0 + abs(a0t - tran1.a_qb0))/2 - tran1.a_wwl0)*1e9
let b1t = (b_flip1 + b_q1 + abs(b_flip1 - b_q1))/2
let b1 = ((b1t + b_qb1 + abs(b1t - b_qb1))/2 - b_wwl1)*1e9
let b0t = (b_flip0 + b_q0 + abs(b_flip0 - b_q0))/2
let b0 = ((b0t + b_qb0 + abs(b0t - b_qb0))/2 - b_wwl0)*1e9
let write1_ns = (a1 + b1 + abs(a1 - b1))/2
let write0_ns = (a0 + b0 + abs(a0 - b0))/2
let write_ns = (write1_ns + write0_ns + abs(write1_ns - write0_ns))/2
let fa1 = (tran1.a_flip1 - tran1.a_wwl1)*1e9
let fa0 = (tran1.a_flip0 - tran1.a_wwl0)*1e9
let fb1 = (b_flip1 - b_wwl1)*1e9
let fb0 = (b_flip0 - b_wwl0)*1e9
let fa = (fa1 + fa0 + abs(fa1 - fa0))/2
let fb = (fb1 + fb0 + abs(fb1 - fb0))/2
let flip_ns = (fa + fb + abs(fa - fb))/2
let wa1 = (tran1.a_wwl1 - tran1.a_wlen1)*1e9
let wa0 = (tran1.a_wwl0 - tran1.a_wlen0)*1e9
let wb1 = (b_wwl1 - b_wlen1)*1e9
let wb0 = (b_wwl0 - b_wlen0)*1e9
let wa = (wa1 + wa0 + abs(wa1 - wa0))/2
let wb = (wb1 + wb0 + abs(wb1 - wb0))/2
let wwl_ns = (wa + wb + abs(wa - wb))/2
* the high write bitline's dip while WWLB is low: WBL in a write of 1, WBLB in a write of 0
let sa = (tran1.a_s1 + tran1.a_s0 - abs(tran1.a_s1 - tran1.a_s0))/2
let sb = (b_s1 + b_s0 - abs(b_s1 - b_s0))/2
let smin = (sa + sb - abs(sa - sb))/2
let wbl_sag_pct = (vddc - smin)/vddc*100
print write_ns flip_ns wwl_ns wbl_sag_pct write1_ns write0_ns
.endc
.end
