unit_rvdd: switched read supply under a read cycle's load, parked level and leakage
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

* RVDD_N from a kit buffer on VDDD: awake from 0 to 9 us, parked after
VRN s_rn 0 PWL(0 0 9u 0 9.001u {vddd})
XBRN s_rn 0 0 vddd vddd rvdd_n sky130_fd_sc_hd__buf_2
XDUT rvdd_n rvdd vdut 0 rvdd

* two read cycles of 4 us from 1 us: PRE_N high and the row up 1.08 to 1.7 us, then precharge
VPRE s_pre 0 PWL(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0 5u 0 5.001u {vdd} 6u {vdd} 6.001u 0)
VWR s_wr 0 PWL(0 {vdd} 1.08u {vdd} 1.081u 0 1.7u 0 1.701u {vdd} 5.08u {vdd} 5.081u 0 5.7u 0 5.701u {vdd})
XIPRE s_pre pre_n vdd 0 benchinv wp=2 wn=2
XIWR s_wr wlenr vdd 0 benchinv wp=2 wn=2

* loads on RVDD: one selected row driver with its 16 cells, the other 31 row drivers' last
* stages idle (leakage), and 18 read bitlines of about 100 fF, precharged by pfet_01v8_lvt 0.6/0.35
* from RVDD and discharged by one read port each while the row is up
XWL vdd wlenr 0 rwl wwl rvdd vdd 0 wldrv
XC0 wwl rwl vdd vdd rbl rvdd vdd 0 bitcell
XC1 wwl rwl vdd vdd rbl rvdd vdd 0 bitcell
XC2 wwl rwl vdd vdd rbl rvdd vdd 0 bitcell
XC3 wwl rwl vdd vdd rbl rvdd vdd 0 bitcell
XC4 wwl rwl vdd vdd rbl rvdd vdd 0 bitcell
XC5 wwl rwl vdd vdd rbl rvdd vdd 0 bitcell
XC6 wwl rwl vdd vdd rbl rvdd vdd 0 bitcell
XC7 wwl rwl vdd vdd rbl rvdd vdd 0 bitcell
XC8 wwl rwl vdd vdd rbl rvdd vdd 0 bitcell
XC9 wwl rwl vdd vdd rbl rvdd vdd 0 bitcell
XC10 wwl rwl vdd vdd rbl rvdd vdd 0 bitcell
XC11 wwl rwl vdd vdd rbl rvdd vdd 0 bitcell
XC12 wwl rwl vdd vdd rbl rvdd vdd 0 bitcell
XC13 wwl rwl vdd vdd rbl rvdd vdd 0 bitcell
XC14 wwl rwl vdd vdd rbl rvdd vdd 0 bitcell
XC15 wwl rwl vdd vdd rbl rvdd vdd 0 bitcell
XIDLE 0 vdd rvdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=31
XPRE rbl pre_n rvdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 as=0.174 ad=0.174 ps=1.78 pd=1.78 m=18
XRD rbl rwl 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.35 as=0.174 ad=0.174 ps=1.78 pd=1.78 m=9
CBL rbl 0 {cwire*0.2f*500*18}

.ic v(xc0.q)=0 v(xc0.qb)={vdd}
.save v(rvdd) v(rwl) i(vdut)

.control
tran 1n 12u
meas tran v_avg avg v(rvdd) from=5u to=9u
meas tran v_min min v(rvdd) from=5u to=9u
meas tran v_park max v(rvdd) from=11u to=12u
meas tran i_sb avg i(vdut) from=11u to=12u
let drop_avg_pct = (vddc - v_avg)/vddc*100
let drop_peak_pct = (vddc - v_min)/vddc*100
let park_mv = v_park*1e3
let standby_na = -i_sb*1e9
print drop_avg_pct drop_peak_pct park_mv standby_na
.endc
.end
