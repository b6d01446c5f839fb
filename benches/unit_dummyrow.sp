unit_dummyrow: dummy row against a real row, both fired by WLENR
.include $ROOT/cells/bitcell.spice
.include $ROOT/cells/wldrv.spice
.include $ROOT/cells/dummyrow.spice
.include $ROOT/cells/rvdd.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* drivers of our own on VDD
.subckt benchinv A Y VDD VSS wp=0.42 wn=0.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
.ends benchinv

.csparam vddc={vdd}
VVDD vdd 0 {vdd}
VDUT vdut 0 {vdd}
VVDDD vddd 0 {vddd}

* RVDD awake until 5 us, then parked
VRN s_rn 0 PWL(0 0 5u 0 5.001u {vddd})
XBRN s_rn 0 0 vddd vddd rvdd_n sky130_fd_sc_hd__buf_2
XRV rvdd_n rvdd vdd 0 rvdd

* WLENR 1 to 2 us, WLENW 3 to 4 us
VWR s_wr 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd})
VWW s_ww 0 PWL(0 {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd})
XIWR s_wr wlenr vdd 0 benchinv wp=2 wn=2
XIWW s_ww wlenw vdd 0 benchinv wp=2 wn=2

XDUT wlenr wlenw rwld rvdd vdut 0 dummyrow
* RWLD's other loads: both replicas (20 gates of 0.42/0.35) and 16 write drivers' hold devices
XRL0 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRL1 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRL2 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRL3 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRL4 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRL5 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRL6 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRL7 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRL8 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRL9 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRL10 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRL11 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRL12 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRL13 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRL14 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRL15 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRL16 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRL17 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRL18 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XRL19 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XWL0 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XWL1 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XWL2 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XWL3 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XWL4 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XWL5 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XWL6 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XWL7 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XWL8 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XWL9 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XWL10 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XWL11 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XWL12 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XWL13 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XWL14 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XWL15 0 rwld 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* reference: a selected row driver with its 16 cells
XSEL sel 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XWL sel wlenr wlenw rwl wwl rvdd vdd 0 wldrv
XC0 wwl rwl vdd vdd rvdd rvdd vdd 0 bitcell
XC1 wwl rwl vdd vdd rvdd rvdd vdd 0 bitcell
XC2 wwl rwl vdd vdd rvdd rvdd vdd 0 bitcell
XC3 wwl rwl vdd vdd rvdd rvdd vdd 0 bitcell
XC4 wwl rwl vdd vdd rvdd rvdd vdd 0 bitcell
XC5 wwl rwl vdd vdd rvdd rvdd vdd 0 bitcell
XC6 wwl rwl vdd vdd rvdd rvdd vdd 0 bitcell
XC7 wwl rwl vdd vdd rvdd rvdd vdd 0 bitcell
XC8 wwl rwl vdd vdd rvdd rvdd vdd 0 bitcell
XC9 wwl rwl vdd vdd rvdd rvdd vdd 0 bitcell
XC10 wwl rwl vdd vdd rvdd rvdd vdd 0 bitcell
XC11 wwl rwl vdd vdd rvdd rvdd vdd 0 bitcell
XC12 wwl rwl vdd vdd rvdd rvdd vdd 0 bitcell
XC13 wwl rwl vdd vdd rvdd rvdd vdd 0 bitcell
XC14 wwl rwl vdd vdd rvdd rvdd vdd 0 bitcell
XC15 wwl rwl vdd vdd rvdd rvdd vdd 0 bitcell

.ic v(xc0.q)=0 v(xc0.qb)={vdd}
.save v(wlenr) v(wlenw) v(rwl) v(wwl) v(rwld) i(vdut)

.control
tran 1n 8u
let half = 0.5*vddc
meas tran t_rr when v(wlenr)=$&half rise=1
meas tran t_rf when v(wlenr)=$&half fall=1
meas tran t_rwlr when v(rwl)=$&half rise=1
meas tran t_rwlf when v(rwl)=$&half fall=1
meas tran t_dr when v(rwld)=$&half rise=1
meas tran t_df when v(rwld)=$&half fall=1
meas tran t_wr when v(wlenw)=$&half rise=1
meas tran t_wf when v(wlenw)=$&half fall=1
meas tran t_wwlr when v(wwl)=$&half rise=1
meas tran t_wwlf when v(wwl)=$&half fall=1
meas tran t_dwr when v(rwld)=$&half rise=2
meas tran t_dwf when v(rwld)=$&half fall=2
meas tran i_sb avg i(vdut) from=7u to=8u
let rwld_ns = (t_dr - t_rr)*1e9
let rwl_ns = (t_rwlr - t_rr)*1e9
let track_pct = (t_dr - t_rwlr)/(t_rwlr - t_rr)*100
let rwld_fall_lag_ns = (t_df - t_rwlf)*1e9
let rwld_w_ns = (t_dwr - t_wr)*1e9
let wwl_ns = (t_wwlr - t_wr)*1e9
let rwld_wfall_lag_ns = (t_dwf - t_wwlf)*1e9
let standby_na = -i_sb*1e9
print rwld_ns rwl_ns track_pct rwld_fall_lag_ns rwld_w_ns wwl_ns rwld_wfall_lag_ns standby_na
.endc
.end
