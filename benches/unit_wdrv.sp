unit_wdrv: write driver on a column of 16 cells: data settle, line fall, return after RWLD, standby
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
VVDDD vddd 0 {vddd}
VDUT vdut 0 {vdd}

* access at 1 us with D = 0 (WBL pulled), at 5 us with D = 1 (WBLB pulled); WLENW for 2 us and
* RWLD from 80 ns after it to 150 ns after its fall; PRE_N falls 0.5 us after WLENW; D moves at
* 4 us, in the precharge phase. Standby from 8.5 us (PRE_N high, WE low), with D = 1, then D = 0
* from 9.2 us
VPRE s_pre 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 3.58u 0 3.581u {vdd} 5u {vdd} 5.001u 0 7.58u 0 7.581u {vdd} 8.5u {vdd} 8.501u 0)
VWL s_wl 0 PWL(0 {vdd} 1.08u {vdd} 1.081u 0 3.08u 0 3.081u {vdd} 5.08u {vdd} 5.081u 0 7.08u 0 7.081u {vdd})
VRD s_rd 0 PWL(0 {vdd} 1.16u {vdd} 1.161u 0 3.23u 0 3.231u {vdd} 5.16u {vdd} 5.161u 0 7.23u 0 7.231u {vdd})
VD s_d 0 PWL(0 {vdd} 4u {vdd} 4.001u 0 9.2u 0 9.201u {vdd})
VWE s_we 0 PWL(0 0 8.5u 0 8.501u {vdd})
XIPRE s_pre pre_n vdd 0 benchinv wp=2 wn=2
XIWL s_wl wlenw vdd 0 benchinv wp=2 wn=2
XIRD s_rd rwld vdd 0 benchinv wp=2 wn=2
XID s_d d vdd 0 benchinv wp=1 wn=1
XIWE s_we we vdd 0 benchinv wp=1 wn=1

XDUT d we wlenw rwld pre_n wbl wblb vdut 0 wdrv
* the column: 16 cells with WWLB idle at VDDD, and the drawn column's write bitlines, 12.5 and
* 9.9 fF (Extracted wiring, layout notes, read stack 2/0.8)
CwW wbl 0 {cwire*12.5f}
CwWB wblb 0 {cwire*9.9f}
XK0 vddd 0 wbl wblb vdd vdd vdd 0 bitcell
XK1 vddd 0 wbl wblb vdd vdd vdd 0 bitcell
XK2 vddd 0 wbl wblb vdd vdd vdd 0 bitcell
XK3 vddd 0 wbl wblb vdd vdd vdd 0 bitcell
XK4 vddd 0 wbl wblb vdd vdd vdd 0 bitcell
XK5 vddd 0 wbl wblb vdd vdd vdd 0 bitcell
XK6 vddd 0 wbl wblb vdd vdd vdd 0 bitcell
XK7 vddd 0 wbl wblb vdd vdd vdd 0 bitcell
XK8 vddd 0 wbl wblb vdd vdd vdd 0 bitcell
XK9 vddd 0 wbl wblb vdd vdd vdd 0 bitcell
XK10 vddd 0 wbl wblb vdd vdd vdd 0 bitcell
XK11 vddd 0 wbl wblb vdd vdd vdd 0 bitcell
XK12 vddd 0 wbl wblb vdd vdd vdd 0 bitcell
XK13 vddd 0 wbl wblb vdd vdd vdd 0 bitcell
XK14 vddd 0 wbl wblb vdd vdd vdd 0 bitcell
XK15 vddd 0 wbl wblb vdd vdd vdd 0 bitcell

.ic v(xk0.q)={vdd} v(xk0.qb)=0
.save v(wlenw) v(rwld) v(pre_n) v(d) v(xdut.db) v(wbl) v(wblb) i(vdut)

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
meas tran t_dr when v(d)=$&half rise=1
meas tran t_dbf when v(xdut.db)=$&lo fall=1
meas tran t_df when v(d)=$&half fall=1
meas tran t_dbr when v(xdut.db)=$&hi rise=1 td=9u
meas tran v_hi0 min v(wblb) from=1.2u to=3u
meas tran v_hi1 min v(wbl) from=5.2u to=7u
meas tran v_sb0 min v(wbl) from=8.8u to=10u
meas tran v_sb1 min v(wblb) from=8.8u to=10u
meas tran i_sb1 avg i(vdut) from=8.8u to=9.2u
meas tran i_sb0 avg i(vdut) from=9.6u to=10u
let fall0_ns = (t_bl0 - t_w0)*1e9
let fall1_ns = (t_blb1 - t_w1)*1e9
let return0_ns = (t_rbl0 - t_p0)*1e9
let return1_ns = (t_rblb1 - t_p1)*1e9
let db_fall_ns = (t_dbf - t_dr)*1e9
let db_rise_ns = (t_dbr - t_df)*1e9
let high_min_pct = (v_hi0 + v_hi1 - abs(v_hi0 - v_hi1))/2/vddc*100
let standby_min_pct = (v_sb0 + v_sb1 - abs(v_sb0 - v_sb1))/2/vddc*100
let standby_na = -(i_sb1 + i_sb0 - abs(i_sb1 - i_sb0))/2*1e9
print fall0_ns fall1_ns return0_ns return1_ns db_fall_ns db_rise_ns high_min_pct standby_min_pct standby_na
.endc
.end
