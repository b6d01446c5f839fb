colread: the drawn column alone, its far cell discharging the bitline with the 48 off ports
.include $ROOT/cells/wldrv.spice
.include $ROOT/cells/offcells.spice
.include $ROOT/cells/rvdd.spice
.include $ROOT/cells/lvlup.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* drivers of our own on VDD, as the timing block's last stages
.subckt benchinv A Y VDD VSS wp=0.42 wn=0.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
.ends benchinv

.csparam vddc={vdd}
VVDD vdd 0 {vdd}
VVDDD vddd 0 {vddd}

* RVDD awake
XBRN 0 0 0 vddd vddd rvdd_n sky130_fd_sc_hd__buf_2
XRV rvdd_n rvdd vdd 0 rvdd

* precharge until 1 us, then the far row's read wordline from 1.1 us; VGND and PARK held low
* Each source drives an inverter, so the PWL levels are the complements.
VPRE s_pre 0 PWL(0 {vdd} 1u {vdd} 1.002u 0)
VWL s_wl 0 PWL(0 {vdd} 1.1u {vdd} 1.102u 0)
XIPRE s_pre pre_n vdd 0 benchinv wp=2 wn=2
XIWL s_wl wlenr vdd 0 benchinv wp=2 wn=2
XISEL 0 sel vdd 0 benchinv
XIVG vdd vgnd vdd 0 benchinv wn=2
XIPK vdd park vdd 0 benchinv
XISN vdd sense vdd 0 benchinv
XWL sel wlenr 0 rwl15 wwlb15 rvdd vdd vddd 0 wldrv

* the column: row 15, farthest from the read buffer, reads a 1; the others hold 0
XCOL 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl15 vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd wwlb15
+ vdd vdd rbl pre_n park vgnd sense q qb rvdd vdd 0 column
XOFF rbl rvdd 0 vdd 0 offcells
XL q qb out vdd vddd 0 lvlup
XB out 0 0 vddd vddd uq sky130_fd_sc_hd__buf_2

.ic v(xcol.xc15_q)={vdd} v(xcol.xc15_qb)=0
.ic v(xcol.xc0_q)=0 v(xcol.xc0_qb)={vdd} v(xcol.xc1_q)=0 v(xcol.xc1_qb)={vdd}
.ic v(xcol.xc2_q)=0 v(xcol.xc2_qb)={vdd} v(xcol.xc3_q)=0 v(xcol.xc3_qb)={vdd}
.ic v(xcol.xc4_q)=0 v(xcol.xc4_qb)={vdd} v(xcol.xc5_q)=0 v(xcol.xc5_qb)={vdd}
.ic v(xcol.xc6_q)=0 v(xcol.xc6_qb)={vdd} v(xcol.xc7_q)=0 v(xcol.xc7_qb)={vdd}
.ic v(xcol.xc8_q)=0 v(xcol.xc8_qb)={vdd} v(xcol.xc9_q)=0 v(xcol.xc9_qb)={vdd}
.ic v(xcol.xc10_q)=0 v(xcol.xc10_qb)={vdd} v(xcol.xc11_q)=0 v(xcol.xc11_qb)={vdd}
.ic v(xcol.xc12_q)=0 v(xcol.xc12_qb)={vdd} v(xcol.xc13_q)=0 v(xcol.xc13_qb)={vdd}
.ic v(xcol.xc14_q)=0 v(xcol.xc14_qb)={vdd}

.control
save rwl15 rbl pre_n
tran 1n 3u 0 5n
let half = vddc/2
meas tran t_wl when v(rwl15)=$&half rise=1 td=1u
meas tran t_bl when v(rbl)=$&half fall=1 td=1u
meas tran v_pre find v(rbl) at=1.09u
let discharge_ns = (t_bl - t_wl)*1e9
let precharged_pct = 100*v_pre/vddc
print discharge_ns precharged_pct
.endc
.end
