* wldrv: one row's read wordline on RVDD and its write wordline WWLB on VDDD
.subckt wldrv SEL WLENR WLENW RWL WWLB RVDD VDD VDDD VSS
* Per-device currents are from the char tables (id_vs_l, ioff_vs_l: |Vgs| = |Vds| = VDD, per um);
* delays and standby from benches/unit_wldrv.sp and the write bench.

* read wordline: NAND2 on VDD, inverter on RVDD
* NAND2 pull-ups pfet_01v8_lvt (8820 nA/um at fs_cold, 653 at sf_cold): idle and parked rn sits at
* VDD, so they hold no drain bias. The SEL device at L 0.5 leaks a quarter of L 0.35's when off.
XPRA rn SEL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPRB rn WLENR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* Series NMOS nfet_01v8_lvt 2.4/0.35 (192 nA/um at fs_cold, 13 pA/um off at ff_hot): with the
* 0.84/0.35 stack of before, one mismatch sample at fs_cold held rn at 0.46 V against the off
* pull-ups and RWL rose 110 ns late (failures, entry 59).
XNRA rn WLENR rs VSS sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.35 as=0.696 ad=0.696 ps=5.38 pd=5.38
XNRB rs SEL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.35 as=0.696 ad=0.696 ps=5.38 pd=5.38
* RWL carries 32 read gates of 2/0.8 and 2.3 fF of wire a column, about 250 fF a row. Pull-up
* pfet_01v8_lvt on RVDD, 1.5/0.35 and 1.8/0.5 in parallel (653 and 180 nA/um at sf_cold, about
* 1.3 uA): the far end reaches half of VDD 74 ns after WLENR at sf_cold, 55 at ss_cold, 26 at
* fs_cold (unit bench). Parked, RVDD is at VSS, so they leak nothing.
XPRO RWL rn RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 as=0.435 ad=0.435 ps=3.58 pd=3.58
XPRL RWL rn RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.5 as=0.522 ad=0.522 ps=4.18 pd=4.18
* Pull-down nfet_01v8_lvt 4/0.35 (0.77 uA at fs_cold): RWL must be down before the next precharge
* (timing_overlap); 117 ns from WLENR's fall at ss_cold, 20 at fs_cold.
XNRO RWL rn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58

* write select, wn = not (SEL and WLENW) on VDD and wa = not wn on RVDD
* The same NAND2 as the read one: its stack, 2/0.35, drives the shifter's input XNB and the
* inverter. wa on RVDD is the shifter's other input; it parks at VSS.
XPWA wn SEL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPWB wn WLENW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNWA wn WLENW ws VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNWB ws SEL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPWI wa wn RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNWI wa wn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* level shifter to VDDD, built as lvlup (its notes hold the operation): z follows wa, zb follows wn
* Input NMOS nfet_01v8_lvt at L 0.5, wider than lvlup's 0.42 because zb's fall through XNB starts
* the write: 255 nA/um at fs_cold, where VDDD is 1.95 V and the mirror's PMOS is strongest. Parked
* (wa at VSS) XNA's leakage, mirrored by XMA into XPZ, is the driver's standby: 0.63 nA at ff_hot,
* 11 nA for the 16 rows from VDDD (unit bench).
XNA na wa VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNB nb wn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
XCA a zb na VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCB b z nb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDA a a VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDB b b VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMA z a VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMB zb b VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XPZB zb z na VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPZ z zb nb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* keepers pfet_01v8_hvt as in lvlup; parked, XKZ is the one device here with VDDD across it
* outside a stack (5.5 pA at ff_hot, operating point)
XKZ z zb VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XKZB zb z VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* write wordline on VDDD, WWLB = zb; two inverters so zb carries one small gate pair
* wx = not zb: parked wx sits at VSS with VDDD across its pull-up, so the pull-up is a stack of
* two pfet_01v8 0.84/0.35 (Vgs 1.6 V or more when on, so it is fast though stacked).
XPX wx zb px VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XPXS px zb VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNX wx zb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* WWLB carries 32 access gates pfet_01v8_lvt 0.84/0.35 and 2.2 fF of wire a column. Idle and parked
* it sits at VDDD, so its pull-up holds no bias; the pull-down, which holds VDDD across it, is a
* stack of two nfet_01v8 1.68/0.35 (one 0.84/0.35 leaked 2.7 pA at ff_hot, operating point). The
* fall is the write's start: 40 ns from WLENW to the far end at fs_cold, 67 at ss_cold (write bench).
XPWO WWLB wx VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNWO WWLB wx nw VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XNWS nw wx VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* internal wiring, a few um a node
Crn rn VSS {cwire*0.2f*3}
Cwn wn VSS {cwire*0.2f*3}
Cwa wa VSS {cwire*0.2f*3}
Cz z VSS {cwire*0.2f*6}
Czb zb VSS {cwire*0.2f*6}
Ca a VSS {cwire*0.2f*3}
Cb b VSS {cwire*0.2f*3}
Cwx wx VSS {cwire*0.2f*3}
.ends wldrv
