unit_wldrv: row driver delays into a full row, and the standby currents of 16 rows and the dummy row
.include $ROOT/cells/bitcell.spice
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
.csparam vdddc={vddd}
VVDD vdd 0 {vdd}
VVDDD vddd 0 {vddd}
* the 16 row drivers and the dummy row on their own supplies
VDUT vdut 0 {vdd}
VDUTD vdutd 0 {vddd}

* RVDD awake until 5 us, then parked: RVDD_N from a kit buffer on VDDD
VRN s_rn 0 PWL(0 0 5u 0 5.001u {vddd})
XBRN s_rn 0 0 vddd vddd rvdd_n sky130_fd_sc_hd__buf_2
XRV rvdd_n rvdd vdd 0 rvdd

* SEL high until 4.5 us; WLENR 1 to 2 us, WLENW 3 to 4 us; PRE_N high from 0.9 to 2.3 us and
* from 2.9 to 4.3 us, and with PARK in standby (sources drive inverters: complements)
VSEL s_sel 0 PWL(0 0 4.5u 0 4.501u {vdd})
VPRE s_pre 0 PWL(0 {vdd} 0.9u {vdd} 0.901u 0 2.3u 0 2.301u {vdd} 2.9u {vdd} 2.901u 0 4.3u 0 4.301u {vdd} 5u {vdd} 5.001u 0)
VPK s_pk 0 PWL(0 {vdd} 5u {vdd} 5.001u 0)
VWR s_wr 0 PWL(0 {vdd} 1u {vdd} 1.001u 0 2u 0 2.001u {vdd})
VWW s_ww 0 PWL(0 {vdd} 3u {vdd} 3.001u 0 4u 0 4.001u {vdd})
XISEL s_sel sel vdd 0 benchinv
XIPRE s_pre pre_n vdd 0 benchinv wp=2 wn=2
XIPK s_pk park vdd 0 benchinv wp=1 wn=1
* the enables as the timing block drives them (2/0.35 up, 1/0.35 down), loaded by the 17 row
* drivers; the write drivers' stacks, also on WLENW, are left to the timing bench
XIWR s_wr wlenr vdd 0 benchinv wp=2 wn=1
XIWW s_ww wlenw vdd 0 benchinv wp=2 wn=1

XDUT sel wlenr wlenw rwl wwlb rvdd vdut vdutd 0 wldrv
* the row: 16 cells holding 1 (the read's heaviest load, MR2 on), read bitlines at their
* precharged level, write bitlines of a written 1; each column's stretch of wordline is 2.3 fF of
* RWL and 2.2 fF of WWLB on the drawn column (Extracted wiring, layout notes)
XC0 wwlb rwl vdd 0 vdd rvdd vdd 0 bitcell
XC1 wwlb rwl vdd 0 vdd rvdd vdd 0 bitcell
XC2 wwlb rwl vdd 0 vdd rvdd vdd 0 bitcell
XC3 wwlb rwl vdd 0 vdd rvdd vdd 0 bitcell
XC4 wwlb rwl vdd 0 vdd rvdd vdd 0 bitcell
XC5 wwlb rwl vdd 0 vdd rvdd vdd 0 bitcell
XC6 wwlb rwl vdd 0 vdd rvdd vdd 0 bitcell
XC7 wwlb rwl vdd 0 vdd rvdd vdd 0 bitcell
XC8 wwlb rwl vdd 0 vdd rvdd vdd 0 bitcell
XC9 wwlb rwl vdd 0 vdd rvdd vdd 0 bitcell
XC10 wwlb rwl vdd 0 vdd rvdd vdd 0 bitcell
XC11 wwlb rwl vdd 0 vdd rvdd vdd 0 bitcell
XC12 wwlb rwl vdd 0 vdd rvdd vdd 0 bitcell
XC13 wwlb rwl vdd 0 vdd rvdd vdd 0 bitcell
XC14 wwlb rwl vdd 0 vdd rvdd vdd 0 bitcell
XC15 wwlb rwl vdd 0 vdd rvdd vdd 0 bitcell
CwR rwl 0 {cwire*2.3f*16}
CwW wwlb 0 {cwire*2.2f*16}
* the other 15 row drivers, their lines with the row's wire
XWI0 0 wlenr wlenw rwli0 wwlbi0 rvdd vdut vdutd 0 wldrv
CwRI0 rwli0 0 {cwire*2.3f*16}
CwWI0 wwlbi0 0 {cwire*2.2f*16}
XWI1 0 wlenr wlenw rwli1 wwlbi1 rvdd vdut vdutd 0 wldrv
CwRI1 rwli1 0 {cwire*2.3f*16}
CwWI1 wwlbi1 0 {cwire*2.2f*16}
XWI2 0 wlenr wlenw rwli2 wwlbi2 rvdd vdut vdutd 0 wldrv
CwRI2 rwli2 0 {cwire*2.3f*16}
CwWI2 wwlbi2 0 {cwire*2.2f*16}
XWI3 0 wlenr wlenw rwli3 wwlbi3 rvdd vdut vdutd 0 wldrv
CwRI3 rwli3 0 {cwire*2.3f*16}
CwWI3 wwlbi3 0 {cwire*2.2f*16}
XWI4 0 wlenr wlenw rwli4 wwlbi4 rvdd vdut vdutd 0 wldrv
CwRI4 rwli4 0 {cwire*2.3f*16}
CwWI4 wwlbi4 0 {cwire*2.2f*16}
XWI5 0 wlenr wlenw rwli5 wwlbi5 rvdd vdut vdutd 0 wldrv
CwRI5 rwli5 0 {cwire*2.3f*16}
CwWI5 wwlbi5 0 {cwire*2.2f*16}
XWI6 0 wlenr wlenw rwli6 wwlbi6 rvdd vdut vdutd 0 wldrv
CwRI6 rwli6 0 {cwire*2.3f*16}
CwWI6 wwlbi6 0 {cwire*2.2f*16}
XWI7 0 wlenr wlenw rwli7 wwlbi7 rvdd vdut vdutd 0 wldrv
CwRI7 rwli7 0 {cwire*2.3f*16}
CwWI7 wwlbi7 0 {cwire*2.2f*16}
XWI8 0 wlenr wlenw rwli8 wwlbi8 rvdd vdut vdutd 0 wldrv
CwRI8 rwli8 0 {cwire*2.3f*16}
CwWI8 wwlbi8 0 {cwire*2.2f*16}
XWI9 0 wlenr wlenw rwli9 wwlbi9 rvdd vdut vdutd 0 wldrv
CwRI9 rwli9 0 {cwire*2.3f*16}
CwWI9 wwlbi9 0 {cwire*2.2f*16}
XWI10 0 wlenr wlenw rwli10 wwlbi10 rvdd vdut vdutd 0 wldrv
CwRI10 rwli10 0 {cwire*2.3f*16}
CwWI10 wwlbi10 0 {cwire*2.2f*16}
XWI11 0 wlenr wlenw rwli11 wwlbi11 rvdd vdut vdutd 0 wldrv
CwRI11 rwli11 0 {cwire*2.3f*16}
CwWI11 wwlbi11 0 {cwire*2.2f*16}
XWI12 0 wlenr wlenw rwli12 wwlbi12 rvdd vdut vdutd 0 wldrv
CwRI12 rwli12 0 {cwire*2.3f*16}
CwWI12 wwlbi12 0 {cwire*2.2f*16}
XWI13 0 wlenr wlenw rwli13 wwlbi13 rvdd vdut vdutd 0 wldrv
CwRI13 rwli13 0 {cwire*2.3f*16}
CwWI13 wwlbi13 0 {cwire*2.2f*16}
XWI14 0 wlenr wlenw rwli14 wwlbi14 rvdd vdut vdutd 0 wldrv
CwRI14 rwli14 0 {cwire*2.3f*16}
CwWI14 wwlbi14 0 {cwire*2.2f*16}

XDR wlenr wlenw rwld drwl rvdd vdut vdutd 0 dummyrow
* the replicas as in the core: the trim replica at scale 2 on the dummy read wordline (VGND with
* its MIM decap), and on RWLD four timing replicas and the 16 write drivers' hold devices with
* their write bitlines
XRPT drwl pre_n park vdd 0 0 rvdd vgnd vdd 0 replica scale=2
XRPS0 rwld pre_n park 0 vdd 0 rvdd tbl vdd 0 replica scale=1 pitches=84
XRPS1 rwld pre_n park 0 vdd 0 rvdd tbl vdd 0 replica scale=1 pitches=84
XRPS2 rwld pre_n park 0 vdd 0 rvdd tbl vdd 0 replica scale=1 pitches=84
XRPS3 rwld pre_n park 0 vdd 0 rvdd tbl vdd 0 replica scale=1 pitches=84
XCVG vgnd 0 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
* write bitlines: 15.1 fF a line on the drawn column (Extracted wiring, layout notes)
XWD0 0 0 0 rwld pre_n wbl0 wblb0 vdd 0 wdrv
CwL0 wbl0 0 {cwire*15.1f}
CwLB0 wblb0 0 {cwire*15.1f}
XWD1 0 0 0 rwld pre_n wbl1 wblb1 vdd 0 wdrv
CwL1 wbl1 0 {cwire*15.1f}
CwLB1 wblb1 0 {cwire*15.1f}
XWD2 0 0 0 rwld pre_n wbl2 wblb2 vdd 0 wdrv
CwL2 wbl2 0 {cwire*15.1f}
CwLB2 wblb2 0 {cwire*15.1f}
XWD3 0 0 0 rwld pre_n wbl3 wblb3 vdd 0 wdrv
CwL3 wbl3 0 {cwire*15.1f}
CwLB3 wblb3 0 {cwire*15.1f}
XWD4 0 0 0 rwld pre_n wbl4 wblb4 vdd 0 wdrv
CwL4 wbl4 0 {cwire*15.1f}
CwLB4 wblb4 0 {cwire*15.1f}
XWD5 0 0 0 rwld pre_n wbl5 wblb5 vdd 0 wdrv
CwL5 wbl5 0 {cwire*15.1f}
CwLB5 wblb5 0 {cwire*15.1f}
XWD6 0 0 0 rwld pre_n wbl6 wblb6 vdd 0 wdrv
CwL6 wbl6 0 {cwire*15.1f}
CwLB6 wblb6 0 {cwire*15.1f}
XWD7 0 0 0 rwld pre_n wbl7 wblb7 vdd 0 wdrv
CwL7 wbl7 0 {cwire*15.1f}
CwLB7 wblb7 0 {cwire*15.1f}
XWD8 0 0 0 rwld pre_n wbl8 wblb8 vdd 0 wdrv
CwL8 wbl8 0 {cwire*15.1f}
CwLB8 wblb8 0 {cwire*15.1f}
XWD9 0 0 0 rwld pre_n wbl9 wblb9 vdd 0 wdrv
CwL9 wbl9 0 {cwire*15.1f}
CwLB9 wblb9 0 {cwire*15.1f}
XWD10 0 0 0 rwld pre_n wbl10 wblb10 vdd 0 wdrv
CwL10 wbl10 0 {cwire*15.1f}
CwLB10 wblb10 0 {cwire*15.1f}
XWD11 0 0 0 rwld pre_n wbl11 wblb11 vdd 0 wdrv
CwL11 wbl11 0 {cwire*15.1f}
CwLB11 wblb11 0 {cwire*15.1f}
XWD12 0 0 0 rwld pre_n wbl12 wblb12 vdd 0 wdrv
CwL12 wbl12 0 {cwire*15.1f}
CwLB12 wblb12 0 {cwire*15.1f}
XWD13 0 0 0 rwld pre_n wbl13 wblb13 vdd 0 wdrv
CwL13 wbl13 0 {cwire*15.1f}
CwLB13 wblb13 0 {cwire*15.1f}
XWD14 0 0 0 rwld pre_n wbl14 wblb14 vdd 0 wdrv
CwL14 wbl14 0 {cwire*15.1f}
CwLB14 wblb14 0 {cwire*15.1f}
XWD15 0 0 0 rwld pre_n wbl15 wblb15 vdd 0 wdrv
CwL15 wbl15 0 {cwire*15.1f}
CwLB15 wblb15 0 {cwire*15.1f}

.ic v(xc0.q)={vdd} v(xc0.qb)=0
.ic v(xc1.q)={vdd} v(xc1.qb)=0
.ic v(xc2.q)={vdd} v(xc2.qb)=0
.ic v(xc3.q)={vdd} v(xc3.qb)=0
.ic v(xc4.q)={vdd} v(xc4.qb)=0
.ic v(xc5.q)={vdd} v(xc5.qb)=0
.ic v(xc6.q)={vdd} v(xc6.qb)=0
.ic v(xc7.q)={vdd} v(xc7.qb)=0
.ic v(xc8.q)={vdd} v(xc8.qb)=0
.ic v(xc9.q)={vdd} v(xc9.qb)=0
.ic v(xc10.q)={vdd} v(xc10.qb)=0
.ic v(xc11.q)={vdd} v(xc11.qb)=0
.ic v(xc12.q)={vdd} v(xc12.qb)=0
.ic v(xc13.q)={vdd} v(xc13.qb)=0
.ic v(xc14.q)={vdd} v(xc14.qb)=0
.ic v(xc15.q)={vdd} v(xc15.qb)=0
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
.save v(wlenr) v(wlenw) v(rwl) v(wwlb) v(rvdd) v(rwld) i(vdut) i(vdutd)

.control
tran 1n 9u
let half = 0.5*vddc
let halfd = 0.5*vdddc
meas tran t_rr when v(wlenr)=$&half rise=1
meas tran t_rwlr when v(rwl)=$&half rise=1 td=0.9u
meas tran t_rf when v(wlenr)=$&half fall=1
meas tran t_rwlf when v(rwl)=$&half fall=1 td=1.9u
meas tran t_wr when v(wlenw)=$&half rise=1
meas tran t_wwlbf when v(wwlb)=$&halfd fall=1 td=2.9u
meas tran t_wf when v(wlenw)=$&half fall=1
meas tran t_wwlbr when v(wwlb)=$&halfd rise=1 td=3.9u
meas tran i_sb avg i(vdut) from=8u to=9u
meas tran i_sbd avg i(vdutd) from=8u to=9u
meas tran v_rwl_sb max v(rwl) from=8u to=9u
meas tran v_wwlb_sb min v(wwlb) from=8u to=9u
let rwl_ns = (t_rwlr - t_rr)*1e9
let rwl_fall_ns = (t_rwlf - t_rf)*1e9
let wwlb_fall_ns = (t_wwlbf - t_wr)*1e9
let wwlb_rise_ns = (t_wwlbr - t_wf)*1e9
let standby_vdd_na = -i_sb*1e9
let standby_vddd_na = -i_sbd*1e9
let rwl_sb_mv = v_rwl_sb*1e3
let wwlb_sb_pct = v_wwlb_sb/vdddc*100
print rwl_ns rwl_fall_ns wwlb_fall_ns wwlb_rise_ns standby_vdd_na standby_vddd_na rwl_sb_mv wwlb_sb_pct
.endc
.end
