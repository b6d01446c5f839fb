* column: 16 bitcells on one read bitline, with precharge, park and read buffer
.subckt column RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWLB0 WWLB1 WWLB2 WWLB3 WWLB4 WWLB5 WWLB6 WWLB7 WWLB8 WWLB9 WWLB10 WWLB11 WWLB12 WWLB13 WWLB14 WWLB15 WBL WBLB RBL PRE_N PARK VGND SENSE Q QB RVDD VDD VSS

* cells, row 0 nearest the read buffer
XC0 WWLB0 RWL0 WBL WBLB RBL RVDD VDD VSS bitcell
XC1 WWLB1 RWL1 WBL WBLB RBL RVDD VDD VSS bitcell
XC2 WWLB2 RWL2 WBL WBLB RBL RVDD VDD VSS bitcell
XC3 WWLB3 RWL3 WBL WBLB RBL RVDD VDD VSS bitcell
XC4 WWLB4 RWL4 WBL WBLB RBL RVDD VDD VSS bitcell
XC5 WWLB5 RWL5 WBL WBLB RBL RVDD VDD VSS bitcell
XC6 WWLB6 RWL6 WBL WBLB RBL RVDD VDD VSS bitcell
XC7 WWLB7 RWL7 WBL WBLB RBL RVDD VDD VSS bitcell
XC8 WWLB8 RWL8 WBL WBLB RBL RVDD VDD VSS bitcell
XC9 WWLB9 RWL9 WBL WBLB RBL RVDD VDD VSS bitcell
XC10 WWLB10 RWL10 WBL WBLB RBL RVDD VDD VSS bitcell
XC11 WWLB11 RWL11 WBL WBLB RBL RVDD VDD VSS bitcell
XC12 WWLB12 RWL12 WBL WBLB RBL RVDD VDD VSS bitcell
XC13 WWLB13 RWL13 WBL WBLB RBL RVDD VDD VSS bitcell
XC14 WWLB14 RWL14 WBL WBLB RBL RVDD VDD VSS bitcell
XC15 WWLB15 RWL15 WBL WBLB RBL RVDD VDD VSS bitcell

* precharge from RVDD so it leaks nothing when parked
* pfet_01v8_lvt 0.6/0.35: 390 nA at sf_cold restores about 80 fF of bitline in 150 ns, where a
* pfet_01v8 of the same size gives 4 nA.
XMPRE RBL PRE_N RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 as=0.174 ad=0.174 ps=1.78 pd=1.78
* park to ground in standby
XMPARK RBL PARK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

XRB RBL VGND PRE_N SENSE Q QB RVDD VDD VSS readbuf

* 16 cell pitches of 3.715 um of read bitline, and the write bitlines (the drawn column carries
* its own: 11.4, 12.5 and 9.9 fF extracted)
CwR RBL VSS {cwire*0.2f*59}
CwW WBL VSS {cwire*0.2f*59}
CwWB WBLB VSS {cwire*0.2f*59}
.ends column
