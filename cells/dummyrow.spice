* dummyrow: a row driver fired by either enable, loaded as a write wordline; far end RWLD
.subckt dummyrow WLENR WLENW RWLD RVDD VDD VSS

* NOR2 of the enables, the place of the row driver's NAND2
* Series pull-up in pfet_01v8_lvt (653 nA/um at sf_cold): in standby its output sits at VDD.
XPA pm WLENR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XPB enb WLENW pm VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* Each pull-down branch is the row driver's series pair with its SEL device held on, so enb falls
* as a row's NAND2 does (1.5 times as wide for the larger last stage); with single devices RWLD rose 16% ahead of the rows at fs_cold.
XNA enb WLENR sa VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.35 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
XNAS sa VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.35 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
XNB enb WLENW sb VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.35 as=0.3654 ad=0.3654 ps=3.1 pd=3.1
XNBS sb VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.35 as=0.3654 ad=0.3654 ps=3.1 pd=3.1

* last stage on RVDD
* Loaded as the heavier row line plus both replicas (about 20 gates of 0.42/0.35) and the 16
* write drivers' hold gates, about 1.6 times a row: pull-up twice the row driver's and its NAND2
* stack 1.5 times, for the rows' rise. Pull-down as the row driver's, so RWLD falls after them:
* at twice the width it fell 10 ns before the rows at fs_cold.
XPO RWLD enb RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XNO RWLD enb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* dummy load: the 32 write access gates of a row (nfet_01v8_lvt 0.42/0.8, as the bitcell's),
* sources and drains on VSS
XD0 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD1 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD2 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD3 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD4 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD5 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD6 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD7 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD8 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD9 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD10 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD11 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD12 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD13 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD14 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD15 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD16 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD17 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD18 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD19 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD20 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD21 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD22 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD23 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD24 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD25 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD26 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD27 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD28 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD29 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD30 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XD31 VSS RWLD VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* wiring: the NOR2 output, and 16 pitches of 3 um of row
Cen enb VSS {cwire*0.2f*3}
Cw RWLD VSS {cwire*0.2f*48}
.ends dummyrow
