* column: 16 bitcells on one read bitline, with precharge, park and read buffer
.subckt column RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL WBLB RBL PRE_N PARK VGND SENSE Q QB RVDD VDD VSS

* cells, row 0 nearest the read buffer
XC0 WWL0 RWL0 WBL WBLB RBL RVDD VDD VSS bitcell
XC1 WWL1 RWL1 WBL WBLB RBL RVDD VDD VSS bitcell
XC2 WWL2 RWL2 WBL WBLB RBL RVDD VDD VSS bitcell
XC3 WWL3 RWL3 WBL WBLB RBL RVDD VDD VSS bitcell
XC4 WWL4 RWL4 WBL WBLB RBL RVDD VDD VSS bitcell
XC5 WWL5 RWL5 WBL WBLB RBL RVDD VDD VSS bitcell
XC6 WWL6 RWL6 WBL WBLB RBL RVDD VDD VSS bitcell
XC7 WWL7 RWL7 WBL WBLB RBL RVDD VDD VSS bitcell
XC8 WWL8 RWL8 WBL WBLB RBL RVDD VDD VSS bitcell
XC9 WWL9 RWL9 WBL WBLB RBL RVDD VDD VSS bitcell
XC10 WWL10 RWL10 WBL WBLB RBL RVDD VDD VSS bitcell
XC11 WWL11 RWL11 WBL WBLB RBL RVDD VDD VSS bitcell
XC12 WWL12 RWL12 WBL WBLB RBL RVDD VDD VSS bitcell
XC13 WWL13 RWL13 WBL WBLB RBL RVDD VDD VSS bitcell
XC14 WWL14 RWL14 WBL WBLB RBL RVDD VDD VSS bitcell
XC15 WWL15 RWL15 WBL WBLB RBL RVDD VDD VSS bitcell

* precharge from RVDD so it leaks nothing when parked
* pfet_01v8_lvt 0.6/0.35: 390 nA at sf_cold restores about 80 fF of bitline in 150 ns, where a
* pfet_01v8 of the same size gives 4 nA.
XMPRE RBL PRE_N RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.35 as=0.174 ad=0.174 ps=1.78 pd=1.78
* park to ground in standby
XMPARK RBL PARK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

XRB RBL VGND PRE_N SENSE Q QB RVDD VDD VSS readbuf

* 16 cell pitches of 2 um of read bitline, and the write bitlines
CwR RBL VSS {cwire*0.2f*32}
CwW WBL VSS {cwire*0.2f*32}
CwWB WBLB VSS {cwire*0.2f*32}
.ends column
