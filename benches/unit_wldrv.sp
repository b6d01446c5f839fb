unit_wldrv: row driver delay into a full row, and standby current
.include $ROOT/cells/bitcell.spice
.include $ROOT/cells/wldrv.spice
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

* RVDD awake until 5 us, then parked: RVDD_N from a kit buffer on VDDD
VRN s_rn 0 PWL(0 0 5u 0 5.001u {vddd})
XBRN s_rn 0 0 vddd vddd rvdd_n sky130_fd_sc_hd__buf_2
XRV rvdd_n rvdd vdd 0 rvdd

* SEL high until 4.5 us; WLENR 1 to 2 us, WLENW 3 to 4 us (sources drive inverters: complements)
VSEL s_sel 0 PWL(0 0 4.5u 0 4.501u {vdd})
VWR s_wr 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd})
VWW s_ww 0 PWL(0 {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd})
XISEL s_sel sel vdd 0 benchinv
XIWR s_wr wlenr vdd 0 benchinv wp=2 wn=2
XIWW s_ww wlenw vdd 0 benchinv wp=2 wn=2

XDUT sel wlenr wlenw rwl wwl rvdd vdut 0 wldrv
* the row: 16 cells, idle bitlines at VDD, read bitlines at RVDD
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
.save v(wlenr) v(wlenw) v(rwl) v(wwl) v(rvdd) i(vdut)

.control
tran 1n 8u
let half = 0.5*vddc
meas tran t_rr when v(wlenr)=$&half rise=1
meas tran t_rwlr when v(rwl)=$&half rise=1
meas tran t_rf when v(wlenr)=$&half fall=1
meas tran t_rwlf when v(rwl)=$&half fall=1
meas tran t_wr when v(wlenw)=$&half rise=1
meas tran t_wwlr when v(wwl)=$&half rise=1
meas tran t_wf when v(wlenw)=$&half fall=1
meas tran t_wwlf when v(wwl)=$&half fall=1
meas tran i_sb avg i(vdut) from=7u to=8u
meas tran v_rwl_sb max v(rwl) from=7u to=8u
let rwl_ns = (t_rwlr - t_rr)*1e9
let rwl_fall_ns = (t_rwlf - t_rf)*1e9
let wwl_ns = (t_wwlr - t_wr)*1e9
let wwl_fall_ns = (t_wwlf - t_wf)*1e9
let standby_na = -i_sb*1e9
let rwl_sb_mv = v_rwl_sb*1e3
print rwl_ns rwl_fall_ns wwl_ns wwl_fall_ns standby_na rwl_sb_mv
.endc
.end
