unit_wdrv: write driver on a column of 16 cells: line fall, return after RWLD, standby current
.include $ROOT/cells/bitcell.spice
.include $ROOT/cells/wdrv.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* drivers of our own on VDD
.subckt benchinv A Y VDD VSS wp=0.42 wn=0.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
.ends benchinv

.csparam vddc={vdd}
VVDD vdd 0 {vdd}
VDUT vdut 0 {vdd}

* access at 1 us with D = 0 (WBL pulled), at 5 us with D = 1 (WBLB pulled); WLENW for 2 us and
* RWLD from 80 ns after it to 150 ns after its fall; PRE_N falls 0.5 us after WLENW
VPRE s_pre 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 3.58u 0 3.581u {vdd} 5u {vdd} 5.001u 0 7.58u 0 7.581u {vdd})
VWL s_wl 0 PWL(0 {vdd} 1.08u {vdd} 1.081u 0 3.08u 0 3.081u {vdd} 5.08u {vdd} 5.081u 0 7.08u 0 7.081u {vdd})
VRD s_rd 0 PWL(0 {vdd} 1.16u {vdd} 1.161u 0 3.23u 0 3.231u {vdd} 5.16u {vdd} 5.161u 0 7.23u 0 7.231u {vdd})
VD s_d 0 PWL(0 {vdd} 4u {vdd} 4.001u 0)
VWE s_we 0 PWL(0 0 8u 0 8.001u {vdd})
XIPRE s_pre pre_n vdd 0 benchinv wp=2 wn=2
XIWL s_wl wlenw vdd 0 benchinv wp=2 wn=2
XIRD s_rd rwld vdd 0 benchinv wp=2 wn=2
XID s_d d vdd 0 benchinv wp=1 wn=1
XIWE s_we we vdd 0 benchinv wp=1 wn=1

XDUT d we wlenw rwld pre_n wbl wblb vdut 0 wdrv
* the column: 16 cells with their write wordlines low, and 16 pitches of 2 um of wire
CwW wbl 0 {cwire*0.2f*32}
CwWB wblb 0 {cwire*0.2f*32}
XK0 0 0 wbl wblb vdd vdd vdd 0 bitcell
XK1 0 0 wbl wblb vdd vdd vdd 0 bitcell
XK2 0 0 wbl wblb vdd vdd vdd 0 bitcell
XK3 0 0 wbl wblb vdd vdd vdd 0 bitcell
XK4 0 0 wbl wblb vdd vdd vdd 0 bitcell
XK5 0 0 wbl wblb vdd vdd vdd 0 bitcell
XK6 0 0 wbl wblb vdd vdd vdd 0 bitcell
XK7 0 0 wbl wblb vdd vdd vdd 0 bitcell
XK8 0 0 wbl wblb vdd vdd vdd 0 bitcell
XK9 0 0 wbl wblb vdd vdd vdd 0 bitcell
XK10 0 0 wbl wblb vdd vdd vdd 0 bitcell
XK11 0 0 wbl wblb vdd vdd vdd 0 bitcell
XK12 0 0 wbl wblb vdd vdd vdd 0 bitcell
XK13 0 0 wbl wblb vdd vdd vdd 0 bitcell
XK14 0 0 wbl wblb vdd vdd vdd 0 bitcell
XK15 0 0 wbl wblb vdd vdd vdd 0 bitcell

.ic v(xk0.q)={vdd} v(xk0.qb)=0
.save v(wlenw) v(rwld) v(pre_n) v(wbl) v(wblb) i(vdut)

.control
tran 1n 10u
let half = 0.5*vddc
let lo = 0.1*vddc
let hi = 0.9*vddc
meas tran t_w0 when v(wlenw)=$&half rise=1
meas tran t_bl0 when v(wbl)=$&lo fall=1
meas tran t_w1 when v(wlenw)=$&half rise=2
meas tran t_blb1 when v(wblb)=$&lo fall=1
meas tran t_p0 when v(rwld)=$&half fall=1
meas tran t_rbl0 when v(wbl)=$&hi rise=1
meas tran t_p1 when v(rwld)=$&half fall=2
meas tran t_rblb1 when v(wblb)=$&hi rise=1
meas tran v_hi0 min v(wblb) from=1.2u to=3u
meas tran v_hi1 min v(wbl) from=5.2u to=7u
meas tran v_sb0 min v(wbl) from=9u to=10u
meas tran v_sb1 min v(wblb) from=9u to=10u
meas tran i_sb avg i(vdut) from=9u to=10u
let fall0_ns = (t_bl0 - t_w0)*1e9
let fall1_ns = (t_blb1 - t_w1)*1e9
let return0_ns = (t_rbl0 - t_p0)*1e9
let return1_ns = (t_rblb1 - t_p1)*1e9
let high_min_pct = (v_hi0 + v_hi1 - abs(v_hi0 - v_hi1))/2/vddc*100
let standby_min_pct = (v_sb0 + v_sb1 - abs(v_sb0 - v_sb1))/2/vddc*100
let standby_na = -i_sb*1e9
print fall0_ns fall1_ns return0_ns return1_ns high_min_pct standby_min_pct standby_na
.endc
.end
