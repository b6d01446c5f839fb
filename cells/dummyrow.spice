* dummyrow: a row driver with SEL held high, fired by either enable, on a row of cells; far end
* RWLD, and DRWL, the dummy read wordline itself
.subckt dummyrow WLENR WLENW RWLD DRWL RVDD VDD VDDD VSS
* The row's own drivers (wldrv, whose notes give the sizes' reasons) drive a row of real cells
* and the drawn column's wire, so the dummy lines rise and fall as a row's do at every corner.
* RWLD is up while either enable or either far-end dummy line is up: it fires the timing replicas
* with the enables and falls only after the row's far end, so the write drivers and the replicas
* let go after every wordline is down.
* DRWL fires the trim replica, whose bitline is the read buffers' VGND. On RWLD, which leads a
* row's rise, VGND fell 50 ns before a one's bitline at sf_cold and a one's stage 1 saw 0.35 V of
* drive meanwhile: the all-ones word read as zeros from code 2 up (failures, entry 65). On DRWL
* VGND starts with the cells. The trim replica puts 18 read gates of 2/0.8 on DRWL (scale 2: MR1
* and MR3 twice, 14 trim units), so DRWL's read half carries 7 cells, 14 + 18 = 32 read gates as
* a row's 16 cells; the other 9 cells keep their RWL at VSS and load only the write half.

* read half: NOR2 of the enables in place of the row's NAND2, each pull-down branch the row's
* series pair with its SEL device held on, so enr falls as a selected row's rn does. Parked both
* enables are low and enr sits at VDD: the pull-ups hold no bias, and each branch leaks as one
* off nfet_01v8_lvt 2.4/0.35 (13 pA/um at ff_hot), its series device being held on.
XPA pm WLENR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPB enr WLENW pm VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNA enr WLENR sa VSS sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.35 as=0.696 ad=0.696 ps=5.38 pd=5.38
XNAS sa VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.35 as=0.696 ad=0.696 ps=5.38 pd=5.38
XNB enr WLENW sb VSS sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.35 as=0.696 ad=0.696 ps=5.38 pd=5.38
XNBS sb VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.4 l=0.35 as=0.696 ad=0.696 ps=5.38 pd=5.38
XPRO DRWL enr RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 as=0.435 ad=0.435 ps=3.58 pd=3.58
XPRL DRWL enr RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.5 as=0.522 ad=0.522 ps=4.18 pd=4.18
XNRO DRWL enr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58

* write half: the row driver's with SEL tied high, WWLB's last stage stacked as there
XPWA wn VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPWB wn WLENW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNWA wn WLENW ws VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNWB ws VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPWI wa wn RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNWI wa wn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XNA2 na wa VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNB2 nb wn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58
XCA a zb na VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XCB b z nb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDA a a VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDB b b VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMA z a VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMB zb b VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XPZB zb z na VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPZ z zb nb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XKZ z zb VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XKZB zb z VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPX wx zb px VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XPXS px zb VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNX wx zb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XPWO dwwlb wx VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNWO dwwlb wx nw VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
XNWS nw wx VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.35 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* the row: 16 cells with their read bitlines at VSS (no read current, gates and junctions only)
* and write bitlines at VDD and VSS, so each write rewrites q = 1; 7 of them on the dummy read
* wordline, which the trim replica loads as 9 cells more
XL0 dwwlb DRWL VDD VSS VSS RVDD VDD VSS bitcell
XL1 dwwlb DRWL VDD VSS VSS RVDD VDD VSS bitcell
XL2 dwwlb DRWL VDD VSS VSS RVDD VDD VSS bitcell
XL3 dwwlb DRWL VDD VSS VSS RVDD VDD VSS bitcell
XL4 dwwlb DRWL VDD VSS VSS RVDD VDD VSS bitcell
XL5 dwwlb DRWL VDD VSS VSS RVDD VDD VSS bitcell
XL6 dwwlb DRWL VDD VSS VSS RVDD VDD VSS bitcell
XL7 dwwlb VSS VDD VSS VSS RVDD VDD VSS bitcell
XL8 dwwlb VSS VDD VSS VSS RVDD VDD VSS bitcell
XL9 dwwlb VSS VDD VSS VSS RVDD VDD VSS bitcell
XL10 dwwlb VSS VDD VSS VSS RVDD VDD VSS bitcell
XL11 dwwlb VSS VDD VSS VSS RVDD VDD VSS bitcell
XL12 dwwlb VSS VDD VSS VSS RVDD VDD VSS bitcell
XL13 dwwlb VSS VDD VSS VSS RVDD VDD VSS bitcell
XL14 dwwlb VSS VDD VSS VSS RVDD VDD VSS bitcell
XL15 dwwlb VSS VDD VSS VSS RVDD VDD VSS bitcell

* far end of the dummy write wordline, dwwl = not dwwlb, on VDDD; parked dwwl sits at VSS with
* VDDD across the pull-up, so the pull-up is a stack of two pfet_01v8 0.84/0.35
XPDW dwwl dwwlb pdw VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XPDWS pdw dwwlb VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XNDW dwwl dwwlb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* RWLD: ed = not (WLENR or WLENW or DRWL or dwwl), RWLD = not ed
* NOR4: four pfet_01v8_lvt 2/0.35 in series (653 nA/um at sf_cold, a quarter of that in the
* stack) bring ed up when the last input falls. The enables' branches pull ed down first, each
* a 4.4/0.35 pair as the row's NAND stack, so RWLD leads the rows' rise; the far-end branches
* are minimum, since they only hold ed low once the enables have fallen. dwwl at VDDD on
* XPE3's gate is beyond its rail. Parked all four inputs are low and ed sits at VDD; the four
* pull-down branches leak as 10 um of off nfet_01v8_lvt at L 0.35, about 0.13 nA at ff_hot.
XPE4 pe3 DRWL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPE3 pe2 dwwl pe3 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPE2 pe1 WLENW pe2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPE1 ed WLENR pe1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNE1 ed WLENR se1 VSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.35 as=1.276 ad=1.276 ps=9.38 pd=9.38
XNES1 se1 VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.35 as=1.276 ad=1.276 ps=9.38 pd=9.38
XNE2 ed WLENW se2 VSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.35 as=1.276 ad=1.276 ps=9.38 pd=9.38
XNES2 se2 VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.4 l=0.35 as=1.276 ad=1.276 ps=9.38 pd=9.38
XNE3 ed dwwl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XNE4 ed DRWL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* RWLD carries four timing replicas, 36 read gates of 2/0.8 against a row's 32, the 16 write
* drivers' hold gates (2/0.35) and about 166 um of wire, some 380 fF (estimate; 500 fF when the
* trim replica was on it too). Pull-up pfet_01v8_lvt 5.8/0.35 on RVDD, 3.8 uA at sf_cold
* against the row's 1.3 uA into 250 fF; pull-down nfet_01v8_lvt 9.3/0.35, 1.8 uA at fs_cold, so RWLD is down before
* the next precharge (timing bench, overlap_ns). Parked, RVDD and RWLD sit at VSS.
XPD RWLD ed RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.8 l=0.35 as=1.682 ad=1.682 ps=12.18 pd=12.18
XND RWLD ed VSS VSS sky130_fd_pr__nfet_01v8_lvt w=9.3 l=0.35 as=2.697 ad=2.697 ps=19.18 pd=19.18

* wiring
Cenr enr VSS {cwire*0.2f*3}
Ced ed VSS {cwire*0.2f*5}
Cwa wa VSS {cwire*0.2f*3}
Cwn wn VSS {cwire*0.2f*3}
Cz z VSS {cwire*0.2f*6}
Czb zb VSS {cwire*0.2f*6}
Ca a VSS {cwire*0.2f*3}
Cb b VSS {cwire*0.2f*3}
Cwx wx VSS {cwire*0.2f*3}
* the dummy row's wire, the drawn column's stretch of RWL and WWLB on 16 columns (2.3 and 2.2 fF
* a column, Extracted wiring, layout notes); RWLD's run to the replicas and write drivers
CwR DRWL VSS {cwire*2.3f*16}
CwW dwwlb VSS {cwire*2.2f*16}
Cw RWLD VSS {cwire*0.2f*166}
.ends dummyrow
