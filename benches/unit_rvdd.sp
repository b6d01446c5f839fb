unit_rvdd: switched read supply through a read of ones, its parked level and the header's leakage
.include $ROOT/cells/bitcell.spice
.include $ROOT/cells/offcells.spice
.include $ROOT/cells/wldrv.spice
.include $ROOT/cells/dummyrow.spice
.include $ROOT/cells/replica.spice
.include $ROOT/cells/wdrv.spice
.include $ROOT/cells/rvdd.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* drivers of our own on VDD
.subckt benchinv A Y VDD VSS wp=0.42 wn=0.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
.ends benchinv

.csparam vddc={vdd}
VVDD vdd 0 {vdd}
VVDDD vddd 0 {vddd}
* the header on its own source, for its standby leakage
VDUT vdut 0 {vdd}

* RVDD_N from a kit buffer on VDDD: awake until 4 us, parked after
VRN s_rn 0 PWL(0 0 4u 0 4.001u {vddd})
XBRN s_rn 0 0 vddd vddd rvdd_n sky130_fd_sc_hd__buf_2
XDUT rvdd_n rvdd vdut 0 rvdd

* one read of ones: PRE_N high from 0.9 to 2.3 us, WLENR 1 to 2 us, then the bitlines' recharge;
* PARK from 4 us (sources drive inverters, so their levels are the complements)
VPRE s_pre 0 PWL(0 {vdd} 0.9u {vdd} 0.901u 0 2.3u 0 2.301u {vdd} 4u {vdd} 4.001u 0)
VPK s_pk 0 PWL(0 {vdd} 4u {vdd} 4.001u 0)
VWR s_wr 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd})
VWW s_ww 0 {vdd}
VSEL s_sel 0 0
VD s_d 0 {vdd}
VWE s_we 0 {vdd}
XIPRE s_pre pre_n vdd 0 benchinv wp=2 wn=2
XIPK s_pk park vdd 0 benchinv wp=1 wn=1
XISEL s_sel sel vdd 0 benchinv
XID s_d d vdd 0 benchinv wp=1 wn=1
XIWE s_we we vdd 0 benchinv wp=1 wn=1
* the enables as the timing block drives them, pulled up from RVDD
XIWR s_wr wlenr rvdd 0 benchinv wp=2 wn=1
XIWW s_ww wlenw rvdd 0 benchinv wp=4 wn=4

* loads on RVDD: the selected row's driver and its 16 cells, which hold 1; the 15 idle row
* drivers; the dummy row and the replicas on RWLD; 16 bitlines precharged from RVDD
XWL sel wlenr wlenw rwl wwlb rvdd vdd vddd 0 wldrv
XWI0 0 wlenr wlenw rwli0 wwlbi0 rvdd vdd vddd 0 wldrv
XWI1 0 wlenr wlenw rwli1 wwlbi1 rvdd vdd vddd 0 wldrv
XWI2 0 wlenr wlenw rwli2 wwlbi2 rvdd vdd vddd 0 wldrv
XWI3 0 wlenr wlenw rwli3 wwlbi3 rvdd vdd vddd 0 wldrv
XWI4 0 wlenr wlenw rwli4 wwlbi4 rvdd vdd vddd 0 wldrv
XWI5 0 wlenr wlenw rwli5 wwlbi5 rvdd vdd vddd 0 wldrv
XWI6 0 wlenr wlenw rwli6 wwlbi6 rvdd vdd vddd 0 wldrv
XWI7 0 wlenr wlenw rwli7 wwlbi7 rvdd vdd vddd 0 wldrv
XWI8 0 wlenr wlenw rwli8 wwlbi8 rvdd vdd vddd 0 wldrv
XWI9 0 wlenr wlenw rwli9 wwlbi9 rvdd vdd vddd 0 wldrv
XWI10 0 wlenr wlenw rwli10 wwlbi10 rvdd vdd vddd 0 wldrv
XWI11 0 wlenr wlenw rwli11 wwlbi11 rvdd vdd vddd 0 wldrv
XWI12 0 wlenr wlenw rwli12 wwlbi12 rvdd vdd vddd 0 wldrv
XWI13 0 wlenr wlenw rwli13 wwlbi13 rvdd vdd vddd 0 wldrv
XWI14 0 wlenr wlenw rwli14 wwlbi14 rvdd vdd vddd 0 wldrv
XDR wlenr wlenw rwld drwl rvdd vdd vddd 0 dummyrow
* the replicas as in the core: the trim replica (scale 2, code 4) on the dummy read wordline, VGND
* with its MIM decap, and the four timing replicas on RWLD
XRPT drwl pre_n park vdd 0 0 rvdd vgnd vdd 0 replica scale=2
XRPS0 rwld pre_n park 0 vdd 0 rvdd tbl vdd 0 replica scale=1 pitches=84
XRPS1 rwld pre_n park 0 vdd 0 rvdd tbl vdd 0 replica scale=1 pitches=84
XRPS2 rwld pre_n park 0 vdd 0 rvdd tbl vdd 0 replica scale=1 pitches=84
XRPS3 rwld pre_n park 0 vdd 0 rvdd tbl vdd 0 replica scale=1 pitches=84
XCVG vgnd 0 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
* the array: 16 columns of 16 cells, row 0 on the driver under test and rows 1 to 15 on the idle
* drivers; each column with its precharge and park (as the column's), its 48 off ports and its
* write driver. Wire on the drawn column (Extracted wiring, layout notes, read stack 2/0.8):
* 2.0 fF of RWL and 1.9 fF of WWLB a column, 11.4 fF of RBL, 12.5 and 9.9 fF of WBL and WBLB.
XA0_0 wwlb rwl wbl0 wblb0 rbl0 rvdd vdd 0 bitcell
XA1_0 wwlbi0 rwli0 wbl0 wblb0 rbl0 rvdd vdd 0 bitcell
XA2_0 wwlbi1 rwli1 wbl0 wblb0 rbl0 rvdd vdd 0 bitcell
XA3_0 wwlbi2 rwli2 wbl0 wblb0 rbl0 rvdd vdd 0 bitcell
XA4_0 wwlbi3 rwli3 wbl0 wblb0 rbl0 rvdd vdd 0 bitcell
XA5_0 wwlbi4 rwli4 wbl0 wblb0 rbl0 rvdd vdd 0 bitcell
XA6_0 wwlbi5 rwli5 wbl0 wblb0 rbl0 rvdd vdd 0 bitcell
XA7_0 wwlbi6 rwli6 wbl0 wblb0 rbl0 rvdd vdd 0 bitcell
XA8_0 wwlbi7 rwli7 wbl0 wblb0 rbl0 rvdd vdd 0 bitcell
XA9_0 wwlbi8 rwli8 wbl0 wblb0 rbl0 rvdd vdd 0 bitcell
XA10_0 wwlbi9 rwli9 wbl0 wblb0 rbl0 rvdd vdd 0 bitcell
XA11_0 wwlbi10 rwli10 wbl0 wblb0 rbl0 rvdd vdd 0 bitcell
XA12_0 wwlbi11 rwli11 wbl0 wblb0 rbl0 rvdd vdd 0 bitcell
XA13_0 wwlbi12 rwli12 wbl0 wblb0 rbl0 rvdd vdd 0 bitcell
XA14_0 wwlbi13 rwli13 wbl0 wblb0 rbl0 rvdd vdd 0 bitcell
XA15_0 wwlbi14 rwli14 wbl0 wblb0 rbl0 rvdd vdd 0 bitcell
XPRE0 rbl0 pre_n rvdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 as=0.174 ad=0.174 ps=1.78 pd=1.78
XPARK0 rbl0 park 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XOFF0 rbl0 rvdd 0 vdd 0 offcells
CwR0 rbl0 0 {cwire*11.4f}
CwW0 wbl0 0 {cwire*12.5f}
CwWB0 wblb0 0 {cwire*9.9f}
XWD0 d we wlenw rwld pre_n wbl0 wblb0 vdd 0 wdrv
XA0_1 wwlb rwl wbl1 wblb1 rbl1 rvdd vdd 0 bitcell
XA1_1 wwlbi0 rwli0 wbl1 wblb1 rbl1 rvdd vdd 0 bitcell
XA2_1 wwlbi1 rwli1 wbl1 wblb1 rbl1 rvdd vdd 0 bitcell
XA3_1 wwlbi2 rwli2 wbl1 wblb1 rbl1 rvdd vdd 0 bitcell
XA4_1 wwlbi3 rwli3 wbl1 wblb1 rbl1 rvdd vdd 0 bitcell
XA5_1 wwlbi4 rwli4 wbl1 wblb1 rbl1 rvdd vdd 0 bitcell
XA6_1 wwlbi5 rwli5 wbl1 wblb1 rbl1 rvdd vdd 0 bitcell
XA7_1 wwlbi6 rwli6 wbl1 wblb1 rbl1 rvdd vdd 0 bitcell
XA8_1 wwlbi7 rwli7 wbl1 wblb1 rbl1 rvdd vdd 0 bitcell
XA9_1 wwlbi8 rwli8 wbl1 wblb1 rbl1 rvdd vdd 0 bitcell
XA10_1 wwlbi9 rwli9 wbl1 wblb1 rbl1 rvdd vdd 0 bitcell
XA11_1 wwlbi10 rwli10 wbl1 wblb1 rbl1 rvdd vdd 0 bitcell
XA12_1 wwlbi11 rwli11 wbl1 wblb1 rbl1 rvdd vdd 0 bitcell
XA13_1 wwlbi12 rwli12 wbl1 wblb1 rbl1 rvdd vdd 0 bitcell
XA14_1 wwlbi13 rwli13 wbl1 wblb1 rbl1 rvdd vdd 0 bitcell
XA15_1 wwlbi14 rwli14 wbl1 wblb1 rbl1 rvdd vdd 0 bitcell
XPRE1 rbl1 pre_n rvdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 as=0.174 ad=0.174 ps=1.78 pd=1.78
XPARK1 rbl1 park 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XOFF1 rbl1 rvdd 0 vdd 0 offcells
CwR1 rbl1 0 {cwire*11.4f}
CwW1 wbl1 0 {cwire*12.5f}
CwWB1 wblb1 0 {cwire*9.9f}
XWD1 d we wlenw rwld pre_n wbl1 wblb1 vdd 0 wdrv
XA0_2 wwlb rwl wbl2 wblb2 rbl2 rvdd vdd 0 bitcell
XA1_2 wwlbi0 rwli0 wbl2 wblb2 rbl2 rvdd vdd 0 bitcell
XA2_2 wwlbi1 rwli1 wbl2 wblb2 rbl2 rvdd vdd 0 bitcell
XA3_2 wwlbi2 rwli2 wbl2 wblb2 rbl2 rvdd vdd 0 bitcell
XA4_2 wwlbi3 rwli3 wbl2 wblb2 rbl2 rvdd vdd 0 bitcell
XA5_2 wwlbi4 rwli4 wbl2 wblb2 rbl2 rvdd vdd 0 bitcell
XA6_2 wwlbi5 rwli5 wbl2 wblb2 rbl2 rvdd vdd 0 bitcell
XA7_2 wwlbi6 rwli6 wbl2 wblb2 rbl2 rvdd vdd 0 bitcell
XA8_2 wwlbi7 rwli7 wbl2 wblb2 rbl2 rvdd vdd 0 bitcell
XA9_2 wwlbi8 rwli8 wbl2 wblb2 rbl2 rvdd vdd 0 bitcell
XA10_2 wwlbi9 rwli9 wbl2 wblb2 rbl2 rvdd vdd 0 bitcell
XA11_2 wwlbi10 rwli10 wbl2 wblb2 rbl2 rvdd vdd 0 bitcell
XA12_2 wwlbi11 rwli11 wbl2 wblb2 rbl2 rvdd vdd 0 bitcell
XA13_2 wwlbi12 rwli12 wbl2 wblb2 rbl2 rvdd vdd 0 bitcell
XA14_2 wwlbi13 rwli13 wbl2 wblb2 rbl2 rvdd vdd 0 bitcell
XA15_2 wwlbi14 rwli14 wbl2 wblb2 rbl2 rvdd vdd 0 bitcell
XPRE2 rbl2 pre_n rvdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 as=0.174 ad=0.174 ps=1.78 pd=1.78
XPARK2 rbl2 park 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XOFF2 rbl2 rvdd 0 vdd 0 offcells
CwR2 rbl2 0 {cwire*11.4f}
CwW2 wbl2 0 {cwire*12.5f}
CwWB2 wblb2 0 {cwire*9.9f}
XWD2 d we wlenw rwld pre_n wbl2 wblb2 vdd 0 wdrv
XA0_3 wwlb rwl wbl3 wblb3 rbl3 rvdd vdd 0 bitcell
XA1_3 wwlbi0 rwli0 wbl3 wblb3 rbl3 rvdd vdd 0 bitcell
XA2_3 wwlbi1 rwli1 wbl3 wblb3 rbl3 rvdd vdd 0 bitcell
XA3_3 wwlbi2 rwli2 wbl3 wblb3 rbl3 rvdd vdd 0 bitcell
XA4_3 wwlbi3 rwli3 wbl3 wblb3 rbl3 rvdd vdd 0 bitcell
XA5_3 wwlbi4 rwli4 wbl3 wblb3 rbl3 rvdd vdd 0 bitcell
XA6_3 wwlbi5 rwli5 wbl3 wblb3 rbl3 rvdd vdd 0 bitcell
XA7_3 wwlbi6 rwli6 wbl3 wblb3 rbl3 rvdd vdd 0 bitcell
XA8_3 wwlbi7 rwli7 wbl3 wblb3 rbl3 rvdd vdd 0 bitcell
XA9_3 wwlbi8 rwli8 wbl3 wblb3 rbl3 rvdd vdd 0 bitcell
XA10_3 wwlbi9 rwli9 wbl3 wblb3 rbl3 rvdd vdd 0 bitcell
XA11_3 wwlbi10 rwli10 wbl3 wblb3 rbl3 rvdd vdd 0 bitcell
XA12_3 wwlbi11 rwli11 wbl3 wblb3 rbl3 rvdd vdd 0 bitcell
XA13_3 wwlbi12 rwli12 wbl3 wblb3 rbl3 rvdd vdd 0 bitcell
XA14_3 wwlbi13 rwli13 wbl3 wblb3 rbl3 rvdd vdd 0 bitcell
XA15_3 wwlbi14 rwli14 wbl3 wblb3 rbl3 rvdd vdd 0 bitcell
XPRE3 rbl3 pre_n rvdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 as=0.174 ad=0.174 ps=1.78 pd=1.78
XPARK3 rbl3 park 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XOFF3 rbl3 rvdd 0 vdd 0 offcells
CwR3 rbl3 0 {cwire*11.4f}
CwW3 wbl3 0 {cwire*12.5f}
CwWB3 wblb3 0 {cwire*9.9f}
XWD3 d we wlenw rwld pre_n wbl3 wblb3 vdd 0 wdrv
XA0_4 wwlb rwl wbl4 wblb4 rbl4 rvdd vdd 0 bitcell
XA1_4 wwlbi0 rwli0 wbl4 wblb4 rbl4 rvdd vdd 0 bitcell
XA2_4 wwlbi1 rwli1 wbl4 wblb4 rbl4 rvdd vdd 0 bitcell
XA3_4 wwlbi2 rwli2 wbl4 wblb4 rbl4 rvdd vdd 0 bitcell
XA4_4 wwlbi3 rwli3 wbl4 wblb4 rbl4 rvdd vdd 0 bitcell
XA5_4 wwlbi4 rwli4 wbl4 wblb4 rbl4 rvdd vdd 0 bitcell
XA6_4 wwlbi5 rwli5 wbl4 wblb4 rbl4 rvdd vdd 0 bitcell
XA7_4 wwlbi6 rwli6 wbl4 wblb4 rbl4 rvdd vdd 0 bitcell
XA8_4 wwlbi7 rwli7 wbl4 wblb4 rbl4 rvdd vdd 0 bitcell
XA9_4 wwlbi8 rwli8 wbl4 wblb4 rbl4 rvdd vdd 0 bitcell
XA10_4 wwlbi9 rwli9 wbl4 wblb4 rbl4 rvdd vdd 0 bitcell
XA11_4 wwlbi10 rwli10 wbl4 wblb4 rbl4 rvdd vdd 0 bitcell
XA12_4 wwlbi11 rwli11 wbl4 wblb4 rbl4 rvdd vdd 0 bitcell
XA13_4 wwlbi12 rwli12 wbl4 wblb4 rbl4 rvdd vdd 0 bitcell
XA14_4 wwlbi13 rwli13 wbl4 wblb4 rbl4 rvdd vdd 0 bitcell
XA15_4 wwlbi14 rwli14 wbl4 wblb4 rbl4 rvdd vdd 0 bitcell
XPRE4 rbl4 pre_n rvdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 as=0.174 ad=0.174 ps=1.78 pd=1.78
XPARK4 rbl4 park 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XOFF4 rbl4 rvdd 0 vdd 0 offcells
CwR4 rbl4 0 {cwire*11.4f}
CwW4 wbl4 0 {cwire*12.5f}
CwWB4 wblb4 0 {cwire*9.9f}
XWD4 d we wlenw rwld pre_n wbl4 wblb4 vdd 0 wdrv
XA0_5 wwlb rwl wbl5 wblb5 rbl5 rvdd vdd 0 bitcell
XA1_5 wwlbi0 rwli0 wbl5 wblb5 rbl5 rvdd vdd 0 bitcell
XA2_5 wwlbi1 rwli1 wbl5 wblb5 rbl5 rvdd vdd 0 bitcell
XA3_5 wwlbi2 rwli2 wbl5 wblb5 rbl5 rvdd vdd 0 bitcell
XA4_5 wwlbi3 rwli3 wbl5 wblb5 rbl5 rvdd vdd 0 bitcell
XA5_5 wwlbi4 rwli4 wbl5 wblb5 rbl5 rvdd vdd 0 bitcell
XA6_5 wwlbi5 rwli5 wbl5 wblb5 rbl5 rvdd vdd 0 bitcell
XA7_5 wwlbi6 rwli6 wbl5 wblb5 rbl5 rvdd vdd 0 bitcell
XA8_5 wwlbi7 rwli7 wbl5 wblb5 rbl5 rvdd vdd 0 bitcell
XA9_5 wwlbi8 rwli8 wbl5 wblb5 rbl5 rvdd vdd 0 bitcell
XA10_5 wwlbi9 rwli9 wbl5 wblb5 rbl5 rvdd vdd 0 bitcell
XA11_5 wwlbi10 rwli10 wbl5 wblb5 rbl5 rvdd vdd 0 bitcell
XA12_5 wwlbi11 rwli11 wbl5 wblb5 rbl5 rvdd vdd 0 bitcell
XA13_5 wwlbi12 rwli12 wbl5 wblb5 rbl5 rvdd vdd 0 bitcell
XA14_5 wwlbi13 rwli13 wbl5 wblb5 rbl5 rvdd vdd 0 bitcell
XA15_5 wwlbi14 rwli14 wbl5 wblb5 rbl5 rvdd vdd 0 bitcell
XPRE5 rbl5 pre_n rvdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 as=0.174 ad=0.174 ps=1.78 pd=1.78
XPARK5 rbl5 park 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XOFF5 rbl5 rvdd 0 vdd 0 offcells
CwR5 rbl5 0 {cwire*11.4f}
CwW5 wbl5 0 {cwire*12.5f}
CwWB5 wblb5 0 {cwire*9.9f}
XWD5 d we wlenw rwld pre_n wbl5 wblb5 vdd 0 wdrv
XA0_6 wwlb rwl wbl6 wblb6 rbl6 rvdd vdd 0 bitcell
XA1_6 wwlbi0 rwli0 wbl6 wblb6 rbl6 rvdd vdd 0 bitcell
XA2_6 wwlbi1 rwli1 wbl6 wblb6 rbl6 rvdd vdd 0 bitcell
XA3_6 wwlbi2 rwli2 wbl6 wblb6 rbl6 rvdd vdd 0 bitcell
XA4_6 wwlbi3 rwli3 wbl6 wblb6 rbl6 rvdd vdd 0 bitcell
XA5_6 wwlbi4 rwli4 wbl6 wblb6 rbl6 rvdd vdd 0 bitcell
XA6_6 wwlbi5 rwli5 wbl6 wblb6 rbl6 rvdd vdd 0 bitcell
XA7_6 wwlbi6 rwli6 wbl6 wblb6 rbl6 rvdd vdd 0 bitcell
XA8_6 wwlbi7 rwli7 wbl6 wblb6 rbl6 rvdd vdd 0 bitcell
XA9_6 wwlbi8 rwli8 wbl6 wblb6 rbl6 rvdd vdd 0 bitcell
XA10_6 wwlbi9 rwli9 wbl6 wblb6 rbl6 rvdd vdd 0 bitcell
XA11_6 wwlbi10 rwli10 wbl6 wblb6 rbl6 rvdd vdd 0 bitcell
XA12_6 wwlbi11 rwli11 wbl6 wblb6 rbl6 rvdd vdd 0 bitcell
XA13_6 wwlbi12 rwli12 wbl6 wblb6 rbl6 rvdd vdd 0 bitcell
XA14_6 wwlbi13 rwli13 wbl6 wblb6 rbl6 rvdd vdd 0 bitcell
XA15_6 wwlbi14 rwli14 wbl6 wblb6 rbl6 rvdd vdd 0 bitcell
XPRE6 rbl6 pre_n rvdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 as=0.174 ad=0.174 ps=1.78 pd=1.78
XPARK6 rbl6 park 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XOFF6 rbl6 rvdd 0 vdd 0 offcells
CwR6 rbl6 0 {cwire*11.4f}
CwW6 wbl6 0 {cwire*12.5f}
CwWB6 wblb6 0 {cwire*9.9f}
XWD6 d we wlenw rwld pre_n wbl6 wblb6 vdd 0 wdrv
XA0_7 wwlb rwl wbl7 wblb7 rbl7 rvdd vdd 0 bitcell
XA1_7 wwlbi0 rwli0 wbl7 wblb7 rbl7 rvdd vdd 0 bitcell
XA2_7 wwlbi1 rwli1 wbl7 wblb7 rbl7 rvdd vdd 0 bitcell
XA3_7 wwlbi2 rwli2 wbl7 wblb7 rbl7 rvdd vdd 0 bitcell
XA4_7 wwlbi3 rwli3 wbl7 wblb7 rbl7 rvdd vdd 0 bitcell
XA5_7 wwlbi4 rwli4 wbl7 wblb7 rbl7 rvdd vdd 0 bitcell
XA6_7 wwlbi5 rwli5 wbl7 wblb7 rbl7 rvdd vdd 0 bitcell
XA7_7 wwlbi6 rwli6 wbl7 wblb7 rbl7 rvdd vdd 0 bitcell
XA8_7 wwlbi7 rwli7 wbl7 wblb7 rbl7 rvdd vdd 0 bitcell
XA9_7 wwlbi8 rwli8 wbl7 wblb7 rbl7 rvdd vdd 0 bitcell
XA10_7 wwlbi9 rwli9 wbl7 wblb7 rbl7 rvdd vdd 0 bitcell
XA11_7 wwlbi10 rwli10 wbl7 wblb7 rbl7 rvdd vdd 0 bitcell
XA12_7 wwlbi11 rwli11 wbl7 wblb7 rbl7 rvdd vdd 0 bitcell
XA13_7 wwlbi12 rwli12 wbl7 wblb7 rbl7 rvdd vdd 0 bitcell
XA14_7 wwlbi13 rwli13 wbl7 wblb7 rbl7 rvdd vdd 0 bitcell
XA15_7 wwlbi14 rwli14 wbl7 wblb7 rbl7 rvdd vdd 0 bitcell
XPRE7 rbl7 pre_n rvdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 as=0.174 ad=0.174 ps=1.78 pd=1.78
XPARK7 rbl7 park 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XOFF7 rbl7 rvdd 0 vdd 0 offcells
CwR7 rbl7 0 {cwire*11.4f}
CwW7 wbl7 0 {cwire*12.5f}
CwWB7 wblb7 0 {cwire*9.9f}
XWD7 d we wlenw rwld pre_n wbl7 wblb7 vdd 0 wdrv
XA0_8 wwlb rwl wbl8 wblb8 rbl8 rvdd vdd 0 bitcell
XA1_8 wwlbi0 rwli0 wbl8 wblb8 rbl8 rvdd vdd 0 bitcell
XA2_8 wwlbi1 rwli1 wbl8 wblb8 rbl8 rvdd vdd 0 bitcell
XA3_8 wwlbi2 rwli2 wbl8 wblb8 rbl8 rvdd vdd 0 bitcell
XA4_8 wwlbi3 rwli3 wbl8 wblb8 rbl8 rvdd vdd 0 bitcell
XA5_8 wwlbi4 rwli4 wbl8 wblb8 rbl8 rvdd vdd 0 bitcell
XA6_8 wwlbi5 rwli5 wbl8 wblb8 rbl8 rvdd vdd 0 bitcell
XA7_8 wwlbi6 rwli6 wbl8 wblb8 rbl8 rvdd vdd 0 bitcell
XA8_8 wwlbi7 rwli7 wbl8 wblb8 rbl8 rvdd vdd 0 bitcell
XA9_8 wwlbi8 rwli8 wbl8 wblb8 rbl8 rvdd vdd 0 bitcell
XA10_8 wwlbi9 rwli9 wbl8 wblb8 rbl8 rvdd vdd 0 bitcell
XA11_8 wwlbi10 rwli10 wbl8 wblb8 rbl8 rvdd vdd 0 bitcell
XA12_8 wwlbi11 rwli11 wbl8 wblb8 rbl8 rvdd vdd 0 bitcell
XA13_8 wwlbi12 rwli12 wbl8 wblb8 rbl8 rvdd vdd 0 bitcell
XA14_8 wwlbi13 rwli13 wbl8 wblb8 rbl8 rvdd vdd 0 bitcell
XA15_8 wwlbi14 rwli14 wbl8 wblb8 rbl8 rvdd vdd 0 bitcell
XPRE8 rbl8 pre_n rvdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 as=0.174 ad=0.174 ps=1.78 pd=1.78
XPARK8 rbl8 park 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XOFF8 rbl8 rvdd 0 vdd 0 offcells
CwR8 rbl8 0 {cwire*11.4f}
CwW8 wbl8 0 {cwire*12.5f}
CwWB8 wblb8 0 {cwire*9.9f}
XWD8 d we wlenw rwld pre_n wbl8 wblb8 vdd 0 wdrv
XA0_9 wwlb rwl wbl9 wblb9 rbl9 rvdd vdd 0 bitcell
XA1_9 wwlbi0 rwli0 wbl9 wblb9 rbl9 rvdd vdd 0 bitcell
XA2_9 wwlbi1 rwli1 wbl9 wblb9 rbl9 rvdd vdd 0 bitcell
XA3_9 wwlbi2 rwli2 wbl9 wblb9 rbl9 rvdd vdd 0 bitcell
XA4_9 wwlbi3 rwli3 wbl9 wblb9 rbl9 rvdd vdd 0 bitcell
XA5_9 wwlbi4 rwli4 wbl9 wblb9 rbl9 rvdd vdd 0 bitcell
XA6_9 wwlbi5 rwli5 wbl9 wblb9 rbl9 rvdd vdd 0 bitcell
XA7_9 wwlbi6 rwli6 wbl9 wblb9 rbl9 rvdd vdd 0 bitcell
XA8_9 wwlbi7 rwli7 wbl9 wblb9 rbl9 rvdd vdd 0 bitcell
XA9_9 wwlbi8 rwli8 wbl9 wblb9 rbl9 rvdd vdd 0 bitcell
XA10_9 wwlbi9 rwli9 wbl9 wblb9 rbl9 rvdd vdd 0 bitcell
XA11_9 wwlbi10 rwli10 wbl9 wblb9 rbl9 rvdd vdd 0 bitcell
XA12_9 wwlbi11 rwli11 wbl9 wblb9 rbl9 rvdd vdd 0 bitcell
XA13_9 wwlbi12 rwli12 wbl9 wblb9 rbl9 rvdd vdd 0 bitcell
XA14_9 wwlbi13 rwli13 wbl9 wblb9 rbl9 rvdd vdd 0 bitcell
XA15_9 wwlbi14 rwli14 wbl9 wblb9 rbl9 rvdd vdd 0 bitcell
XPRE9 rbl9 pre_n rvdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 as=0.174 ad=0.174 ps=1.78 pd=1.78
XPARK9 rbl9 park 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XOFF9 rbl9 rvdd 0 vdd 0 offcells
CwR9 rbl9 0 {cwire*11.4f}
CwW9 wbl9 0 {cwire*12.5f}
CwWB9 wblb9 0 {cwire*9.9f}
XWD9 d we wlenw rwld pre_n wbl9 wblb9 vdd 0 wdrv
XA0_10 wwlb rwl wbl10 wblb10 rbl10 rvdd vdd 0 bitcell
XA1_10 wwlbi0 rwli0 wbl10 wblb10 rbl10 rvdd vdd 0 bitcell
XA2_10 wwlbi1 rwli1 wbl10 wblb10 rbl10 rvdd vdd 0 bitcell
XA3_10 wwlbi2 rwli2 wbl10 wblb10 rbl10 rvdd vdd 0 bitcell
XA4_10 wwlbi3 rwli3 wbl10 wblb10 rbl10 rvdd vdd 0 bitcell
XA5_10 wwlbi4 rwli4 wbl10 wblb10 rbl10 rvdd vdd 0 bitcell
XA6_10 wwlbi5 rwli5 wbl10 wblb10 rbl10 rvdd vdd 0 bitcell
XA7_10 wwlbi6 rwli6 wbl10 wblb10 rbl10 rvdd vdd 0 bitcell
XA8_10 wwlbi7 rwli7 wbl10 wblb10 rbl10 rvdd vdd 0 bitcell
XA9_10 wwlbi8 rwli8 wbl10 wblb10 rbl10 rvdd vdd 0 bitcell
XA10_10 wwlbi9 rwli9 wbl10 wblb10 rbl10 rvdd vdd 0 bitcell
XA11_10 wwlbi10 rwli10 wbl10 wblb10 rbl10 rvdd vdd 0 bitcell
XA12_10 wwlbi11 rwli11 wbl10 wblb10 rbl10 rvdd vdd 0 bitcell
XA13_10 wwlbi12 rwli12 wbl10 wblb10 rbl10 rvdd vdd 0 bitcell
XA14_10 wwlbi13 rwli13 wbl10 wblb10 rbl10 rvdd vdd 0 bitcell
XA15_10 wwlbi14 rwli14 wbl10 wblb10 rbl10 rvdd vdd 0 bitcell
XPRE10 rbl10 pre_n rvdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 as=0.174 ad=0.174 ps=1.78 pd=1.78
XPARK10 rbl10 park 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XOFF10 rbl10 rvdd 0 vdd 0 offcells
CwR10 rbl10 0 {cwire*11.4f}
CwW10 wbl10 0 {cwire*12.5f}
CwWB10 wblb10 0 {cwire*9.9f}
XWD10 d we wlenw rwld pre_n wbl10 wblb10 vdd 0 wdrv
XA0_11 wwlb rwl wbl11 wblb11 rbl11 rvdd vdd 0 bitcell
XA1_11 wwlbi0 rwli0 wbl11 wblb11 rbl11 rvdd vdd 0 bitcell
XA2_11 wwlbi1 rwli1 wbl11 wblb11 rbl11 rvdd vdd 0 bitcell
XA3_11 wwlbi2 rwli2 wbl11 wblb11 rbl11 rvdd vdd 0 bitcell
XA4_11 wwlbi3 rwli3 wbl11 wblb11 rbl11 rvdd vdd 0 bitcell
XA5_11 wwlbi4 rwli4 wbl11 wblb11 rbl11 rvdd vdd 0 bitcell
XA6_11 wwlbi5 rwli5 wbl11 wblb11 rbl11 rvdd vdd 0 bitcell
XA7_11 wwlbi6 rwli6 wbl11 wblb11 rbl11 rvdd vdd 0 bitcell
XA8_11 wwlbi7 rwli7 wbl11 wblb11 rbl11 rvdd vdd 0 bitcell
XA9_11 wwlbi8 rwli8 wbl11 wblb11 rbl11 rvdd vdd 0 bitcell
XA10_11 wwlbi9 rwli9 wbl11 wblb11 rbl11 rvdd vdd 0 bitcell
XA11_11 wwlbi10 rwli10 wbl11 wblb11 rbl11 rvdd vdd 0 bitcell
XA12_11 wwlbi11 rwli11 wbl11 wblb11 rbl11 rvdd vdd 0 bitcell
XA13_11 wwlbi12 rwli12 wbl11 wblb11 rbl11 rvdd vdd 0 bitcell
XA14_11 wwlbi13 rwli13 wbl11 wblb11 rbl11 rvdd vdd 0 bitcell
XA15_11 wwlbi14 rwli14 wbl11 wblb11 rbl11 rvdd vdd 0 bitcell
XPRE11 rbl11 pre_n rvdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 as=0.174 ad=0.174 ps=1.78 pd=1.78
XPARK11 rbl11 park 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XOFF11 rbl11 rvdd 0 vdd 0 offcells
CwR11 rbl11 0 {cwire*11.4f}
CwW11 wbl11 0 {cwire*12.5f}
CwWB11 wblb11 0 {cwire*9.9f}
XWD11 d we wlenw rwld pre_n wbl11 wblb11 vdd 0 wdrv
XA0_12 wwlb rwl wbl12 wblb12 rbl12 rvdd vdd 0 bitcell
XA1_12 wwlbi0 rwli0 wbl12 wblb12 rbl12 rvdd vdd 0 bitcell
XA2_12 wwlbi1 rwli1 wbl12 wblb12 rbl12 rvdd vdd 0 bitcell
XA3_12 wwlbi2 rwli2 wbl12 wblb12 rbl12 rvdd vdd 0 bitcell
XA4_12 wwlbi3 rwli3 wbl12 wblb12 rbl12 rvdd vdd 0 bitcell
XA5_12 wwlbi4 rwli4 wbl12 wblb12 rbl12 rvdd vdd 0 bitcell
XA6_12 wwlbi5 rwli5 wbl12 wblb12 rbl12 rvdd vdd 0 bitcell
XA7_12 wwlbi6 rwli6 wbl12 wblb12 rbl12 rvdd vdd 0 bitcell
XA8_12 wwlbi7 rwli7 wbl12 wblb12 rbl12 rvdd vdd 0 bitcell
XA9_12 wwlbi8 rwli8 wbl12 wblb12 rbl12 rvdd vdd 0 bitcell
XA10_12 wwlbi9 rwli9 wbl12 wblb12 rbl12 rvdd vdd 0 bitcell
XA11_12 wwlbi10 rwli10 wbl12 wblb12 rbl12 rvdd vdd 0 bitcell
XA12_12 wwlbi11 rwli11 wbl12 wblb12 rbl12 rvdd vdd 0 bitcell
XA13_12 wwlbi12 rwli12 wbl12 wblb12 rbl12 rvdd vdd 0 bitcell
XA14_12 wwlbi13 rwli13 wbl12 wblb12 rbl12 rvdd vdd 0 bitcell
XA15_12 wwlbi14 rwli14 wbl12 wblb12 rbl12 rvdd vdd 0 bitcell
XPRE12 rbl12 pre_n rvdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 as=0.174 ad=0.174 ps=1.78 pd=1.78
XPARK12 rbl12 park 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XOFF12 rbl12 rvdd 0 vdd 0 offcells
CwR12 rbl12 0 {cwire*11.4f}
CwW12 wbl12 0 {cwire*12.5f}
CwWB12 wblb12 0 {cwire*9.9f}
XWD12 d we wlenw rwld pre_n wbl12 wblb12 vdd 0 wdrv
XA0_13 wwlb rwl wbl13 wblb13 rbl13 rvdd vdd 0 bitcell
XA1_13 wwlbi0 rwli0 wbl13 wblb13 rbl13 rvdd vdd 0 bitcell
XA2_13 wwlbi1 rwli1 wbl13 wblb13 rbl13 rvdd vdd 0 bitcell
XA3_13 wwlbi2 rwli2 wbl13 wblb13 rbl13 rvdd vdd 0 bitcell
XA4_13 wwlbi3 rwli3 wbl13 wblb13 rbl13 rvdd vdd 0 bitcell
XA5_13 wwlbi4 rwli4 wbl13 wblb13 rbl13 rvdd vdd 0 bitcell
XA6_13 wwlbi5 rwli5 wbl13 wblb13 rbl13 rvdd vdd 0 bitcell
XA7_13 wwlbi6 rwli6 wbl13 wblb13 rbl13 rvdd vdd 0 bitcell
XA8_13 wwlbi7 rwli7 wbl13 wblb13 rbl13 rvdd vdd 0 bitcell
XA9_13 wwlbi8 rwli8 wbl13 wblb13 rbl13 rvdd vdd 0 bitcell
XA10_13 wwlbi9 rwli9 wbl13 wblb13 rbl13 rvdd vdd 0 bitcell
XA11_13 wwlbi10 rwli10 wbl13 wblb13 rbl13 rvdd vdd 0 bitcell
XA12_13 wwlbi11 rwli11 wbl13 wblb13 rbl13 rvdd vdd 0 bitcell
XA13_13 wwlbi12 rwli12 wbl13 wblb13 rbl13 rvdd vdd 0 bitcell
XA14_13 wwlbi13 rwli13 wbl13 wblb13 rbl13 rvdd vdd 0 bitcell
XA15_13 wwlbi14 rwli14 wbl13 wblb13 rbl13 rvdd vdd 0 bitcell
XPRE13 rbl13 pre_n rvdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 as=0.174 ad=0.174 ps=1.78 pd=1.78
XPARK13 rbl13 park 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XOFF13 rbl13 rvdd 0 vdd 0 offcells
CwR13 rbl13 0 {cwire*11.4f}
CwW13 wbl13 0 {cwire*12.5f}
CwWB13 wblb13 0 {cwire*9.9f}
XWD13 d we wlenw rwld pre_n wbl13 wblb13 vdd 0 wdrv
XA0_14 wwlb rwl wbl14 wblb14 rbl14 rvdd vdd 0 bitcell
XA1_14 wwlbi0 rwli0 wbl14 wblb14 rbl14 rvdd vdd 0 bitcell
XA2_14 wwlbi1 rwli1 wbl14 wblb14 rbl14 rvdd vdd 0 bitcell
XA3_14 wwlbi2 rwli2 wbl14 wblb14 rbl14 rvdd vdd 0 bitcell
XA4_14 wwlbi3 rwli3 wbl14 wblb14 rbl14 rvdd vdd 0 bitcell
XA5_14 wwlbi4 rwli4 wbl14 wblb14 rbl14 rvdd vdd 0 bitcell
XA6_14 wwlbi5 rwli5 wbl14 wblb14 rbl14 rvdd vdd 0 bitcell
XA7_14 wwlbi6 rwli6 wbl14 wblb14 rbl14 rvdd vdd 0 bitcell
XA8_14 wwlbi7 rwli7 wbl14 wblb14 rbl14 rvdd vdd 0 bitcell
XA9_14 wwlbi8 rwli8 wbl14 wblb14 rbl14 rvdd vdd 0 bitcell
XA10_14 wwlbi9 rwli9 wbl14 wblb14 rbl14 rvdd vdd 0 bitcell
XA11_14 wwlbi10 rwli10 wbl14 wblb14 rbl14 rvdd vdd 0 bitcell
XA12_14 wwlbi11 rwli11 wbl14 wblb14 rbl14 rvdd vdd 0 bitcell
XA13_14 wwlbi12 rwli12 wbl14 wblb14 rbl14 rvdd vdd 0 bitcell
XA14_14 wwlbi13 rwli13 wbl14 wblb14 rbl14 rvdd vdd 0 bitcell
XA15_14 wwlbi14 rwli14 wbl14 wblb14 rbl14 rvdd vdd 0 bitcell
XPRE14 rbl14 pre_n rvdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 as=0.174 ad=0.174 ps=1.78 pd=1.78
XPARK14 rbl14 park 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XOFF14 rbl14 rvdd 0 vdd 0 offcells
CwR14 rbl14 0 {cwire*11.4f}
CwW14 wbl14 0 {cwire*12.5f}
CwWB14 wblb14 0 {cwire*9.9f}
XWD14 d we wlenw rwld pre_n wbl14 wblb14 vdd 0 wdrv
XA0_15 wwlb rwl wbl15 wblb15 rbl15 rvdd vdd 0 bitcell
XA1_15 wwlbi0 rwli0 wbl15 wblb15 rbl15 rvdd vdd 0 bitcell
XA2_15 wwlbi1 rwli1 wbl15 wblb15 rbl15 rvdd vdd 0 bitcell
XA3_15 wwlbi2 rwli2 wbl15 wblb15 rbl15 rvdd vdd 0 bitcell
XA4_15 wwlbi3 rwli3 wbl15 wblb15 rbl15 rvdd vdd 0 bitcell
XA5_15 wwlbi4 rwli4 wbl15 wblb15 rbl15 rvdd vdd 0 bitcell
XA6_15 wwlbi5 rwli5 wbl15 wblb15 rbl15 rvdd vdd 0 bitcell
XA7_15 wwlbi6 rwli6 wbl15 wblb15 rbl15 rvdd vdd 0 bitcell
XA8_15 wwlbi7 rwli7 wbl15 wblb15 rbl15 rvdd vdd 0 bitcell
XA9_15 wwlbi8 rwli8 wbl15 wblb15 rbl15 rvdd vdd 0 bitcell
XA10_15 wwlbi9 rwli9 wbl15 wblb15 rbl15 rvdd vdd 0 bitcell
XA11_15 wwlbi10 rwli10 wbl15 wblb15 rbl15 rvdd vdd 0 bitcell
XA12_15 wwlbi11 rwli11 wbl15 wblb15 rbl15 rvdd vdd 0 bitcell
XA13_15 wwlbi12 rwli12 wbl15 wblb15 rbl15 rvdd vdd 0 bitcell
XA14_15 wwlbi13 rwli13 wbl15 wblb15 rbl15 rvdd vdd 0 bitcell
XA15_15 wwlbi14 rwli14 wbl15 wblb15 rbl15 rvdd vdd 0 bitcell
XPRE15 rbl15 pre_n rvdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 as=0.174 ad=0.174 ps=1.78 pd=1.78
XPARK15 rbl15 park 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XOFF15 rbl15 rvdd 0 vdd 0 offcells
CwR15 rbl15 0 {cwire*11.4f}
CwW15 wbl15 0 {cwire*12.5f}
CwWB15 wblb15 0 {cwire*9.9f}
XWD15 d we wlenw rwld pre_n wbl15 wblb15 vdd 0 wdrv
* each row's stretch of wordline
CwRL0 rwl 0 {cwire*2.0f*16}
CwWL0 wwlb 0 {cwire*1.9f*16}
CwRL1 rwli0 0 {cwire*2.0f*16}
CwWL1 wwlbi0 0 {cwire*1.9f*16}
CwRL2 rwli1 0 {cwire*2.0f*16}
CwWL2 wwlbi1 0 {cwire*1.9f*16}
CwRL3 rwli2 0 {cwire*2.0f*16}
CwWL3 wwlbi2 0 {cwire*1.9f*16}
CwRL4 rwli3 0 {cwire*2.0f*16}
CwWL4 wwlbi3 0 {cwire*1.9f*16}
CwRL5 rwli4 0 {cwire*2.0f*16}
CwWL5 wwlbi4 0 {cwire*1.9f*16}
CwRL6 rwli5 0 {cwire*2.0f*16}
CwWL6 wwlbi5 0 {cwire*1.9f*16}
CwRL7 rwli6 0 {cwire*2.0f*16}
CwWL7 wwlbi6 0 {cwire*1.9f*16}
CwRL8 rwli7 0 {cwire*2.0f*16}
CwWL8 wwlbi7 0 {cwire*1.9f*16}
CwRL9 rwli8 0 {cwire*2.0f*16}
CwWL9 wwlbi8 0 {cwire*1.9f*16}
CwRL10 rwli9 0 {cwire*2.0f*16}
CwWL10 wwlbi9 0 {cwire*1.9f*16}
CwRL11 rwli10 0 {cwire*2.0f*16}
CwWL11 wwlbi10 0 {cwire*1.9f*16}
CwRL12 rwli11 0 {cwire*2.0f*16}
CwWL12 wwlbi11 0 {cwire*1.9f*16}
CwRL13 rwli12 0 {cwire*2.0f*16}
CwWL13 wwlbi12 0 {cwire*1.9f*16}
CwRL14 rwli13 0 {cwire*2.0f*16}
CwWL14 wwlbi13 0 {cwire*1.9f*16}
CwRL15 rwli14 0 {cwire*2.0f*16}
CwWL15 wwlbi14 0 {cwire*1.9f*16}

.ic v(xa0_0.q)={1*vdd} v(xa0_0.qb)={0*vdd}
.ic v(xa1_0.q)={0*vdd} v(xa1_0.qb)={1*vdd}
.ic v(xa2_0.q)={0*vdd} v(xa2_0.qb)={1*vdd}
.ic v(xa3_0.q)={0*vdd} v(xa3_0.qb)={1*vdd}
.ic v(xa4_0.q)={0*vdd} v(xa4_0.qb)={1*vdd}
.ic v(xa5_0.q)={0*vdd} v(xa5_0.qb)={1*vdd}
.ic v(xa6_0.q)={0*vdd} v(xa6_0.qb)={1*vdd}
.ic v(xa7_0.q)={0*vdd} v(xa7_0.qb)={1*vdd}
.ic v(xa8_0.q)={0*vdd} v(xa8_0.qb)={1*vdd}
.ic v(xa9_0.q)={0*vdd} v(xa9_0.qb)={1*vdd}
.ic v(xa10_0.q)={0*vdd} v(xa10_0.qb)={1*vdd}
.ic v(xa11_0.q)={0*vdd} v(xa11_0.qb)={1*vdd}
.ic v(xa12_0.q)={0*vdd} v(xa12_0.qb)={1*vdd}
.ic v(xa13_0.q)={0*vdd} v(xa13_0.qb)={1*vdd}
.ic v(xa14_0.q)={0*vdd} v(xa14_0.qb)={1*vdd}
.ic v(xa15_0.q)={0*vdd} v(xa15_0.qb)={1*vdd}
.ic v(xa0_1.q)={1*vdd} v(xa0_1.qb)={0*vdd}
.ic v(xa1_1.q)={0*vdd} v(xa1_1.qb)={1*vdd}
.ic v(xa2_1.q)={0*vdd} v(xa2_1.qb)={1*vdd}
.ic v(xa3_1.q)={0*vdd} v(xa3_1.qb)={1*vdd}
.ic v(xa4_1.q)={0*vdd} v(xa4_1.qb)={1*vdd}
.ic v(xa5_1.q)={0*vdd} v(xa5_1.qb)={1*vdd}
.ic v(xa6_1.q)={0*vdd} v(xa6_1.qb)={1*vdd}
.ic v(xa7_1.q)={0*vdd} v(xa7_1.qb)={1*vdd}
.ic v(xa8_1.q)={0*vdd} v(xa8_1.qb)={1*vdd}
.ic v(xa9_1.q)={0*vdd} v(xa9_1.qb)={1*vdd}
.ic v(xa10_1.q)={0*vdd} v(xa10_1.qb)={1*vdd}
.ic v(xa11_1.q)={0*vdd} v(xa11_1.qb)={1*vdd}
.ic v(xa12_1.q)={0*vdd} v(xa12_1.qb)={1*vdd}
.ic v(xa13_1.q)={0*vdd} v(xa13_1.qb)={1*vdd}
.ic v(xa14_1.q)={0*vdd} v(xa14_1.qb)={1*vdd}
.ic v(xa15_1.q)={0*vdd} v(xa15_1.qb)={1*vdd}
.ic v(xa0_2.q)={1*vdd} v(xa0_2.qb)={0*vdd}
.ic v(xa1_2.q)={0*vdd} v(xa1_2.qb)={1*vdd}
.ic v(xa2_2.q)={0*vdd} v(xa2_2.qb)={1*vdd}
.ic v(xa3_2.q)={0*vdd} v(xa3_2.qb)={1*vdd}
.ic v(xa4_2.q)={0*vdd} v(xa4_2.qb)={1*vdd}
.ic v(xa5_2.q)={0*vdd} v(xa5_2.qb)={1*vdd}
.ic v(xa6_2.q)={0*vdd} v(xa6_2.qb)={1*vdd}
.ic v(xa7_2.q)={0*vdd} v(xa7_2.qb)={1*vdd}
.ic v(xa8_2.q)={0*vdd} v(xa8_2.qb)={1*vdd}
.ic v(xa9_2.q)={0*vdd} v(xa9_2.qb)={1*vdd}
.ic v(xa10_2.q)={0*vdd} v(xa10_2.qb)={1*vdd}
.ic v(xa11_2.q)={0*vdd} v(xa11_2.qb)={1*vdd}
.ic v(xa12_2.q)={0*vdd} v(xa12_2.qb)={1*vdd}
.ic v(xa13_2.q)={0*vdd} v(xa13_2.qb)={1*vdd}
.ic v(xa14_2.q)={0*vdd} v(xa14_2.qb)={1*vdd}
.ic v(xa15_2.q)={0*vdd} v(xa15_2.qb)={1*vdd}
.ic v(xa0_3.q)={1*vdd} v(xa0_3.qb)={0*vdd}
.ic v(xa1_3.q)={0*vdd} v(xa1_3.qb)={1*vdd}
.ic v(xa2_3.q)={0*vdd} v(xa2_3.qb)={1*vdd}
.ic v(xa3_3.q)={0*vdd} v(xa3_3.qb)={1*vdd}
.ic v(xa4_3.q)={0*vdd} v(xa4_3.qb)={1*vdd}
.ic v(xa5_3.q)={0*vdd} v(xa5_3.qb)={1*vdd}
.ic v(xa6_3.q)={0*vdd} v(xa6_3.qb)={1*vdd}
.ic v(xa7_3.q)={0*vdd} v(xa7_3.qb)={1*vdd}
.ic v(xa8_3.q)={0*vdd} v(xa8_3.qb)={1*vdd}
.ic v(xa9_3.q)={0*vdd} v(xa9_3.qb)={1*vdd}
.ic v(xa10_3.q)={0*vdd} v(xa10_3.qb)={1*vdd}
.ic v(xa11_3.q)={0*vdd} v(xa11_3.qb)={1*vdd}
.ic v(xa12_3.q)={0*vdd} v(xa12_3.qb)={1*vdd}
.ic v(xa13_3.q)={0*vdd} v(xa13_3.qb)={1*vdd}
.ic v(xa14_3.q)={0*vdd} v(xa14_3.qb)={1*vdd}
.ic v(xa15_3.q)={0*vdd} v(xa15_3.qb)={1*vdd}
.ic v(xa0_4.q)={1*vdd} v(xa0_4.qb)={0*vdd}
.ic v(xa1_4.q)={0*vdd} v(xa1_4.qb)={1*vdd}
.ic v(xa2_4.q)={0*vdd} v(xa2_4.qb)={1*vdd}
.ic v(xa3_4.q)={0*vdd} v(xa3_4.qb)={1*vdd}
.ic v(xa4_4.q)={0*vdd} v(xa4_4.qb)={1*vdd}
.ic v(xa5_4.q)={0*vdd} v(xa5_4.qb)={1*vdd}
.ic v(xa6_4.q)={0*vdd} v(xa6_4.qb)={1*vdd}
.ic v(xa7_4.q)={0*vdd} v(xa7_4.qb)={1*vdd}
.ic v(xa8_4.q)={0*vdd} v(xa8_4.qb)={1*vdd}
.ic v(xa9_4.q)={0*vdd} v(xa9_4.qb)={1*vdd}
.ic v(xa10_4.q)={0*vdd} v(xa10_4.qb)={1*vdd}
.ic v(xa11_4.q)={0*vdd} v(xa11_4.qb)={1*vdd}
.ic v(xa12_4.q)={0*vdd} v(xa12_4.qb)={1*vdd}
.ic v(xa13_4.q)={0*vdd} v(xa13_4.qb)={1*vdd}
.ic v(xa14_4.q)={0*vdd} v(xa14_4.qb)={1*vdd}
.ic v(xa15_4.q)={0*vdd} v(xa15_4.qb)={1*vdd}
.ic v(xa0_5.q)={1*vdd} v(xa0_5.qb)={0*vdd}
.ic v(xa1_5.q)={0*vdd} v(xa1_5.qb)={1*vdd}
.ic v(xa2_5.q)={0*vdd} v(xa2_5.qb)={1*vdd}
.ic v(xa3_5.q)={0*vdd} v(xa3_5.qb)={1*vdd}
.ic v(xa4_5.q)={0*vdd} v(xa4_5.qb)={1*vdd}
.ic v(xa5_5.q)={0*vdd} v(xa5_5.qb)={1*vdd}
.ic v(xa6_5.q)={0*vdd} v(xa6_5.qb)={1*vdd}
.ic v(xa7_5.q)={0*vdd} v(xa7_5.qb)={1*vdd}
.ic v(xa8_5.q)={0*vdd} v(xa8_5.qb)={1*vdd}
.ic v(xa9_5.q)={0*vdd} v(xa9_5.qb)={1*vdd}
.ic v(xa10_5.q)={0*vdd} v(xa10_5.qb)={1*vdd}
.ic v(xa11_5.q)={0*vdd} v(xa11_5.qb)={1*vdd}
.ic v(xa12_5.q)={0*vdd} v(xa12_5.qb)={1*vdd}
.ic v(xa13_5.q)={0*vdd} v(xa13_5.qb)={1*vdd}
.ic v(xa14_5.q)={0*vdd} v(xa14_5.qb)={1*vdd}
.ic v(xa15_5.q)={0*vdd} v(xa15_5.qb)={1*vdd}
.ic v(xa0_6.q)={1*vdd} v(xa0_6.qb)={0*vdd}
.ic v(xa1_6.q)={0*vdd} v(xa1_6.qb)={1*vdd}
.ic v(xa2_6.q)={0*vdd} v(xa2_6.qb)={1*vdd}
.ic v(xa3_6.q)={0*vdd} v(xa3_6.qb)={1*vdd}
.ic v(xa4_6.q)={0*vdd} v(xa4_6.qb)={1*vdd}
.ic v(xa5_6.q)={0*vdd} v(xa5_6.qb)={1*vdd}
.ic v(xa6_6.q)={0*vdd} v(xa6_6.qb)={1*vdd}
.ic v(xa7_6.q)={0*vdd} v(xa7_6.qb)={1*vdd}
.ic v(xa8_6.q)={0*vdd} v(xa8_6.qb)={1*vdd}
.ic v(xa9_6.q)={0*vdd} v(xa9_6.qb)={1*vdd}
.ic v(xa10_6.q)={0*vdd} v(xa10_6.qb)={1*vdd}
.ic v(xa11_6.q)={0*vdd} v(xa11_6.qb)={1*vdd}
.ic v(xa12_6.q)={0*vdd} v(xa12_6.qb)={1*vdd}
.ic v(xa13_6.q)={0*vdd} v(xa13_6.qb)={1*vdd}
.ic v(xa14_6.q)={0*vdd} v(xa14_6.qb)={1*vdd}
.ic v(xa15_6.q)={0*vdd} v(xa15_6.qb)={1*vdd}
.ic v(xa0_7.q)={1*vdd} v(xa0_7.qb)={0*vdd}
.ic v(xa1_7.q)={0*vdd} v(xa1_7.qb)={1*vdd}
.ic v(xa2_7.q)={0*vdd} v(xa2_7.qb)={1*vdd}
.ic v(xa3_7.q)={0*vdd} v(xa3_7.qb)={1*vdd}
.ic v(xa4_7.q)={0*vdd} v(xa4_7.qb)={1*vdd}
.ic v(xa5_7.q)={0*vdd} v(xa5_7.qb)={1*vdd}
.ic v(xa6_7.q)={0*vdd} v(xa6_7.qb)={1*vdd}
.ic v(xa7_7.q)={0*vdd} v(xa7_7.qb)={1*vdd}
.ic v(xa8_7.q)={0*vdd} v(xa8_7.qb)={1*vdd}
.ic v(xa9_7.q)={0*vdd} v(xa9_7.qb)={1*vdd}
.ic v(xa10_7.q)={0*vdd} v(xa10_7.qb)={1*vdd}
.ic v(xa11_7.q)={0*vdd} v(xa11_7.qb)={1*vdd}
.ic v(xa12_7.q)={0*vdd} v(xa12_7.qb)={1*vdd}
.ic v(xa13_7.q)={0*vdd} v(xa13_7.qb)={1*vdd}
.ic v(xa14_7.q)={0*vdd} v(xa14_7.qb)={1*vdd}
.ic v(xa15_7.q)={0*vdd} v(xa15_7.qb)={1*vdd}
.ic v(xa0_8.q)={1*vdd} v(xa0_8.qb)={0*vdd}
.ic v(xa1_8.q)={0*vdd} v(xa1_8.qb)={1*vdd}
.ic v(xa2_8.q)={0*vdd} v(xa2_8.qb)={1*vdd}
.ic v(xa3_8.q)={0*vdd} v(xa3_8.qb)={1*vdd}
.ic v(xa4_8.q)={0*vdd} v(xa4_8.qb)={1*vdd}
.ic v(xa5_8.q)={0*vdd} v(xa5_8.qb)={1*vdd}
.ic v(xa6_8.q)={0*vdd} v(xa6_8.qb)={1*vdd}
.ic v(xa7_8.q)={0*vdd} v(xa7_8.qb)={1*vdd}
.ic v(xa8_8.q)={0*vdd} v(xa8_8.qb)={1*vdd}
.ic v(xa9_8.q)={0*vdd} v(xa9_8.qb)={1*vdd}
.ic v(xa10_8.q)={0*vdd} v(xa10_8.qb)={1*vdd}
.ic v(xa11_8.q)={0*vdd} v(xa11_8.qb)={1*vdd}
.ic v(xa12_8.q)={0*vdd} v(xa12_8.qb)={1*vdd}
.ic v(xa13_8.q)={0*vdd} v(xa13_8.qb)={1*vdd}
.ic v(xa14_8.q)={0*vdd} v(xa14_8.qb)={1*vdd}
.ic v(xa15_8.q)={0*vdd} v(xa15_8.qb)={1*vdd}
.ic v(xa0_9.q)={1*vdd} v(xa0_9.qb)={0*vdd}
.ic v(xa1_9.q)={0*vdd} v(xa1_9.qb)={1*vdd}
.ic v(xa2_9.q)={0*vdd} v(xa2_9.qb)={1*vdd}
.ic v(xa3_9.q)={0*vdd} v(xa3_9.qb)={1*vdd}
.ic v(xa4_9.q)={0*vdd} v(xa4_9.qb)={1*vdd}
.ic v(xa5_9.q)={0*vdd} v(xa5_9.qb)={1*vdd}
.ic v(xa6_9.q)={0*vdd} v(xa6_9.qb)={1*vdd}
.ic v(xa7_9.q)={0*vdd} v(xa7_9.qb)={1*vdd}
.ic v(xa8_9.q)={0*vdd} v(xa8_9.qb)={1*vdd}
.ic v(xa9_9.q)={0*vdd} v(xa9_9.qb)={1*vdd}
.ic v(xa10_9.q)={0*vdd} v(xa10_9.qb)={1*vdd}
.ic v(xa11_9.q)={0*vdd} v(xa11_9.qb)={1*vdd}
.ic v(xa12_9.q)={0*vdd} v(xa12_9.qb)={1*vdd}
.ic v(xa13_9.q)={0*vdd} v(xa13_9.qb)={1*vdd}
.ic v(xa14_9.q)={0*vdd} v(xa14_9.qb)={1*vdd}
.ic v(xa15_9.q)={0*vdd} v(xa15_9.qb)={1*vdd}
.ic v(xa0_10.q)={1*vdd} v(xa0_10.qb)={0*vdd}
.ic v(xa1_10.q)={0*vdd} v(xa1_10.qb)={1*vdd}
.ic v(xa2_10.q)={0*vdd} v(xa2_10.qb)={1*vdd}
.ic v(xa3_10.q)={0*vdd} v(xa3_10.qb)={1*vdd}
.ic v(xa4_10.q)={0*vdd} v(xa4_10.qb)={1*vdd}
.ic v(xa5_10.q)={0*vdd} v(xa5_10.qb)={1*vdd}
.ic v(xa6_10.q)={0*vdd} v(xa6_10.qb)={1*vdd}
.ic v(xa7_10.q)={0*vdd} v(xa7_10.qb)={1*vdd}
.ic v(xa8_10.q)={0*vdd} v(xa8_10.qb)={1*vdd}
.ic v(xa9_10.q)={0*vdd} v(xa9_10.qb)={1*vdd}
.ic v(xa10_10.q)={0*vdd} v(xa10_10.qb)={1*vdd}
.ic v(xa11_10.q)={0*vdd} v(xa11_10.qb)={1*vdd}
.ic v(xa12_10.q)={0*vdd} v(xa12_10.qb)={1*vdd}
.ic v(xa13_10.q)={0*vdd} v(xa13_10.qb)={1*vdd}
.ic v(xa14_10.q)={0*vdd} v(xa14_10.qb)={1*vdd}
.ic v(xa15_10.q)={0*vdd} v(xa15_10.qb)={1*vdd}
.ic v(xa0_11.q)={1*vdd} v(xa0_11.qb)={0*vdd}
.ic v(xa1_11.q)={0*vdd} v(xa1_11.qb)={1*vdd}
.ic v(xa2_11.q)={0*vdd} v(xa2_11.qb)={1*vdd}
.ic v(xa3_11.q)={0*vdd} v(xa3_11.qb)={1*vdd}
.ic v(xa4_11.q)={0*vdd} v(xa4_11.qb)={1*vdd}
.ic v(xa5_11.q)={0*vdd} v(xa5_11.qb)={1*vdd}
.ic v(xa6_11.q)={0*vdd} v(xa6_11.qb)={1*vdd}
.ic v(xa7_11.q)={0*vdd} v(xa7_11.qb)={1*vdd}
.ic v(xa8_11.q)={0*vdd} v(xa8_11.qb)={1*vdd}
.ic v(xa9_11.q)={0*vdd} v(xa9_11.qb)={1*vdd}
.ic v(xa10_11.q)={0*vdd} v(xa10_11.qb)={1*vdd}
.ic v(xa11_11.q)={0*vdd} v(xa11_11.qb)={1*vdd}
.ic v(xa12_11.q)={0*vdd} v(xa12_11.qb)={1*vdd}
.ic v(xa13_11.q)={0*vdd} v(xa13_11.qb)={1*vdd}
.ic v(xa14_11.q)={0*vdd} v(xa14_11.qb)={1*vdd}
.ic v(xa15_11.q)={0*vdd} v(xa15_11.qb)={1*vdd}
.ic v(xa0_12.q)={1*vdd} v(xa0_12.qb)={0*vdd}
.ic v(xa1_12.q)={0*vdd} v(xa1_12.qb)={1*vdd}
.ic v(xa2_12.q)={0*vdd} v(xa2_12.qb)={1*vdd}
.ic v(xa3_12.q)={0*vdd} v(xa3_12.qb)={1*vdd}
.ic v(xa4_12.q)={0*vdd} v(xa4_12.qb)={1*vdd}
.ic v(xa5_12.q)={0*vdd} v(xa5_12.qb)={1*vdd}
.ic v(xa6_12.q)={0*vdd} v(xa6_12.qb)={1*vdd}
.ic v(xa7_12.q)={0*vdd} v(xa7_12.qb)={1*vdd}
.ic v(xa8_12.q)={0*vdd} v(xa8_12.qb)={1*vdd}
.ic v(xa9_12.q)={0*vdd} v(xa9_12.qb)={1*vdd}
.ic v(xa10_12.q)={0*vdd} v(xa10_12.qb)={1*vdd}
.ic v(xa11_12.q)={0*vdd} v(xa11_12.qb)={1*vdd}
.ic v(xa12_12.q)={0*vdd} v(xa12_12.qb)={1*vdd}
.ic v(xa13_12.q)={0*vdd} v(xa13_12.qb)={1*vdd}
.ic v(xa14_12.q)={0*vdd} v(xa14_12.qb)={1*vdd}
.ic v(xa15_12.q)={0*vdd} v(xa15_12.qb)={1*vdd}
.ic v(xa0_13.q)={1*vdd} v(xa0_13.qb)={0*vdd}
.ic v(xa1_13.q)={0*vdd} v(xa1_13.qb)={1*vdd}
.ic v(xa2_13.q)={0*vdd} v(xa2_13.qb)={1*vdd}
.ic v(xa3_13.q)={0*vdd} v(xa3_13.qb)={1*vdd}
.ic v(xa4_13.q)={0*vdd} v(xa4_13.qb)={1*vdd}
.ic v(xa5_13.q)={0*vdd} v(xa5_13.qb)={1*vdd}
.ic v(xa6_13.q)={0*vdd} v(xa6_13.qb)={1*vdd}
.ic v(xa7_13.q)={0*vdd} v(xa7_13.qb)={1*vdd}
.ic v(xa8_13.q)={0*vdd} v(xa8_13.qb)={1*vdd}
.ic v(xa9_13.q)={0*vdd} v(xa9_13.qb)={1*vdd}
.ic v(xa10_13.q)={0*vdd} v(xa10_13.qb)={1*vdd}
.ic v(xa11_13.q)={0*vdd} v(xa11_13.qb)={1*vdd}
.ic v(xa12_13.q)={0*vdd} v(xa12_13.qb)={1*vdd}
.ic v(xa13_13.q)={0*vdd} v(xa13_13.qb)={1*vdd}
.ic v(xa14_13.q)={0*vdd} v(xa14_13.qb)={1*vdd}
.ic v(xa15_13.q)={0*vdd} v(xa15_13.qb)={1*vdd}
.ic v(xa0_14.q)={1*vdd} v(xa0_14.qb)={0*vdd}
.ic v(xa1_14.q)={0*vdd} v(xa1_14.qb)={1*vdd}
.ic v(xa2_14.q)={0*vdd} v(xa2_14.qb)={1*vdd}
.ic v(xa3_14.q)={0*vdd} v(xa3_14.qb)={1*vdd}
.ic v(xa4_14.q)={0*vdd} v(xa4_14.qb)={1*vdd}
.ic v(xa5_14.q)={0*vdd} v(xa5_14.qb)={1*vdd}
.ic v(xa6_14.q)={0*vdd} v(xa6_14.qb)={1*vdd}
.ic v(xa7_14.q)={0*vdd} v(xa7_14.qb)={1*vdd}
.ic v(xa8_14.q)={0*vdd} v(xa8_14.qb)={1*vdd}
.ic v(xa9_14.q)={0*vdd} v(xa9_14.qb)={1*vdd}
.ic v(xa10_14.q)={0*vdd} v(xa10_14.qb)={1*vdd}
.ic v(xa11_14.q)={0*vdd} v(xa11_14.qb)={1*vdd}
.ic v(xa12_14.q)={0*vdd} v(xa12_14.qb)={1*vdd}
.ic v(xa13_14.q)={0*vdd} v(xa13_14.qb)={1*vdd}
.ic v(xa14_14.q)={0*vdd} v(xa14_14.qb)={1*vdd}
.ic v(xa15_14.q)={0*vdd} v(xa15_14.qb)={1*vdd}
.ic v(xa0_15.q)={1*vdd} v(xa0_15.qb)={0*vdd}
.ic v(xa1_15.q)={0*vdd} v(xa1_15.qb)={1*vdd}
.ic v(xa2_15.q)={0*vdd} v(xa2_15.qb)={1*vdd}
.ic v(xa3_15.q)={0*vdd} v(xa3_15.qb)={1*vdd}
.ic v(xa4_15.q)={0*vdd} v(xa4_15.qb)={1*vdd}
.ic v(xa5_15.q)={0*vdd} v(xa5_15.qb)={1*vdd}
.ic v(xa6_15.q)={0*vdd} v(xa6_15.qb)={1*vdd}
.ic v(xa7_15.q)={0*vdd} v(xa7_15.qb)={1*vdd}
.ic v(xa8_15.q)={0*vdd} v(xa8_15.qb)={1*vdd}
.ic v(xa9_15.q)={0*vdd} v(xa9_15.qb)={1*vdd}
.ic v(xa10_15.q)={0*vdd} v(xa10_15.qb)={1*vdd}
.ic v(xa11_15.q)={0*vdd} v(xa11_15.qb)={1*vdd}
.ic v(xa12_15.q)={0*vdd} v(xa12_15.qb)={1*vdd}
.ic v(xa13_15.q)={0*vdd} v(xa13_15.qb)={1*vdd}
.ic v(xa14_15.q)={0*vdd} v(xa14_15.qb)={1*vdd}
.ic v(xa15_15.q)={0*vdd} v(xa15_15.qb)={1*vdd}
.ic v(xdr.xl0.q)={vdd} v(xdr.xl0.qb)=0
.ic v(xdr.xl1.q)={vdd} v(xdr.xl1.qb)=0
.ic v(xdr.xl2.q)={vdd} v(xdr.xl2.qb)=0
.ic v(xdr.xl3.q)={vdd} v(xdr.xl3.qb)=0
.ic v(xdr.xl4.q)={vdd} v(xdr.xl4.qb)=0
.ic v(xdr.xl5.q)={vdd} v(xdr.xl5.qb)=0
.ic v(xdr.xl6.q)={vdd} v(xdr.xl6.qb)=0
.ic v(xdr.xl7.q)={vdd} v(xdr.xl7.qb)=0
.ic v(xdr.xl8.q)={vdd} v(xdr.xl8.qb)=0
.ic v(xdr.xl9.q)={vdd} v(xdr.xl9.qb)=0
.ic v(xdr.xl10.q)={vdd} v(xdr.xl10.qb)=0
.ic v(xdr.xl11.q)={vdd} v(xdr.xl11.qb)=0
.ic v(xdr.xl12.q)={vdd} v(xdr.xl12.qb)=0
.ic v(xdr.xl13.q)={vdd} v(xdr.xl13.qb)=0
.ic v(xdr.xl14.q)={vdd} v(xdr.xl14.qb)=0
.ic v(xdr.xl15.q)={vdd} v(xdr.xl15.qb)=0
.save v(rvdd) v(rwl) v(wlenr) v(rwld) v(pre_n) i(vdut)

.control
tran 1n 6u
let half = 0.5*vddc
meas tran t_rr when v(wlenr)=$&half rise=1
meas tran t_pf when v(pre_n)=$&half fall=1 td=2u
meas tran v_read min v(rvdd) from=$&t_rr to=$&t_pf
meas tran v_cycle min v(rvdd) from=$&t_rr to=3.9u
meas tran v_avg avg v(rvdd) from=$&t_rr to=3.9u
meas tran v_park max v(rvdd) from=5u to=6u
meas tran i_sb avg i(vdut) from=5u to=6u
let droop_read_pct = (vddc - v_read)/vddc*100
let droop_cycle_pct = (vddc - v_cycle)/vddc*100
let drop_avg_pct = (vddc - v_avg)/vddc*100
let park_mv = v_park*1e3
let standby_na = -i_sb*1e9
print droop_read_pct droop_cycle_pct drop_avg_pct park_mv standby_na
.endc
.end
